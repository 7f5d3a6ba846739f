// inv_w = round(2^27 / W) for W = n_int + frac / 2^32, by restoring division on ref, one
// quotient bit a cycle, started by start and ready 26 cycles later.
module reciprocal (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic [5:0]  n_int,
  input  logic [31:0] frac,
  output logic [23:0] inv_w,
  output logic        ready
);

  logic [37:0] divisor;
  logic [38:0] remainder, twice;
  logic [23:0] quotient;
  logic [4:0]  round;
  logic        busy;

  assign twice = {remainder[37:0], 1'b0};

  // W >= 16 is 2^36 here, so 2^59 / W has no quotient bit above bit 23 and the first
  // remainder is 2^35
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      divisor <= '0;
      remainder <= '0;
      quotient <= '0;
      round <= '0;
      busy <= 1'b0;
      ready <= 1'b0;
      inv_w <= '0;
    end else if (start) begin
      divisor <= {n_int, frac};
      remainder <= 39'(1) << 35;
      quotient <= '0;
      round <= '0;
      busy <= 1'b1;
      ready <= 1'b0;
    end else if (busy) begin
      round <= round + 1'b1;
      if (round == 5'd24) begin
        inv_w <= quotient + (twice >= {1'b0, divisor} ? 24'd1 : 24'd0);
        busy <= 1'b0;
        ready <= 1'b1;
      end else if (twice >= {1'b0, divisor}) begin
        remainder <= twice - {1'b0, divisor};
        quotient <= {quotient[22:0], 1'b1};
      end else begin
        remainder <= twice;
        quotient <= {quotient[22:0], 1'b0};
      end
    end

endmodule
