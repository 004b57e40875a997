// Activity of pt_ctrl for the power bench

`timescale 1ns / 1ps

module power_tb;

  // Register addresses
  localparam logic [3:0] ADDR_MON_CTRL  = 4'h8;
  localparam logic [3:0] ADDR_MON_FIRST = 4'h9;
  localparam logic [3:0] ADDR_MON_COUNT = 4'hA;
  localparam logic [3:0] ADDR_MON_CODE  = 4'hB;

  // Lane code at which MON turns high, and the second sweep around it
  localparam int CROSSING     = 64;
  localparam int SECOND_FIRST = CROSSING - 8;
  localparam int SECOND_COUNT = 16;
  localparam int LOCK_TIMEOUT = 2000;
  localparam int SWEEP_POLL   = 32;
  localparam int SWEEP_POLLS  = 200;
  localparam int TRACK_CYCLES = 256;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        ckloss = 1'b0;
  logic [2:0]  hl = 3'b100;
  logic        railhi = 1'b0;
  logic        railsr;
  logic        raillo = 1'b0;
  logic        alive = 1'b0;
  logic        mon;
  logic        reg_sel = 1'b0;
  logic        reg_write = 1'b0;
  logic [3:0]  reg_addr = 4'h0;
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

  int lock_band;
  int cycle = 0;
  string vcd;

  pt_ctrl dut (.*);

  // CLKDIV at 400 MHz
  always #1.25 clk = ~clk;
  always @(posedge clk) cycle <= cycle + 1;

  // ALIVE toggles every 32 FB edges, four CLKDIV cycles, away from the CLKDIV edges
  always begin
    repeat (4) @(posedge clk);
    #0.7 alive = ~alive;
  end

  // Bands below the lock band end their search with VCTRL under VREFSR
  assign railsr = band < lock_band;

  // The monitor sampler reads CKOUT high from the crossing code on
  function automatic int lane_code(input logic [3:0] even_sel, input logic [3:0] odd_sel,
                                   input logic [15:0] units);
    int even_index, odd_index, sector, ones;
    even_index = 0;
    odd_index = 0;
    ones = 0;
    for (int k = 0; k < 4; k++) begin
      if (even_sel[k]) even_index = k;
      if (odd_sel[k]) odd_index = k;
    end
    for (int k = 0; k < 16; k++) ones += units[k];
    sector = 2 * odd_index + (even_index != odd_index);
    return 16 * sector + (sector % 2 ? 16 - ones : ones);
  endfunction

  assign mon = lane_code(even, odd, weight) >= CROSSING;

  task automatic write_reg(input logic [3:0] addr, input logic [7:0] data);
    @(negedge clk);
    reg_sel = 1'b1;
    reg_write = 1'b1;
    reg_addr = addr;
    reg_wdata = data;
    @(negedge clk);
    reg_sel = 1'b0;
    reg_write = 1'b0;
  endtask

  task automatic read_reg(input logic [3:0] addr, output logic [7:0] data);
    @(negedge clk);
    reg_sel = 1'b1;
    reg_addr = addr;
    @(negedge clk);
    reg_sel = 1'b0;
    data = reg_rdata;
  endtask

  task automatic sweep(input int number);
    logic [7:0] status;
    logic [7:0] code;
    write_reg(ADDR_MON_CTRL, 8'h01);
    status = 8'h00;
    for (int poll = 0; poll < SWEEP_POLLS && !status[1]; poll++) begin
      repeat (SWEEP_POLL) @(posedge clk);
      read_reg(ADDR_MON_CTRL, status);
    end
    if (!status[1]) begin
      $display("power_tb: sweep %0d did not finish", number);
      $finish;
    end
    read_reg(ADDR_MON_CODE, code);
    $display("power_tb: sweep %0d at cycle %0d, found %0b, crossing %0d", number, cycle, status[2], code);
  endtask

  initial begin
    if (!$value$plusargs("band=%d", lock_band) || !$value$plusargs("vcd=%s", vcd)) begin
      $display("power_tb: give +band=N and +vcd=FILE");
      $finish;
    end
    $dumpfile(vcd);
    $dumpvars(2, dut);

    // Reset with the clock running
    repeat (8) @(posedge clk);
    #0.5 rst_n = 1'b1;

    // Preset, band search and lock
    for (int wait_cycles = 0; wait_cycles < LOCK_TIMEOUT && !lock; wait_cycles++) @(posedge clk);
    #0.5;
    if (!lock || cal_fail) begin
      $display("power_tb: no lock after %0d cycles, band %0d, CAL_FAIL %b", LOCK_TIMEOUT, band, cal_fail);
      $finish;
    end
    $display("power_tb: lock at cycle %0d, band %0d, ICP %0d", cycle, band, icp);

    // A full sweep, then a short one around the crossing
    sweep(1);
    write_reg(ADDR_MON_FIRST, 8'(SECOND_FIRST));
    write_reg(ADDR_MON_COUNT, 8'(SECOND_COUNT));
    sweep(2);

    // Track
    repeat (TRACK_CYCLES) @(posedge clk);
    #0.5;
    $display("power_tb: lock %b, band %0d, CAL_FAIL %b, LOL %b at cycle %0d", lock, band, cal_fail, lol, cycle);
    $display("power_tb: done at %0.1f ns", $realtime);
    $finish;
  end

endmodule
