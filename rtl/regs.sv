// APB register block on ref, with no wait states. A write of INT commits INT with the last
// FRAC written, but only if the word lies in 16.0 to 31.0 and its oscillator period fits in
// the learned range of the DTC (GRID(8) of the current trim). A refused word sets WORD_ERR and
// the running word stays. An access to an offset outside the map, or a write to a read-only
// register, gets PSLVERR and changes nothing. CAL holds the sampler's decision offset, and
// each write of it flips ofs_toggle, which lms takes in to blank its grid updates.
module regs #(
  parameter int BAL_BITS = 9
) (
  input  logic             ref_clk,
  input  logic             rst_n,

  input  logic             psel,
  input  logic             penable,
  input  logic             pwrite,
  input  logic [5:0]       paddr,
  input  logic [31:0]      pwdata,
  output logic [31:0]      prdata,
  output logic             pready,
  output logic             pslverr,

  output logic             enable,
  output logic             cal_enable,
  output logic             dither_enable,
  output logic             trim,
  output logic             out_force,
  output logic [5:0]       n_int,
  output logic [31:0]      frac,
  output logic             word_written,
  output logic [3:0]       ofs,
  output logic             ofs_toggle,

  input  logic             lock,
  input  logic             lol_event,
  input  logic             cal_fail_event,
  input  logic             word_refused,
  input  logic [3:0]       state,
  input  logic [5:0]       band,
  input  logic [5:0]       icode,
  input  logic [BAL_BITS-1:0] bal,
  input  logic [8:0][21:0] grid,
  input  logic [9:0]       count,
  output logic             lol
);

  localparam logic [5:0] CTRL = 6'h00, FRAC = 6'h04, INT = 6'h08, STATUS = 6'h0C,
                         GRID0 = 6'h10, GRID8 = 6'h30, COUNT = 6'h34, CAL = 6'h38;

  // Reset word 16.37, the training word of the long range
  localparam logic [5:0]  RESET_INT = 6'd16;
  localparam logic [31:0] RESET_FRAC = 32'h5EB8_51EC;

  logic        write, read;
  logic        known, writable;
  logic [31:0] frac_staged;
  logic        cal_fail, word_err;

  assign write = psel && penable && pwrite;
  assign read = psel && penable && !pwrite;
  assign pready = 1'b1;

  // Offsets
  logic [3:0] grid_index;

  assign grid_index = 4'((paddr - GRID0) >> 2);
  assign known = paddr[1:0] == 2'b00 && paddr <= CAL;
  assign writable = paddr == CTRL || paddr == FRAC || paddr == INT || paddr == STATUS || paddr == CAL;
  assign pslverr = psel && penable && (!known || (pwrite && !writable));

  // Word check: 16 <= W <= 31, and GRID(8) at least one oscillator period, which is
  // 2^24 / W in grid units, so GRID(8) W >= 2^24 with W taken to 10 fraction bits
  logic        in_range, covered;
  logic [37:0] reach;

  assign in_range = pwdata >= 32'd16 && (pwdata < 32'd31 || (pwdata == 32'd31 && frac_staged == '0));
  assign reach = grid[8] * {pwdata[5:0], frac_staged[31:22]};
  assign covered = reach >= 38'(1) << 34;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      {out_force, trim, dither_enable, cal_enable, enable} <= 5'b00111;
      frac_staged <= RESET_FRAC;
      n_int <= RESET_INT;
      frac <= RESET_FRAC;
      word_written <= 1'b0;
      ofs <= 4'd8;
      ofs_toggle <= 1'b0;
      lol <= 1'b0;
      cal_fail <= 1'b0;
      word_err <= 1'b0;
    end else begin
      word_written <= 1'b0;

      if (write && paddr == CTRL) {out_force, trim, dither_enable, cal_enable, enable} <= pwdata[4:0];
      if (write && paddr == FRAC) frac_staged <= pwdata;
      if (write && paddr == CAL) begin
        ofs <= pwdata[3:0];
        ofs_toggle <= !ofs_toggle;
      end

      if (write && paddr == INT) begin
        if (in_range && covered) begin
          n_int <= pwdata[5:0];
          frac <= frac_staged;
          word_written <= 1'b1;
        end else begin
          word_err <= 1'b1;
        end
      end

      // Sticky flags, cleared by writing ones, where a new event wins over the clear
      if (write && paddr == STATUS) begin
        if (pwdata[1]) lol <= 1'b0;
        if (pwdata[2]) cal_fail <= 1'b0;
        if (pwdata[3]) word_err <= 1'b0;
      end
      if (lol_event) lol <= 1'b1;
      if (cal_fail_event) cal_fail <= 1'b1;
      if (word_refused) word_err <= 1'b1;
    end

  // Read data
  always_comb begin
    prdata = '0;
    if (read && known)
      case (paddr)
        CTRL:    prdata = {27'd0, out_force, trim, dither_enable, cal_enable, enable};
        FRAC:    prdata = frac;
        INT:     prdata = {26'd0, n_int};
        STATUS:  prdata = 32'({bal, icode, band, state, word_err, cal_fail, lol, lock});
        COUNT:   prdata = {22'd0, count};
        CAL:     prdata = {28'd0, ofs};
        default: prdata = {10'd0, grid[grid_index]};
      endcase
  end

endmodule
