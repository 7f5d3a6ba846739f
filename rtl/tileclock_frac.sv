// Fractional path of tileclock with its word, grid and analog settings as presets.
// sync and hold are set by rst_n and stay high until the slope table is full. The table
// runs on ref behind a two-flop reset synchronizer, and sync falls just after the 24th
// rising edge of ref that follows the rise of rst_n, so the mmd restarts on a reference
// edge. The div-domain logic is held in reset for as long as sync is high, and hold
// falls at the first falling edge of div after that. The grid is a preset and nothing
// trains here, so no edge borrows a period.
module tileclock_frac #(
  parameter int BAL_BITS = 9
) (
  input  logic             ref_clk,
  input  logic             div,
  input  logic             rst_n,
  input  logic [5:0]       n_int,
  input  logic [31:0]      frac,
  input  logic [23:0]      inv_w,
  input  logic [8:0][21:0] grid,
  input  logic             dither_en,
  input  logic [5:0]       band_in,
  input  logic [5:0]       icode_in,
  input  logic             trim_in,
  input  logic [3:0]       ofs_in,
  input  logic [BAL_BITS-1:0] bal_in,
  output logic [4:0]       p,
  output logic             ext,
  output logic [7:0]       code,
  output logic             clip,
  output logic [5:0]       band,
  output logic [5:0]       icode,
  output logic             trim,
  output logic [3:0]       ofs,
  output logic [BAL_BITS-1:0] bal,
  output logic             sync,
  output logic             hold
);

  // Start on ref
  logic [1:0] ref_reset;
  logic       ref_rst_n;
  logic       ready;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) ref_reset <= '0;
    else ref_reset <= {ref_reset[0], 1'b1};

  assign ref_rst_n = ref_reset[1];

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) sync <= 1'b1;
    else sync <= !ready;

  // div is low and still while sync is high, so its logic leaves reset safely
  logic div_rst_n;
  assign div_rst_n = !sync;

  // The reference edges of the hold period set the pfd's UP side with no FB edge to
  // clear it, so hold stays high until the first falling edge of div. By then the first
  // FB edge has reset the pfd and the pump starts from a clean state.
  logic started;

  always_ff @(negedge div or negedge div_rst_n)
    if (!div_rst_n) started <= 1'b0;
    else started <= 1'b1;

  assign hold = !started;

  // Fractional path
  logic [31:0] residue;
  logic [19:0] position;

  fracpath path (
    .div       (div),
    .rst_n     (div_rst_n),
    .ref_clk   (ref_clk),
    .ref_rst_n (ref_rst_n),
    .n_int     (n_int),
    .frac      (frac),
    .inv_w     (inv_w),
    .grid      (grid),
    .dither_en (dither_en),
    .borrow_en (1'b0),
    .p         (p),
    .ext       (ext),
    .residue   (residue),
    .code      (code),
    .clip      (clip),
    .position  (position),
    .borrowed  (),
    .ready     (ready)
  );

  // Analog settings
  assign band = band_in;
  assign icode = icode_in;
  assign trim = trim_in;
  assign ofs = ofs_in;
  assign bal = bal_in;

endmodule
