// The logic of tileclock: registers, sequencer, band search and lock detector on ref, and the
// fractional path with its calibration on the falling edge of div. Everything that div reads
// from ref (word, 1/W, trim, grid hold) changes only while the div domain is held in reset,
// which seq keeps from the search until sync falls. lms publishes its grid every 16 div
// cycles through a toggle handshake, and that copy on ref feeds the registers, the slope
// table and the segment search, so a multi-bit grid word never crosses while it moves.
module tileclock_ctrl #(
  parameter int BIAS_WAIT = 200,
  parameter int LDO_WAIT = 500,
  parameter int BAL_BITS = 9
) (
  input  logic        ref_clk,
  input  logic        rst_n,

  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [5:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,

  input  logic        div,
  input  logic        sign,
  input  logic        wide,
  input  logic [9:0]  count,

  output logic [4:0]  p,
  output logic        ext,
  output logic        sync,
  output logic [7:0]  code,
  output logic        trim,
  output logic [5:0]  band,
  output logic [5:0]  icode,
  output logic        hold,
  output logic [3:0]  ofs,
  output logic [BAL_BITS-1:0] bal,
  output logic        en,
  output logic        gate,
  output logic        bias_en,
  output logic        ldo_en,
  output logic        lock,
  output logic        lol
);

  // Registers
  logic        enable, cal_enable, dither_enable, trim_request, out_force, word_written;
  logic [5:0]  request_int;
  logic [31:0] request_frac;
  logic        lol_event, cal_fail_event;
  logic [3:0]  state;
  logic [8:0][21:0] grid, grid_copy;
  logic [9:0]  last_count;
  logic        lol_sticky;
  logic        request_fits, word_refused;
  logic        ofs_toggle;
  logic [BAL_BITS-1:0] bal_seen;

  regs #(
    .BAL_BITS (BAL_BITS)
  ) registers (
    .ref_clk        (ref_clk),
    .rst_n          (rst_n),
    .psel           (psel),
    .penable        (penable),
    .pwrite         (pwrite),
    .paddr          (paddr),
    .pwdata         (pwdata),
    .prdata         (prdata),
    .pready         (pready),
    .pslverr        (pslverr),
    .enable         (enable),
    .cal_enable     (cal_enable),
    .dither_enable  (dither_enable),
    .trim           (trim_request),
    .out_force      (out_force),
    .n_int          (request_int),
    .frac           (request_frac),
    .word_written   (word_written),
    .ofs            (ofs),
    .ofs_toggle     (ofs_toggle),
    .lock           (lock),
    .lol_event      (lol_event),
    .cal_fail_event (cal_fail_event),
    .word_refused   (word_refused),
    .state          (state),
    .band           (band),
    .icode          (icode),
    .bal            (bal_seen),
    .grid           (grid_copy),
    .count          (last_count),
    .lol            (lol_sticky)
  );

  assign lol = lol_sticky;

  // Sequencer and its helpers on ref
  logic        search_start, search_done, searching, div_reset, lockdet_enable;
  logic [5:0]  search_band, table_icode, loop_band;
  logic [37:0] request_reach;
  logic        reciprocal_start, reciprocal_ready, slopes_ready;
  logic        locked, counted, slip, fast, lockdet_lol, lock_timeout;
  logic        lms_train, lms_run, lms_done, lms_failed, acquired, bal_searched, bal_known;
  logic [5:0]  n_int;
  logic [31:0] frac;
  logic [23:0] inv_w;
  logic        grid_hold, rare_wraps;

  seq #(
    .BIAS_WAIT (BIAS_WAIT),
    .LDO_WAIT  (LDO_WAIT)
  ) sequencer (
    .ref_clk          (ref_clk),
    .rst_n            (rst_n),
    .enable           (enable),
    .cal_enable       (cal_enable),
    .trim_request     (trim_request),
    .request_int      (request_int),
    .request_frac     (request_frac),
    .word_written     (word_written),
    .search_start     (search_start),
    .search_done      (search_done),
    .search_band      (search_band),
    .reciprocal_start (reciprocal_start),
    .reciprocal_ready (reciprocal_ready),
    .slopes_ready     (slopes_ready),
    .table_icode      (table_icode),
    .lockdet_enable   (lockdet_enable),
    .locked           (locked),
    .counted          (counted),
    .slip             (slip),
    .fast             (fast),
    .lms_train        (lms_train),
    .lms_run          (lms_run),
    .lms_done         (lms_done),
    .acquired         (acquired),
    .bal_searched     (bal_searched),
    .bal_known        (bal_known),
    .lock_timeout     (lock_timeout),
    .request_fits     (request_fits),
    .word_refused     (word_refused),
    .state            (state),
    .bias_en          (bias_en),
    .ldo_en           (ldo_en),
    .searching        (searching),
    .sync             (sync),
    .div_reset        (div_reset),
    .lock             (lock),
    .band             (loop_band),
    .icode            (icode),
    .trim             (trim),
    .n_int            (n_int),
    .frac             (frac),
    .grid_hold        (grid_hold),
    .rare_wraps       (rare_wraps)
  );

  assign en = lock || out_force;

  // The ring follows the trial bands during the search
  assign band = searching ? search_band : loop_band;

  // After training the requested word must still fit in the learned range (R5)
  assign request_reach = grid_copy[8] * {request_int, request_frac[31:22]};
  assign request_fits = request_reach >= 38'(1) << 34;

  bsearch band_search (
    .ref_clk    (ref_clk),
    .rst_n      (rst_n),
    .start      (search_start),
    .n_int      (n_int),
    .frac       (frac),
    .count      (count),
    .gate       (gate),
    .band       (search_band),
    .done       (search_done),
    .last_count (last_count)
  );

  reciprocal inverse (
    .ref_clk (ref_clk),
    .rst_n   (rst_n),
    .start   (reciprocal_start),
    .n_int   (n_int),
    .frac    (frac),
    .inv_w   (inv_w),
    .ready   (reciprocal_ready)
  );

  cptable pump_table (
    .band  (loop_band),
    .icode (table_icode)
  );

  lockdet lock_detector (
    .ref_clk (ref_clk),
    .div     (div),
    .rst_n   (rst_n),
    .enable  (lockdet_enable),
    .wide    (wide),
    .lock    (locked),
    .counted (counted),
    .lol     (lockdet_lol),
    .slip    (slip),
    .fast    (fast)
  );

  assign lol_event = lockdet_lol || lock_timeout;

  // CAL_FAIL crosses from div as a level and sets the sticky flag on its rise
  logic [2:0] failed_sync;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) failed_sync <= '0;
    else failed_sync <= {failed_sync[1:0], lms_failed};

  assign cal_fail_event = failed_sync[1] && !failed_sync[2];

  // div domain, held from the search until sync falls; the cp hold stays high until the
  // first falling edge of div after that, so the first FB edge has reset the pfd
  logic div_rst_n, started;

  assign div_rst_n = !div_reset;

  always_ff @(negedge div or negedge div_rst_n)
    if (!div_rst_n) started <= 1'b0;
    else started <= 1'b1;

  assign hold = !started;

  // Fractional path
  logic [31:0] residue;
  logic [19:0] position;
  logic        clip;
  logic [4:0]  loop_p;
  logic        loop_ext;
  logic [23:0] inv_w_scaled;
  logic        borrowing, borrowed;

  fracpath path (
    .div       (div),
    .rst_n     (div_rst_n),
    .ref_clk   (ref_clk),
    .ref_rst_n (rst_n),
    .n_int     (n_int),
    .frac      (frac),
    .inv_w     (inv_w_scaled),
    .grid      (grid_copy),
    .dither_en (dither_enable),
    .borrow_en (borrowing),
    .p         (loop_p),
    .ext       (loop_ext),
    .residue   (residue),
    .code      (code),
    .clip      (clip),
    .position  (position),
    .borrowed  (borrowed),
    .ready     (slopes_ready)
  );

  // Modulus 16 during the search, so that div4 is a quarter of the oscillator. The first
  // periods after sync run one oscillator period long when FRAC is 1/4 or more. They carry no
  // residue yet, so the first FB edge would otherwise come up to a period before its REF edge,
  // clear the pfd's UP left from sync, and let that REF edge raise UP again before hold falls.
  // The loop would then start one REF cycle off and pump the wrong way.
  assign {ext, p} = searching ? 6'd16 : {loop_ext, loop_p} + 6'(hold && frac[31:30] != 2'b00);

  lms #(
    .BAL_BITS (BAL_BITS)
  ) calibration (
    .div          (div),
    .rst_n        (rst_n),
    .div_rst_n    (div_rst_n),
    .train        (lms_train),
    .run          (lms_run),
    .grid_hold    (grid_hold),
    .rare_wraps   (rare_wraps),
    .acquired     (acquired),
    .ofs_toggle   (ofs_toggle),
    .band         (loop_band),
    .trim         (trim),
    .sign         (sign),
    .position     (position),
    .borrowed     (borrowed),
    .residue_top  (residue[31:28]),
    .clip         (clip),
    .inv_w        (inv_w),
    .grid         (grid),
    .inv_w_scaled (inv_w_scaled),
    .bal          (bal),
    .bal_searched (bal_searched),
    .bal_known    (bal_known),
    .done         (lms_done),
    .failed       (lms_failed),
    .borrowing    (borrowing)
  );

  // bal for STATUS, taken when two samples on ref agree; it moves at most once in 256 div cycles
  logic [2:0][BAL_BITS-1:0] bal_samples;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      bal_samples <= '0;
      bal_seen <= '0;
    end else begin
      bal_samples <= {bal_samples[1:0], bal};
      if (bal_samples[2] == bal_samples[1]) bal_seen <= bal_samples[2];
    end

  // Grid handshake. The copy on ref follows the grid directly while div is held, because
  // lms moves it only while div runs. Otherwise the published grid holds still for 16 div
  // cycles after each toggle, which is far longer than the two flops that take the toggle in.
  // The copy then changes on ref while div reads it in dtcmap, which is a timed path in lock
  // (a ref edge lies at least 1.3 ns before each falling edge of div).
  logic [8:0][21:0] published;
  logic [3:0]       publish_timer;
  logic             publish_toggle;
  logic [2:0]       toggle_sync;

  always_ff @(negedge div or negedge div_rst_n)
    if (!div_rst_n) publish_timer <= '0;
    else publish_timer <= publish_timer + 1'b1;

  always_ff @(negedge div or negedge rst_n)
    if (!rst_n) begin
      published <= '0;
      publish_toggle <= 1'b0;
    end else if (div_rst_n && &publish_timer) begin
      published <= grid;
      publish_toggle <= !publish_toggle;
    end

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      toggle_sync <= '0;
      grid_copy <= '0;
    end else begin
      toggle_sync <= {toggle_sync[1:0], publish_toggle};
      if (div_reset) grid_copy <= grid;
      else if (toggle_sync[2] != toggle_sync[1]) grid_copy <= published;
    end

endmodule
