// Known-answer test of prbs_generator and prbs_checker.
`timescale 1ns / 1ps

module prbs_test;

  logic         clk;
  logic         rst_n;
  logic         enable;
  logic         pattern;
  logic         checker_pattern;
  logic         clear;
  logic [127:0] sent;
  logic [127:0] flips;
  logic [127:0] received;
  logic         received_zero;
  logic [17:0]  errors;

  bit           stream[$];

  prbs_generator generator (
      .clk(clk),
      .rst_n(rst_n),
      .enable(enable),
      .pattern(pattern),
      .data(sent)
  );

  assign received = received_zero ? '0 : sent ^ flips;

  prbs_checker receiver (
      .clk(clk),
      .rst_n(rst_n),
      .clear(clear),
      .enable(enable),
      .pattern(checker_pattern),
      .data(received),
      .errors(errors)
  );

  initial begin
    clk = 1'b0;
    forever #1 clk = ~clk;
  end

  task automatic report(input string name, input bit passed, input string detail);
    $display("%s logic_%s %s", passed ? "PASS" : "FAIL", name, detail);
  endtask

  task automatic restart(input logic long_pattern);
    @(negedge clk);
    rst_n = 1'b0;
    pattern = long_pattern;
    checker_pattern = long_pattern;
    flips = '0;
    received_zero = 1'b0;
    clear = 1'b0;
    enable = 1'b1;
    @(negedge clk);
    rst_n = 1'b1;
  endtask

  // SEQUENCE
  // The stream must follow its recurrence, hold (n + 1) / 2 ones in a period and repeat after
  // exactly n bits. Both periods are prime, so no shorter period can divide them.
  task automatic check_sequence(input logic long_pattern, input int words);
    int period, ones, broken, repeats;
    string name;
    restart(long_pattern);
    stream.delete();
    repeat (words) begin
      for (int k = 0; k < 128; k++) stream.push_back(sent[k]);
      @(negedge clk);
    end
    period = long_pattern ? 8191 : 127;
    ones = 0;
    broken = 0;
    repeats = 0;
    for (int i = 128; i < 128 + period; i++) ones += stream[i];
    for (int i = 128 + 13; i < stream.size(); i++)
      if (long_pattern ? stream[i] != (stream[i-13] ^ stream[i-12] ^ stream[i-2] ^ stream[i-1])
                       : stream[i] != (stream[i-7] ^ stream[i-6])) broken++;
    for (int i = 128; i + period < stream.size(); i++) if (stream[i] != stream[i+period]) repeats++;
    name = long_pattern ? "prbs13" : "prbs7";
    report({name, "_recurrence"}, broken == 0, $sformatf("bits off the recurrence %0d", broken));
    report({name, "_period"}, repeats == 0 && ones == (period + 1) / 2,
           $sformatf("ones %0d of %0d, bits that differ one period later %0d", ones, period, repeats));
  endtask

  task automatic run_words(input int words);
    repeat (words) @(negedge clk);
  endtask

  initial begin
    rst_n = 1'b1;
    pattern = 1'b0;
    checker_pattern = 1'b0;
    flips = '0;
    received_zero = 1'b0;
    clear = 1'b0;
    enable = 1'b1;

    check_sequence(1'b0, 8);
    check_sequence(1'b1, 70);

    // CLEAN STREAM
    restart(1'b1);
    run_words(50);
    report("checker_clean", errors == 0, $sformatf("errors %0d, expected 0", errors));

    // SINGLE FLIPS
    // Three words with one wrong bit each, one of them in the bits that seed the next word.
    flips[5] = 1'b1;
    @(negedge clk) flips = '0;
    run_words(3);
    flips[127] = 1'b1;
    @(negedge clk) flips = '0;
    run_words(3);
    flips[64] = 1'b1;
    @(negedge clk) flips = '0;
    run_words(10);
    report("checker_single_flips", errors == 3, $sformatf("errors %0d, expected 3", errors));

    // BURST
    // 40 wrong bits in one word are counted, and the checker reloads from the word's intact tail.
    restart(1'b0);
    run_words(5);
    flips[39:0] = '1;
    @(negedge clk) flips = '0;
    run_words(20);
    report("checker_burst", errors == 40, $sformatf("errors %0d, expected 40", errors));

    // CLEAR
    clear = 1'b1;
    @(negedge clk) clear = 1'b0;
    flips[3] = 1'b1;
    @(negedge clk) flips = '0;
    run_words(5);
    report("checker_clear_relocks", errors == 0,
           $sformatf("errors %0d, expected 0 as the first word after clear only loads", errors));

    // ENABLE
    // Generator and checker both hold while enable is low, so the wrong bit is never seen.
    enable = 1'b0;
    flips[9] = 1'b1;
    run_words(4);
    flips = '0;
    enable = 1'b1;
    run_words(4);
    report("checker_enable", errors == 0, $sformatf("errors %0d, expected 0 while disabled", errors));

    // DEAD INPUT
    // Constant zeros must count about half the bits of every word and never lock.
    restart(1'b1);
    received_zero = 1'b1;
    run_words(101);
    report("checker_dead_input", errors >= 100 * 32 && errors <= 100 * 96,
           $sformatf("errors %0d after 100 counted words of zeros", errors));

    // WRONG PATTERN
    restart(1'b1);
    checker_pattern = 1'b0;
    run_words(101);
    report("checker_wrong_pattern", errors >= 100 * 32,
           $sformatf("errors %0d after 100 words of PRBS-13 read as PRBS-7", errors));

    // SATURATION
    restart(1'b1);
    received_zero = 1'b1;
    run_words(6000);
    report("checker_saturates", errors == 18'h3ffff, $sformatf("errors %0d, expected 262143", errors));

    $finish;
  end

endmodule
