// train_tb: the lane's top for the logic, in two modes, on one analog view.
//   +view=PATH   the analog view (the training hand-off's format)
//   +mode=zq     the four ZQ searches only (the view's zq records suffice)
//   +mode=train  ZQ, then strobe-delay training and the reference search, then idle entry and
//                exit on new divider phases, the word clocks from the exit command to the first
//                word without error on every DQ counted by the logic (EXITW)
//   +mode=slicer the slicer bench's search: the references written by the host (+ref_low=N
//                +ref_high=N, every DQ), then the slicer calibration command (CMD b6: the
//                slicers' own trims, then the references by ones-density at the reset delay,
//                no delay scan), no ZQ and no idle; the codes of all eight DQs, and fail 0|1 (a
//                calibration that ended with its failure flag leaves its codes in force)
//   +codes=PATH  the codes file to write (the training hand-off's codes format): the ZQ codes, and
//                in modes train and slicer ref K S N and trim K S N of every DQ K (DQ 0 is the
//                lane's), and delay
//   +trace=PATH  (optional) each training measurement: tag, kind, code, the 32 slicers' fail flags
//   +seed=N      (optional) the models' pseudo-random seed
// A failure (a view refused, ZQ or training not done within its bound, training failed, idle
// exit not done) prints a line starting with ERROR and ends the run with $fatal, writing no codes.
`timescale 1ps/1ps
module train_tb;
  import dqlink_pkg::*;
  lane_env env();

  string view_path, mode, codes_path, trace_path;
  int fd, unknown, took, seed, exit_words, ref_low, ref_high;
  bit ok;
  logic [15:0] ca, db, dl, ra, rb, st, tr;

  // every DQ's references and trims, read back from the registers: ref K S N and trim K S N
  task automatic write_slicer_codes(int fd);
    for (int k = 0; k < 8; k++) begin
      env.reg_read(6'h10 + 6'(2 * k), ra);
      env.reg_read(6'h11 + 6'(2 * k), rb);
      env.reg_read(6'h28 + 6'(k), tr);
      $fdisplay(fd, "ref %0d 0 %0d", k, ra[5:0]);
      $fdisplay(fd, "ref %0d 1 %0d", k, ra[13:8]);
      $fdisplay(fd, "ref %0d 2 %0d", k, rb[5:0]);
      $fdisplay(fd, "ref %0d 3 %0d", k, rb[13:8]);
      for (int s = 0; s < 4; s++) $fdisplay(fd, "trim %0d %0d %0d", k, s, tr[TRIM_W*s +: TRIM_W]);
    end
  endtask

  initial begin
    if (!$value$plusargs("view=%s", view_path)) begin $display("ERROR: +view=PATH missing"); $fatal(1); end
    if (!$value$plusargs("mode=%s", mode)) begin $display("ERROR: +mode=zq|train missing"); $fatal(1); end
    if (mode != "zq" && mode != "train" && mode != "slicer") begin
      $display("ERROR: +mode must be zq, train or slicer, not %s", mode);
      $fatal(1);
    end
    if (!$value$plusargs("codes=%s", codes_path)) begin $display("ERROR: +codes=PATH missing"); $fatal(1); end
    if ($value$plusargs("seed=%d", seed)) env.rnd = seed == 0 ? 1 : seed;
    if ($value$plusargs("trace=%s", trace_path)) begin
      env.trace_fd = $fopen(trace_path, "w");
      env.trace_tag = mode;
    end
    env.max_words = 160000;
    env.load_view(view_path, mode != "zq");
    env.new_phases();
    env.do_reset(8, unknown);

    if (mode == "slicer") begin
      if (!$value$plusargs("ref_low=%d", ref_low) || !$value$plusargs("ref_high=%d", ref_high) ||
          ref_low < 0 || ref_low > 63 || ref_high < 0 || ref_high > 63) begin
        $display("ERROR: mode slicer needs +ref_low=N and +ref_high=N, codes 0..63");
        $fatal(1);
      end
      for (int k = 0; k < 8; k++) begin
        env.reg_write(6'h10 + 6'(2 * k), {2'd0, 6'(ref_low), 2'd0, 6'(ref_low)});
        env.reg_write(6'h11 + 6'(2 * k), {2'd0, 6'(ref_high), 2'd0, 6'(ref_high)});
      end
      env.run_cal(took, ok);
      if (!ok) begin $display("ERROR: slicer calibration not done within its bound"); $fatal(1); end
      env.reg_read(6'h02, st);
      // a calibration that ends with its failure flag still leaves its codes in force: the
      // slicer bench measures the slicers there (the codes file says fail 1)
      $display("slicer calibration: %0d word clocks, fail %0d", took, st[6]);
      fd = $fopen(codes_path, "w");
      if (fd == 0) begin $display("ERROR: cannot write %s", codes_path); $fatal(1); end
      write_slicer_codes(fd);
      env.reg_read(6'h05, dl);
      $fdisplay(fd, "delay %0d", dl[5:0]);
      $fdisplay(fd, "fail %0d", st[6]);
      $fclose(fd);
      if (env.trace_fd) $fclose(env.trace_fd);
      $display("codes written to %s", codes_path);
      $finish;
    end

    env.run_zq(took, ok);
    if (!ok) begin $display("ERROR: ZQ sequence not done within its bound"); $fatal(1); end
    env.reg_read(6'h02, st);
    env.reg_read(6'h03, ca);
    env.reg_read(6'h04, db);
    $display("zq: %0d word clocks, fail %0d, time-out %0d", took, st[2], st[3]);

    if (mode == "train") begin
      env.run_train(took, ok);
      if (!ok) begin $display("ERROR: training not done within its bound"); $fatal(1); end
      env.reg_read(6'h02, st);
      if (st[6]) begin
        $display("training: %0d word clocks, failed", took);
        if (env.trace_fd) $fclose(env.trace_fd);   // the trace up to the failure, for the record
        $display("ERROR: training failed (no error-free window or no lock)");
        $fatal(1);
      end
      $display("training: %0d word clocks", took);
      env.idle_cycle(20, 1000, exit_words, ok);
      if (!ok) begin $display("ERROR: idle exit not done within 1000 word clocks"); $fatal(1); end
      env.reg_read(6'h05, dl);
      env.reg_read(6'h02, st);
    end

    fd = $fopen(codes_path, "w");
    if (fd == 0) begin $display("ERROR: cannot write %s", codes_path); $fatal(1); end
    $fdisplay(fd, "zq_a %0d", ca[12:8]);
    $fdisplay(fd, "zq_b %0d", db[12:8]);
    $fdisplay(fd, "zq_c %0d", ca[4:0]);
    $fdisplay(fd, "zq_d %0d", db[4:0]);
    $fdisplay(fd, "zq_fail %0d", st[2]);
    // each step's signed trim code (+tp, -tn) as its code search used it
    $fdisplay(fd, "zq_trim_a %0d", env.zq_trim_used[1]);
    $fdisplay(fd, "zq_trim_b %0d", env.zq_trim_used[3]);
    $fdisplay(fd, "zq_trim_c %0d", env.zq_trim_used[0]);
    $fdisplay(fd, "zq_trim_d %0d", env.zq_trim_used[2]);
    if (mode == "train") begin
      write_slicer_codes(fd);
      $fdisplay(fd, "delay %0d", dl[5:0]);
      $fdisplay(fd, "idle_exit_words %0d", exit_words);
    end
    $fclose(fd);
    if (env.trace_fd) $fclose(env.trace_fd);
    $display("codes written to %s", codes_path);
    $finish;
  end
endmodule
