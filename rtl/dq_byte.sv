// dq_byte: the logic of one byte of icdqlink: eight DQ word paths, the ZQ sequencer, the
// strobe-delay training and reference search, the idle state and the registers.
//
// Clocks: clk, the 1 GHz word clock; clk2, the 2 GHz serializer clock, its rising edges
// aligned with clk's. rst: synchronous, active high, changing at rising edges of clk.
// Per DQ k: tx_h/tx_l[8k +: 8] to the serializer's rails h and l (bit 0 leaves first), at
// 2 GHz; rx_q[16k +: 16], the deserializer's 2 GHz word q15..q0.
// Codes: ref_code[24k + 6s +: 6] for DQ k slicer s (0 low even, 1 low odd, 2 high even,
// 3 high odd), trim_code[TRIM_W (4k + s) +: TRIM_W] (the same slicer's own trim, TRIM_W bits: dqlink_pkg), delay_code (the strobe delay line of the byte), zq_a..zq_d (the driver legs of
// every DQ and the replica); zq_short, zq_trim_p, zq_trim_n to the replica's comparator (its inputs
// shorted for the offset trim's search, and the trim's magnitude on either side: zq_seq).
//
// Registers (6-bit address, 16-bit data; writes with reg_we, reads registered: reg_rdata
// follows reg_addr one word clock later):
//   0x00 CMD     W   b0 ZQ start, b1 training start, b2 idle entry, b3 idle exit,
//                    b4 clear error counters, b5 re-align every DQ, b6 slicer calibration
//                    start (the training's trims and references alone, at the present delay:
//                    dq_train) (pulses, read 0)
//   0x01 CFG     RW  b0 transmit PRBS7 on, b1 count errors (reset 11)
//   0x02 STATUS  R   b0 ZQ busy, b1 ZQ done, b2 ZQ fail, b3 ZQ time-out, b4 training busy,
//                    b5 training done, b6 training fail (b4..b6 also for a slicer calibration),
//                    b7 idle, b8 idle exit counting, b9 idle exit done
//   0x03 ZQ_CA   RW  [4:0] zq_c, [12:8] zq_a (reset 16, 16)
//   0x04 ZQ_DB   RW  [4:0] zq_d, [12:8] zq_b (reset 16, 16)
//   0x05 DELAY   RW  [5:0] strobe delay code (reset 32)
//   0x06 INJECT  W   [7:0] DQs, [12:8] payload bit: flips that bit of the next word once
//   0x07 EXITW   R   word clocks from the last idle-exit command to the first word without
//                    error on every DQ
//   0x08 LOCK    R   [7:0] word alignment locked, per DQ
//   0x10+2k REFA RW  DQ k: [5:0] slicer 0, [13:8] slicer 1 (reset 14, 14)
//   0x11+2k REFB RW  DQ k: [5:0] slicer 2, [13:8] slicer 3 (reset 40, 40)
//   0x20+k  ERR  R   DQ k's error counter (bit errors and invalid symbols, saturating)
//   0x28+k  TRIM RW  DQ k: [3:0] slicer 0, [7:4] slicer 1, [11:8] slicer 2, [15:12] slicer 3
//                    (each slicer's own trim, TRIM_W = 4 bits; reset 8, the middle code TRIM_MID;
//                    the register holds 4 TRIM_W bits, so TRIM_W may be at most 4)
// A write to a code register while the ZQ sequencer or the training runs is ignored.
// Commands: ZQ, training and slicer calibration start only when neither the ZQ sequencer nor the
// training runs and the byte is not idle (b1 with b6 starts the training alone); idle entry only
// when neither runs; idle exit only when idle.
// Idle: entry holds every code (nothing writes them) and stops the transmitters (low level)
// and the checkers; exit restarts the transmitters on the held codes, restarts every word
// alignment hunt, and counts word clocks until all eight DQs are locked and error-free.
module dq_byte import dqlink_pkg::*; (
  input  logic         clk,
  input  logic         clk2,
  input  logic         rst,
  input  logic [5:0]   reg_addr,
  input  logic [15:0]  reg_wdata,
  input  logic         reg_we,
  output logic [15:0]  reg_rdata,
  output logic [63:0]  tx_h,
  output logic [63:0]  tx_l,
  input  logic [127:0] rx_q,
  output logic [191:0] ref_code,
  output logic [32*TRIM_W-1:0] trim_code,
  output logic [5:0]   delay_code,
  output logic [4:0]   zq_a,
  output logic [4:0]   zq_b,
  output logic [4:0]   zq_c,
  output logic [4:0]   zq_d,
  output logic [1:0]   zq_vref_sel,
  output logic         zq_cal_en,
  output logic         zq_pu_a,
  output logic         zq_pu_a2,
  output logic         zq_pu_b,
  output logic         zq_pd_c2,
  output logic         zq_pd_d,
  output logic         zq_ck,
  output logic         zq_short,
  output logic [5:0]   zq_trim_p,
  output logic [5:0]   zq_trim_n,
  input  logic         zq_out,
  output logic [9:0]   status
);
  // ---------------------------------------------------------------- registers
  logic        tx_en_cfg, chk_en_cfg;
  logic        idle, exit_busy, exit_done;
  logic [15:0] exit_words;
  logic        cmd_zq, cmd_train, cmd_cal, cmd_enter, cmd_exit, cmd_clear, cmd_align;
  logic [7:0]  inj_mask;
  logic [4:0]  inj_bit;

  logic        zq_busy, zq_done, zq_fail, zq_timeout;
  logic [3:0]  zq_we;
  logic [4:0]  zq_wd;
  logic        tr_busy, tr_done, tr_fail, tr_align;
  logic        tr_delay_we, tr_ref_we_all, tr_ref_we_each;
  logic [5:0]  tr_delay_wd, tr_ref_wd_all;
  logic [191:0] tr_ref_wd;
  logic        tr_trim_we_all, tr_trim_we_each;
  logic [TRIM_W-1:0]   tr_trim_wd_all;
  logic [32*TRIM_W-1:0] tr_trim_wd;
  logic [7:0]  locked, word_ok;
  logic [31:0] slicer_err;
  logic [127:0] ones;               // DQ k slicer s's 1 decisions this word at [16k + 4s +: 4]
  logic [15:0] err_count [8];

  logic busy_any;
  logic host_code_we;
  assign busy_any = zq_busy || tr_busy;
  assign host_code_we = reg_we && !busy_any;

  wire wr_cmd = reg_we && reg_addr == 6'h00;
  assign cmd_zq    = wr_cmd && reg_wdata[0] && !busy_any && !idle;
  assign cmd_train = wr_cmd && reg_wdata[1] && !busy_any && !idle;
  assign cmd_cal   = wr_cmd && reg_wdata[6] && !reg_wdata[1] && !busy_any && !idle;
  assign cmd_enter = wr_cmd && reg_wdata[2] && !busy_any && !idle;
  assign cmd_exit  = wr_cmd && reg_wdata[3] && idle;
  assign cmd_clear = wr_cmd && reg_wdata[4];
  assign cmd_align = wr_cmd && reg_wdata[5] && !idle;

  always_ff @(posedge clk) begin
    if (rst) begin
      tx_en_cfg <= 1'b1;
      chk_en_cfg <= 1'b1;
      zq_a <= 5'd16;
      zq_b <= 5'd16;
      zq_c <= 5'd16;
      zq_d <= 5'd16;
      delay_code <= 6'd32;
      for (int k = 0; k < 8; k++) ref_code[24*k +: 24] <= {REF_HOME_HIGH, REF_HOME_HIGH, REF_HOME_LOW, REF_HOME_LOW};
      for (int i = 0; i < 32; i++) trim_code[TRIM_W*i +: TRIM_W] <= TRIM_W'(TRIM_MID);
      inj_mask <= '0;
      inj_bit <= '0;
    end else begin
      inj_mask <= '0;
      if (reg_we && reg_addr == 6'h01) {chk_en_cfg, tx_en_cfg} <= reg_wdata[1:0];
      if (reg_we && reg_addr == 6'h06) begin
        inj_mask <= reg_wdata[7:0];
        inj_bit <= reg_wdata[12:8];
      end
      // ZQ codes: the sequencer, or the host when nothing runs
      if (zq_we[0]) zq_a <= zq_wd;
      if (zq_we[1]) zq_b <= zq_wd;
      if (zq_we[2]) zq_c <= zq_wd;
      if (zq_we[3]) zq_d <= zq_wd;
      if (host_code_we && reg_addr == 6'h03) begin
        zq_c <= reg_wdata[4:0];
        zq_a <= reg_wdata[12:8];
      end
      if (host_code_we && reg_addr == 6'h04) begin
        zq_d <= reg_wdata[4:0];
        zq_b <= reg_wdata[12:8];
      end
      // delay and references: the training, or the host when nothing runs
      if (tr_delay_we) delay_code <= tr_delay_wd;
      if (host_code_we && reg_addr == 6'h05) delay_code <= reg_wdata[5:0];
      if (tr_ref_we_all) for (int i = 0; i < 32; i++) ref_code[6*i +: 6] <= tr_ref_wd_all;
      if (tr_ref_we_each) ref_code <= tr_ref_wd;
      if (tr_trim_we_all) for (int i = 0; i < 32; i++) trim_code[TRIM_W*i +: TRIM_W] <= tr_trim_wd_all;
      if (tr_trim_we_each) trim_code <= tr_trim_wd;
      for (int k = 0; k < 8; k++) begin
        if (host_code_we && reg_addr == 6'(16 + 2 * k)) begin
          ref_code[24*k +: 6] <= reg_wdata[5:0];
          ref_code[24*k + 6 +: 6] <= reg_wdata[13:8];
        end
        if (host_code_we && reg_addr == 6'(17 + 2 * k)) begin
          ref_code[24*k + 12 +: 6] <= reg_wdata[5:0];
          ref_code[24*k + 18 +: 6] <= reg_wdata[13:8];
        end
        if (host_code_we && reg_addr == 6'(40 + k)) trim_code[4*TRIM_W*k +: 4*TRIM_W] <= reg_wdata[4*TRIM_W-1:0];
      end
    end
  end

  // ---------------------------------------------------------------- idle entry and exit
  always_ff @(posedge clk) begin
    if (rst) begin
      idle <= 1'b0;
      exit_busy <= 1'b0;
      exit_done <= 1'b0;
      exit_words <= '0;
    end else begin
      if (cmd_enter) begin
        idle <= 1'b1;
        exit_busy <= 1'b0;
        exit_done <= 1'b0;
      end else if (cmd_exit) begin
        idle <= 1'b0;
        exit_busy <= 1'b1;
        exit_done <= 1'b0;
        exit_words <= '0;
      end else if (exit_busy) begin
        if ((&locked) && (&word_ok)) begin
          exit_busy <= 1'b0;
          exit_done <= 1'b1;
        end else if (exit_words != 16'hFFFF) begin
          exit_words <= exit_words + 16'd1;
        end
      end
    end
  end

  // ---------------------------------------------------------------- read-back
  always_ff @(posedge clk) begin
    if (rst) begin
      reg_rdata <= '0;
    end else begin
      reg_rdata <= '0;
      case (reg_addr)
        6'h01: reg_rdata <= {14'd0, chk_en_cfg, tx_en_cfg};
        6'h02: reg_rdata <= {6'd0, status};
        6'h03: reg_rdata <= {3'd0, zq_a, 3'd0, zq_c};
        6'h04: reg_rdata <= {3'd0, zq_b, 3'd0, zq_d};
        6'h05: reg_rdata <= {10'd0, delay_code};
        6'h07: reg_rdata <= exit_words;
        6'h08: reg_rdata <= {8'd0, locked};
        default: begin
          for (int k = 0; k < 8; k++) begin
            if (reg_addr == 6'(16 + 2 * k)) reg_rdata <= {2'd0, ref_code[24*k + 6 +: 6], 2'd0, ref_code[24*k +: 6]};
            if (reg_addr == 6'(17 + 2 * k)) reg_rdata <= {2'd0, ref_code[24*k + 18 +: 6], 2'd0, ref_code[24*k + 12 +: 6]};
            if (reg_addr == 6'(32 + k)) reg_rdata <= err_count[k];
            if (reg_addr == 6'(40 + k)) reg_rdata <= 16'(trim_code[4*TRIM_W*k +: 4*TRIM_W]);
          end
        end
      endcase
    end
  end

  assign status = {exit_done, exit_busy, idle, tr_fail, tr_done, tr_busy, zq_timeout, zq_fail, zq_done, zq_busy};

  // ---------------------------------------------------------------- blocks
  zq_seq u_zq (
    .clk, .rst, .start(cmd_zq), .cmp_out(zq_out),
    .busy(zq_busy), .done(zq_done), .fail(zq_fail), .timeout(zq_timeout),
    .vref_sel(zq_vref_sel), .cal_en(zq_cal_en), .pu_a(zq_pu_a), .pu_a2(zq_pu_a2), .pu_b(zq_pu_b),
    .pd_c2(zq_pd_c2), .pd_d(zq_pd_d), .cmp_ck(zq_ck), .short(zq_short),
    .trim_p(zq_trim_p), .trim_n(zq_trim_n), .we(zq_we), .wd(zq_wd));

  logic        meas_end;
  logic [1:0]  meas_kind;
  logic [5:0]  meas_code;
  logic [31:0] meas_err;
  dq_train u_train (
    .clk, .rst, .start(cmd_train), .cal(cmd_cal), .locked, .slicer_err, .ones, .delay_cur(delay_code), .ref_cur(ref_code),
    .busy(tr_busy), .done(tr_done), .fail(tr_fail), .align_req(tr_align),
    .delay_we(tr_delay_we), .delay_wd(tr_delay_wd), .ref_we_all(tr_ref_we_all), .ref_wd_all(tr_ref_wd_all),
    .ref_we_each(tr_ref_we_each), .ref_wd(tr_ref_wd),
    .trim_we_all(tr_trim_we_all), .trim_wd_all(tr_trim_wd_all), .trim_we_each(tr_trim_we_each), .trim_wd(tr_trim_wd),
    .meas_end, .meas_kind, .meas_code, .meas_err);

  // each DQ's PRBS7 seed, DQ 0 in the low bits: 7F 35 5A 11 66 2B 4C 07
  localparam logic [55:0] SEEDS = {7'h07, 7'h4C, 7'h2B, 7'h66, 7'h11, 7'h5A, 7'h35, 7'h7F};
  for (genvar k = 0; k < 8; k++) begin : g_dq
    dq_tx #(.SEED(SEEDS[7*k +: 7])) u_tx (
      .clk, .clk2, .rst, .tx_en(tx_en_cfg && !idle), .inject(inj_mask[k]), .inj_bit,
      .dh(tx_h[8*k +: 8]), .dl(tx_l[8*k +: 8]));
    dq_rx u_rx (
      .clk, .clk2, .rst, .q(rx_q[16*k +: 16]), .align_req(tr_align || cmd_align || cmd_exit),
      .off(idle), .count_en(chk_en_cfg && !tr_busy), .err_clear(cmd_clear),
      .locked(locked[k]), .word_ok(word_ok[k]), .slicer_err(slicer_err[4*k +: 4]),
      .err_count(err_count[k]), .ones(ones[16*k +: 16]));
  end
endmodule
