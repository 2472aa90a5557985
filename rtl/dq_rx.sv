// dq_rx: the receive word path of one DQ.
//
// Serializer clock (clk2, 2 GHz): the deserializer's 16-bit word q[15:0] of eight symbols is
// registered twice (q_r, then q_rr one 2 GHz word older). Symbol k of a 2 GHz word (k = 0
// earliest) is the low-threshold bit q[LOW_Q[k]] and the high-threshold bit q[HIGH_Q[k]]
// (the receive half's output order): LOW_Q = 7 3 6 2 5 1 4 0, HIGH_Q = 15 11 14 10 13 9 12 8.
// Symbols at an even k were decided by the odd-phase slicers (1 low, 3 high), at an odd k by
// the even-phase ones (0 low, 2 high).
// Word clock (clk, 1 GHz): 8:16, the two 2 GHz words make 16 symbols; with the previous 16
// they form a window of 32 from which the word is taken at a symbol offset of 0..15 (word
// alignment: the dividers may start in any phase, so a received word may begin anywhere).
// The word is decoded to 24 bits (dqlink_pkg); a bubble (high bit 1, low bit 0, no valid level)
// and the unused pair (1, 1) are counted as errors.
//
// Alignment and PRBS7 checker. Hunting: skip a word after each change of offset, seed the
// checker's state from the last seven bits of a word (never from seven zeros: the state 0
// would match the idle line's all-low stream forever), then demand two whole words with no
// bit in error and no invalid symbol; any miss moves the offset one symbol on. PRBS7 carries
// no word marker, so every offset of the right pair parity is a valid alignment: the hunt
// ends at the first one it meets (at most two offsets when the eye is open). Once locked the
// checker's state runs free, 24 bits a word, and every received word is compared with it:
// bit errors plus invalid symbols add to a 16-bit saturating counter (with count_en), and
// each slicer's decisions are compared with the levels the checker expects (slicer_err: one
// flag a slicer for this word), which the training uses even where the code is wrong.
// `align_req` restarts the hunt; `off` (idle) stops the checker until the next align_req.
// Ones: each slicer's count of 1 decisions in the word clock's 16 symbols (8 a slicer),
// unaligned and with no checker: the training's reference scan by ones-density needs no lock.
module dq_rx import dqlink_pkg::*; (
  input  logic        clk,
  input  logic        clk2,
  input  logic        rst,
  input  logic [15:0] q,
  input  logic        align_req,
  input  logic        off,
  input  logic        count_en,
  input  logic        err_clear,
  output logic        locked,
  output logic        word_ok,
  output logic [3:0]  slicer_err,
  output logic [15:0] err_count,
  output logic [15:0] ones          // this word's 1 decisions, slicer s at [4s +: 4] (0..8 each)
);
  // ---- 2 GHz capture
  logic [15:0] q_r, q_rr;
  always_ff @(posedge clk2) begin
    if (rst) begin
      q_r <= '0;
      q_rr <= '0;
    end else begin
      q_r <= q;
      q_rr <= q_r;
    end
  end

  function automatic logic [15:0] syms(input logic [15:0] w);   // {hi[7:0], lo[7:0]}
    logic [7:0] lo, hi;
    lo = {w[0], w[4], w[1], w[5], w[2], w[6], w[3], w[7]};      // lo[k] = w[LOW_Q[k]]
    hi = {w[8], w[12], w[9], w[13], w[10], w[14], w[11], w[15]}; // hi[k] = w[HIGH_Q[k]]
    return {hi, lo};
  endfunction

  // ---- 8:16 and the window of 32 symbols
  logic [15:0] cur_lo, cur_hi, prev_lo, prev_hi;
  logic [15:0] s_old, s_new;
  assign s_old = syms(q_rr);
  assign s_new = syms(q_r);

  logic [3:0]  off_sym;
  logic [31:0] win_lo, win_hi;
  logic [15:0] al_lo, al_hi;
  logic        al_par;
  assign win_lo = {cur_lo, prev_lo};
  assign win_hi = {cur_hi, prev_hi};

  always_ff @(posedge clk) begin
    if (rst) begin
      cur_lo <= '0;
      cur_hi <= '0;
      prev_lo <= '0;
      prev_hi <= '0;
      al_lo <= '0;
      al_hi <= '0;
      al_par <= 1'b0;
    end else begin
      cur_lo <= {s_new[7:0], s_old[7:0]};
      cur_hi <= {s_new[15:8], s_old[15:8]};
      prev_lo <= cur_lo;
      prev_hi <= cur_hi;
      al_lo <= 16'(win_lo >> off_sym);
      al_hi <= 16'(win_hi >> off_sym);
      al_par <= off_sym[0];
    end
  end

  // ---- ones a slicer in the 16 symbols of cur (bit j is symbol j: even j from the odd-phase
  // slicers 1 and 3, odd j from the even-phase ones 0 and 2)
  function automatic logic [3:0] ones8(input logic [7:0] b);
    logic [3:0] n;
    n = '0;
    for (int i = 0; i < 8; i++) n = n + {3'd0, b[i]};
    return n;
  endfunction

  always_ff @(posedge clk) begin
    if (rst) begin
      ones <= '0;
    end else begin
      ones <= {ones8({cur_hi[14], cur_hi[12], cur_hi[10], cur_hi[8], cur_hi[6], cur_hi[4], cur_hi[2], cur_hi[0]}),
               ones8({cur_hi[15], cur_hi[13], cur_hi[11], cur_hi[9], cur_hi[7], cur_hi[5], cur_hi[3], cur_hi[1]}),
               ones8({cur_lo[14], cur_lo[12], cur_lo[10], cur_lo[8], cur_lo[6], cur_lo[4], cur_lo[2], cur_lo[0]}),
               ones8({cur_lo[15], cur_lo[13], cur_lo[11], cur_lo[9], cur_lo[7], cur_lo[5], cur_lo[3], cur_lo[1]})};
    end
  end

  // ---- decode and compare (combinational on the aligned word)
  logic [23:0] bits;
  logic [4:0]  invalid;
  logic [6:0]  lfsr;
  logic [30:0] exp_w;
  logic [31:0] exp_rails;
  logic [23:0] mism;
  logic [15:0] lo_m, hi_m;
  logic [3:0]  s_err;
  logic        clean;

  logic [15:0][1:0] lvl;
  logic [3:0] d;
  always @* begin
    invalid = '0;
    for (int k = 0; k < 16; k++) begin
      lvl[k] = {al_hi[k], al_lo[k] & ~al_hi[k]};          // (0,0) 0, (0,1) 1, (1,1) 2, bubble 2
      invalid = invalid + {4'd0, al_hi[k] & ~al_lo[k]};
    end
    for (int j = 0; j < 8; j++) begin
      d = dec3({lvl[2*j], lvl[2*j+1]});
      bits[3*j] = d[2];
      bits[3*j+1] = d[1];
      bits[3*j+2] = d[0];
      invalid = invalid + {4'd0, d[3]};
    end
    exp_w = prbs7_24(lfsr);
    mism = bits ^ exp_w[23:0];
    exp_rails = encode_word(exp_w[23:0]);
    lo_m = al_lo ^ exp_rails[31:16];     // low-threshold bit expected: level >= 1 (rail h)
    hi_m = al_hi ^ exp_rails[15:0];      // high-threshold bit expected: level 2 (rail l)
    // symbol k sits at window index off + k: even -> odd-phase slicers (1, 3)
    if (!al_par) s_err = {|(hi_m & 16'h5555), |(hi_m & 16'hAAAA), |(lo_m & 16'h5555), |(lo_m & 16'hAAAA)};
    else         s_err = {|(hi_m & 16'hAAAA), |(hi_m & 16'h5555), |(lo_m & 16'hAAAA), |(lo_m & 16'h5555)};
    clean = (mism == '0) && (invalid == '0);
  end

  // ---- hunt, lock and count
  typedef enum logic [2:0] {S_OFF, S_SKIP, S_SEED, S_CHECK, S_LOCK} state_t;
  state_t st;
  logic good;
  logic [5:0] add;

  always_ff @(posedge clk) begin
    if (rst) begin
      st <= S_SKIP;
      off_sym <= '0;
      lfsr <= 7'h7F;
      good <= 1'b0;
      locked <= 1'b0;
      word_ok <= 1'b0;
      slicer_err <= '0;
      add <= '0;
      err_count <= '0;
    end else begin
      locked <= (st == S_LOCK) && !off && !align_req;
      word_ok <= (st == S_LOCK) && clean;
      slicer_err <= (st == S_LOCK) ? s_err : 4'hF;
      add <= (st == S_LOCK && count_en) ? {1'b0, ones24(mism)} + {1'b0, invalid} : 6'd0;
      if (err_clear) err_count <= '0;
      else if (err_count > 16'hFFFF - 16'(add)) err_count <= 16'hFFFF;
      else err_count <= err_count + 16'(add);

      if (align_req) begin                 // before off: the idle exit command comes in idle's last cycle
        st <= S_SKIP;
        good <= 1'b0;
      end else if (off) begin
        st <= S_OFF;
      end else begin
        case (st)
          S_OFF: ;
          S_SKIP: st <= S_SEED;
          S_SEED: begin
            if (invalid == '0 && bits[23:17] != '0) begin
              for (int k = 0; k < 7; k++) lfsr[k] <= bits[23-k];
              good <= 1'b0;
              st <= S_CHECK;
            end else begin
              off_sym <= off_sym + 4'd1;
              st <= S_SKIP;
            end
          end
          S_CHECK: begin
            if (clean) begin
              lfsr <= exp_w[30:24];
              good <= 1'b1;
              if (good) st <= S_LOCK;
            end else begin
              off_sym <= off_sym + 4'd1;
              st <= S_SKIP;
            end
          end
          S_LOCK: lfsr <= exp_w[30:24];
          default: st <= S_SKIP;
        endcase
      end
    end
  end
endmodule
