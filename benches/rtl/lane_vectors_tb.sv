// Lane decoder vectors

`timescale 1ns / 1ps

module lane_vectors_tb;

  logic [6:0]  code;
  logic [3:0]  even;
  logic [3:0]  odd;
  logic [15:0] weight;

  pt_lane_dec dut (
    .code   (code),
    .even   (even),
    .odd    (odd),
    .weight (weight)
  );

  // Print every code once its outputs have settled
  initial begin
    for (int value = 0; value < 128; value++) begin
      code = 7'(value);
      #1;
      $display("code %0d even %b odd %b weight %b", value, even, odd, weight);
    end
    $display("lane_vectors_tb done");
    $finish;
  end

endmodule
