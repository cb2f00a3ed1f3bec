// PRBS-7 and PRBS-13 checker, 128 bits a clock, with a saturating error count.
module prbs_checker (
    input  logic         clk,
    input  logic         rst_n,
    input  logic         clear,
    input  logic         enable,
    input  logic         pattern,  // 0 PRBS-7, 1 PRBS-13
    input  logic [127:0] data,     // data[0] first in time
    output logic [17:0]  errors
);

  // SEQUENCE MASKS
  // The same masks as the generator: bit k of the next word is the parity of the last 13 bits
  // under masks[k].
  function automatic logic [1663:0] sequence_masks(input logic long_pattern);
    logic [1832:0] masks;  // 141 masks of 13 bits
    for (int i = 0; i < 13; i++) masks[13*i +: 13] = 13'(1) << i;
    for (int i = 13; i < 141; i++)
      masks[13*i +: 13] = long_pattern
          ? masks[13*(i-13) +: 13] ^ masks[13*(i-12) +: 13] ^ masks[13*(i-2) +: 13] ^ masks[13*(i-1) +: 13]
          : masks[13*(i-7) +: 13] ^ masks[13*(i-6) +: 13];
    return masks[1832:169];
  endfunction

  localparam logic [1663:0] PRBS7_MASKS = sequence_masks(1'b0);
  localparam logic [1663:0] PRBS13_MASKS = sequence_masks(1'b1);

  logic         locked;
  logic [12:0]  history;   // last 13 bits of the expected sequence
  logic [12:0]  seed;
  logic [127:0] expected;
  logic [7:0]   mismatches;
  logic [18:0]  total;

  // EXPECTED WORD
  // An all-zero history restarts from all ones, as in the generator, so a dead input that
  // reads constant zeros is counted and not taken for a locked sequence.
  always_comb begin
    seed = history;
    if (pattern ? seed == '0 : seed[12:6] == '0) seed = '1;
    for (int k = 0; k < 128; k++)
      expected[k] = ^(seed & (pattern ? PRBS13_MASKS[13*k +: 13] : PRBS7_MASKS[13*k +: 13]));
  end

  // COMPARE
  always_comb begin
    mismatches = '0;
    for (int k = 0; k < 128; k++) mismatches = mismatches + 8'(data[k] ^ expected[k]);
    total = {1'b0, errors} + 19'(mismatches);
  end

  // COUNT AND LOCK
  // A word with more than 32 wrong bits is still counted, and the state is reloaded from it.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      locked  <= 1'b0;
      history <= '1;
      errors  <= '0;
    end else if (clear) begin
      locked <= 1'b0;
      errors <= '0;
    end else if (enable) begin
      if (!locked) begin
        locked  <= 1'b1;
        history <= data[127:115];
      end else begin
        errors  <= total[18] ? '1 : total[17:0];
        history <= mismatches > 8'd32 ? data[127:115] : expected[127:115];
      end
    end
  end

endmodule
