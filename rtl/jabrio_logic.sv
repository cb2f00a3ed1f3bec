// Lane logic: PRBS source, 2:1 stage, calibration, training and registers.
module jabrio_logic (
    input  logic         clk_word,
    input  logic         clk_half,
    input  logic         rst_n,

    input  logic         reg_write,
    input  logic [4:0]   reg_address,
    input  logic [31:0]  reg_write_data,
    output logic [31:0]  reg_read_data,

    output logic [63:0]  lane_data,

    output logic         rcal_enable,
    input  logic         rcal_high,
    output logic [5:0]   trim,
    output logic [5:0]   pre_code,
    output logic [5:0]   main_code,
    output logic [5:0]   post_code,
    output logic         taps_pd,

    output logic         count_start,
    output logic [7:0]   trial_number,
    input  logic         report_valid,
    input  logic [7:0]   report_trial,
    input  logic [269:0] report_counts,

    output logic         pattern,
    output logic         training_done,
    output logic         short_mode,
    output logic         calibration_fault,
    output logic         training_fault
);

  logic              restart;
  logic              mission_pattern;
  logic              training_pattern;
  logic              force_codes;
  logic              force_short;
  logic [3:0]        force_preset;
  logic              calibration_last;
  logic              training;
  logic [4:0]        trial;
  logic [16:0]       timeouts;
  logic [16:0][2:0]  scores;
  logic [3:0]        chosen_preset;
  logic [15:0]       word_clocks;
  logic [127:0]      word;

  // REGISTERS
  register_block registers (
      .clk(clk_word),
      .rst_n(rst_n),
      .reg_write(reg_write),
      .reg_address(reg_address),
      .reg_write_data(reg_write_data),
      .reg_read_data(reg_read_data),
      .restart(restart),
      .mission_pattern(mission_pattern),
      .training_pattern(training_pattern),
      .force_codes(force_codes),
      .force_short(force_short),
      .force_preset(force_preset),
      .training_done(training_done),
      .short_mode(short_mode),
      .calibration_fault(calibration_fault),
      .training_fault(training_fault),
      .training(training),
      .trial(trial),
      .timeouts(timeouts),
      .trim(trim),
      .pre_code(pre_code),
      .main_code(main_code),
      .post_code(post_code),
      .taps_pd(taps_pd),
      .chosen_preset(chosen_preset),
      .trial_number(trial_number),
      .word_clocks(word_clocks),
      .scores(scores)
  );

  // CALIBRATION
  impedance_calibration calibration (
      .clk(clk_word),
      .rst_n(rst_n),
      .restart(restart),
      .rcal_high(rcal_high),
      .rcal_enable(rcal_enable),
      .last_clock(calibration_last),
      .trim(trim),
      .fault(calibration_fault)
  );

  // TRAINING
  training_sequencer sequencer (
      .clk(clk_word),
      .rst_n(rst_n),
      .restart(restart),
      .start(calibration_last),
      .report_valid(report_valid),
      .report_trial(report_trial),
      .report_counts(report_counts),
      .force_codes(force_codes),
      .force_short(force_short),
      .force_preset(force_preset),
      .pre_code(pre_code),
      .main_code(main_code),
      .post_code(post_code),
      .taps_pd(taps_pd),
      .count_start(count_start),
      .trial_number(trial_number),
      .training(training),
      .training_done(training_done),
      .short_mode(short_mode),
      .training_fault(training_fault),
      .trial(trial),
      .timeouts(timeouts),
      .scores(scores),
      .chosen_preset(chosen_preset),
      .word_clocks(word_clocks)
  );

  // DATA PATH
  assign pattern = training_done ? mission_pattern : training_pattern;

  prbs_generator generator (
      .clk(clk_word),
      .rst_n(rst_n),
      .enable(1'b1),
      .pattern(pattern),
      .data(word)
  );

  half_rate_stage serialiser (
      .clk_word(clk_word),
      .clk_half(clk_half),
      .rst_n(rst_n),
      .word(word),
      .lane_data(lane_data)
  );

endmodule
