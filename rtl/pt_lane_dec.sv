// Lane code decoder

module pt_lane_dec (
  input  logic [6:0]  code,
  output logic [3:0]  even,
  output logic [3:0]  odd,
  output logic [15:0] weight
);

  logic [2:0] sector;
  logic [3:0] fine;
  logic [4:0] ones;
  logic [1:0] even_index;
  logic [1:0] odd_index;

  assign sector = code[6:4];
  assign fine   = code[3:0];

  // Pick the mux inputs of the sector
  assign even_index = 2'((sector + 3'd1) >> 1);
  assign odd_index  = sector[2:1];

  // Count the units steered to the odd mux
  assign ones = sector[0] ? 5'd16 - {1'b0, fine} : {1'b0, fine};

  always_comb begin
    even = 4'b0;
    odd  = 4'b0;
    even[even_index] = 1'b1;
    odd[odd_index]   = 1'b1;
    for (int unit = 0; unit < 16; unit++)
      weight[unit] = 5'(unit) < ones;
  end

endmodule
