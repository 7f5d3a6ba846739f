// Start-up, training and relock sequencer on ref. From reset it enables the bias and then the
// regulator, stops CLK_OUT, searches the band with the modulus at 16, restarts the mmd on a
// ref edge and lets the loop acquire. The first lock after reset or a TRIM change is at the
// training word, where bal searches once the counts agree and lms then trains the grid, with
// CLK_OUT stopped. bal searches in the same way, before LOCK, at any acquisition while no band
// has a bal value yet. The loop then relocks at the requested word, or stays at the training
// word with WORD_ERR if the requested word's period does not fit in the range just learned. A
// word write or a slip goes back through the stop, so CLK_OUT never shows a trial band, and a
// slip during acquisition moves the band one step toward the count. LOCK must come within
// LOCK_WAIT cycles of the end of the band search, or of the end of bal's search where it runs,
// or LOL is set and the band is searched again. Slips during the acquisition or bal's search
// do not restart that time.
module seq #(
  parameter int BIAS_WAIT = 200,
  parameter int LDO_WAIT = 500,
  parameter int STOP_WAIT = 8,
  parameter int SYNC_CYCLES = 2,
  parameter int LOCK_WAIT = 2000
) (
  input  logic        ref_clk,
  input  logic        rst_n,

  input  logic        enable,
  input  logic        cal_enable,
  input  logic        trim_request,
  input  logic [5:0]  request_int,
  input  logic [31:0] request_frac,
  input  logic        word_written,

  output logic        search_start,
  input  logic        search_done,
  input  logic [5:0]  search_band,
  output logic        reciprocal_start,
  input  logic        reciprocal_ready,
  input  logic        slopes_ready,
  input  logic [5:0]  table_icode,

  output logic        lockdet_enable,
  input  logic        locked,
  input  logic        counted,
  input  logic        slip,
  input  logic        fast,

  output logic        lms_train,
  output logic        lms_run,
  input  logic        lms_done,
  output logic        acquired,
  input  logic        bal_searched,
  input  logic        bal_known,
  output logic        lock_timeout,
  input  logic        request_fits,
  output logic        word_refused,

  output logic [3:0]  state,
  output logic        bias_en,
  output logic        ldo_en,
  output logic        searching,
  output logic        sync,
  output logic        div_reset,
  output logic        lock,
  output logic [5:0]  band,
  output logic [5:0]  icode,
  output logic        trim,
  output logic [5:0]  n_int,
  output logic [31:0] frac,
  output logic        grid_hold,
  output logic        rare_wraps
);

  typedef enum logic [3:0] {
    OFF     = 4'd0,
    BIAS    = 4'd1,
    LDO     = 4'd2,
    STOP    = 4'd3,
    SEARCH  = 4'd4,
    SYNC    = 4'd5,
    ACQUIRE = 4'd6,
    TRAIN   = 4'd7,
    RUN     = 4'd8,
    BALANCE = 4'd9
  } state_t;

  // Training words 16.37 (long range) and 30.37 (short range)
  localparam logic [31:0] TRAIN_FRAC = 32'h5EB8_51EC;

  state_t      current;
  logic [9:0]  timer;
  logic        pending_train, search_seen, done_sync_1, lms_finished;
  logic        trim_applied;
  logic [1:0]  searched_sync, known_sync;
  logic        watching;
  logic [10:0] watchdog;

  assign state = current;

  // lms done and bal's search cross from div
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      {lms_finished, done_sync_1} <= '0;
      searched_sync <= '0;
      known_sync <= '0;
    end else begin
      {lms_finished, done_sync_1} <= {done_sync_1, lms_done};
      searched_sync <= {searched_sync[0], bal_searched};
      known_sync <= {known_sync[0], bal_known};
    end

  // bal searches and tracks from the end of each acquisition
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) acquired <= 1'b0;
    else acquired <= current == BALANCE || current == TRAIN || current == RUN || (current == ACQUIRE && counted);

  // R2: lms holds the grid while k FRAC is within 0.03 of an integer for k = 2 to 8, or
  // FRAC within 0.05 of one, so the grid is learned only where the residue sweeps fast
  function automatic logic holds_grid(input logic [31:0] fraction);
    logic [15:0] part, near;
    logic        result;
    result = fraction[31:16] < 16'd3277 || fraction[31:16] > 16'd62259;
    for (int k = 2; k <= 8; k++) begin
      part = 16'(fraction[31:16] * k);
      near = part[15] ? 16'(-part) : part;
      if (near < 16'd1966) result = 1'b1;
    end
    return result;
  endfunction

  // Within 2^-10 of an integer the residue wraps at most once in 1024 edges, too seldom for
  // lms's gain to follow the die's temperature, so there the edges borrow periods (lms)
  function automatic logic wraps_rarely(input logic [31:0] fraction);
    return fraction[31:22] == '0 || fraction[31:22] == '1;
  endfunction

  // The word that the loop runs at, changed only while div is held
  task automatic load_word();
    if (pending_train) begin
      n_int <= trim_request ? 6'd30 : 6'd16;
      frac <= TRAIN_FRAC;
      grid_hold <= 1'b0;
      rare_wraps <= 1'b0;
    end else if (!request_fits) begin
      word_refused <= 1'b1;
    end else begin
      n_int <= request_int;
      frac <= request_frac;
      grid_hold <= holds_grid(request_frac);
      rare_wraps <= wraps_rarely(request_frac);
    end
  endtask

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      current <= OFF;
      timer <= '0;
      pending_train <= 1'b1;
      search_seen <= 1'b0;
      trim_applied <= 1'b0;
      bias_en <= 1'b0;
      ldo_en <= 1'b0;
      searching <= 1'b0;
      sync <= 1'b1;
      div_reset <= 1'b1;
      lock <= 1'b0;
      band <= 6'd32;
      icode <= 6'd15;
      trim <= 1'b0;
      n_int <= 6'd16;
      frac <= TRAIN_FRAC;
      grid_hold <= 1'b0;
      rare_wraps <= 1'b0;
      search_start <= 1'b0;
      reciprocal_start <= 1'b0;
      lockdet_enable <= 1'b0;
      lms_train <= 1'b0;
      lms_run <= 1'b0;
      word_refused <= 1'b0;
      watching <= 1'b0;
      watchdog <= '0;
      lock_timeout <= 1'b0;
    end else begin
      search_start <= 1'b0;
      reciprocal_start <= 1'b0;
      word_refused <= 1'b0;
      lock_timeout <= 1'b0;
      timer <= timer + 1'b1;
      if (watching && !(&watchdog)) watchdog <= watchdog + 1'b1;

      // A TRIM change is trained again, and a word write moves the loop, from any state
      if (trim_request != trim_applied && cal_enable) pending_train <= 1'b1;

      if (!enable) begin
        current <= OFF;
        bias_en <= 1'b0;
        ldo_en <= 1'b0;
        searching <= 1'b0;
        sync <= 1'b1;
        div_reset <= 1'b1;
        lock <= 1'b0;
        lockdet_enable <= 1'b0;
        lms_train <= 1'b0;
        lms_run <= 1'b0;
        pending_train <= cal_enable;
        watching <= 1'b0;
        watchdog <= '0;
        timer <= '0;
      end else if (watching && watchdog >= 11'(LOCK_WAIT - 1) && current != BALANCE) begin
        // No lock in time: LOL, and the search again
        lock_timeout <= 1'b1;
        watching <= 1'b0;
        watchdog <= '0;
        current <= STOP;
        lock <= 1'b0;
        lockdet_enable <= 1'b0;
        lms_train <= 1'b0;
        lms_run <= 1'b0;
        timer <= '0;
      end else if ((word_written || trim_request != trim_applied) && current > STOP) begin
        // Every later state stops CLK_OUT first
        current <= STOP;
        lock <= 1'b0;
        lms_train <= 1'b0;
        lms_run <= 1'b0;
        watching <= 1'b0;
        watchdog <= '0;
        timer <= '0;
      end else begin
        case (current)
          OFF: begin
            bias_en <= 1'b1;
            timer <= '0;
            current <= BIAS;
          end

          BIAS:
            if (timer == 10'(BIAS_WAIT - 1)) begin
              ldo_en <= 1'b1;
              timer <= '0;
              current <= LDO;
            end

          LDO:
            if (timer == 10'(LDO_WAIT - 1)) begin
              timer <= '0;
              current <= STOP;
            end

          STOP:
            if (timer >= 10'(STOP_WAIT - 1)) begin
              // The loop word, the trim and 1/W are set while div is held
              load_word();
              trim <= trim_request;
              trim_applied <= trim_request;
              if (!cal_enable) pending_train <= 1'b0;
              lockdet_enable <= 1'b0;
              searching <= 1'b1;
              sync <= 1'b0;
              div_reset <= 1'b1;
              search_start <= 1'b1;
              reciprocal_start <= 1'b1;
              search_seen <= 1'b0;
              current <= SEARCH;
            end

          SEARCH: begin
            if (!search_done) search_seen <= 1'b1;
            if (search_seen && search_done && reciprocal_ready) begin
              band <= search_band;
              searching <= 1'b0;
              sync <= 1'b1;
              watching <= 1'b1;
              timer <= '0;
              current <= SYNC;
            end
          end

          // Band from the search or a step, then the mmd restarts on a ref edge
          SYNC: begin
            icode <= table_icode;
            if (timer >= 10'(SYNC_CYCLES - 1) && slopes_ready) begin
              sync <= 1'b0;
              div_reset <= 1'b0;
              lockdet_enable <= 1'b1;
              timer <= '0;
              current <= ACQUIRE;
            end
          end

          // The lock detector restarts one cycle after bal's search, so its old flags are not taken
          ACQUIRE: begin
            lockdet_enable <= 1'b1;
            if (slip) begin
              // A fast div needs a lower frequency, which is a higher band
              if (fast && band != 6'd63) band <= band + 1'b1;
              if (!fast && band != 6'd0) band <= band - 1'b1;
              sync <= 1'b1;
              div_reset <= 1'b1;
              lockdet_enable <= 1'b0;
              timer <= '0;
              current <= SYNC;
            end else if (pending_train || !known_sync[1]) begin
              // bal searches first, since a static offset can flag wide until bal has moved it
              if (counted && lockdet_enable) current <= BALANCE;
            end else if (locked && lockdet_enable) begin
              watching <= 1'b0;
              watchdog <= '0;
              lock <= 1'b1;
              lms_run <= cal_enable;
              current <= RUN;
            end
          end

          // bal's whole search; lockdet then qualifies again, over the training or the acquisition
          BALANCE:
            if (slip) begin
              timer <= '0;
              current <= STOP;
            end else if (searched_sync[1]) begin
              lockdet_enable <= 1'b0;
              watching <= 1'b1;
              watchdog <= '0;
              if (pending_train) begin
                lms_train <= 1'b1;
                current <= TRAIN;
              end else begin
                current <= ACQUIRE;
              end
            end

          TRAIN:
            if (slip) begin
              lms_train <= 1'b0;
              timer <= '0;
              current <= STOP;
            end else begin
              lockdet_enable <= 1'b1;
              if (lockdet_enable && locked) begin
                watching <= 1'b0;
                watchdog <= '0;
              end
              if (lms_finished) begin
                // Trained: on to the requested word
                lms_train <= 1'b0;
                pending_train <= 1'b0;
                watching <= 1'b0;
                watchdog <= '0;
                timer <= '0;
                current <= STOP;
              end
            end

          RUN: begin
            lms_run <= cal_enable;
            if (slip) begin
              lock <= 1'b0;
              lms_run <= 1'b0;
              timer <= '0;
              current <= STOP;
            end
          end

          default: current <= OFF;
        endcase
      end
    end

endmodule
