// dq_train: strobe-delay training and the per-slicer reference search of the byte.
//
//  0. The slicers' own trims, before any reference: every one of the 32 slicers' trim codes
//     steps 0..TRIM_LAST (0..15: dqlink_pkg's TRIM_W = 4 bits) together at the present delay
//     and references, each slicer judged alone by
//     the ones-density count of step 2 (no lock needed). The trim raises a slicer's trip point
//     as its code rises, so the count falls: below its eye the count lies above the band, in
//     its eye within it, above its eye below it. Each slicer's trim is set to the middle of
//     the codes from the first whose count is at or under the band's top (lo) to the last whose
//     count is at or over the band's bottom (hi), (lo + hi + 1)/2: the middle of its eye's run
//     of codes where there is one, the code where its count crosses the band where the eye is
//     closed at this delay, 15 where every code leaves the trip point below the eye (a trim
//     beyond its range: the reference takes the rest) and 0 where every code leaves it above.
//     The steps below then search the delay and the references at these trims. This first
//     search serves only to bring every eye within its reference's reach: at a delay where the
//     eyes are closed (the delay in force, d0, need not lie in them) its trims are those of the
//     closed eye's crossing, so the trims are searched again at the trained delay (step 4b).
// Each checker measurement sets a code, waits SETTLE word clocks (the code reaches the analog
// block and the words sampled before it leave the receive pipeline), then watches MEAS words:
// a slicer fails the code when any of its decisions differs from the level the locked PRBS7
// checker expects, or when its DQ is not locked.
//  1. Lock at the present codes: the checkers hunt; if every DQ locks within LOCK_W words,
//     go to step 3 (a host that preset good codes, or a training repeated, skips the scan).
//  2. Scan by ones-density, no lock needed: with the 3b2s code on PRBS7 the levels 0, 1, 2
//     come with shares 6/16, 4/16, 6/16 at either symbol of a pair (47, 32, 48 of the 127
//     pairs of a period), so a low slicer whose reference sits inside its eye decides 1 on
//     exactly the symbols >= 1 and a high one on the symbols = 2: over DWORDS = 16 words
//     (128 symbols a slicer, one period and one more) exactly 80 or 81 ones (low) and 48 or
//     49 (high). A reference outside its eye moves the count by the part of a level that
//     falls on the wrong side. At each delay code of the scan every one of the 32 slicers'
//     codes steps up together, each slicer judged alone: it passes a code when its count lies
//     within TOL of its band (79..82 and 47..50). The count falls as the code rises, so the
//     scan of a delay code ends once every slicer's count has gone under its band. At the
//     first delay code at which every slicer has a passing code, each slicer goes to the
//     middle of its first run of passing codes and the checkers hunt (as in step 1); a lock
//     goes on to step 3, no lock to the next delay code of the scan.
//     Coarse pass: delay codes d0, d0 - 3, d0 + 3, d0 - 6, ..., d0 + 33 (modulo 64, 23 of
//     them: every run of 3 delay codes holds one), references 0, 2, ..., 62 (every run of 2
//     holds one). It finds any window at least 3 delay codes and 2 reference codes wide.
//     Fine pass, only when the coarse pass found none (a window narrower than that, in delay
//     or in reference): every delay code nearest d0 first, d0, d0 - 1, d0 + 1, ..., d0 + 31,
//     d0 - 32 (64 of them), at every reference 0, 1, ..., 63, so that it tries every pair of
//     delay and reference codes; the coarse pass's delay codes are tried again, at the odd
//     references. None of the 64: fail.
//  3. Strobe delay: delay codes 0..63 in turn, the four slicers of every DQ at their present
//     references; a code passes when no slicer of the byte fails it (both even and odd phase).
//     The delay is set to the centre of the longest run of passing codes, start + len/2 (the
//     upper of two middle codes); no passing code: fail.
//  4. References: every one of the 32 slicers' codes steps 0..63 together, each slicer judged
//     alone by the checker; each slicer's code is set to the middle of its first run of
//     passing codes, (first + last + 1)/2; a slicer with no passing code keeps its code and
//     sets fail.
// 4b. The trims again, at the delay of step 3: every reference back at its home code (the reset
//     code, REF_HOME_LOW or REF_HOME_HIGH: VDDQ/8 and 3 VDDQ/8 at the pad), then the search of
//     step 0, whose eyes are open now; then step 4 again at these trims. The trims so found do
//     not depend on the delay at which the training started (the logic bench's view 7, the trim
//     case with its eyes away from the reset delay, gives the trims and references of view 6).
//  5. Steps 3 and 4 again: the delay swept at the trained trims and references, then the
//     references swept at the trained delay (which set the final codes).
//  6. Check: SETTLE + 2 MEAS words at the trained codes with no slicer failing, else fail.
// Slicer calibration (cal, a command of its own, as a memory controller runs its reference
// training apart from its strobe training): step 0, then one scan by ones-density at the present
// delay (which it leaves as it is), references 0, 1, ..., 63 as in the fine pass of step 2 (the
// scan ends once every slicer's count has gone under its band); each slicer's reference is set
// to the middle of its first run of codes in band, (first + last + 1)/2, and a slicer with no
// code in band keeps its reference and sets fail. No lock, no delay sweep, no checker: it ends
// within 16 + 64 density measurements (at most 1,860 word clocks: 23 a measurement, and 7 twice)
// whether it finds the eyes or not.
// Codes are written through the code registers (delay_we, ref_we_all during the sweeps,
// ref_we_each with ref_wd at the end of one), so each one read back is the one in force.
module dq_train import dqlink_pkg::*; #(
  parameter int SETTLE = 6,
  parameter int MEAS = 8,
  parameter int LOCK_W = 20,
  parameter int TOL = 1
) (
  input  logic         clk,
  input  logic         rst,
  input  logic         start,
  input  logic         cal,          // slicer calibration: trims and references only (see above)
  input  logic [7:0]   locked,
  input  logic [31:0]  slicer_err,   // DQ k slicer s at bit 4k + s
  input  logic [127:0] ones,         // DQ k slicer s's 1 decisions this word at 16k + 4s +: 4
  input  logic [5:0]   delay_cur,
  input  logic [191:0] ref_cur,      // DQ k slicer s at bits 24k + 6s +: 6
  output logic         busy,
  output logic         done,
  output logic         fail,
  output logic         align_req,
  output logic         delay_we,
  output logic [5:0]   delay_wd,
  output logic         ref_we_all,
  output logic [5:0]   ref_wd_all,
  output logic         ref_we_each,
  output logic [191:0] ref_wd,
  output logic         trim_we_all,
  output logic [TRIM_W-1:0]    trim_wd_all,
  output logic         trim_we_each,
  output logic [32*TRIM_W-1:0] trim_wd,    // DQ k slicer s at bits TRIM_W (4k + s) +: TRIM_W
  // one pulse at the end of each measurement, for the bench's trace
  output logic         meas_end,
  output logic [1:0]   meas_kind,    // 0 delay, 1 reference, 2 density scan or trim (a code failed: not in band)
  output logic [5:0]   meas_code,
  output logic [31:0]  meas_err
);
  localparam int DWORDS = 16;                      // words a density measurement
  localparam int LOW_ONES = 80, HIGH_ONES = 48;    // 10/16 and 6/16 of 128, the lower of the two counts
  localparam int NSCAN = 23;                       // delay codes of the coarse pass: d0, d0 -+ 3, ..., d0 -+ 33
  localparam int NFINE = 64;                       // of the fine pass: d0, d0 -+ 1, ..., d0 + 31, d0 - 32

  typedef enum logic [3:0] {T_IDLE, T_KSET, T_KMEAS, T_KEND, T_LSET, T_LWAIT, T_SSET, T_SMEAS, T_DSET, T_DMEAS,
                            T_RSET, T_RMEAS, T_VER, T_CEND} tst_t;
  tst_t st;
  logic [7:0]  cnt;
  logic [5:0]  tries;         // the scan's delay code index, 0..NSCAN-1 (coarse), 0..NFINE-1 (fine)
  logic        fine;          // the fine pass
  logic        last_try;      // tries is the last delay code of the fine pass
  logic [5:0]  tries_nx;      // the next delay code of the scan: the coarse pass's, then the fine pass's
  logic        fine_nx;
  logic [5:0]  m;             // the distance from d0 in steps (of 3 in the coarse pass, of 1 in the fine)
  logic [5:0]  delta;
  logic        scanned;       // the lock follows a scan
  logic [5:0]  d0;            // delay at the start
  logic [5:0]  scan_delay;
  logic [5:0]  code;
  logic [31:0] acc;
  logic [5:0]  run_start, best_start;
  logic [6:0]  run_len, best_len;
  logic [31:0][5:0] lo, hi;
  logic [31:0] seen, closed;
  logic [1:0]  round;         // the sweeps after the scan: 0 the first delay and reference sweeps, 1 the trims
                              // again and their reference sweep, 2 the second delay and reference sweeps
  logic        cal_mode;      // a slicer calibration (cal), not a training
  logic        home;          // the trims again: the references at their home codes (REF_HOME_LOW, REF_HOME_HIGH)
  logic [31:0] lk;            // each slicer's DQ locked
  logic [31:0][7:0] n1;       // ones counted so far in the density measurement
  logic [31:0][7:0] n1_now;   // with this word's
  logic [31:0] in_band, below; // below: the count under the band (the code above the eye)
  logic [31:0] below_seen;    // below at this or an earlier code of the present delay
  logic [31:0][TRIM_W-1:0] tlo, thi;  // the trim search's first code at or under the band's top, last at or over its bottom
  logic [31:0][TRIM_W:0] tsum;        // tlo + thi + 1
  logic [31:0] tlo_seen;
  logic [31:0] over_top, under_bottom;   // this code's count: above the band's top, below its bottom
  logic        sweep_end;     // the last word of a measurement of a sweep over all its codes (trim, delay, reference)
  logic [5:0]  last_code;     // that sweep's last code
  tst_t        set_st, end_st; // the state of the sweep's next code, and the state after its last
  logic        run_start_now; // a scan's or a reference sweep's start: every run from the code in force
  logic        run_step;      // the end of one of their measurements
  logic [31:0] pass;          // each slicer passes that code: in band (scan), no checker fail (reference sweep)

  always @* begin
    m = 6'((7'(tries) + 7'd1) >> 1);                              // 0, 1, 1, 2, 2, ..., 32
    delta = fine ? m : 6'({m, 1'b0} + m);                         // coarse: 3 m
    scan_delay = tries[0] ? d0 - delta : d0 + delta;              // d0, d0 - delta, d0 + delta, ... modulo 64
    last_try = fine && tries == 6'(NFINE - 1);
    fine_nx = fine || tries == 6'(NSCAN - 1);
    tries_nx = (!fine && tries == 6'(NSCAN - 1)) ? 6'd0 : tries + 6'd1;
    sweep_end = (st == T_KMEAS && cnt == 8'(DWORDS - 1)) || ((st == T_DMEAS || st == T_RMEAS) && cnt == 8'(MEAS));
    last_code = (st == T_KMEAS) ? 6'(TRIM_LAST) : 6'd63;
    run_start_now = cnt == 8'd0 && code == 6'd0 && (st == T_SSET || st == T_RSET);
    run_step = (st == T_SMEAS && cnt == 8'(DWORDS - 1)) || (st == T_RMEAS && sweep_end);
    pass = (st == T_SMEAS) ? in_band : ~(acc | slicer_err | ~lk);
    case (st)
      T_KMEAS: begin set_st = T_KSET; end_st = T_KEND; end
      T_DMEAS: begin set_st = T_DSET; end_st = T_RSET; end
      // T_RMEAS: after the first reference sweep the trims again, after theirs the delay again
      default: begin
        set_st = T_RSET;
        if (round == 2'd0) end_st = T_KSET;
        else if (round == 2'd1) end_st = T_DSET;
        else end_st = T_VER;
      end
    endcase
  end

  // per slicer: continuous assignments (in simulation each is worked out only when its own inputs
  // change), and the run of passing codes of the scan and of the reference sweeps
  for (genvar i = 0; i < 32; i++) begin : g_slicer
    localparam int BAND = (i % 4 < 2) ? LOW_ONES : HIGH_ONES;   // slicers 0, 1 low, 2, 3 high
    localparam logic [5:0] BAND_HOME = (i % 4 < 2) ? REF_HOME_LOW : REF_HOME_HIGH;
    assign lk[i] = locked[i / 4];
    assign n1_now[i] = (cnt == 8'd0 ? 8'd0 : n1[i]) + {4'd0, ones[4*i +: 4]};
    assign in_band[i] = (n1_now[i] >= 8'(BAND - TOL)) && (n1_now[i] <= 8'(BAND + 1 + TOL));
    assign below[i] = n1_now[i] < 8'(BAND - TOL);
    assign ref_wd[6*i +: 6] = home ? BAND_HOME : 6'((7'(lo[i]) + 7'(hi[i]) + 7'd1) >> 1);
    assign over_top[i] = n1_now[i] > 8'(BAND + 1 + TOL);
    assign under_bottom[i] = n1_now[i] < 8'(BAND - TOL);
    assign tsum[i] = {1'b0, tlo[i]} + {1'b0, thi[i]} + 1'b1;
    assign trim_wd[TRIM_W*i +: TRIM_W] = tsum[i][TRIM_W:1];
    // the scan's and the reference sweep's run of passing codes: from the code in force (a slicer
    // that passes none keeps it), the first passing code (lo) and the last of the first run (hi)
    always_ff @(posedge clk) begin
      if (rst || run_start_now) begin
        seen[i] <= 1'b0;
        closed[i] <= 1'b0;
      end else if (run_step && pass[i]) begin
        seen[i] <= 1'b1;
      end else if (run_step && seen[i]) begin
        closed[i] <= 1'b1;
      end
      if (rst) begin
        lo[i] <= '0;
        hi[i] <= '0;
      end else if (run_start_now) begin
        lo[i] <= ref_cur[6*i +: 6];
        hi[i] <= ref_cur[6*i +: 6];
      end else if (run_step && pass[i]) begin
        if (!seen[i]) lo[i] <= code;
        if (!closed[i]) hi[i] <= code;
      end
    end
  end

  always_ff @(posedge clk) begin
    if (rst) begin
      st <= T_IDLE;
      cnt <= '0;
      tries <= '0;
      fine <= 1'b0;
      scanned <= 1'b0;
      d0 <= '0;
      code <= '0;
      acc <= '0;
      run_start <= '0;
      best_start <= '0;
      run_len <= '0;
      best_len <= '0;
      below_seen <= '0;
      tlo <= '0;
      thi <= '0;
      tlo_seen <= '0;
      trim_we_all <= 1'b0;
      trim_wd_all <= '0;
      trim_we_each <= 1'b0;
      n1 <= '0;
      round <= '0;
      home <= 1'b0;
      cal_mode <= 1'b0;
      busy <= 1'b0;
      done <= 1'b0;
      fail <= 1'b0;
      align_req <= 1'b0;
      delay_we <= 1'b0;
      delay_wd <= '0;
      ref_we_all <= 1'b0;
      ref_wd_all <= '0;
      ref_we_each <= 1'b0;
      meas_end <= 1'b0;
      meas_kind <= '0;
      meas_code <= '0;
      meas_err <= '0;
    end else begin
      align_req <= 1'b0;
      delay_we <= 1'b0;
      ref_we_all <= 1'b0;
      ref_we_each <= 1'b0;
      trim_we_all <= 1'b0;
      trim_we_each <= 1'b0;
      meas_end <= 1'b0;
      cnt <= cnt + 8'd1;
      case (st)
        T_IDLE: if (start || cal) begin
          cal_mode <= cal && !start;
          busy <= 1'b1;
          done <= 1'b0;
          fail <= 1'b0;
          d0 <= delay_cur;
          round <= '0;
          scanned <= 1'b0;
          tries <= '0;
          fine <= 1'b0;
          cnt <= '0;
          code <= '0;
          st <= T_KSET;
        end
        // ---- the slicers' own trims (steps 0 and 4b): every trim at `code`, the count of ones
        T_KSET: begin
          if (cnt == 8'd0) begin
            ref_we_each <= home && code == 6'd0;   // the trims again: the references at home first
            trim_we_all <= 1'b1;
            trim_wd_all <= code[TRIM_W-1:0];
            if (code == 6'd0) begin
              tlo <= '1;                    // TRIM_LAST for every slicer
              thi <= '0;
              tlo_seen <= '0;
            end
          end
          if (cnt == 8'(SETTLE)) begin
            cnt <= '0;
            st <= T_KMEAS;
          end
        end
        T_KMEAS: begin
          n1 <= n1_now;
          if (sweep_end) begin
            meas_end <= 1'b1;
            meas_kind <= 2'd2;
            meas_code <= code;
            meas_err <= over_top | under_bottom;
            for (int i = 0; i < 32; i++) begin
              if (!over_top[i] && !tlo_seen[i]) begin
                tlo[i] <= code[TRIM_W-1:0];
                tlo_seen[i] <= 1'b1;
              end
              if (!under_bottom[i]) thi[i] <= code[TRIM_W-1:0];
            end
          end
        end
        T_KEND: begin                       // after a trim search: its trims
          if (cnt == 8'd0) trim_we_each <= 1'b1;
          if (cnt == 8'(SETTLE)) begin
            cnt <= '0;
            code <= '0;
            home <= 1'b0;
            if (round != 2'd0) begin          // the trims again (step 4b): the references again
              st <= T_RSET;
            end else if (cal_mode) begin      // calibration: the reference scan at this delay
              tries <= '0;
              fine <= 1'b1;
              scanned <= 1'b1;
              st <= T_SSET;
            end else begin
              align_req <= 1'b1;
              st <= T_LWAIT;
            end
          end
        end
        T_LSET: begin                       // after a scan: its references; then restart the hunt
          if (cnt == 8'd0) ref_we_each <= 1'b1;
          if (cnt == 8'(SETTLE)) begin
            cnt <= '0;
            align_req <= 1'b1;
            st <= T_LWAIT;
          end
        end
        T_LWAIT: begin
          if (cnt > 8'd2 && (&locked)) begin
            code <= '0;
            cnt <= '0;
            run_len <= '0;
            best_len <= '0;
            run_start <= '0;
            best_start <= '0;
            st <= T_DSET;
          end else if (cnt == 8'(LOCK_W)) begin
            cnt <= '0;
            code <= '0;
            if (scanned && last_try) begin
              fail <= 1'b1;
              busy <= 1'b0;
              done <= 1'b1;
              st <= T_IDLE;
            end else begin
              if (scanned) begin tries <= tries_nx; fine <= fine_nx; end
              scanned <= 1'b1;
              st <= T_SSET;
            end
          end
        end
        // ---- the scan by ones-density: delay scan_delay, every reference at `code`
        T_SSET: begin
          if (cnt == 8'd0) begin
            ref_we_all <= 1'b1;
            ref_wd_all <= code;
            if (code == 6'd0) begin
              delay_we <= !cal_mode;
              delay_wd <= scan_delay;
              below_seen <= '0;
            end
          end
          if (cnt == 8'(SETTLE)) begin
            cnt <= '0;
            st <= T_SMEAS;
          end
        end
        T_SMEAS: begin
          n1 <= n1_now;
          if (cnt == 8'(DWORDS - 1)) begin
            meas_end <= 1'b1;
            meas_kind <= 2'd2;
            meas_code <= code;
            meas_err <= ~in_band;
            below_seen <= below_seen | below;
            cnt <= '0;
            // the count falls as the code rises: a slicer whose count has gone under its band
            // has passed its eye, and the delay code's scan ends when every slicer has
            if (code == (fine ? 6'd63 : 6'd62) || (below_seen | below) == '1) begin
              code <= '0;
              if (cal_mode) begin
                st <= T_CEND;               // calibration: its references, found or kept
              end else if ((seen | in_band) == '1) begin
                st <= T_LSET;               // the references below are written now
              end else if (last_try) begin
                fail <= 1'b1;
                busy <= 1'b0;
                done <= 1'b1;
                st <= T_IDLE;
              end else begin
                tries <= tries_nx;
                fine <= fine_nx;
                st <= T_SSET;
              end
            end else begin
              code <= code + (fine ? 6'd1 : 6'd2);
              st <= T_SSET;
            end
          end
        end
        // ---- checker sweeps
        T_DSET: begin
          if (cnt == 8'd0) begin
            delay_we <= 1'b1;
            delay_wd <= code;
          end
          acc <= '0;
          if (cnt == 8'(SETTLE)) begin
            cnt <= '0;
            st <= T_DMEAS;
          end
        end
        T_DMEAS: begin
          acc <= acc | slicer_err | ~lk;
          if (sweep_end) begin
            logic ok;
            ok = ((acc | slicer_err | ~lk) == '0);
            meas_end <= 1'b1;
            meas_kind <= 2'd0;
            meas_code <= code;
            meas_err <= acc | slicer_err | ~lk;
            if (ok) begin
              if (run_len == '0) run_start <= code;
              run_len <= run_len + 7'd1;
              if (run_len + 7'd1 > best_len) begin
                best_len <= run_len + 7'd1;
                best_start <= (run_len == '0) ? code : run_start;
              end
            end else begin
              run_len <= '0;
            end
          end
        end
        T_RSET: begin
          if (cnt == 8'd0 && code == 6'd0) begin    // after a delay sweep (not after the trims again): its centre
            if (round != 2'd1) begin
              if (best_len == '0) begin
                fail <= 1'b1;
                busy <= 1'b0;
                done <= 1'b1;
                st <= T_IDLE;
              end else begin
                delay_we <= 1'b1;
                delay_wd <= best_start + 6'(best_len >> 1);
              end
            end
          end
          if (cnt == 8'd1) begin
            ref_we_all <= 1'b1;
            ref_wd_all <= code;
          end
          acc <= '0;
          if (cnt == 8'(SETTLE + 1)) begin
            cnt <= '0;
            st <= T_RMEAS;
          end
        end
        T_RMEAS: begin
          acc <= acc | slicer_err | ~lk;
          if (sweep_end) begin
            logic [31:0] e;
            e = acc | slicer_err | ~lk;
            meas_end <= 1'b1;
            meas_kind <= 2'd1;
            meas_code <= code;
            meas_err <= e;
            if (code == 6'd63) begin
              // the sweep's references; then the next round (end_st)
              ref_we_each <= 1'b1;
              if (round != 2'd2) round <= round + 2'd1;
              home <= round == 2'd0;
              run_len <= '0;
              best_len <= '0;
              run_start <= '0;
              best_start <= '0;
            end
          end
        end
        T_VER: begin
          if (cnt == 8'd0 && seen != '1) fail <= 1'b1;
          if (cnt <= 8'(SETTLE)) acc <= '0;
          else acc <= acc | slicer_err | ~lk;
          if (cnt == 8'(SETTLE + 2 * MEAS)) begin
            if ((acc | slicer_err | ~lk) != '0) fail <= 1'b1;
            busy <= 1'b0;
            done <= 1'b1;
            st <= T_IDLE;
          end
        end
        T_CEND: begin                       // the end of a calibration
          if (cnt == 8'd0) begin
            ref_we_each <= 1'b1;
            if (seen != '1) fail <= 1'b1;
          end
          if (cnt == 8'(SETTLE)) begin
            busy <= 1'b0;
            done <= 1'b1;
            st <= T_IDLE;
          end
        end
        default: st <= T_IDLE;
      endcase
      // every sweep over all its codes (trims, delay, references): the next code, or the sweep's end
      if (sweep_end) begin
        cnt <= (st == T_RMEAS && code != last_code) ? 8'd1 : 8'd0;   // a reference sweep's next code skips the delay-centre step
        code <= (code == last_code) ? 6'd0 : code + 6'd1;
        if (code == last_code) st <= end_st;
        else st <= set_st;
      end
    end
  end
endmodule
