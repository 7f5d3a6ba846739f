// Accumulator of the fractional word and modulus control, on the falling edge of div.
// Rising edge n of div is early by r(n) oscillator periods against the ideal train of
// W periods, and a period of modulus N_INT + c(n) gives r(n+1) = r(n) + FRAC - c(n), so r is
// a 32-bit accumulator of FRAC and c(n) is its carry. dtcmap needs LEAD div cycles to turn
// a residue into a code, so before falling edge k the register holds r(k+LEAD) and goes
// to dtcmap, which registers the code of edge k+1 at falling edge k. The carry that forms
// r(k+2) from r(k+1) is born at falling edge k+1-LEAD and waits in a LEAD-flop line,
// so it sets the modulus from edge k+1 to k+2 exactly when the code of edge k+1 is set.
// From reset the registers stand for r(LEAD) = 0 and no carries, so the first LEAD edges
// after sync carry a start-up error and the train is exact from edge LEAD on.
//
// A borrowed edge counts one oscillator period fewer and the dtc delays it by r + 1
// periods, so its time is the same; the period after it counts one more. borrow belongs to
// the edge whose code dtcmap holds, borrow_next to the one after, so the modulus of the
// period between them is N_INT + c - borrow_next + borrow. carry_ahead is the carry of that
// period two falling edges earlier, when dtcmap decides borrow_next.
module accum #(
  parameter int LEAD = 4
) (
  input  logic        div,
  input  logic        rst_n,
  input  logic [5:0]  n_int,
  input  logic [31:0] frac,
  input  logic        borrow,
  input  logic        borrow_next,
  output logic [4:0]  p,
  output logic        ext,
  output logic [31:0] residue,
  output logic        carry_ahead
);

  logic [32:0]     sum;
  logic [LEAD-1:0] carries;

  assign sum = {1'b0, residue} + {1'b0, frac};

  always_ff @(negedge div or negedge rst_n)
    if (!rst_n) begin
      residue <= '0;
      carries <= '0;
    end else begin
      residue <= sum[31:0];
      carries <= {carries[LEAD-2:0], sum[32]};
    end

  // The word is static while div runs, so the moduli are ready and the carry and the two
  // borrow flags only select one. This keeps p and ext a few gates from the falling edge.
  logic [5:0] modulus;
  assign modulus = n_int + 6'(carries[LEAD-1]) + 6'(borrow) - 6'(borrow_next);
  assign {ext, p} = modulus;
  assign carry_ahead = carries[LEAD-3];

endmodule
