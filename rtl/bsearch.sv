// Band search on fcnt counts of div4 (the oscillator over 4) with the modulus at 16. A
// binary search sets the band bits from the top, keeping a bit when its trial band still runs
// at or above the target, since a higher band is a lower frequency. The upper three bits use
// 8-cycle gates and the lower three 32-cycle gates. One more 32-cycle gate then measures the
// neighbour on the other side of the target, and the band whose count is nearer is kept.
// A 32-cycle gate of a word W counts 8 W, and an 8-cycle gate 2 W.
module bsearch #(
  parameter int SETTLE = 2,
  parameter int READ = 2
) (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic [5:0]  n_int,
  input  logic [31:0] frac,
  input  logic [9:0]  count,
  output logic        gate,
  output logic [5:0]  band,
  output logic        done,
  output logic [9:0]  last_count
);

  typedef enum logic [1:0] {IDLE, SETTLING, GATING, READING} phase_t;

  phase_t     phase;
  logic [2:0] step;
  logic [5:0] chosen, trial;
  logic [5:0] timer;
  logic [9:0] trial_count, chosen_count;
  logic       chosen_known;

  // Target in 1/256 of a word: count 32 k >= W 256 on a 32-cycle gate, count 128 k on 8
  logic [13:0] target;
  logic        long_gate;
  logic [15:0] scaled;
  logic        at_or_above;

  assign target = {n_int, frac[31:24]};
  assign long_gate = step >= 3'd3;
  assign scaled = long_gate ? {1'b0, count, 5'd0} : {count[8:0], 7'd0};
  assign at_or_above = count[9] && !long_gate || scaled >= {2'b00, target};

  // Distance of a 32-cycle count from the target, for the neighbour comparison
  function automatic logic [15:0] distance(input logic [9:0] value, input logic [13:0] goal);
    logic [15:0] scaled_value;
    scaled_value = {1'b0, value, 5'd0};
    return scaled_value >= {2'b00, goal} ? scaled_value - {2'b00, goal} : {2'b00, goal} - scaled_value;
  endfunction

  logic neighbour_nearer;
  assign neighbour_nearer = distance(count, target) < distance(chosen_count, target);

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      phase <= IDLE;
      step <= '0;
      chosen <= '0;
      trial <= 6'd32;
      band <= 6'd32;
      timer <= '0;
      gate <= 1'b0;
      done <= 1'b0;
      last_count <= '0;
      trial_count <= '0;
      chosen_count <= '0;
      chosen_known <= 1'b0;
    end else if (start) begin
      // A start restarts the search from any phase, for a word written during a search
      done <= 1'b0;
      gate <= 1'b0;
      step <= '0;
      chosen <= '0;
      trial <= 6'd32;
      band <= 6'd32;
      chosen_known <= 1'b0;
      timer <= '0;
      phase <= SETTLING;
    end else begin
      case (phase)
        IDLE: ;

        SETTLING: begin
          timer <= timer + 1'b1;
          if (timer == 6'(SETTLE - 1)) begin
            timer <= '0;
            gate <= 1'b1;
            phase <= GATING;
          end
        end

        GATING: begin
          timer <= timer + 1'b1;
          if (timer == (long_gate ? 6'd31 : 6'd7)) begin
            timer <= '0;
            gate <= 1'b0;
            phase <= READING;
          end
        end

        READING: begin
          timer <= timer + 1'b1;
          if (timer == 6'(READ - 1)) begin
            timer <= '0;
            last_count <= count;
            phase <= SETTLING;

            if (step < 3'd6) begin
              // Keep the trial bit while the trial band runs at or above the target
              if (at_or_above) begin
                chosen <= trial;
                chosen_count <= count;
                chosen_known <= step == 3'd5;
              end else begin
                trial_count <= count;
              end

              if (step == 3'd5) begin
                // Measure whichever of the chosen band and the one above it is not known
                if (at_or_above && trial == 6'd63) begin
                  band <= trial;
                  done <= 1'b1;
                  phase <= IDLE;
                end else begin
                  band <= at_or_above ? trial + 1'b1 : (trial - 1'b1);
                end
              end else begin
                band <= (at_or_above ? trial : chosen) | (6'd16 >> step);
                trial <= (at_or_above ? trial : chosen) | (6'd16 >> step);
              end
              step <= step + 1'b1;
            end else begin
              // Neighbour comparison
              if (chosen_known) begin
                band <= neighbour_nearer ? band : chosen;
                chosen <= neighbour_nearer ? band : chosen;
              end else begin
                band <= distance(count, target) <= distance(trial_count, target) ? band : band + 1'b1;
                chosen <= distance(count, target) <= distance(trial_count, target) ? band : band + 1'b1;
              end
              done <= 1'b1;
              phase <= IDLE;
            end
          end
        end

        default: phase <= IDLE;
      endcase
    end

endmodule
