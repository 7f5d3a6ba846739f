// Accumulator, dither source and grid mapper of the fractional path, on div. With
// borrow_en, edges borrow a whole oscillator period at random (dtcmap), within moduli
// 16 to 32: a borrow gives N_INT + c - 1 and the period after it N_INT + c + 1, so for N_INT
// up to 30, and at 31 only with FRAC 0 (31.0, the one word there), where c is always 0.
module fracpath (
  input  logic             div,
  input  logic             rst_n,
  input  logic             ref_clk,
  input  logic             ref_rst_n,
  input  logic [5:0]       n_int,
  input  logic [31:0]      frac,
  input  logic [23:0]      inv_w,
  input  logic [8:0][21:0] grid,
  input  logic             dither_en,
  input  logic             borrow_en,
  output logic [4:0]       p,
  output logic             ext,
  output logic [31:0]      residue,
  output logic [7:0]       code,
  output logic             clip,
  output logic [19:0]      position,
  output logic             borrowed,
  output logic             ready
);

  logic [11:0] dither;
  logic        coin, borrow, borrow_next, carry_ahead;

  accum #(.LEAD(4)) accumulator (
    .div         (div),
    .rst_n       (rst_n),
    .n_int       (n_int),
    .frac        (frac),
    .borrow      (borrow),
    .borrow_next (borrow_next),
    .p           (p),
    .ext         (ext),
    .residue     (residue),
    .carry_ahead (carry_ahead)
  );

  lfsr dither_source (
    .div    (div),
    .rst_n  (rst_n),
    .number (dither)
  );

  // The borrow's coin from an LFSR of its own, so it is not a bit of any dither number
  lfsr #(
    .WIDTH (1),
    .SEED  (31'h5C3E_21A7)
  ) borrow_source (
    .div    (div),
    .rst_n  (rst_n),
    .number (coin)
  );

  dtcmap mapper (
    .div       (div),
    .rst_n     (rst_n),
    .ref_clk   (ref_clk),
    .ref_rst_n (ref_rst_n),
    .residue   (residue),
    .inv_w     (inv_w),
    .grid      (grid),
    .dither_en (dither_en),
    .dither      (dither),
    .borrow_en   (borrow_en && (n_int <= 6'd30 || (n_int == 6'd31 && frac == '0))),
    .coin        (coin),
    .spare       (n_int >= 6'd17 || carry_ahead),
    .code        (code),
    .clip        (clip),
    .borrow      (borrow),
    .borrow_next (borrow_next),
    .position  (position),
    .ready     (ready)
  );

  assign borrowed = borrow_next;

endmodule
