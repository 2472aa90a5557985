// zq_seq: the ZQ sequencer of the byte: four 5-bit binary searches on the replica, in the
// order of the four-point calibration (the replica's description): C, A, D, B, each after a
// search of the comparator's offset trim.
//
//   step  leg  enables                      vref_sel  comparator high (zq > vref) means
//   C     c    cal_en                       00        C too weak: keep the bit
//   A     a    cal_en pd_c2 pu_a pu_a2      01        A too strong: clear the bit
//   D     d    cal_en pd_d                  10        D too weak: keep the bit
//   B     b    cal_en pu_a pu_b             11        B too strong: clear the bit
//
// Each step runs in three phases, its enables and reference select on throughout:
//  1. The trim's side: short high (the pre-amplifier's two inputs both on vref, zq cut off), the
//     trim at 0, one decision. With zero input the comparator decides the sign of its own offset
//     at the step: high means a positive offset (out = 1 when v(zq) + offset - trim(t) > vref),
//     which the tp side cancels; low, the tn side.
//  2. The trim's magnitude: short still high, a 6-bit successive approximation on that side, MSB
//     first, keeping a bit while the decision still has the first decision's sign. The trim's
//     shift trim(t) rises with the signed code t (+tp, -tn) and is monotonic, so the search ends
//     at the largest magnitude m whose residual, offset - trim(+-m), still has the offset's own
//     sign: the next magnitude's residual has the other sign, so |residual| is under the trim's
//     step at m (one trim LSB; the cell's text has the measured steps). An offset of exactly zero
//     decides low and ends at tn 0. A magnitude that ends at 63 (the offset beyond the trim's
//     reach, or a comparator stuck high) sets fail at the end of the sequence.
//  3. The code: short low, the trim held, the step's 5-bit search once, MSB first, ending at the
//     largest code at which the leg is still too weak. The comparator now decides on
//     v(zq) + residual against vref, so the code is the one an offset-free comparator gives,
//     unless the replica's node lies within the residual of a code's balance.
// The trim goes back to 0 at the end of each step (the next step's first decision is made at
// 0) and outside a search; short is low outside a search. Each search writes its trial code
// into the code register of its leg (we/wd), which drives both the replica and the driver, and
// the later steps use the earlier results.
// One decision: the code, trim or short settles for SETTLE word clocks, then the comparator is
// clocked twice (ck high CK_W clocks, low CK_W clocks, each); its output, held while ck is low,
// is read through two flip-flops at the end of each low phase, and the two reads must agree,
// else the pair is taken again. A step makes 1 + 6 + 5 = 12 decisions: 12 x (SETTLE + 4 CK_W) =
// 288 word clocks without a retaken pair. Time-out: a step that has not ended within TIMEOUT
// word clocks (511: room for 27 retaken pairs) ends the sequence with fail and timeout set. A
// code search that ends at code 0 or 31 (the target outside the range: an open reference pulls
// zq to ground, so step C ends at 0) or a trim at 63 sets fail at the end of the sequence, which
// still runs every step, so that a search cut off in step D leaves A, B and C calibrated. done
// and fail hold until the next start.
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
  output logic       short,     // the pre-amplifier's inputs both on vref (phases 1 and 2)
  output logic [5:0] trim_p,    // the trim's magnitude on the tp side (a positive offset)
  output logic [5:0] trim_n,    // the trim's magnitude on the tn side; at most one is non-zero
  output logic [3:0] we,        // one-hot: a b c d = bits 0 1 2 3
  output logic [4:0] wd
);
  typedef enum logic [2:0] {Z_IDLE, Z_SETTLE, Z_HI1, Z_LO1, Z_HI2, Z_LO2} zst_t;
  typedef enum logic [1:0] {P_SIDE, P_TRIM, P_CODE} zph_t;
  zst_t st;
  zph_t ph;
  logic [1:0] step;        // 0 C, 1 A, 2 D, 3 B
  logic [2:0] bitn;
  logic [4:0] code;
  logic [5:0] tmag;        // the trim's magnitude (its trial in phase P_TRIM)
  logic       tside;       // 1: tp (the first decision high), 0: tn
  logic [7:0] cnt;         // phase counter
  logic [8:0] tcnt;        // word clocks in this step
  logic       hit;         // a code search of this sequence ended at 0 or 31, or a trim at 63
  logic       s1;
  logic       o1, o2;      // comparator output through two flip-flops
  logic       keep, keep_code, last_bit;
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

  // C and D: zq high means too weak (keep); A and B: zq low means too weak
  assign keep_code = (step == 2'd0 || step == 2'd2) ? o2 : ~o2;
  // P_SIDE: the decision itself (high: tp); P_TRIM: the decision has the first one's sign
  assign keep = (ph == P_CODE) ? keep_code : (ph == P_TRIM) ? (o2 == tside) : o2;
  assign last_bit = (bitn == 3'd0);

  always_ff @(posedge clk) begin
    if (rst) begin
      st <= Z_IDLE;
      ph <= P_SIDE;
      step <= '0;
      bitn <= '0;
      code <= '0;
      tmag <= '0;
      tside <= 1'b0;
      cnt <= '0;
      tcnt <= '0;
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
        ph <= P_SIDE;
        step <= 2'd0;
        bitn <= 3'd4;
        code <= 5'b10000;
        tmag <= '0;
        tside <= 1'b0;
        cnt <= '0;
        tcnt <= '0;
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
          end else if (ph == P_SIDE) begin
            tside <= keep;                            // high: a positive offset, the tp side
            tmag <= 6'b100000;
            bitn <= 3'd5;
            ph <= P_TRIM;
            st <= Z_SETTLE;
          end else if (ph == P_TRIM) begin
            logic [5:0] m;
            m = tmag;
            if (!keep) m[bitn] = 1'b0;
            if (!last_bit) begin
              m[bitn - 3'd1] = 1'b1;
              bitn <= bitn - 3'd1;
            end else begin
              if (m == 6'd63) hit <= 1'b1;            // the offset beyond the trim's reach
              bitn <= 3'd4;
              ph <= P_CODE;                           // short low, the trim held
            end
            tmag <= m;
            st <= Z_SETTLE;
          end else begin
            logic [4:0] c;
            c = code;
            if (!keep) c[bitn] = 1'b0;
            if (!last_bit) begin
              c[bitn - 3'd1] = 1'b1;
              code <= c;
              bitn <= bitn - 3'd1;
              st <= Z_SETTLE;
            end else if (step == 2'd3) begin
              code <= c;
              tmag <= '0;
              st <= Z_IDLE;
              busy <= 1'b0;
              done <= 1'b1;
              fail <= hit || c == 5'd0 || c == 5'd31;
            end else begin
              if (c == 5'd0 || c == 5'd31) hit <= 1'b1;
              code <= 5'b10000;
              tmag <= '0;                             // the next step's first decision at trim 0
              tside <= 1'b0;
              step <= step + 2'd1;
              ph <= P_SIDE;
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

  // the last code of a search is written in the cycle it is decided (see wd below)
  logic [4:0] c_now;
  always @* begin
    c_now = code;
    if (st == Z_LO2 && cnt == 8'(CK_W - 1) && keep == s1 && ph == P_CODE) begin
      if (!keep) c_now[bitn] = 1'b0;
      if (!last_bit) c_now[bitn - 3'd1] = 1'b1;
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
  assign short = busy && ph != P_CODE;
  assign trim_p = (busy && ph != P_SIDE && tside) ? tmag : 6'd0;
  assign trim_n = (busy && ph != P_SIDE && !tside) ? tmag : 6'd0;
  assign vref_sel = busy ? step : 2'b00;
  assign cal_en = busy;
  assign pd_c2 = busy && step == 2'd1;
  assign pu_a2 = busy && step == 2'd1;
  assign pu_a  = busy && (step == 2'd1 || step == 2'd3);
  assign pd_d  = busy && step == 2'd2;
  assign pu_b  = busy && step == 2'd3;
endmodule
