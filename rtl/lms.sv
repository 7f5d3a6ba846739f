// Grid and gain calibration and the pfd's balance trim from the sampler sign, on the falling
// edge of div. Each edge moves GRID(j) and GRID(j+1) of its segment by mu (s - mean s),
// weighted by its position in the segment, where s is +1 when FB was late, and GRID(0)'s
// share moves GRID(1) to GRID(8) the other way. While the word holds the grid (near-integer
// words and small ratios), a single gain instead scales phi by the signs just after each wrap
// of the residue or change of borrow. Within 2^-10 of an integer word the residue seldom or
// never wraps, so there the edges borrow a period at random (dtcmap) and the gain keeps
// following the dtc as the die warms or cools. A segment is trained once it has taken 64 updates
// since the training started. Every 1024 updates mu moves down from 2^-10 toward 2^-16, the
// grid is checked, and a grid that passed over a healthy window becomes the last good grid,
// which a failed check puts back. Training runs mu's schedule twice, the second time with
// edges that borrow a whole period (borrowing, to dtcmap), so that it reaches past the codes
// of one period.
//
// The running mean of s drives bal, which moves the pump's balance point onto the sampler's
// threshold. A higher bal moves the balance point later, so the loop holds FB later against
// REF. bal holds still from the div reset through the acquisition, then searches (a binary
// search over the whole range while no band has settled, otherwise plus or minus 16 codes
// around the band's start value), and then tracks by one code per 1024 edges outside a dead
// zone of plus or minus 1/4 on the mean (per 256 edges in training while the mean is beyond
// 1/2). Each band keeps the value it last settled at.
module lms #(
  parameter int BAL_BITS = 9
) (
  input  logic             div,
  input  logic             rst_n,
  input  logic             div_rst_n,
  input  logic             train,
  input  logic             run,
  input  logic             grid_hold,
  input  logic             rare_wraps,
  input  logic             acquired,
  input  logic             ofs_toggle,
  input  logic [5:0]       band,
  input  logic             trim,
  input  logic             sign,
  input  logic [19:0]      position,
  input  logic             borrowed,
  input  logic [3:0]       residue_top,
  input  logic             clip,
  input  logic [23:0]      inv_w,
  output logic [8:0][21:0] grid,
  output logic [23:0]      inv_w_scaled,
  output logic [BAL_BITS-1:0] bal,
  output logic             bal_searched,
  output logic             bal_known,
  output logic             done,
  output logic             failed,
  output logic             borrowing
);

  localparam int MU_FIRST = 10;
  localparam int MU_LAST = 16;
  localparam int WINDOW = 1024;
  localparam int TRAINED_UPDATES = 64;
  localparam int STUCK_EDGES = 4096;
  localparam int UNHEALTHY_RUN = 256;
  localparam int SEARCH_EDGES = 256;
  localparam int TRACK_EDGES = 1024;
  localparam int TRAIN_TRACK_EDGES = 256;
  localparam int BLANK_EDGES = 256;
  localparam int LOCAL_REACH = 16;
  localparam logic signed [11:0] DEAD_ZONE = 12'sd256;
  localparam logic signed [11:0] FAR_OFF = 12'sd512;
  localparam logic [BAL_BITS-1:0] BAL_MIDDLE = 1 << (BAL_BITS - 1);
  localparam logic [BAL_BITS-1:0] BAL_TOP = '1;
  localparam logic [16:0] GAIN_ONE = 17'd65536;
  localparam logic [16:0] GAIN_LOW = 17'd49152;
  localparam logic [16:0] GAIN_HIGH = 17'd81920;

  // Reset grids of 3.64 ps a code (trim 0) and 2.07 ps a code (trim 1), 32 codes a segment,
  // in 2^-32 reference periods
  localparam logic [29:0] SEGMENT_LONG = 30'd195616 << 8;
  localparam logic [29:0] SEGMENT_SHORT = 30'd111302 << 8;

  // Modes from ref
  logic [1:0] train_sync, run_sync, acquired_sync;
  logic [2:0] ofs_sync;
  logic       train_prev, training, starting, active;

  always_ff @(negedge div or negedge div_rst_n)
    if (!div_rst_n) begin
      train_sync <= '0;
      run_sync <= '0;
      acquired_sync <= '0;
      train_prev <= 1'b0;
    end else begin
      train_sync <= {train_sync[0], train};
      run_sync <= {run_sync[0], run};
      acquired_sync <= {acquired_sync[0], acquired};
      train_prev <= train_sync[1];
    end

  // OFS writes cross as a toggle, whose history survives the div reset
  always_ff @(negedge div or negedge rst_n)
    if (!rst_n) ofs_sync <= '0;
    else ofs_sync <= {ofs_sync[1:0], ofs_toggle};

  assign training = train_sync[1];
  assign starting = training && !train_prev;
  assign active = training || run_sync[1];

  // Sign and positions aligned to it: the sign taken at one falling edge belongs to the
  // code set two falling edges before, whose position was set one edge before that
  logic        sign_taken, clip_aligned, borrowed_1, borrowed_2;
  logic [19:0] position_1, position_2, position_3;

  always_ff @(negedge div or negedge div_rst_n)
    if (!div_rst_n) begin
      sign_taken <= 1'b0;
      clip_aligned <= 1'b0;
      position_1 <= '0;
      position_2 <= '0;
      position_3 <= '0;
      borrowed_1 <= 1'b0;
      borrowed_2 <= 1'b0;
    end else begin
      sign_taken <= sign;
      clip_aligned <= clip;
      position_1 <= position;
      position_2 <= position_1;
      position_3 <= position_2;
      borrowed_1 <= borrowed;
      borrowed_2 <= borrowed_1;
    end

  // The first edges after a reset of div carry no aligned position
  logic [2:0] filled;

  always_ff @(negedge div or negedge div_rst_n)
    if (!div_rst_n) filled <= '0;
    else if (!(&filled)) filled <= filled + 1'b1;

  // Error against the running mean, in 2^-10
  logic signed [11:0] mean;
  logic signed [12:0] error, target;

  assign target = sign_taken ? 13'sd1024 : -13'sd1024;
  assign error = target - 13'(mean);

  // The mean runs on every edge once the positions are aligned, so it is fresh when bal
  // starts to search at the end of an acquisition
  always_ff @(negedge div or negedge rst_n)
    if (!rst_n) mean <= '0;
    else if (&filled) mean <= mean + 12'(error >>> 6);

  // Balance trim
  typedef enum logic [1:0] {HELD, SEARCHING, TRACKING} bal_mode_t;

  localparam int PROBE_BITS = $clog2(BAL_BITS);

  bal_mode_t                 bal_mode;
  logic [63:0][BAL_BITS-1:0] settled_value;
  logic [63:0]               settled;
  logic                      any_settled;
  logic [BAL_BITS-1:0]       last_settled, start, base, trial, trial_kept, window_base;
  logic [PROBE_BITS-1:0]     probe_bit;
  logic [9:0]                bal_timer;
  logic [7:0]                blank_timer;
  logic                      bal_at_end, late, bal_step, ofs_written;
  logic [5:0]                below, above;

  assign below = band - 6'd1;
  assign above = band + 6'd1;
  assign bal_at_end = bal == '0 || bal == BAL_TOP;
  assign late = mean > 12'sd0;
  assign bal_searched = bal_mode == TRACKING;
  assign bal_known = any_settled;
  assign ofs_written = ofs_sync[2] != ofs_sync[1];

  // Start of a band: its own value, a neighbour's, the last one settled, or the middle code
  always_comb
    if (settled[band]) start = settled_value[band];
    else if (band != 6'd0 && settled[below]) start = settled_value[below];
    else if (band != 6'd63 && settled[above]) start = settled_value[above];
    else if (any_settled) start = last_settled;
    else start = BAL_MIDDLE;

  // Window of the search around the start, kept inside the range
  always_comb
    if (start < BAL_BITS'(LOCAL_REACH)) window_base = '0;
    else if (start > BAL_TOP - BAL_BITS'(2 * LOCAL_REACH - 1)) window_base = BAL_TOP - BAL_BITS'(2 * LOCAL_REACH - 1);
    else window_base = start - BAL_BITS'(LOCAL_REACH);

  // The probed bit stays when FB came early on the mean
  assign trial_kept = late ? trial & ~(BAL_BITS'(1) << probe_bit) : trial;

  always_ff @(negedge div or negedge rst_n)
    if (!rst_n) begin
      bal_mode <= HELD;
      bal <= BAL_MIDDLE;
      base <= '0;
      trial <= '0;
      probe_bit <= '0;
      bal_timer <= '0;
      bal_step <= 1'b0;
      settled <= '0;
      settled_value <= '0;
      any_settled <= 1'b0;
      last_settled <= BAL_MIDDLE;
    end else begin
      bal_step <= 1'b0;
      if (acquired_sync[1]) bal_timer <= bal_timer + 1'b1;

      if (filled == '0) begin
        // First edge after the div reset: the band's start, held through the acquisition
        bal_mode <= HELD;
        bal_step <= bal != start;
        bal <= start;
      end else if (bal_mode == HELD) begin
        if (acquired_sync[1] && &filled) begin
          if (any_settled) begin
            base <= window_base;
            trial <= BAL_BITS'(LOCAL_REACH);
            probe_bit <= PROBE_BITS'($clog2(LOCAL_REACH));
            bal <= window_base + BAL_BITS'(LOCAL_REACH);
          end else begin
            base <= '0;
            trial <= BAL_MIDDLE;
            probe_bit <= PROBE_BITS'(BAL_BITS - 1);
            bal <= BAL_MIDDLE;
          end
          bal_step <= bal != (any_settled ? window_base + BAL_BITS'(LOCAL_REACH) : BAL_MIDDLE);
          bal_timer <= '0;
          bal_mode <= SEARCHING;
        end
      end else if (!acquired_sync[1]) begin
        // Stopped, and held until the next acquisition has ended
      end else if (bal_mode == SEARCHING) begin
        if (bal_timer == 10'(SEARCH_EDGES - 1)) begin
          bal_timer <= '0;
          if (probe_bit == '0) begin
            bal_step <= trial_kept != trial;
            bal <= base + trial_kept;
            settled[band] <= 1'b1;
            settled_value[band] <= base + trial_kept;
            any_settled <= 1'b1;
            last_settled <= base + trial_kept;
            bal_mode <= TRACKING;
          end else begin
            bal_step <= 1'b1;
            trial <= trial_kept | BAL_BITS'(1) << (probe_bit - 1'b1);
            bal <= base + (trial_kept | BAL_BITS'(1) << (probe_bit - 1'b1));
            probe_bit <= probe_bit - 1'b1;
          end
        end
      end else if (bal_timer == 10'(TRACK_EDGES - 1)
                   || (training && bal_timer == 10'(TRAIN_TRACK_EDGES - 1) && (mean > FAR_OFF || mean < -FAR_OFF))) begin
        // Tracking: one code a window outside the dead zone; inside it the band has settled.
        // The search before training sees the reset grid's wide spread of FB and can land
        // several codes off, so in training a mean beyond 1/2 ends the window four times sooner.
        bal_timer <= '0;
        if (mean > DEAD_ZONE) begin
          if (bal != '0) begin
            bal <= bal - 1'b1;
            bal_step <= 1'b1;
          end
        end else if (mean < -DEAD_ZONE) begin
          if (bal != BAL_TOP) begin
            bal <= bal + 1'b1;
            bal_step <= 1'b1;
          end
        end else begin
          settled[band] <= 1'b1;
          settled_value[band] <= bal;
          any_settled <= 1'b1;
          last_settled <= bal;
        end
      end
    end

  // Grid updates wait four time constants of the mean after a bal step or an OFS write
  logic blank_ofs;

  always_ff @(negedge div or negedge rst_n)
    if (!rst_n) begin
      blank_timer <= '0;
      blank_ofs <= 1'b0;
    end else begin
      if (bal_step || ofs_written) blank_timer <= 8'(BLANK_EDGES - 1);
      else if (blank_timer != '0) blank_timer <= blank_timer - 1'b1;

      if (ofs_written) blank_ofs <= 1'b1;
      else if (blank_timer == '0) blank_ofs <= 1'b0;
    end

  // Segment, weight and the two steps at mu = 2^-10, in 2^-32 reference periods
  logic [2:0]         segment;
  logic [8:0]         weight;
  logic signed [21:0] upper_step, lower_step;
  logic [2:0]         shift;
  logic [3:0]         lower_point, upper_point;

  assign segment = position_2[19:17];
  assign weight = {1'b0, position_2[16:9]};
  assign lower_point = {trim, segment - 3'd1};
  assign upper_point = {trim, segment};
  assign upper_step = error * $signed(weight);
  assign lower_step = (22'(error) <<< 8) - upper_step;

  // Jumps of the delay for the gain: a step of a quarter period or more in the residue plus
  // the borrowed period, down (the carry of a small FRAC, or the end of a borrow) or up (the
  // missing carry of a FRAC near 1, or a borrow); near 1/2 or 1/3 every edge is one. The
  // residue runs five edges ahead of the aligned position, so its top bits wait that long.
  logic [4:0][3:0]   tops;
  logic [4:0]        delay_top, delay_before;
  logic signed [5:0] delay_step;
  logic              jump_down, jump_up;

  assign delay_top = {borrowed_2, tops[4]};
  assign delay_step = $signed({1'b0, delay_top}) - $signed({1'b0, delay_before});
  assign jump_down = delay_step <= -6'sd4;
  assign jump_up = delay_step >= 6'sd4;

  always_ff @(negedge div or negedge div_rst_n)
    if (!div_rst_n) begin
      tops <= '0;
      delay_before <= '0;
    end else begin
      tops <= {tops[3:0], residue_top};
      delay_before <= delay_top;
    end

  // State
  logic [15:0][29:0]     bank;
  logic [8:1][21:0]      good, candidate;
  logic [15:0]           trained;
  logic [7:0][6:0]       visits;
  logic [16:0]           gain;
  logic [4:0]            mu;
  logic [9:0]            updates;
  logic [12:0]           run_length;
  logic                  window_unhealthy, frozen, trained_done, sign_before;

  logic [8:0][21:0] current;

  logic [7:0][29:0] selected;

  assign selected = trim ? bank[15:8] : bank[7:0];
  assign current[0] = '0;

  for (genvar j = 1; j <= 8; j++) begin : point
    assign current[j] = selected[j-1][29:8];
  end

  assign grid = current;

  // Checks of the current grid
  logic monotonic, covered, healthy;

  always_comb begin
    monotonic = 1'b1;
    for (int j = 0; j < 8; j++)
      if (current[j+1] <= current[j]) monotonic = 1'b0;
  end

  assign covered = {1'b0, current[8]} >= {2'b0, inv_w_scaled[23:3]};
  assign healthy = !window_unhealthy && !bal_at_end;

  // An update of the grid needs an aligned, unclipped edge and a word that does not hold it
  logic use_edge, update, tune_gain, checkpoint, stuck;

  assign use_edge = active && !frozen && &filled && !clip_aligned && blank_timer == '0;
  assign update = use_edge && !grid_hold;
  // The gain does not wait for bal's steps. bal's search after a relock lasts 1280 edges,
  // most of a dwell, while the mean's lag after one step reaches only a few wrap edges and
  // moves the gain by well under 0.2 %. It learns from the end of the acquisition's count
  // test on, before LOCK.
  assign tune_gain = (active || acquired_sync[1]) && !frozen && &filled && !clip_aligned && !(blank_ofs && blank_timer != '0)
                     && grid_hold && (jump_down || jump_up);
  assign checkpoint = update && updates == 10'(WINDOW - 1);
  assign stuck = run_length >= 13'(STUCK_EDGES) && bal_at_end;
  assign shift = 3'(mu - 5'(MU_FIRST));

  logic signed [18:0] gain_next;
  logic signed [12:0] gain_step;
  logic [9:0]         since_restart;

  always_ff @(negedge div or negedge div_rst_n)
    if (!div_rst_n) since_restart <= '0;
    else if (!(&since_restart)) since_restart <= since_restart + 1'b1;

  // For the first 1023 edges after each restart of the mmd the gain steps four times as far,
  // since the die may have warmed or cooled since the gain last learned: a grid trained at
  // -40 C needs a gain of about 1.15 at 125 C at slow, which the smaller step alone takes
  // over 6 us to reach even where every edge is a wrap
  assign gain_step = &since_restart ? error >>> 6 : error >>> 4;
  assign gain_next = $signed({2'b00, gain}) + (jump_down ? 19'(gain_step) : -19'(gain_step));

  // Gain while the grid is held, 2^-16 a step
  always_ff @(negedge div or negedge rst_n)
    if (!rst_n) gain <= GAIN_ONE;
    else if (tune_gain) gain <= gain_next < GAIN_LOW ? GAIN_LOW : gain_next > GAIN_HIGH ? GAIN_HIGH : gain_next;

  // Training runs the mu schedule twice. The first pass learns the grid on the residue alone,
  // whose codes reach one period. At its end the points above the reach are put on the line of
  // the highest segment that the reach covers whole, and in the second pass the edges borrow a
  // whole period at random (dtcmap), so the codes reach two periods or GRID(8), whichever is
  // less: the whole grid wherever the dtc's range is under twice the training word's period,
  // and past the codes that any word uses at any temperature wherever it is more. Borrowing
  // from the first edge, or before the lower points have settled, leaves the whole grid shifted
  // by tens of ps, which only the edges of segment 0 pull back.
  logic [21:0] reach;

  logic second;

  // Where the residue wraps rarely the edges borrow while lms runs, so the gain keeps learning
  // there. The acquisition runs without, so that a gain left stale where no edge can borrow
  // (16.0 to 16.001, whose carries are rare) flags no wide pulse before LOCK.
  assign borrowing = !frozen && (training ? second : active && grid_hold && rare_wraps);
  assign reach = borrowing ? {inv_w_scaled[23:3], 1'b0} : {1'b0, inv_w_scaled[23:3]};

  // Steps of GRID(1) to GRID(8) for one edge. GRID(0) stays at zero, so its share of an edge
  // in segment 0 moves every other point the other way. In training, while the codes reach
  // only part of the grid, the points above the segment that holds the reach move with that
  // segment's lower point, and its upper point learns the segment's width. Without both, a
  // reset grid of the wrong dtc gain leaves the points above shifted by tens of ps, which
  // only the lower segments see and which outlasts the training.
  logic [2:0]         top;
  logic               follow;
  logic signed [21:0] point_step [1:8];
  logic [29:0]        top_width;

  assign follow = training && top != 3'd0 && reach < current[8];

  // Through the first window of the second pass, the points that the first pass learned whole
  // (GRID(1) to GRID(anchor)) hold while the points above, just put on the line, learn against
  // them. The loop takes up the mean of every edge's error, so while the upper points are still
  // off, the lower ones would see the opposite error and shift together.
  logic [2:0] anchor;
  logic       anchored;

  assign anchored = training && second && mu == 5'(MU_FIRST) && anchor != 3'd0;
  // GRID(top) - GRID(top - 1): the highest segment that the reach covers whole
  assign top_width = top == 3'd1 ? selected[0] : selected[top - 3'd1] - selected[top - 3'd2];

  always_comb begin
    top = '0;
    for (int j = 1; j <= 7; j++)
      if (current[j] <= reach) top = 3'(j);
  end

  always_comb begin
    logic signed [21:0] top_step;

    for (int j = 1; j <= 8; j++)
      if (j == segment) point_step[j] = lower_step;
      else if (j == segment + 1) point_step[j] = upper_step;
      else point_step[j] = '0;

    top_step = segment == top ? lower_step + upper_step : point_step[top];
    for (int j = 1; j <= 8; j++)
      if (follow && j == top) point_step[j] = top_step;
      else if (follow && j > top) point_step[j] = top_step + (segment == top ? upper_step : 22'sd0);

    // While the points up to the anchor hold, an edge moves only the points above it
    if (anchored) begin
      for (int j = 1; j <= 8; j++)
        if (3'(j - 1) < anchor) point_step[j] = '0;
    end else if (segment == 3'd0) begin
      for (int j = 1; j <= 8; j++) point_step[j] = point_step[j] - lower_step;
    end
  end

  function automatic logic [29:0] moved(input logic [29:0] point, input logic signed [21:0] step,
                                        input logic [2:0] by);
    logic signed [31:0] sum;
    sum = $signed({2'b00, point}) + 32'(step >>> by);
    if (sum < 0) return '0;
    if (sum > $signed({2'b00, {30{1'b1}}})) return '1;
    return sum[29:0];
  endfunction

  always_ff @(negedge div or negedge rst_n)
    if (!rst_n) begin
      for (int j = 1; j <= 8; j++) begin
        bank[j-1] <= 30'(j) * SEGMENT_LONG;
        bank[j+7] <= 30'(j) * SEGMENT_SHORT;
        good[j] <= 22'((30'(j) * SEGMENT_LONG) >> 8);
        candidate[j] <= 22'((30'(j) * SEGMENT_LONG) >> 8);
      end
      trained <= '0;
      visits <= '0;
      mu <= 5'(MU_FIRST);
      updates <= '0;
      run_length <= '0;
      sign_before <= 1'b0;
      window_unhealthy <= 1'b0;
      frozen <= 1'b0;
      failed <= 1'b0;
      trained_done <= 1'b0;
      anchor <= '0;
      second <= 1'b0;
    end else if (starting) begin
      for (int j = 1; j <= 8; j++) begin
        good[j] <= current[j];
        candidate[j] <= current[j];
      end
      visits <= '0;
      mu <= 5'(MU_FIRST);
      updates <= '0;
      run_length <= '0;
      window_unhealthy <= 1'b0;
      frozen <= 1'b0;
      failed <= 1'b0;
      trained_done <= 1'b0;
      anchor <= '0;
      second <= 1'b0;
    end else if (active && !frozen && &filled) begin
      // Stuck-sign watch
      if (sign_taken != sign_before) run_length <= '0;
      else if (!(&run_length)) run_length <= run_length + 1'b1;
      sign_before <= sign_taken;

      if (checkpoint) window_unhealthy <= 1'b0;
      else if (run_length >= 13'(UNHEALTHY_RUN)) window_unhealthy <= 1'b1;

      // Grid
      if (update)
        for (int j = 1; j <= 8; j++)
          bank[{trim, 3'(j - 1)}] <= moved(bank[{trim, 3'(j - 1)}], point_step[j], shift);

      if (update) begin
        if (!(&visits[segment])) visits[segment] <= visits[segment] + 1'b1;
        if (visits[segment] >= 7'(TRAINED_UPDATES - 1)) trained[{trim, segment}] <= 1'b1;
        updates <= updates + 1'b1;

        // A word that reaches an untrained segment starts mu again
        if (!training && !trained[{trim, segment}]) begin
          mu <= 5'(MU_FIRST);
          updates <= '0;
        end
      end

      if (checkpoint) begin
        if (mu != 5'(MU_LAST)) mu <= mu + 1'b1;
        if (mu == 5'(MU_LAST - 1) && training && (second || !follow)) trained_done <= 1'b1;

        if (monotonic && covered) begin
          if (healthy)
            for (int j = 1; j <= 8; j++) good[j] <= candidate[j];
          for (int j = 1; j <= 8; j++) candidate[j] <= current[j];
        end

        // The end of the first pass, with points above the reach: GRID(top + 1) and the points
        // above go on the line of the highest segment that the reach covers whole, GRID(top)
        // plus its width a segment (the top segment is reached only in part, so its own width
        // is the less sure), and the second pass starts
        if (mu == 5'(MU_LAST - 1) && training && !second && follow) begin
          for (int j = 1; j <= 8; j++)
            if (3'(j - 1) >= top)
              bank[{trim, 3'(j - 1)}] <= selected[top - 3'd1] + 30'(j - 32'(top)) * top_width;
          anchor <= top;
          second <= 1'b1;
          mu <= 5'(MU_FIRST);
        end
      end

      // A failed calibration puts the last good grid back and stops here until the next training
      if ((checkpoint && !(monotonic && covered)) || stuck) begin
        for (int j = 1; j <= 8; j++) bank[{trim, 3'(j - 1)}] <= {good[j], 8'd0};
        frozen <= 1'b1;
        failed <= 1'b1;
      end
    end

  assign done = training && train_prev && (trained_done || failed);

  // phi scaled by the gain, registered because inv_w holds still while div runs
  logic [40:0] scaled;

  assign scaled = inv_w * gain;

  always_ff @(negedge div or negedge rst_n)
    if (!rst_n) inv_w_scaled <= '0;
    else inv_w_scaled <= scaled[39:16];

endmodule
