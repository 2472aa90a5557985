// dqlink_pkg: the definitions shared by the logic of one byte of icdqlink.
//
// PRBS7 (x^7 + x^6 + 1, Fibonacci): the 7-bit state holds the last seven bits, bit k holding
// a(n-1-k) (bit 0 the newest); each step outputs a(n) = bit 6 xor bit 5 and shifts it in at
// bit 0. A word of 24 payload bits is bits[0] (first in time) .. bits[23] (last).
//
// The 3b2s code (the project's one definition, in the PAM-3 coder's description): bits
// b2 b1 b0 (b2 first in time) become the symbol pair (s0, s1), s0 first, on a Gray ring
// around the unused middle-middle pair (1, 1):
//     b2 b1 b0 : 000    001    011    010    110    111    101    100
//     (s0, s1) : (0,0)  (0,1)  (0,2)  (1,2)  (2,2)  (2,1)  (2,0)  (1,0)
// Code word j of a word takes bits[3j] (b2), bits[3j+1] (b1), bits[3j+2] (b0) and gives
// symbols 2j and 2j+1 (16 symbols a word, symbol 0 first in time).
//
// Rails and slicer bits of a symbol s (0 low, 1 middle, 2 high): the transmitter's rails are
// h = (s >= 1) and l = (s == 2); the receiver's low-threshold bit is (s >= 1) and its
// high-threshold bit (s == 2). A receiver pair (high, low) = (1, 0) is a bubble: no valid level.
package dqlink_pkg;

  // The width of each slicer's own trim code: the slicer's trim inputs (cells/strongarm.sym,
  // trim3..trim0; tests/test_logic_trim_width.py holds the two equal). Its middle code, the
  // reset value, is TRIM_MID; a trim search steps 0..TRIM_LAST.
  localparam int TRIM_W = 4;
  localparam int TRIM_MID = 1 << (TRIM_W - 1);
  localparam int TRIM_LAST = (1 << TRIM_W) - 1;
  // The reference codes at reset (dq_byte), the home codes at which the training searches the
  // trims again (dq_train): the DAC codes nearest VDDQ/8 and 3 VDDQ/8 at the pad through the
  // receive equaliser's DC gain (about 4 mV a code at 0.85 V/V).
  localparam logic [5:0] REF_HOME_LOW = 6'd14, REF_HOME_HIGH = 6'd40;

  // 24 bits of PRBS7 from `state`, and the state after them: {state_after[6:0], bits[23:0]}
  function automatic logic [30:0] prbs7_24(input logic [6:0] state);
    logic [6:0] st;
    logic [23:0] b;
    logic nb;
    st = state;
    b = '0;
    for (int k = 0; k < 24; k++) begin
      nb = st[6] ^ st[5];
      st = {st[5:0], nb};
      b[k] = nb;
    end
    return {st, b};
  endfunction

  // one code word {b2, b1, b0} -> {s0[1:0], s1[1:0]}
  function automatic logic [3:0] enc3(input logic [2:0] b);
    case (b)
      3'b000: return {2'd0, 2'd0};
      3'b001: return {2'd0, 2'd1};
      3'b011: return {2'd0, 2'd2};
      3'b010: return {2'd1, 2'd2};
      3'b110: return {2'd2, 2'd2};
      3'b111: return {2'd2, 2'd1};
      3'b101: return {2'd2, 2'd0};
      default: return {2'd1, 2'd0};   // 3'b100
    endcase
  endfunction

  // one symbol pair {s0[1:0], s1[1:0]} -> {unused, b2, b1, b0}; the unused pair (1, 1) and any
  // symbol value 3 decode to 000 with the flag set
  function automatic logic [3:0] dec3(input logic [3:0] p);
    case (p)
      {2'd0, 2'd0}: return 4'b0000;
      {2'd0, 2'd1}: return 4'b0001;
      {2'd0, 2'd2}: return 4'b0011;
      {2'd1, 2'd2}: return 4'b0010;
      {2'd2, 2'd2}: return 4'b0110;
      {2'd2, 2'd1}: return 4'b0111;
      {2'd2, 2'd0}: return 4'b0101;
      {2'd1, 2'd0}: return 4'b0100;
      default: return 4'b1000;
    endcase
  endfunction

  // a word of 24 bits -> the rails of its 16 symbols: {h[15:0], l[15:0]}, index = symbol
  function automatic logic [31:0] encode_word(input logic [23:0] bits);
    logic [15:0] h, l;
    logic [3:0] p;
    for (int j = 0; j < 8; j++) begin
      p = enc3({bits[3*j], bits[3*j+1], bits[3*j+2]});
      h[2*j]   = (p[3:2] != 2'd0);
      l[2*j]   = (p[3:2] == 2'd2);
      h[2*j+1] = (p[1:0] != 2'd0);
      l[2*j+1] = (p[1:0] == 2'd2);
    end
    return {h, l};
  endfunction

  // popcount of 24 bits
  function automatic logic [4:0] ones24(input logic [23:0] v);
    logic [4:0] n;
    n = '0;
    for (int k = 0; k < 24; k++) n = n + {4'd0, v[k]};
    return n;
  endfunction

endpackage
