// Score and error sum of one trial's far-end counts.
module trial_score (
    input  logic [269:0] counts,  // count i at [18*i +: 18], i = 5 * phase + threshold
    output logic [2:0]   score,
    output logic [21:0]  sum
);

  logic [4:0] clean;
  logic       broken;

  // ERROR-FREE THRESHOLDS
  always_comb begin
    for (int t = 0; t < 5; t++)
      clean[t] = counts[18*t +: 18] == '0 && counts[18*(5+t) +: 18] == '0
                 && counts[18*(10+t) +: 18] == '0;
  end

  // A threshold counts only when every lower one is error-free too.
  always_comb begin
    score  = '0;
    broken = 1'b0;
    for (int t = 0; t < 5; t++) begin
      if (!clean[t]) broken = 1'b1;
      if (!broken) score = 3'(t + 1);
    end
  end

  always_comb begin
    sum = '0;
    for (int i = 0; i < 15; i++) sum = sum + 22'(counts[18*i +: 18]);
  end

endmodule
