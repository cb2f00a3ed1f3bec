// 2:1 stage from the 128-bit word at clk_word to the 64-bit frame at clk_half.
module half_rate_stage (
    input  logic         clk_word,
    input  logic         clk_half,
    input  logic         rst_n,
    input  logic [127:0] word,
    output logic [63:0]  lane_data
);

  logic        word_toggle;  // flips on every clk_word edge
  logic        toggle_seen;  // word_toggle as clk_half last saw it
  logic [63:0] frame;        // R
  logic [31:0] bank_b;

  always_ff @(posedge clk_word or negedge rst_n) begin
    if (!rst_n) word_toggle <= 1'b0;
    else word_toggle <= ~word_toggle;
  end

  // HALF SELECT
  // On the clk_half edge halfway through a word, word_toggle has just changed and differs from
  // toggle_seen, so the low half is taken. On the edge that coincides with the next clk_word
  // edge, both agree and the high half of the same word is taken.
  always_ff @(posedge clk_half or negedge rst_n) begin
    if (!rst_n) begin
      toggle_seen <= 1'b0;
      frame       <= '0;
    end else begin
      toggle_seen <= word_toggle;
      frame       <= word_toggle != toggle_seen ? word[63:0] : word[127:64];
    end
  end

  // BANK B
  always_ff @(negedge clk_half or negedge rst_n) begin
    if (!rst_n) bank_b <= '0;
    else bank_b <= frame[63:32];
  end

  assign lane_data = {bank_b, frame[31:0]};

endmodule
