// Dither source: a 31-bit maximal-length LFSR (x^31 + x^28 + 1) that advances by WIDTH
// steps on every falling edge of div, so consecutive numbers share no bits.
module lfsr #(
  parameter int WIDTH = 12,
  parameter logic [30:0] SEED = 31'h1A2B_3C4D
) (
  input  logic             div,
  input  logic             rst_n,
  output logic [WIDTH-1:0] number
);

  logic [30:0]           state;
  logic [WIDTH:0][30:0]  chain;

  assign chain[0] = state;
  for (genvar step = 0; step < WIDTH; step++) begin : shift
    assign chain[step+1] = {chain[step][29:0], chain[step][30] ^ chain[step][27]};
  end

  always_ff @(negedge div or negedge rst_n)
    if (!rst_n) state <= SEED;
    else state <= chain[WIDTH];

  assign number = state[WIDTH-1:0];

endmodule
