// dq_train: strobe-delay training and the per-slicer reference search of the byte.
//
// Each measurement sets a code, waits SETTLE word clocks (the code reaches the analog block
// and the words sampled before it leave the receive pipeline), then watches MEAS words: a
// slicer fails the code when any of its decisions differs from the level the locked PRBS7
// checker expects, or when its DQ is not locked.
//  1. Lock: the checkers hunt at the present codes; if not every DQ locks within LOCK_W words,
//     the delay code is moved around its start by 4, 8, ... (start, -4, +4, -8, +8, ... modulo
//     64; 16 tries). If none locks all eight, the 16 delays are tried again with every low
//     slicer at 7/8 of DQ 0 slicer 0's start code and every high slicer at 7/8 of DQ 0
//     slicer 2's (the levels lower than expected, as with FFE), then at 3/4, then at 9/8
//     (64 tries in all), else fail. The delay training runs at the references of the lock.
//  2. Strobe delay: delay codes 0..63 in turn, the four slicers of every DQ at their present
//     references; a code passes when no slicer of the byte fails it (both even and odd phase).
//     The delay is set to the centre of the longest run of passing codes, start + len/2 (the
//     upper of two middle codes); no passing code: fail.
//  3. References: every one of the 32 slicers' codes steps 0..63 together, each slicer judged
//     alone; each slicer's code is set to the middle of its first run of passing codes,
//     (first + last + 1)/2; a slicer with no passing code keeps its code and sets fail.
//  4. Delay again: step 2 at the trained references, which set the final delay code.
//  5. Check: SETTLE + 2 MEAS words at the trained codes with no slicer failing, else fail.
// Codes are written through the code registers (delay_we, ref_we_all during the sweep,
// ref_we_each with ref_wd at the end), so each one read back is the one in force.
module dq_train #(
  parameter int SETTLE = 6,
  parameter int MEAS = 8,
  parameter int LOCK_W = 20
) (
  input  logic         clk,
  input  logic         rst,
  input  logic         start,
  input  logic [7:0]   locked,
  input  logic [31:0]  slicer_err,   // DQ k slicer s at bit 4k + s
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
  output logic         ref_we_pair,  // every low slicer to ref_wd_lo, every high one to ref_wd_hi
  output logic [5:0]   ref_wd_lo,
  output logic [5:0]   ref_wd_hi,
  // one pulse at the end of each measurement, for the bench's trace
  output logic         meas_end,
  output logic         meas_kind,    // 0 delay, 1 reference
  output logic [5:0]   meas_code,
  output logic [31:0]  meas_err
);
  typedef enum logic [2:0] {T_IDLE, T_LSET, T_LWAIT, T_DSET, T_DMEAS, T_RSET, T_RMEAS, T_VER} tst_t;
  tst_t st;
  logic [7:0]  cnt;
  logic [5:0]  tries;        // [3:0] the delay try, [5:4] the reference scale
  logic [5:0]  l0, h0;        // DQ 0's slicer 0 and 2 codes at the start
  logic [5:0]  l_try, h_try;
  logic [5:0]  d0;            // delay at the start
  logic [5:0]  code;
  logic [31:0] acc;
  logic [5:0]  run_start, best_start;
  logic [6:0]  run_len, best_len;
  logic [31:0][5:0] lo, hi;
  logic [31:0] seen, closed;
  logic        pass2;         // the second delay sweep, at the trained references
  logic [31:0] lk;            // each slicer's DQ locked
  logic [5:0]  try_code;
  logic [5:0]  delta;

  always @* begin
    for (int i = 0; i < 32; i++) lk[i] = locked[i / 4];
    delta = 6'({tries[3:1] + {2'b00, tries[0]}, 2'b00});  // 0, 4, 4, 8, 8, ...
    case (tries[5:4])
      2'd1: begin l_try = l0 - (l0 >> 3); h_try = h0 - (h0 >> 3); end     // 7/8
      2'd2: begin l_try = l0 - (l0 >> 2); h_try = h0 - (h0 >> 2); end     // 3/4
      2'd3: begin                                                         // 9/8, at most 63
        l_try = (7'(l0) + 7'(l0 >> 3) > 7'd63) ? 6'd63 : l0 + (l0 >> 3);
        h_try = (7'(h0) + 7'(h0 >> 3) > 7'd63) ? 6'd63 : h0 + (h0 >> 3);
      end
      default: begin l_try = l0; h_try = h0; end
    endcase
    try_code = tries[0] ? d0 - delta : d0 + delta;
    for (int i = 0; i < 32; i++) ref_wd[6*i +: 6] = 6'((7'(lo[i]) + 7'(hi[i]) + 7'd1) >> 1);
  end

  always_ff @(posedge clk) begin
    if (rst) begin
      st <= T_IDLE;
      cnt <= '0;
      tries <= '0;
      d0 <= '0;
      code <= '0;
      acc <= '0;
      run_start <= '0;
      best_start <= '0;
      run_len <= '0;
      best_len <= '0;
      lo <= '0;
      hi <= '0;
      seen <= '0;
      closed <= '0;
      pass2 <= 1'b0;
      busy <= 1'b0;
      done <= 1'b0;
      fail <= 1'b0;
      align_req <= 1'b0;
      delay_we <= 1'b0;
      delay_wd <= '0;
      ref_we_all <= 1'b0;
      ref_wd_all <= '0;
      ref_we_each <= 1'b0;
      ref_we_pair <= 1'b0;
      ref_wd_lo <= '0;
      ref_wd_hi <= '0;
      l0 <= '0;
      h0 <= '0;
      meas_end <= 1'b0;
      meas_kind <= 1'b0;
      meas_code <= '0;
      meas_err <= '0;
    end else begin
      align_req <= 1'b0;
      delay_we <= 1'b0;
      ref_we_all <= 1'b0;
      ref_we_each <= 1'b0;
      ref_we_pair <= 1'b0;
      meas_end <= 1'b0;
      cnt <= cnt + 8'd1;
      case (st)
        T_IDLE: if (start) begin
          busy <= 1'b1;
          done <= 1'b0;
          fail <= 1'b0;
          d0 <= delay_cur;
          l0 <= ref_cur[5:0];
          h0 <= ref_cur[17:12];
          pass2 <= 1'b0;
          tries <= '0;
          cnt <= '0;
          st <= T_LSET;
        end
        T_LSET: begin                       // set the trial delay, then restart the hunt
          if (cnt == 8'd0) begin
            delay_we <= 1'b1;
            delay_wd <= try_code;
            if (tries[3:0] == 4'd0 && tries[5:4] != 2'd0) begin
              ref_we_pair <= 1'b1;
              ref_wd_lo <= l_try;
              ref_wd_hi <= h_try;
            end
          end
          if (cnt == 8'(SETTLE)) begin
            align_req <= 1'b1;
            cnt <= '0;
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
            if (tries == 6'd63) begin
              fail <= 1'b1;
              busy <= 1'b0;
              done <= 1'b1;
              st <= T_IDLE;
            end else begin
              tries <= tries + 6'd1;
              st <= T_LSET;
            end
          end
        end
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
          if (cnt == 8'(MEAS)) begin
            logic ok;
            ok = ((acc | slicer_err | ~lk) == '0);
            meas_end <= 1'b1;
            meas_kind <= 1'b0;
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
            cnt <= '0;
            if (code == 6'd63) begin
              if (pass2) st <= T_VER;
              else st <= T_RSET;
              code <= '0;
            end else begin
              code <= code + 6'd1;
              st <= T_DSET;
            end
          end
        end
        T_RSET: begin
          if (cnt == 8'd0 && code == 6'd0) begin    // end of the delay sweep: its centre
            if (best_len == '0) begin
              fail <= 1'b1;
              busy <= 1'b0;
              done <= 1'b1;
              st <= T_IDLE;
            end else begin
              delay_we <= 1'b1;
              delay_wd <= best_start + 6'(best_len >> 1);
            end
            for (int i = 0; i < 32; i++) begin
              lo[i] <= ref_cur[6*i +: 6];
              hi[i] <= ref_cur[6*i +: 6];
            end
            seen <= '0;
            closed <= '0;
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
          if (cnt == 8'(MEAS)) begin
            logic [31:0] e;
            e = acc | slicer_err | ~lk;
            meas_end <= 1'b1;
            meas_kind <= 1'b1;
            meas_code <= code;
            meas_err <= e;
            for (int i = 0; i < 32; i++) begin
              if (!e[i]) begin
                if (!seen[i]) lo[i] <= code;
                if (!closed[i]) hi[i] <= code;
                seen[i] <= 1'b1;
              end else if (seen[i]) begin
                closed[i] <= 1'b1;
              end
            end
            cnt <= '0;
            if (code == 6'd63) begin
              // the trained references, then the delay swept again at them
              ref_we_each <= 1'b1;
              pass2 <= 1'b1;
              code <= '0;
              run_len <= '0;
              best_len <= '0;
              run_start <= '0;
              best_start <= '0;
              st <= T_DSET;
            end else begin
              code <= code + 6'd1;
              cnt <= 8'd1;              // skip the delay-centre step at the next codes
              st <= T_RSET;
            end
          end
        end
        T_VER: begin
          if (cnt == 8'd0) begin
            if (seen != '1) fail <= 1'b1;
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
          if (cnt <= 8'(SETTLE)) acc <= '0;
          else acc <= acc | slicer_err | ~lk;
          if (cnt == 8'(SETTLE + 2 * MEAS)) begin
            if ((acc | slicer_err | ~lk) != '0) fail <= 1'b1;
            busy <= 1'b0;
            done <= 1'b1;
            st <= T_IDLE;
          end
        end
        default: st <= T_IDLE;
      endcase
    end
  end
endmodule
