// Reset test of pt_ctrl

`timescale 1ns / 1ps

module reset_tb;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        ckloss = 1'b0;
  logic [2:0]  hl = 3'b100;
  logic        railhi = 1'b0;
  logic        railsr = 1'b0;
  logic        raillo = 1'b0;
  logic        alive = 1'b0;
  logic        mon = 1'b0;
  logic        reg_sel = 1'b0;
  logic        reg_write = 1'b0;
  logic [3:0]  reg_addr = 4'h7;
  logic [7:0]  reg_wdata = 8'h00;

  logic [1:0]  band;
  logic [1:0]  icp;
  logic        preset;
  logic        pden;
  logic [3:0]  even;
  logic [3:0]  odd;
  logic [15:0] weight;
  logic        lock;
  logic        lol;
  logic        cal_fail;
  logic [7:0]  reg_rdata;

  pt_ctrl dut (.*);

  // Run CLKDIV at 300 MHz
  always #1.667 clk = ~clk;

  // Toggle ALIVE every fourth cycle
  always begin
    repeat (4) @(posedge clk);
    alive <= ~alive;
  end

  task automatic show(input string phase);
    $display("output %s band %b", phase, band);
    $display("output %s icp %b", phase, icp);
    $display("output %s preset %b", phase, preset);
    $display("output %s pden %b", phase, pden);
    $display("output %s even %b", phase, even);
    $display("output %s odd %b", phase, odd);
    $display("output %s weight %b", phase, weight);
    $display("output %s lock %b", phase, lock);
    $display("output %s lol %b", phase, lol);
    $display("output %s cal_fail %b", phase, cal_fail);
    $display("output %s reg_rdata %b", phase, reg_rdata);
  endtask

  initial begin
    // Hold reset with the clock running
    repeat (8) @(posedge clk);
    #0.5 show("reset");

    // Release it and read the status once
    rst_n = 1'b1;
    @(posedge clk);
    #0.5 show("release");
    reg_sel = 1'b1;
    @(posedge clk);
    #0.5 reg_sel = 1'b0;
    repeat (200) @(posedge clk);
    #0.5 show("run");

    // Pulse CKLOSS
    ckloss = 1'b1;
    repeat (4) @(posedge clk);
    #0.5 show("ckloss");
    ckloss = 1'b0;
    repeat (8) @(posedge clk);
    #0.5 show("restart");

    $display("reset_tb done");
    $finish;
  end

endmodule
