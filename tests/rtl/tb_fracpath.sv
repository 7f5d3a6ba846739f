// Testbench of tileclock_frac around an ideal mmd, against the model's vectors.
`timescale 1ps/1fs
module tb_fracpath;

  localparam real REF_PERIOD = 10000.0;
  localparam real DIV_HIGH = 3000.0;

  // Presets
  int          n_int_arg, dither_arg, cycles, grid_word;
  longint      frac_arg, inv_w_arg;
  int          grid_arg [9];
  string       vector_path;

  logic             ref_clk = 1'b0;
  logic             div = 1'b0;
  logic             rst_n = 1'b1;
  logic [5:0]       n_int;
  logic [31:0]      frac;
  logic [23:0]      inv_w;
  logic [8:0][21:0] grid;
  logic             dither_en;
  logic [4:0]       p;
  logic             ext, clip, trim, sync, hold;
  logic [7:0]       code;
  logic [5:0]       band, icode;
  logic [3:0]       ofs;

  tileclock_frac dut (
    .ref_clk (ref_clk), .div (div), .rst_n (rst_n),
    .n_int (n_int), .frac (frac), .inv_w (inv_w), .grid (grid), .dither_en (dither_en),
    .band_in (6'd37), .icode_in (6'd21), .trim_in (1'b1), .ofs_in (4'd9),
    .p (p), .ext (ext), .code (code), .clip (clip),
    .band (band), .icode (icode), .trim (trim), .ofs (ofs), .sync (sync), .hold (hold)
  );

  int failures = 0;

  task automatic fail(input string message);
    failures++;
    if (failures <= 10) $display("FAIL %s", message);
  endtask

  initial begin
    if (!$value$plusargs("nint=%d", n_int_arg) || !$value$plusargs("frac=%d", frac_arg) ||
        !$value$plusargs("invw=%d", inv_w_arg) ||
        !$value$plusargs("dither=%d", dither_arg) || !$value$plusargs("cycles=%d", cycles) ||
        !$value$plusargs("vectors=%s", vector_path))
      $fatal(1, "FAIL missing plusargs: +nint +frac +invw +dither +cycles +vectors");
    for (int j = 0; j < 9; j++) begin
      if (!$value$plusargs($sformatf("grid%0d=%%d", j), grid_word))
        $fatal(1, "FAIL missing plusargs +grid0 to +grid8");
      grid_arg[j] = grid_word;
    end
    n_int = n_int_arg;
    frac = frac_arg;
    inv_w = inv_w_arg;
    dither_en = dither_arg != 0;
    for (int j = 0; j < 9; j++) grid[j] = grid_arg[j];
  end

  always #(REF_PERIOD / 2) ref_clk = !ref_clk;

  // Delay of a code in ps on a dtc that is linear between the grid points
  function automatic real code_delay(input int value);
    int  j;
    real low, high;
    j = value / 32;
    if (j > 7) j = 7;
    low = grid_arg[j] * REF_PERIOD / 2.0**24;
    high = grid_arg[j+1] * REF_PERIOD / 2.0**24;
    return low + (high - low) * (value - 32 * j) / 32.0;
  endfunction

  // Reset and start
  int ref_edges_to_sync = 0;

  initial begin
    #100 rst_n = 1'b0;
    #900;
    if (sync !== 1'b1 || hold !== 1'b1) fail("sync and hold are not high in reset");
    if ((^{code, p, ext, clip}) === 1'bx) fail("code or modulus unknown in reset");
    if (band !== 6'd37 || icode !== 6'd21 || trim !== 1'b1 || ofs !== 4'd9)
      fail("analog settings are not passed through");
    #24300 rst_n = 1'b1;
    while (sync === 1'b1) begin
      @(posedge ref_clk or negedge sync);
      if (sync === 1'b1) ref_edges_to_sync++;
    end
    if (sync !== 1'b0 || hold !== 1'b1) fail("hold did not stay high after sync fell");
    @(negedge div);
    #1 if (hold !== 1'b0) fail("hold still high after the first falling edge of div");
  end

  // Ideal mmd: the modulus set after falling edge k is the period from rising edge k+1
  real period_osc;
  real rise_time [$];
  int  code_at_rise [$];

  initial begin
    int modulus;
    real now;
    wait (rst_n === 1'b1);
    period_osc = REF_PERIOD * 2.0**32 / (n_int_arg * 2.0**32 + frac_arg);
    @(negedge sync);
    modulus = {ext, p};
    #(modulus * period_osc);
    repeat (cycles + 2) begin
      div = 1'b1;
      rise_time.push_back($realtime);
      code_at_rise.push_back(code);
      modulus = {ext, p};
      #DIV_HIGH div = 1'b0;
      #(modulus * period_osc - DIV_HIGH);
    end
  end

  // Per-cycle comparison with the model
  int     vectors, edge_count = 0;
  int     want_modulus, want_code, want_position, position_before;
  real    code_minus_x = 0.0, variance = 0.0;
  real    bin_sum [2] = '{0.0, 0.0};
  real    bin_variance [2] = '{0.0, 0.0};
  longint carry_sum = 0;
  int     clipped = 0;

  initial begin
    vectors = $fopen(vector_path, "r");
    if (vectors == 0) $fatal(1, "FAIL cannot open %s", vector_path);
  end

  always @(posedge div) position_before = dut.path.mapper.position;

  always @(negedge div) begin
    #100;
    if (edge_count < cycles) begin
      if ((^{code, p, ext, clip, sync, hold}) === 1'bx)
        fail($sformatf("unknown output after falling edge %0d: code %b p %b ext %b clip %b sync %b hold %b", edge_count, code, p, ext, clip, sync, hold));
      if ($fscanf(vectors, "%d %d %d\n", want_modulus, want_code, want_position) != 3)
        $fatal(1, "FAIL vector file ends at falling edge %0d", edge_count);
      if ({ext, p} != want_modulus || code != want_code || position_before != want_position)
        fail($sformatf("falling edge %0d: modulus %0d code %0d x %0d, model %0d %0d %0d",
                       edge_count, {ext, p}, code, position_before, want_modulus, want_code,
                       want_position));
      if (edge_count >= 3) carry_sum += {ext, p} - n_int_arg;
      if (clip) clipped++;
      else begin
        real fraction, error;
        fraction = (position_before % 4096) / 4096.0;
        error = code - position_before / 4096.0;
        code_minus_x += error;
        variance += fraction * (1.0 - fraction);
        bin_sum[fraction >= 0.5] += error;
        bin_variance[fraction >= 0.5] += fraction * (1.0 - fraction);
        if (dither_arg == 0 && (error > 0.5 || error < -0.5))
          fail($sformatf("falling edge %0d: rounded code %0d is off x %f", edge_count, code,
                         position_before / 4096.0));
      end
      edge_count++;
    end
  end

  // Verdict
  initial begin
    real sigma, edge_error, worst_error, largest_step, bound, mean_modulus;
    longint excess;
    wait (edge_count == cycles);
    #(2 * REF_PERIOD);

    // sync falls on the 24th rising edge of ref after rst_n rises
    if (ref_edges_to_sync != 24) fail($sformatf("sync fell after %0d ref edges", ref_edges_to_sync));

    // Dithered codes average to x, also among edges with a low or a high fraction, which
    // dither added after the truncation would miss by a quarter code
    sigma = $sqrt(variance);
    if (dither_arg != 0) begin
      if (code_minus_x > 4.0 * sigma + 1e-9 || code_minus_x < -4.0 * sigma - 1e-9)
        fail($sformatf("sum of code - x is %f against sigma %f", code_minus_x, sigma));
      for (int half = 0; half < 2; half++)
        if (bin_sum[half] > 4.0 * $sqrt(bin_variance[half]) + 1e-9 ||
            bin_sum[half] < -4.0 * $sqrt(bin_variance[half]) - 1e-9)
          fail($sformatf("sum of code - x is %f for fractions in half %0d, sigma %f",
                         bin_sum[half], half, $sqrt(bin_variance[half])));
    end

    // Mean modulus: the carries count frac exactly, within one, once the carry line is full
    excess = carry_sum * 64'sd4294967296 - longint'(cycles - 3) * frac_arg;
    mean_modulus = n_int_arg + real'(carry_sum) / (cycles - 3);
    if (excess >= 64'sd4294967296 || excess <= -64'sd4294967296)
      fail($sformatf("mean modulus %f is off the word", mean_modulus));

    // Delayed edges against the reference, from edge 4 on, where the pipeline is full
    largest_step = 0.0;
    for (int j = 0; j < 8; j++)
      if ((grid_arg[j+1] - grid_arg[j]) * REF_PERIOD / 2.0**24 / 32.0 > largest_step)
        largest_step = (grid_arg[j+1] - grid_arg[j]) * REF_PERIOD / 2.0**24 / 32.0;
    bound = (dither_arg != 0 ? 1.0 : 0.5) * largest_step + 0.01;
    worst_error = 0.0;
    if (clipped == 0)
      for (int n = 5; n < cycles; n++) begin
        edge_error = (rise_time[n] + code_delay(code_at_rise[n]) - n * REF_PERIOD)
                   - (rise_time[4] + code_delay(code_at_rise[4]) - 4 * REF_PERIOD);
        if (edge_error > worst_error) worst_error = edge_error;
        if (-edge_error > worst_error) worst_error = -edge_error;
      end
    if (worst_error > 2.0 * bound) fail($sformatf("edge error %f ps", worst_error));

    $display("tb_fracpath word %0d+%0d/2^32 dither %0d: %0d cycles, %0d clipped, sync after %0d ref edges",
             n_int_arg, frac_arg, dither_arg, edge_count, clipped, ref_edges_to_sync);
    $display("  mean modulus %.7f, sum of code - x %.2f (sigma %.2f; %.2f and %.2f by half)",
             mean_modulus, code_minus_x, sigma, bin_sum[0], bin_sum[1]);
    if (clipped == 0)
      $display("  worst edge error %.2f ps against edge 4 (code step %.2f ps)", worst_error, largest_step);
    else
      $display("  edge error not checked, because clipped codes are off the grid");
    if (failures == 0) $display("PASS");
    else $fatal(1, "FAIL %0d checks", failures);
    $finish;
  end

endmodule
