// tileclock_frac inside ngspice through d_cosim on Icarus, with its presets from plusargs.
// d_cosim fills the ports in their order here, each from its most significant bit. The
// outputs are split in two because the Icarus shim stalls on a port wider than 32 bits.
//
// With +warm=1 the wrapper runs the start itself in the first picosecond, on its own
// clocks: a reset, ref until sync falls, then four div cycles to fill the pipeline. The
// deck then sees sync low and a running fractional path whose first edge is already on
// the train. The outputs follow the logic after +tco picoseconds (clock to output).
`timescale 1ps/1fs
module frac_cosim (
  input  logic [3:0]  in_bits,    // div rst_n ref sign
  output logic [15:0] out_bits,   // p4..p0 ext code7..code0 sync hold
  output logic [16:0] settings    // band5..band0 icode5..icode0 trim ofs3..ofs0
);

  int               n_int, dither, band_in, icode_in, trim_in, ofs_in, bal_in, warm, grid_word;
  longint           frac, inv_w;
  real              tco;
  logic [8:0][21:0] grid;
  logic             presets_read = 1'b0;

  logic             deck_div, deck_rst_n, deck_ref, deck_sign;
  logic             warming = 1'b0;
  logic             warm_div, warm_rst_n, warm_ref;
  logic             div, rst_n, ref_clk;

  logic [4:0]       p;
  logic             ext, clip, trim, sync, hold;
  logic [7:0]       code;
  logic [5:0]       band, icode;
  logic [3:0]       ofs;

  // Presets
  initial begin
    if (!$value$plusargs("nint=%d", n_int) || !$value$plusargs("frac=%d", frac) ||
        !$value$plusargs("invw=%d", inv_w) || !$value$plusargs("dither=%d", dither) ||
        !$value$plusargs("band=%d", band_in) || !$value$plusargs("icode=%d", icode_in) ||
        !$value$plusargs("trim=%d", trim_in) || !$value$plusargs("ofs=%d", ofs_in) ||
        !$value$plusargs("warm=%d", warm) || !$value$plusargs("tco=%f", tco))
      $fatal(1, "frac_cosim needs +nint +frac +invw +dither +band +icode +trim +ofs +warm +tco");

    // bal has no port in the deck yet, so its preset may be left out
    if (!$value$plusargs("bal=%d", bal_in)) bal_in = 256;

    // ngspice splits sim_args at commas, so each grid word has its own plusarg
    for (int j = 0; j < 9; j++) begin
      if (!$value$plusargs($sformatf("grid%0d=%%d", j), grid_word))
        $fatal(1, "frac_cosim needs +grid0 to +grid8");
      grid[j] = grid_word;
    end

    // Taken at time 0, so no unknown from before the reset reaches the deck
    if (warm != 0) begin
      warming = 1'b1;
      {warm_div, warm_rst_n, warm_ref} = 3'b010;
    end
    presets_read = 1'b1;
  end

  // Deck inputs, or the wrapper's own during a warm start
  assign {deck_div, deck_rst_n, deck_ref, deck_sign} = in_bits;
  assign div = warming ? warm_div : deck_div;
  assign rst_n = warming ? warm_rst_n : deck_rst_n;
  assign ref_clk = warming ? warm_ref : deck_ref;

  initial begin
    wait (presets_read);
    if (warm != 0) begin
      #0.001 warm_rst_n = 1'b0;
      #0.001 warm_rst_n = 1'b1;
      while (sync !== 1'b0) begin
        #0.001 warm_ref = 1'b1;
        #0.001 warm_ref = 1'b0;
      end
      repeat (4) begin
        #0.001 warm_div = 1'b1;
        #0.001 warm_div = 1'b0;
      end
      #0.001 warming = 1'b0;
    end
  end

  tileclock_frac frac_path (
    .ref_clk   (ref_clk),
    .div       (div),
    .rst_n     (rst_n),
    .n_int     (n_int[5:0]),
    .frac      (frac[31:0]),
    .inv_w     (inv_w[23:0]),
    .grid      (grid),
    .dither_en (dither != 0),
    .band_in   (band_in[5:0]),
    .icode_in  (icode_in[5:0]),
    .trim_in   (trim_in[0]),
    .ofs_in    (ofs_in[3:0]),
    .bal_in    (bal_in[8:0]),
    .p         (p),
    .ext       (ext),
    .code      (code),
    .clip      (clip),
    .band      (band),
    .icode     (icode),
    .trim      (trim),
    .ofs       (ofs),
    .bal       (),
    .sync      (sync),
    .hold      (hold)
  );

  // The state after a warm start reaches the deck at once, every later change after tco
  logic [15:0] logic_out;
  assign logic_out = {p, ext, code, sync, hold};

  always @(logic_out)
    if (!warming) out_bits <= #(tco) logic_out;

  always @(negedge warming)
    out_bits = logic_out;

  // The settings are presets, known at time 0, before the shim watches the port, so they
  // are sent again after the start like the other outputs.
  logic [16:0] settings_now;
  assign settings_now = {band, icode, trim, ofs};

  always @(settings_now)
    if (!warming) settings <= #(tco) settings_now;

  always @(negedge warming)
    settings = settings_now;

endmodule
