// Accumulator, dither source and grid mapper of the fractional path, on div.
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
  output logic [4:0]       p,
  output logic             ext,
  output logic [31:0]      residue,
  output logic [7:0]       code,
  output logic             clip,
  output logic [19:0]      position,
  output logic             ready
);

  logic [11:0] dither;

  accum #(.LEAD(4)) accumulator (
    .div     (div),
    .rst_n   (rst_n),
    .n_int   (n_int),
    .frac    (frac),
    .p       (p),
    .ext     (ext),
    .residue (residue)
  );

  lfsr dither_source (
    .div    (div),
    .rst_n  (rst_n),
    .number (dither)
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
    .dither    (dither),
    .code      (code),
    .clip      (clip),
    .position  (position),
    .ready     (ready)
  );

endmodule
