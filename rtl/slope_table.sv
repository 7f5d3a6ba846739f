// Inverse slopes of the eight grid segments, S(j) = floor(2^35 / (GRID(j+1) - GRID(j))),
// from eight restoring dividers that run in parallel on ref, one quotient bit a cycle.
// The dividers never stop, so a grid change reaches the table within 21 ref cycles, and
// ready rises once the first pass has written every slope. The table is read on div
// without a synchronizer, which is safe only because the grid holds still while div runs.
module slope_table (
  input  logic             ref_clk,
  input  logic             rst_n,
  input  logic [8:0][21:0] grid,
  output logic [7:0][20:0] slope,
  output logic             ready
);

  localparam int STEPS = 1;
  localparam int ROUNDS = 21;
  localparam logic [22:0] START = 23'd16384;

  logic [4:0] round;
  logic       last;

  assign last = round == 5'(ROUNDS - 1);

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      round <= '0;
      ready <= 1'b0;
    end else begin
      round <= last ? '0 : round + 5'd1;
      if (last) ready <= 1'b1;
    end

  for (genvar j = 0; j < 8; j++) begin : segment
    logic signed [22:0]       width;
    logic                     narrow;
    logic [22:0]              remainder;
    logic [20-STEPS:0]        quotient;
    logic [STEPS:0][22:0]     partial;
    logic [STEPS-1:0]         bits;

    assign width = $signed({1'b0, grid[j+1]}) - $signed({1'b0, grid[j]});

    // A segment narrower than 2^14 (9.8 ps at 100 MHz) or reversed would overflow the
    // 21-bit slope, so it gets the largest slope instead.
    assign narrow = width <= $signed(START);

    // Bits 35 to 21 of 2^35 / width are zero and leave 2^14 as the remainder
    assign partial[0] = round == '0 ? START : remainder;

    for (genvar b = 0; b < STEPS; b++) begin : step
      logic [23:0] twice;
      logic        fits;
      assign twice = {partial[b], 1'b0};
      assign fits = twice >= {1'b0, width};
      assign bits[STEPS-1-b] = fits;
      assign partial[b+1] = fits ? 23'(twice - {1'b0, width}) : twice[22:0];
    end

    always_ff @(posedge ref_clk or negedge rst_n)
      if (!rst_n) begin
        remainder <= '0;
        quotient <= '0;
        slope[j] <= '0;
      end else begin
        remainder <= partial[STEPS];
        quotient <= {quotient[20-2*STEPS:0], bits};
        if (last) slope[j] <= narrow ? '1 : {quotient, bits};
      end
  end

endmodule
