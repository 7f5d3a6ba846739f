// Lock detector: running counts of ref and div edges compared on ref, and the pfd's wide flag.
// The div count crosses in Gray code through two flops, and a baseline taken a few cycles
// after enable removes the synchronizer's lag, so in lock the difference is 0 or 1 by the
// sampling of two edges that are close together. LOCK is set after the difference has stayed
// within plus or minus 1 with no wide flag for LOCK_CYCLES ref cycles, since a count alone
// passes a loop that is still 0.8 % off. A difference of 2 is a slip: it clears LOCK, gives
// LOL if LOCK was set, tells which clock was ahead, and takes a new baseline. Once LOCK is
// set, wide flags are ignored. counted is the same test without the wide flag; it marks the
// end of the acquisition, from which bal may search even while a static offset still flags
// wide.
module lockdet #(
  parameter int LOCK_CYCLES = 64
) (
  input  logic ref_clk,
  input  logic div,
  input  logic rst_n,
  input  logic enable,
  input  logic wide,
  output logic lock,
  output logic counted,
  output logic lol,
  output logic slip,
  output logic fast
);

  localparam int BITS = 5;

  // div side, released through two flops of its own
  logic [1:0]      div_enable;
  logic [BITS-1:0] div_count, div_gray;

  always_ff @(posedge div or negedge enable)
    if (!enable) div_enable <= '0;
    else div_enable <= {div_enable[0], 1'b1};

  always_ff @(posedge div or negedge enable)
    if (!enable) begin
      div_count <= '0;
      div_gray <= '0;
    end else if (div_enable[1]) begin
      div_count <= div_count + 1'b1;
      div_gray <= (div_count + 1'b1) ^ ((div_count + 1'b1) >> 1);
    end

  // ref side
  logic [1:0][BITS-1:0] gray_sync;
  logic [1:0]           wide_sync;
  logic [BITS-1:0]      div_seen, ref_count, baseline, difference;
  logic [3:0]           settle;
  logic                 armed, inside_window, apart;
  logic [7:0]           steady, steady_count;

  logic [BITS-1:0] gray_seen;

  assign gray_seen = gray_sync[1];

  for (genvar bit_index = 0; bit_index < BITS; bit_index++) begin : gray_to_binary
    assign div_seen[bit_index] = ^gray_seen[BITS-1:bit_index];
  end

  assign difference = ref_count - div_seen - baseline;
  assign inside_window = difference == '0 || difference == 5'd1 || difference == '1;
  assign apart = armed && !inside_window;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      wide_sync <= '0;
      gray_sync <= '0;
      ref_count <= '0;
      baseline <= '0;
      settle <= '0;
      armed <= 1'b0;
      steady <= '0;
      steady_count <= '0;
      lock <= 1'b0;
      counted <= 1'b0;
      lol <= 1'b0;
      slip <= 1'b0;
      fast <= 1'b0;
    end else if (!enable) begin
      wide_sync <= '0;
      gray_sync <= '0;
      ref_count <= '0;
      baseline <= '0;
      settle <= '0;
      armed <= 1'b0;
      steady <= '0;
      steady_count <= '0;
      lock <= 1'b0;
      counted <= 1'b0;
      lol <= 1'b0;
      slip <= 1'b0;
      fast <= 1'b0;
    end else begin
      gray_sync <= {gray_sync[0], div_gray};
      wide_sync <= {wide_sync[0], wide};
      ref_count <= ref_count + 1'b1;
      lol <= 1'b0;
      slip <= 1'b0;

      // Baseline once div has run for a few cycles, and again after each slip
      if (!armed) begin
        settle <= settle + 1'b1;
        if (&settle) begin
          baseline <= ref_count - div_seen;
          armed <= 1'b1;
          steady <= '0;
          steady_count <= '0;
        end
      end else if (apart) begin
        slip <= 1'b1;
        fast <= difference[BITS-1];
        lol <= lock;
        lock <= 1'b0;
        counted <= 1'b0;
        baseline <= ref_count - div_seen;
        steady <= '0;
        steady_count <= '0;
      end else begin
        if (!counted) begin
          steady_count <= steady_count + 1'b1;
          if (steady_count == 8'(LOCK_CYCLES - 1)) counted <= 1'b1;
        end
        if (!lock) begin
          if (wide_sync[1]) begin
            steady <= '0;
          end else begin
            steady <= steady + 1'b1;
            if (steady == 8'(LOCK_CYCLES - 1)) lock <= 1'b1;
          end
        end
      end
    end

endmodule
