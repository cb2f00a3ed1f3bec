// Known-answer test of the 2:1 stage order.
`timescale 1ns / 1ps

module half_rate_test;

  logic         clk_word;
  logic         clk_half;
  logic         rst_n;
  logic [127:0] word;
  logic [63:0]  lane_data;
  logic [63:0]  frames[$];
  int           words;
  int           wrong;
  int           first;
  logic [63:0]  frame;
  logic [31:0]  number;
  logic [31:0]  start;

  half_rate_stage stage (
      .clk_word(clk_word),
      .clk_half(clk_half),
      .rst_n(rst_n),
      .word(word),
      .lane_data(lane_data)
  );

  initial begin
    clk_half = 1'b0;
    clk_word = 1'b0;
    forever begin
      #2 clk_half = 1'b1;
      clk_word = ~clk_word;
      #2 clk_half = 1'b0;
    end
  end

  // WORDS
  // Word n carries 2n in its low half and 2n + 1 in its high half, with the half's number in
  // both 32-bit lanes, so a swapped half or a bank B that lags by a frame shows.
  always @(posedge clk_word or negedge rst_n) begin
    if (!rst_n) begin
      words <= 0;
      word  <= '0;
    end else begin
      words <= words + 1;
      word  <= {32'(2 * words + 1), 32'(2 * words + 1), 32'(2 * words), 32'(2 * words)};
    end
  end

  // A frame is read after the falling clk_half edge that copies R's high half into bank B.
  initial begin
    rst_n = 1'b0;
    repeat (3) @(negedge clk_word);
    rst_n = 1'b1;
    repeat (40) begin
      @(posedge clk_half);
      #3 frames.push_back(lane_data);
    end

    first = -1;
    start = '1;
    wrong = 0;
    for (int i = 0; i < frames.size(); i++) begin
      frame = frames[i];
      if (first < 0 && frame != '0) begin
        first = i;
        start = frame[31:0];
      end
      number = start + 32'(i - first);
      if (first >= 0 && frame != {number, number}) wrong++;
    end
    $display("%s logic_half_rate_order frames out of order %0d of %0d, first frame number %0d",
             wrong == 0 && first >= 0 && start <= 2 ? "PASS" : "FAIL", wrong, frames.size() - first,
             start);
    $finish;
  end

endmodule
