// Reset test of jabrio_logic: outputs that hold an unknown bit after reset.
`timescale 1ns / 1ps

module logic_reset;

  localparam int RESET_CLOCKS = 4;
  localparam int RUN_CLOCKS = 16;
  localparam int PORTS = 15;

  logic         clk_word;
  logic         clk_half;
  logic         rst_n;
  logic         reg_write;
  logic [4:0]   reg_address;
  logic [31:0]  reg_write_data;
  logic [31:0]  reg_read_data;
  logic [63:0]  lane_data;
  logic         rcal_enable;
  logic         rcal_high;
  logic [5:0]   trim;
  logic [5:0]   pre_code;
  logic [5:0]   main_code;
  logic [5:0]   post_code;
  logic         taps_pd;
  logic         count_start;
  logic [7:0]   trial_number;
  logic         report_valid;
  logic [7:0]   report_trial;
  logic [269:0] report_counts;
  logic         pattern;
  logic         training_done;
  logic         short_mode;
  logic         calibration_fault;
  logic         training_fault;

  logic [PORTS-1:0] unknown;
  int               unknowns;

  jabrio_logic dut (.*);

  // CLOCKS
  // clk_word is made from clk_half so that every clk_word rising edge falls on a clk_half one.
  initial begin
    clk_half = 1'b0;
    clk_word = 1'b0;
    forever begin
      #2 clk_half = 1'b1;
      clk_word = ~clk_word;
      #2 clk_half = 1'b0;
    end
  end

  // SAMPLE EVERY PORT
  // The register port is read at every address, so a register without reset shows too.
  task automatic sample();
    unknown[0]  |= (^lane_data) === 1'bx;
    unknown[1]  |= (^rcal_enable) === 1'bx;
    unknown[2]  |= (^trim) === 1'bx;
    unknown[3]  |= (^pre_code) === 1'bx;
    unknown[4]  |= (^main_code) === 1'bx;
    unknown[5]  |= (^post_code) === 1'bx;
    unknown[6]  |= (^taps_pd) === 1'bx;
    unknown[7]  |= (^count_start) === 1'bx;
    unknown[8]  |= (^trial_number) === 1'bx;
    unknown[9]  |= (^pattern) === 1'bx;
    unknown[10] |= (^training_done) === 1'bx;
    unknown[11] |= (^short_mode) === 1'bx;
    unknown[12] |= (^calibration_fault) === 1'bx;
    unknown[13] |= (^training_fault) === 1'bx;
    for (int address = 0; address < 32; address++) begin
      reg_address = 5'(address);
      #0.01 unknown[14] |= (^reg_read_data) === 1'bx;
    end
    reg_address = '0;
  endtask

  // RESET AND RUN
  // Every input is held at a defined level from time zero. rst_n goes from x to 0 at time zero,
  // which is the edge that the asynchronous resets see, and is released on a falling clk_word.
  initial begin
    rst_n          = 1'b0;
    reg_write      = 1'b0;
    reg_address    = '0;
    reg_write_data = '0;
    rcal_high      = 1'b0;
    report_valid   = 1'b0;
    report_trial   = '0;
    report_counts  = '0;
    unknown        = '0;

    repeat (RESET_CLOCKS) @(negedge clk_word);
    sample();
    rst_n = 1'b1;
    repeat (RUN_CLOCKS) begin
      @(negedge clk_word);
      sample();
    end

    unknowns = $countones(unknown);
    if (unknown[0]) $display("unknown lane_data");
    if (unknown[1]) $display("unknown rcal_enable");
    if (unknown[2]) $display("unknown trim");
    if (unknown[3]) $display("unknown pre_code");
    if (unknown[4]) $display("unknown main_code");
    if (unknown[5]) $display("unknown post_code");
    if (unknown[6]) $display("unknown taps_pd");
    if (unknown[7]) $display("unknown count_start");
    if (unknown[8]) $display("unknown trial_number");
    if (unknown[9]) $display("unknown pattern");
    if (unknown[10]) $display("unknown training_done");
    if (unknown[11]) $display("unknown short_mode");
    if (unknown[12]) $display("unknown calibration_fault");
    if (unknown[13]) $display("unknown training_fault");
    if (unknown[14]) $display("unknown reg_read_data");
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
