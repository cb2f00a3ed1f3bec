// Short-mode trial and preset search, scored from the far-end counts.
module training_sequencer (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              restart,
    input  logic              start,           // last clock of calibration
    input  logic              report_valid,
    input  logic [7:0]        report_trial,
    input  logic [269:0]      report_counts,
    input  logic              force_codes,     // apply the forced mode after training
    input  logic              force_short,
    input  logic [3:0]        force_preset,
    output logic [5:0]        pre_code,
    output logic [5:0]        main_code,
    output logic [5:0]        post_code,
    output logic              taps_pd,
    output logic              count_start,
    output logic [7:0]        trial_number,
    output logic              training,
    output logic              training_done,
    output logic              short_mode,
    output logic              training_fault,
    output logic [4:0]        trial,
    output logic [16:0]       timeouts,
    output logic [16:0][2:0]  scores,
    output logic [3:0]        chosen_preset,
    output logic [15:0]       word_clocks
);

  localparam logic [10:0] COUNT_START_CLOCK = 11'd64;
  localparam logic [10:0] WAIT_FIRST_CLOCK = 11'd1088;  // 64 + 1024
  localparam logic [10:0] REPORT_LAST_CLOCK = 11'd1215;  // 64 + 1024 + 128 - 1
  localparam logic [10:0] TRIAL_LAST_CLOCK = 11'd1216;  // scores the report taken by clock 1215
  localparam logic [3:0] DEFAULT_PRESET = 4'd6;

  typedef enum logic [1:0] {
    IDLE,
    TRIAL,
    DONE
  } state_t;

  // CODE TABLES
  // {taps_pd, pre, main, post}
  function automatic logic [18:0] preset_codes(input logic [3:0] preset);
    logic [5:0] main;
    case (preset)
      4'd0: main = 6'd63;
      4'd1: main = 6'd57;
      4'd2: main = 6'd50;
      4'd3: main = 6'd44;
      4'd4: main = 6'd59;
      4'd5: main = 6'd53;
      4'd6: main = 6'd46;
      4'd7: main = 6'd40;
      4'd8: main = 6'd55;
      4'd9: main = 6'd48;
      4'd10: main = 6'd42;
      4'd11: main = 6'd36;
      4'd12: main = 6'd50;
      4'd13: main = 6'd44;
      4'd14: main = 6'd38;
      default: main = 6'd32;
    endcase
    return {1'b0, 6'd21 * {4'd0, preset[3:2]}, main, 6'd21 * {4'd0, preset[1:0]}};
  endfunction

  localparam logic [18:0] SHORT_CODES = {1'b1, 6'd0, 6'd32, 6'd0};

  function automatic logic [18:0] trial_codes(input logic [4:0] index);
    return index == 5'd0 ? SHORT_CODES : preset_codes(4'(index - 5'd1));
  endfunction

  state_t        state;
  logic [10:0]   trial_clock;
  logic [269:0]  counts;
  logic          counts_valid;
  logic          short_pass;
  logic [2:0]    best_score;
  logic [21:0]   best_sum;
  logic [3:0]    best_preset;

  logic          report_hit;
  logic [269:0]  counts_next;
  logic          valid_next;
  logic [2:0]    score;
  logic [21:0]   sum;
  logic          finish;
  logic          better;
  logic [3:0]    best_preset_next;
  logic [18:0]   mission_codes;

  // REPORT CAPTURE
  // Only a report carrying this trial's number is taken, and only after count_start, so an
  // answer that arrives late for an earlier trial is dropped.
  assign report_hit = state == TRIAL && trial_clock >= COUNT_START_CLOCK
                      && trial_clock <= REPORT_LAST_CLOCK && report_valid
                      && report_trial == trial_number;
  assign counts_next = report_hit ? report_counts : counts;
  assign valid_next = counts_valid || report_hit;

  // SCORING
  // The trial is scored from the captured counts one clock after the report, because the sum of
  // 15 counts behind the report's own input path does not fit one word clock at the slow corner.
  // A trial without a report is scored as all errors.
  trial_score scorer (
      .counts(counts_valid ? counts : '1),
      .score(score),
      .sum(sum)
  );

  assign finish = state == TRIAL
                  && ((trial_clock > WAIT_FIRST_CLOCK && counts_valid) || trial_clock == TRIAL_LAST_CLOCK);
  assign better = trial == 5'd1 || score > best_score || (score == best_score && sum < best_sum);
  assign best_preset_next = better ? 4'(trial - 5'd1) : best_preset;

  assign mission_codes = force_codes ? (force_short ? SHORT_CODES : preset_codes(force_preset))
                                     : (short_mode ? SHORT_CODES : preset_codes(chosen_preset));

  assign training = state == TRIAL;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state          <= IDLE;
      trial          <= '0;
      trial_clock    <= '0;
      trial_number   <= '0;
      count_start    <= 1'b0;
      counts         <= '0;
      counts_valid   <= 1'b0;
      short_pass     <= 1'b0;
      best_score     <= '0;
      best_sum       <= '0;
      best_preset    <= '0;
      timeouts       <= '0;
      scores         <= '0;
      chosen_preset  <= DEFAULT_PRESET;
      training_done  <= 1'b0;
      short_mode     <= 1'b0;
      training_fault <= 1'b0;
      word_clocks    <= '0;
      {taps_pd, pre_code, main_code, post_code} <= preset_codes(DEFAULT_PRESET);
    end else if (restart) begin
      state          <= IDLE;
      trial          <= '0;
      trial_clock    <= '0;
      count_start    <= 1'b0;
      counts_valid   <= 1'b0;
      short_pass     <= 1'b0;
      timeouts       <= '0;
      scores         <= '0;
      chosen_preset  <= DEFAULT_PRESET;
      training_done  <= 1'b0;
      short_mode     <= 1'b0;
      training_fault <= 1'b0;
      word_clocks    <= '0;
      {taps_pd, pre_code, main_code, post_code} <= preset_codes(DEFAULT_PRESET);
    end else begin
      if (state != DONE && word_clocks != '1) word_clocks <= word_clocks + 16'd1;
      count_start <= state == TRIAL && trial_clock == COUNT_START_CLOCK - 11'd1;

      case (state)
        IDLE: begin
          if (start) begin
            state        <= TRIAL;
            trial        <= '0;
            trial_clock  <= '0;
            trial_number <= trial_number + 8'd1;
            counts_valid <= 1'b0;
            {taps_pd, pre_code, main_code, post_code} <= trial_codes(5'd0);
          end
        end

        TRIAL: begin
          counts       <= counts_next;
          counts_valid <= valid_next;
          trial_clock  <= trial_clock + 11'd1;

          if (finish) begin
            scores[trial]   <= score;
            timeouts[trial] <= !counts_valid;
            if (trial == 5'd0) begin
              short_pass <= score == 3'd5;
            end else if (better) begin
              best_score  <= score;
              best_sum    <= sum;
              best_preset <= best_preset_next;
            end

            if (trial == 5'd16) begin
              state         <= DONE;
              training_done <= 1'b1;
              if (short_pass) begin
                short_mode    <= 1'b1;
                chosen_preset <= best_preset_next;
              end else if (&timeouts[15:1] && !counts_valid) begin
                training_fault <= 1'b1;
                chosen_preset  <= DEFAULT_PRESET;
              end else begin
                chosen_preset <= best_preset_next;
              end
            end else begin
              trial        <= trial + 5'd1;
              trial_clock  <= '0;
              trial_number <= trial_number + 8'd1;
              counts_valid <= 1'b0;
              {taps_pd, pre_code, main_code, post_code} <= trial_codes(trial + 5'd1);
            end
          end
        end

        default: begin
          {taps_pd, pre_code, main_code, post_code} <= mission_codes;
        end
      endcase
    end
  end

endmodule
