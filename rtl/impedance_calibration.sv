// Load trim calibration against the reference resistor, with a direction check.
module impedance_calibration (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       restart,
    input  logic       rcal_high,     // asynchronous comparator output
    output logic       rcal_enable,
    output logic       last_clock,    // final clock of the 512
    output logic [5:0] trim,
    output logic       fault
);

  localparam logic [3:0] CHECK_LOW = 4'd6;   // code 0, must read high
  localparam logic [3:0] CHECK_HIGH = 4'd7;  // code 63, must read low
  localparam logic [3:0] FINISHED = 4'd8;

  logic       high;
  logic [3:0] step;
  logic [5:0] clocks;
  logic [5:0] result;
  logic       low_read_high;
  logic       decide;
  logic [5:0] kept;

  synchroniser comparator_sync (
      .clk(clk),
      .rst_n(rst_n),
      .in(rcal_high),
      .out(high)
  );

  assign decide = step != FINISHED && clocks == 6'd63;
  assign last_clock = decide && step == CHECK_HIGH;

  // SAR DECISION
  // The bit under test is kept when the load still reads above the reference.
  always_comb begin
    kept = result;
    if (step < CHECK_LOW && high) kept[3'd5 - step[2:0]] = 1'b1;
  end

  // REPLICA ENABLE
  // The reset state is the first SAR step, so calibration starts on the first clock after
  // release. rcal_enable is a flip-flop that rises at the end of that clock, which keeps the
  // replica off during reset and still leaves 62 clocks to settle before the first read.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) rcal_enable <= 1'b0;
    else rcal_enable <= restart || (step != FINISHED && !last_clock);
  end

  // SEARCH AND CHECK
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      step          <= '0;
      clocks        <= '0;
      result        <= '0;
      low_read_high <= 1'b0;
      trim          <= 6'd32;
      fault         <= 1'b0;
    end else if (restart) begin
      step          <= '0;
      clocks        <= '0;
      result        <= '0;
      low_read_high <= 1'b0;
      trim          <= 6'd32;
      fault         <= 1'b0;
    end else if (decide) begin
      clocks <= '0;
      step   <= step + 4'd1;
      result <= kept;
      case (step)
        4'd0, 4'd1, 4'd2, 4'd3, 4'd4: trim <= kept | (6'd16 >> step[2:0]);
        4'd5: trim <= 6'd0;
        CHECK_LOW: begin
          low_read_high <= high;
          trim          <= 6'd63;
        end
        default: begin
          if (low_read_high && !high) begin
            trim <= result;
          end else begin
            trim  <= 6'd32;
            fault <= 1'b1;
          end
        end
      endcase
    end else if (step != FINISHED) begin
      clocks <= clocks + 6'd1;
    end
  end

endmodule
