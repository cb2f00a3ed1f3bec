// Control and status registers of the lane logic.
module register_block (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              reg_write,
    input  logic [4:0]        reg_address,
    // The written word has unused bits, which are reserved and ignored.
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [31:0]       reg_write_data,
    /* verilator lint_on UNUSEDSIGNAL */
    output logic [31:0]       reg_read_data,

    output logic              restart,
    output logic              mission_pattern,
    output logic              training_pattern,
    output logic              force_codes,
    output logic              force_short,
    output logic [3:0]        force_preset,

    input  logic              training_done,
    input  logic              short_mode,
    input  logic              calibration_fault,
    input  logic              training_fault,
    input  logic              training,
    input  logic [4:0]        trial,
    input  logic [16:0]       timeouts,
    input  logic [5:0]        trim,
    input  logic [5:0]        pre_code,
    input  logic [5:0]        main_code,
    input  logic [5:0]        post_code,
    input  logic              taps_pd,
    input  logic [3:0]        chosen_preset,
    input  logic [7:0]        trial_number,
    input  logic [15:0]       word_clocks,
    input  logic [16:0][2:0]  scores
);

  // ADDRESSES
  localparam logic [4:0] CONTROL = 5'h00;
  localparam logic [4:0] STATUS = 5'h01;
  localparam logic [4:0] TIMEOUTS = 5'h02;
  localparam logic [4:0] CODES = 5'h03;
  localparam logic [4:0] CHOICE = 5'h04;
  localparam logic [4:0] WORD_CLOCKS = 5'h05;
  localparam logic [4:0] SCORE_FIRST = 5'h08;  // trial 0, then one address a trial to 0x18

  logic [4:0] score_index;

  // CONTROL
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      restart          <= 1'b0;
      mission_pattern  <= 1'b0;
      training_pattern <= 1'b1;
      force_codes      <= 1'b0;
      force_short      <= 1'b0;
      force_preset     <= 4'd6;
    end else begin
      restart <= reg_write && reg_address == CONTROL && reg_write_data[0];
      if (reg_write && reg_address == CONTROL) begin
        mission_pattern  <= reg_write_data[1];
        training_pattern <= reg_write_data[2];
        force_codes      <= reg_write_data[3];
        force_short      <= reg_write_data[4];
        force_preset     <= reg_write_data[11:8];
      end
    end
  end

  // READ
  assign score_index = reg_address - SCORE_FIRST;

  always_comb begin
    reg_read_data = '0;
    case (reg_address)
      CONTROL: begin
        reg_read_data[4:1]  = {force_short, force_codes, training_pattern, mission_pattern};
        reg_read_data[11:8] = force_preset;
      end
      STATUS: begin
        reg_read_data[5:0]  = {training_done, training, training_fault, calibration_fault,
                               short_mode, training_done};
        reg_read_data[12:8] = trial;
      end
      TIMEOUTS: reg_read_data[16:0] = timeouts;
      CODES: reg_read_data = {taps_pd, 1'b0, post_code, 2'b0, main_code, 2'b0, pre_code, 2'b0, trim};
      CHOICE: begin
        reg_read_data[3:0]  = chosen_preset;
        reg_read_data[15:8] = trial_number;
      end
      WORD_CLOCKS: reg_read_data[15:0] = word_clocks;
      default: begin
        if (reg_address >= SCORE_FIRST && score_index <= 5'd16)
          reg_read_data[2:0] = scores[score_index];
      end
    endcase
  end

endmodule
