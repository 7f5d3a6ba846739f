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

  logic [30:0] state, next;

  // A function rather than a net per step, because Icarus resolves such a net over all its
  // bits at every step
  function automatic logic [30:0] advance(input logic [30:0] start);
    logic [30:0] value;
    value = start;
    for (int step = 0; step < WIDTH; step++) value = {value[29:0], value[30] ^ value[27]};
    return value;
  endfunction

  assign next = advance(state);

  always_ff @(negedge div or negedge rst_n)
    if (!rst_n) state <= SEED;
    else state <= next;

  assign number = state[WIDTH-1:0];

endmodule
