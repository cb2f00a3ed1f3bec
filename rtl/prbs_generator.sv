// PRBS-7 and PRBS-13 generator, 128 bits a clock.
module prbs_generator (
    input  logic         clk,
    input  logic         rst_n,
    input  logic         enable,
    input  logic         pattern,  // 0 PRBS-7, 1 PRBS-13
    output logic [127:0] data      // data[0] first in time
);

  // SEQUENCE MASKS
  // Bit k of the next word is the parity of the last 13 bits sent under masks[k], worked out at
  // elaboration so that no output bit sits behind a chain of 128 XOR gates.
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

  // NEXT WORD
  // A switch from PRBS-13 to PRBS-7 can leave seven zeros in the history, which would lock
  // PRBS-7 at zero, so an all-zero history restarts from all ones.
  logic [12:0]  history;
  logic [127:0] next_data;

  always_comb begin
    history = data[127:115];
    if (pattern ? history == '0 : history[12:6] == '0) history = '1;
    for (int k = 0; k < 128; k++)
      next_data[k] = ^(history & (pattern ? PRBS13_MASKS[13*k +: 13] : PRBS7_MASKS[13*k +: 13]));
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) data <= '1;
    else if (enable) data <= next_data;
  end

endmodule
