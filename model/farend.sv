// Far-end error counters of the link model, built from the logic's own PRBS checkers.
module farend #(
    parameter int COUNT_WORDS = 1024,
    parameter int REPORT_LATENCY = 2
) (
    input  logic                clk,
    input  logic                rst_n,
    input  logic                pattern,       // 0 PRBS-7, 1 PRBS-13
    input  logic                count_start,
    input  logic [7:0]          trial_number,
    input  logic [29:0][127:0]  sliced,        // slicer 2 * (5 * phase + threshold) + sign, data[0] first in time
    output logic                report_valid,
    output logic [7:0]          report_trial,
    output logic [269:0]        report_counts
);

  localparam int TIMER_BITS = $clog2(COUNT_WORDS + REPORT_LATENCY + 2) + 1;

  logic [TIMER_BITS-1:0] timer;
  logic                  counting;
  logic                  waiting;
  logic [29:0][17:0]     errors;
  logic [14:0][18:0]     sums;

  // CHECKERS
  // Each count window is one word that only loads the checker state, then COUNT_WORDS counted words.
  for (genvar slicer = 0; slicer < 30; slicer++) begin : slicers
    prbs_checker check (
        .clk     (clk),
        .rst_n   (rst_n),
        .clear   (count_start),
        .enable  (counting),
        .pattern (pattern),
        .data    (sliced[slicer]),
        .errors  (errors[slicer])
    );
  end

  // SIGN SUMS
  always_comb begin
    for (int count = 0; count < 15; count++)
      sums[count] = {1'b0, errors[2*count]} + {1'b0, errors[2*count+1]};
  end

  // WINDOW AND REPORT
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      timer         <= '0;
      counting      <= 1'b0;
      waiting       <= 1'b0;
      report_valid  <= 1'b0;
      report_trial  <= '0;
      report_counts <= '0;
    end else begin
      report_valid <= 1'b0;
      if (count_start) begin
        timer        <= TIMER_BITS'(COUNT_WORDS + 1);
        counting     <= 1'b1;
        waiting      <= 1'b0;
        report_trial <= trial_number;
      end else if (counting) begin
        timer <= timer - 1'b1;
        if (timer == TIMER_BITS'(1)) begin
          counting <= 1'b0;
          waiting  <= 1'b1;
          timer    <= TIMER_BITS'(REPORT_LATENCY);
        end
      end else if (waiting) begin
        timer <= timer - 1'b1;
        if (timer == TIMER_BITS'(1)) begin
          waiting      <= 1'b0;
          report_valid <= 1'b1;
          for (int count = 0; count < 15; count++)
            report_counts[18*count +: 18] <= sums[count][18] ? '1 : sums[count][17:0];
        end
      end
    end
  end

endmodule
