// zq_seq: the ZQ sequencer of the byte: four 5-bit binary searches on the replica, in the
// order of the four-point calibration (the replica's description): C, A, D, B, each made twice,
// with the comparator straight and then swapped, so that its offset cancels.
//
//   step  leg  enables                      vref_sel  comparator high (zq > vref) means
//   C     c    cal_en                       00        C too weak: keep the bit
//   A     a    cal_en pd_c2 pu_a pu_a2      01        A too strong: clear the bit
//   D     d    cal_en pd_d                  10        D too weak: keep the bit
//   B     b    cal_en pu_a pu_b             11        B too strong: clear the bit
//
// Each search is successive approximation, MSB first, ending at the largest code at which the
// leg is still too weak; it writes its trial code into the code register of its leg (we/wd),
// which drives both the replica and the driver, and the later steps use the earlier results.
// Offset cancellation: each step searches first with swap low (the comparator straight) and
// then with swap high (its inputs crossed and its output inverted, so that out still means zq
// above vref, and its offset is minus what it was); the step's code is the mean of the two
// results, a half rounded down: (first + second) >> 1. With the searches ending at floor(x + d)
// and floor(x - d) (x the fractional code at which the replica balances, d the offset in LSB),
// an even sum gives floor(x), the exact search's code, whatever d; an odd sum lies half-way, and
// floor(x) is then the lower code when frac(x) >= 1/2 and the upper one when it is less, which
// the two codes cannot tell apart: either rounding misses by one LSB in one of the two cases.
// Rounded down, the mean is the sum's upper five bits (no carry-in).
// One decision: the code settles for SETTLE word clocks (also after swap changes), then the
// comparator is clocked twice (ck high CK_W clocks, low CK_W clocks, each); its output, held
// while ck is low, is read through two flip-flops at the end of each low phase, and the two
// reads must agree, else the pair is taken again. Time-out: a step (both searches) that has
// not ended within TIMEOUT word clocks ends the sequence with fail and timeout set (two searches
// of five decisions take 240 word clocks without a retaken pair). A search that ends at code 0
// or 31 (the target outside the range, or the comparator's offset pushing one of the two
// searches past an end: an open reference pulls zq to ground, so step C ends at 0) sets fail at
// the end of the sequence, which still runs every step: the step's code is the mean as ever
// (biased where a search was cut off by the range), and the later steps calibrate their legs
// against it, so that a search cut off in step D leaves A, B and C calibrated. done and fail
// hold until the next start; the enables and swap are off outside a search.
module zq_seq #(
  parameter int SETTLE = 16,
  parameter int CK_W = 2,
  parameter int TIMEOUT = 511
) (
  input  logic       clk,
  input  logic       rst,
  input  logic       start,
  input  logic       cmp_out,
  output logic       busy,
  output logic       done,
  output logic       fail,
  output logic       timeout,
  output logic [1:0] vref_sel,
  output logic       cal_en,
  output logic       pu_a,
  output logic       pu_a2,
  output logic       pu_b,
  output logic       pd_c2,
  output logic       pd_d,
  output logic       cmp_ck,
  output logic       swap,      // the comparator's inputs crossed and its output inverted
  output logic [3:0] we,        // one-hot: a b c d = bits 0 1 2 3
  output logic [4:0] wd
);
  typedef enum logic [2:0] {Z_IDLE, Z_SETTLE, Z_HI1, Z_LO1, Z_HI2, Z_LO2} zst_t;
  zst_t st;
  logic [1:0] step;        // 0 C, 1 A, 2 D, 3 B
  logic [2:0] bitn;
  logic [4:0] code;
  logic [7:0] cnt;         // phase counter
  logic [8:0] tcnt;        // word clocks in this step
  logic       half;        // 0 the straight search, 1 the swapped one
  logic [4:0] first;       // the straight search's code
  logic       hit;         // a search of this sequence ended at code 0 or 31
  logic       s1;
  logic       o1, o2;      // comparator output through two flip-flops
  logic       keep, last_bit;
  logic       ckr;         // the comparator clock, from a flip-flop (no decoding glitch)

  always_ff @(posedge clk) begin
    if (rst) begin
      o1 <= 1'b0;
      o2 <= 1'b0;
    end else begin
      o1 <= cmp_out;
      o2 <= o1;
    end
  end

  // the step's code: the mean of its two searches, a half rounded down
  function automatic logic [4:0] mean(input logic [4:0] x, input logic [4:0] y);
    logic [5:0] sum;
    sum = {1'b0, x} + {1'b0, y};
    return sum[5:1];
  endfunction

  // C and D: zq high means too weak (keep); A and B: zq low means too weak (out means zq above
  // vref in both states of swap)
  assign keep = (step == 2'd0 || step == 2'd2) ? o2 : ~o2;
  assign last_bit = (bitn == 3'd0);

  always_ff @(posedge clk) begin
    if (rst) begin
      st <= Z_IDLE;
      step <= '0;
      bitn <= '0;
      code <= '0;
      cnt <= '0;
      tcnt <= '0;
      half <= 1'b0;
      first <= '0;
      hit <= 1'b0;
      s1 <= 1'b0;
      busy <= 1'b0;
      done <= 1'b0;
      fail <= 1'b0;
      timeout <= 1'b0;
      ckr <= 1'b0;
    end else if (st == Z_IDLE) begin
      ckr <= 1'b0;
      if (start) begin
        st <= Z_SETTLE;
        step <= 2'd0;
        bitn <= 3'd4;
        code <= 5'b10000;
        cnt <= '0;
        tcnt <= '0;
        half <= 1'b0;
        hit <= 1'b0;
        busy <= 1'b1;
        done <= 1'b0;
        fail <= 1'b0;
        timeout <= 1'b0;
      end
    end else if (tcnt == 9'(TIMEOUT)) begin
      st <= Z_IDLE;
      ckr <= 1'b0;
      busy <= 1'b0;
      done <= 1'b1;
      fail <= 1'b1;
      timeout <= 1'b1;
    end else begin
      tcnt <= tcnt + 9'd1;
      cnt <= cnt + 8'd1;
      case (st)
        Z_SETTLE: if (cnt == 8'(SETTLE - 1)) begin st <= Z_HI1; cnt <= '0; ckr <= 1'b1; end
        Z_HI1:    if (cnt == 8'(CK_W - 1)) begin st <= Z_LO1; cnt <= '0; ckr <= 1'b0; end
        Z_LO1:    if (cnt == 8'(CK_W - 1)) begin st <= Z_HI2; cnt <= '0; s1 <= keep; ckr <= 1'b1; end
        Z_HI2:    if (cnt == 8'(CK_W - 1)) begin st <= Z_LO2; cnt <= '0; ckr <= 1'b0; end
        Z_LO2: if (cnt == 8'(CK_W - 1)) begin
          cnt <= '0;
          if (keep != s1) begin
            st <= Z_HI1;                              // the two reads disagree: take the pair again
            ckr <= 1'b1;
          end else begin
            logic [4:0] c;
            c = code;
            if (!keep) c[bitn] = 1'b0;
            if (!last_bit) begin
              c[bitn - 3'd1] = 1'b1;
              code <= c;
              bitn <= bitn - 3'd1;
              st <= Z_SETTLE;
            end else if (!half) begin
              if (c == 5'd0 || c == 5'd31) hit <= 1'b1;
              first <= c;                             // the swapped search next
              half <= 1'b1;
              code <= 5'b10000;
              bitn <= 3'd4;
              st <= Z_SETTLE;
            end else if (step == 2'd3) begin
              code <= mean(first, c);
              st <= Z_IDLE;
              busy <= 1'b0;
              done <= 1'b1;
              fail <= hit || c == 5'd0 || c == 5'd31;
            end else begin
              if (c == 5'd0 || c == 5'd31) hit <= 1'b1;
              code <= 5'b10000;
              step <= step + 2'd1;
              half <= 1'b0;
              bitn <= 3'd4;
              tcnt <= '0;
              st <= Z_SETTLE;
            end
          end
        end
        default: st <= Z_IDLE;
      endcase
    end
  end

  // the last code of a search is written in the cycle it is decided (see wd below): the
  // straight search's own code, then at the end of the swapped one the step's mean
  logic [4:0] c_now;
  always @* begin
    c_now = code;
    if (st == Z_LO2 && cnt == 8'(CK_W - 1) && keep == s1) begin
      if (!keep) c_now[bitn] = 1'b0;
      if (!last_bit) c_now[bitn - 3'd1] = 1'b1;
      else if (half) c_now = mean(first, c_now);
    end
  end
  assign wd = c_now;
  always @* begin
    we = 4'b0000;
    if (busy) begin
      case (step)
        2'd0: we = 4'b0100;   // C
        2'd1: we = 4'b0001;   // A
        2'd2: we = 4'b1000;   // D
        default: we = 4'b0010; // B
      endcase
    end
  end

  assign cmp_ck = ckr;
  assign swap = busy && half;
  assign vref_sel = busy ? step : 2'b00;
  assign cal_en = busy;
  assign pd_c2 = busy && step == 2'd1;
  assign pu_a2 = busy && step == 2'd1;
  assign pu_a  = busy && (step == 2'd1 || step == 2'd3);
  assign pd_d  = busy && step == 2'd2;
  assign pu_b  = busy && step == 2'd3;
endmodule
