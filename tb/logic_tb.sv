// logic_tb: the logic's self-checking bench. It closes the logic's loops around the behavioural
// analog blocks of lane_env, on the analog views given as +view0= ... +view7= (any of them, in
// the order of their numbers; the logic bench gives eight, the typed-in slow, typical and fast
// views as 0 to 2, the model's train views at slow, typical and fast as 3 to 5, the trim case
// as 6 and the trim case with its eyes away from the reset delay as 7, shared out over three runs of this image), and prints the logic rows of the specification over the views
// it ran as `name = number`, with a few more figures for the record (+max_words=N lowers the
// run's bound of 400,000 word clocks). Each view starts its own pseudo-random stream (which
// extreme of each level a slicer sees, the divider phases) from the seed and its number, so a
// view's run does not depend on which views ran before it in the same run. Unless
// +no_power_up is given, the run starts with the reset from power-up and the register test
// (register_errors is printed only then); +reset_only runs those two alone, with no view, and
// prints register_errors and reset_unknown_outputs only. reset_unknown_outputs needs a
// four-state simulator (Icarus): a two-state build (Verilator, which defines VERILATOR) cannot
// see an unknown output and prints no such figure. The figures of view 0's own ZQ tests
// (zq_timeout_flagged, zq_range_flagged, zq_trim_code_error_lsb, zq_trim_range_flagged) are
// printed only when view 0 is among the views.
// +trace=PATH writes every training measurement (view's number and corner, kind, code, the 32
// slicers' fail flags in hex, the delay code). Any failure to run (no view given, a view
// refused, a sequence not done within its bound, the run's bound of word clocks) prints ERROR
// and ends with $fatal.
//
// What each row compares (what the logic found, against the bench's own reckoning on the view):
//  - reset_unknown_outputs: output bits X or Z at the end of a reset or 4 word clocks after it,
//    summed over the reset from power-up (every flip-flop unknown) and the reset before each
//    view (in a run with +no_power_up the first view's reset is the one from power-up).
//  - register_errors: every read-write register written with 0x5555 and then 0xAAAA (within
//    its writable bits), all written before any is read back, so an address decoded twice
//    shows; mismatches counted.
//  - zq_code_error_lsb: worst |found - ideal| of the four codes over the views, 31 if the
//    sequence fails on a good view. The ideal code of a step is where an exact search ends (a
//    comparator of no offset, the earlier legs at their ideal codes): the largest code at
//    which the leg is still too weak against vref, which the references, half an LSB past
//    balance, make the code nearest balance. Also printed: zq_nearest_vref_error_lsb, the
//    same against the codes whose v(zq) lies nearest vref itself (the training hand-off's
//    wording), which differ from the exact search's by construction (the half LSB, passed on
//    from step to step).
//  - zq_open_flagged: 1 when, on every view with the reference forced open, the sequence ended
//    with its failure flag within its own time-out (4 steps x 511 word clocks).
//    Also printed (view 0 only): zq_timeout_flagged, 1 when a comparator whose decisions
//    alternate ends the first step by its time-out with fail and time-out set; and
//    zq_range_flagged, 1 when a 30 ohm reference (out of the codes' range) ends step C at
//    code 31 with fail set and no time-out; zq_trim_code_error_lsb, the same worst |found -
//    ideal| as zq_code_error_lsb (the ideal codes those of an offset-free comparator) with
//    every step's offset forced to +6, -6 and exactly 0 mV in turn, within the comparator
//    trim's reach, so that the trim search must cancel it; and zq_trim_range_flagged, 1 when
//    an offset of +30 and of -30 mV at every step, beyond the trim's reach, ends the sequence
//    with fail set and no time-out.
//  - strobe_training_error_steps: |trained delay - centre| of the longest run of delay codes at
//    which every slicer, at the references in force during the last delay sweep (recorded at
//    its first measurement: the trained references), decides both extremes of every level
//    right (the behavioural eye).
//  - ref_search_error_lsb: |trained code - centre| for each of the 32 slicers, the centre being
//    the mid-voltage of the slicer's eye at the trained delay ((v0max + v1min)/2 for the low
//    slicers, (v1max + v2min)/2 for the high ones, plus its offset, less its trim at the trained
//    trim code) as a fractional DAC code (linear between the view's DAC codes, extrapolated
//    from the end step beyond them: a trim search that leaves a slicer's eye out of the DAC's
//    reach shows as that distance).
//  - prbs_false_errors: the eight error counters after 64 words (12,288 bits a view) of a clean
//    loop at the trained codes.
//  - prbs_missed_errors: 16 single bit errors injected a view (two a DQ, at different payload
//    bits, three words apart); the sum over DQs of injected minus counted where positive.
//    Also printed: prbs_extra_errors, counted beyond those injected.
//  - idle_code_changes: the 69 trained codes in force (4 ZQ, the delay, 32 references, 32 slicer
//    trims) before idle entry against those after idle exit, on new divider phases; a code that
//    differs counts one (and 69 if the exit does not complete within 1000 word clocks).
`timescale 1ps/1ps
module logic_tb;
  import dqlink_pkg::*;                 // TRIM_W, TRIM_MID, TRIM_LAST
  lane_env env();

  string views [0:7];
  bit    have [0:7];
  int    nviews;
  string trace_path, view_a;
  int    seed;
  int unsigned base_seed = 32'h1234_5678;
  bit    power_up, reset_only;

  int  reset_unknown = 0, register_errors = 0, zq_open_flagged = 1, prbs_missed = 0, prbs_false = 0;
  int  prbs_extra = 0, prbs_bits = 0, prbs_injected = 0, idle_changes = 0, exit_words_max = 0;
  int  zq_timeout_flagged = 0, zq_range_flagged = 0, zq_trim_error = 0, zq_trim_range_flagged = 0;
  int  zq_error = 0, zq_near_error = 0, after_exit_errors = 0, zq_words_max = 0, train_words_max = 0;
  real strobe_error = 0.0, ref_error = 0.0;

  function automatic int absi(int x);
    return x < 0 ? -x : x;
  endfunction

  function automatic real absr(real x);
    return x < 0.0 ? -x : x;
  endfunction

  // the worst |found - ideal| of the four ZQ codes read from registers ZQ_CA (ca) and ZQ_DB (db)
  function automatic int code_error(logic [15:0] ca, logic [15:0] db, int ia, int ib, int ic, int id);
    int e;
    e = absi(ca[12:8] - ia);
    if (absi(db[12:8] - ib) > e) e = absi(db[12:8] - ib);
    if (absi(ca[4:0] - ic) > e) e = absi(ca[4:0] - ic);
    if (absi(db[4:0] - id) > e) e = absi(db[4:0] - id);
    return e;
  endfunction

  // ---------------------------------------------------------------- registers
  task automatic register_test(output int errors);
    logic [5:0]  addr [0:27];
    logic [15:0] mask [0:27];
    logic [15:0] pats [0:1];
    logic [15:0] d;
    pats[0] = 16'h5555;
    pats[1] = 16'hAAAA;
    addr[0] = 6'h01; mask[0] = 16'h0003;
    addr[1] = 6'h03; mask[1] = 16'h1F1F;
    addr[2] = 6'h04; mask[2] = 16'h1F1F;
    addr[3] = 6'h05; mask[3] = 16'h003F;
    for (int i = 0; i < 16; i++) begin addr[4 + i] = 6'h10 + 6'(i); mask[4 + i] = 16'h3F3F; end
    for (int i = 0; i < 8; i++) begin addr[20 + i] = 6'h28 + 6'(i); mask[20 + i] = 16'((1 << (4 * TRIM_W)) - 1); end
    errors = 0;
    for (int p = 0; p < 2; p++) begin
      for (int i = 0; i < 28; i++) env.reg_write(addr[i], pats[p] & mask[i]);
      for (int i = 0; i < 28; i++) begin
        env.reg_read(addr[i], d);
        if (d !== (pats[p] & mask[i])) begin
          errors++;
          $display("register %02h: wrote %04h, read %04h", addr[i], pats[p] & mask[i], d);
        end
      end
    end
    env.reg_write(6'h01, 16'h0003);
    for (int i = 0; i < 8; i++) env.reg_write(6'h28 + 6'(i), 16'({4{TRIM_W'(TRIM_MID)}}));   // the trims back at their reset code
  endtask

  // ---------------------------------------------------------------- the behavioural eyes
  // DQ k's slicer s decides level lv right at delay code d for both extremes, with its reference
  // code and its trim code
  function automatic bit decides_right(int d, int k, int s, int lv, int code, int trim);
    real th;
    bit want;
    th = env.dq_dac[k][s][code] - env.dq_off[k][s] + env.dq_trim[k][s][trim];   // decides 1 when vin > th
    want = (s < 2) ? (lv >= 1) : (lv == 2);
    if (want) return env.eye[d][s][2 * lv] > th;
    return env.eye[d][s][2 * lv + 1] <= th;
  endfunction

  function automatic real strobe_centre(logic [191:0] refs, logic [32*TRIM_W-1:0] trims);
    int run, best, best_start, start;
    bit open;
    run = 0; best = 0; best_start = 0; start = 0;
    for (int d = 0; d < 64; d++) begin
      open = 1;
      for (int k = 0; k < 8; k++) for (int s = 0; s < 4; s++) for (int lv = 0; lv < 3; lv++)
        if (!decides_right(d, k, s, lv, refs[24*k + 6*s +: 6], trims[TRIM_W*(4*k + s) +: TRIM_W])) open = 0;
      if (open) begin
        if (run == 0) start = d;
        run++;
        if (run > best) begin best = run; best_start = start; end
      end else run = 0;
    end
    if (best == 0) return -100.0;
    return best_start + (best - 1) / 2.0;
  endfunction

  // the centre of DQ k's slicer s's eye at delay d as a fractional reference code, at its trim;
  // a centre beyond the DAC's ends is extrapolated from the end step (so that a trim that left it
  // out of reach shows as a distance)
  function automatic real ref_centre(int d, int k, int s, int trim);
    real v;
    v = (s < 2) ? (env.eye[d][s][1] + env.eye[d][s][2]) / 2.0 : (env.eye[d][s][3] + env.eye[d][s][4]) / 2.0;
    v = v + env.dq_off[k][s] - env.dq_trim[k][s][trim];
    if (v <= env.dq_dac[k][s][0]) return (v - env.dq_dac[k][s][0]) / (env.dq_dac[k][s][1] - env.dq_dac[k][s][0]);
    for (int c = 0; c < 63; c++)
      if (v < env.dq_dac[k][s][c + 1]) return c + (v - env.dq_dac[k][s][c]) / (env.dq_dac[k][s][c + 1] - env.dq_dac[k][s][c]);
    return 63.0 + (v - env.dq_dac[k][s][63]) / (env.dq_dac[k][s][63] - env.dq_dac[k][s][62]);
  endfunction

  // ---------------------------------------------------------------- one view
  task automatic one_view(int v);
    int u, took, ia, ib, ic, id, na, nb, nc, nd, e, words;
    bit ok;
    logic [15:0] st, ca, db, cnt;
    logic [191:0] refs1;
    logic [5:0] dly;
    real c, err;
    int inj [0:7];
    logic [217+32*TRIM_W:0] codes_before, codes_after;

    // The view's own pseudo-random stream (the seed itself for view 0), started 1 ps after a
    // rising edge of the word clock once the channel has sent 16 of its 2 GHz words (more than
    // any DQ's latency): from then on, the view loaded, the channel draws 64 bits every 2 GHz
    // cycle, so the stream reaches each event of the view at the same point whichever views
    // ran before it in this run.
    do @(posedge env.clk); while (env.sent_words < 16);
    #1 env.rnd = base_seed ^ (32'h9E37_79B9 * v);
    if (env.rnd == 0) env.rnd = 1;
    env.load_view(views[v], 1);
    env.trace_tag = $sformatf("%0d:%s", v, env.view_corner);
    env.new_phases();
    env.do_reset(8, u);
    reset_unknown += u;

    // ZQ on the view
    env.force_open = 0;
    env.run_zq(took, ok);
    env.reg_read(6'h02, st);
    env.reg_read(6'h03, ca);
    env.reg_read(6'h04, db);
    env.ideal_codes(0, ia, ib, ic, id);
    if (!ok || st[2]) begin
      e = 31;
      $display("%s: ZQ failed on a good view (done %0d, fail %0d)", env.view_corner, ok, st[2]);
    end else begin
      e = code_error(ca, db, ia, ib, ic, id);
    end
    if (e > zq_error) zq_error = e;
    if (took > zq_words_max) zq_words_max = took;
    $display("%s: ZQ found a %0d b %0d c %0d d %0d, ideal a %0d b %0d c %0d d %0d, %0d word clocks",
             env.view_corner, ca[12:8], db[12:8], ca[4:0], db[4:0], ia, ib, ic, id, took);
    // the same against the codes nearest vref itself (the training hand-off's wording)
    env.ideal_codes(1, na, nb, nc, nd);
    if (ok && !st[2]) begin
      e = code_error(ca, db, na, nb, nc, nd);
      if (e > zq_near_error) zq_near_error = e;
    end
    $display("%s: codes nearest vref: a %0d b %0d c %0d d %0d", env.view_corner, na, nb, nc, nd);

    // ZQ with the reference open
    env.force_open = 1;
    env.run_zq(took, ok);
    env.reg_read(6'h02, st);
    env.force_open = 0;
    if (!(ok && st[2] && took <= 4 * 511 + 8)) zq_open_flagged = 0;
    $display("%s: ZQ with the reference open: done %0d, fail %0d, time-out %0d, %0d word clocks",
             env.view_corner, ok, st[2], st[3], took);
    if (v == 0) begin
      // a comparator whose decisions alternate: every pair of reads disagrees, so the step
      // must end by its time-out
      env.cmp_toggle = 1;
      env.run_zq(took, ok);
      env.reg_read(6'h02, st);
      env.cmp_toggle = 0;
      zq_timeout_flagged = ok && st[2] && st[3] && took <= 511 + 8;
      $display("%s: ZQ with an alternating comparator: done %0d, fail %0d, time-out %0d, %0d word clocks",
               env.view_corner, ok, st[2], st[3], took);
      // a 30 ohm reference: step C cannot balance within the code range and ends at 31
      env.force_ref = 30.0;
      env.run_zq(took, ok);
      env.reg_read(6'h02, st);
      env.reg_read(6'h03, ca);
      env.force_ref = 0.0;
      zq_range_flagged = ok && st[2] && !st[3] && ca[4:0] == 5'd31;
      $display("%s: ZQ with a 30 ohm reference: done %0d, fail %0d, time-out %0d, code c %0d",
               env.view_corner, ok, st[2], st[3], ca[4:0]);
      // the offset trim: every step's offset forced to a known value within the trim's reach
      // (both signs, and exactly zero): the codes must be the offset-free search's
      zq_trim_error = 0;
      for (int i = 0; i < 3; i++) begin
        env.force_offset = 1;
        env.forced_offset = (i == 0) ? 6e-3 : (i == 1) ? -6e-3 : 0.0;
        env.run_zq(took, ok);
        env.reg_read(6'h02, st);
        env.reg_read(6'h03, ca);
        env.reg_read(6'h04, db);
        env.force_offset = 0;
        if (!ok || st[2]) e = 31;
        else begin
          e = code_error(ca, db, ia, ib, ic, id);
        end
        if (e > zq_trim_error) zq_trim_error = e;
        $display("%s: ZQ with every offset %0.1f mV: done %0d, fail %0d, a %0d b %0d c %0d d %0d, trims c %0d a %0d d %0d b %0d",
                 env.view_corner, 1e3 * env.forced_offset, ok, st[2], ca[12:8], db[12:8], ca[4:0], db[4:0],
                 env.zq_trim_used[0], env.zq_trim_used[1], env.zq_trim_used[2], env.zq_trim_used[3]);
      end
      // an offset beyond the trim's reach, of either sign: fail, no time-out
      zq_trim_range_flagged = 1;
      for (int i = 0; i < 2; i++) begin
        env.force_offset = 1;
        env.forced_offset = (i == 0) ? 30e-3 : -30e-3;
        env.run_zq(took, ok);
        env.reg_read(6'h02, st);
        env.force_offset = 0;
        if (!(ok && st[2] && !st[3])) zq_trim_range_flagged = 0;
        $display("%s: ZQ with every offset %0.1f mV: done %0d, fail %0d, time-out %0d",
                 env.view_corner, 1e3 * env.forced_offset, ok, st[2], st[3]);
      end
    end
    env.run_zq(took, ok);                       // leave the good codes in force

    // strobe-delay training and reference search
    env.run_train(took, ok);
    env.reg_read(6'h02, st);
    refs1 = env.ref_code;
    dly = env.delay_code;
    if (took > train_words_max) train_words_max = took;
    if (!ok || st[6]) begin
      $display("%s: training failed (done %0d, fail %0d)", env.view_corner, ok, st[6]);
      strobe_error = 99.0;
      ref_error = 99.0;
    end else begin
      c = strobe_centre(env.refs_delay_sweep, env.trim_code);
      err = absr(dly - c);
      if (err > strobe_error) strobe_error = err;
      $display("%s: training %0d word clocks; delay %0d, behavioural centre %0.1f", env.view_corner, took, dly, c);
      for (int k = 0; k < 8; k++) for (int s = 0; s < 4; s++) begin
        c = ref_centre(dly, k, s, env.trim_code[TRIM_W*(4*k + s) +: TRIM_W]);
        err = absr(refs1[24*k + 6*s +: 6] - c);
        if (err > ref_error) ref_error = err;
        if (k == 0) $display("%s: slicer %0d trim %0d reference %0d, centre %0.2f", env.view_corner, s,
                             env.trim_code[TRIM_W*s +: TRIM_W], refs1[6*s +: 6], c);
      end
    end

    // clean loop
    env.reg_write(6'h00, 16'h0010);
    env.reg_read(6'h08, st);
    if (st[7:0] !== 8'hFF) begin $display("ERROR: %s: not every DQ locked after training", env.view_corner); $fatal(1); end
    env.wait_words(64);
    env.reg_read(6'h08, st);
    if (st[7:0] !== 8'hFF) begin $display("ERROR: %s: lock lost in the clean loop", env.view_corner); $fatal(1); end
    for (int k = 0; k < 8; k++) begin env.reg_read(6'h20 + 6'(k), cnt); prbs_false += cnt; end
    prbs_bits += 8 * 24 * 64;

    // injected errors
    env.reg_write(6'h00, 16'h0010);
    for (int k = 0; k < 8; k++) inj[k] = 0;
    for (int i = 0; i < 16; i++) begin
      env.reg_write(6'h06, {3'd0, 5'((7 * i + 3) % 24), 8'(1 << (i % 8))});
      inj[i % 8]++;
      env.wait_words(3);
    end
    env.wait_words(12);
    for (int k = 0; k < 8; k++) begin
      env.reg_read(6'h20 + 6'(k), cnt);
      if (inj[k] > cnt) prbs_missed += inj[k] - cnt;
      if (cnt > inj[k]) prbs_extra += cnt - inj[k];
      prbs_injected += inj[k];
    end

    // idle entry and exit on new divider phases
    codes_before = {env.trim_code, env.zq_a, env.zq_b, env.zq_c, env.zq_d, env.delay_code, env.ref_code};
    env.idle_cycle(20, 1000, words, ok);
    codes_after = {env.trim_code, env.zq_a, env.zq_b, env.zq_c, env.zq_d, env.delay_code, env.ref_code};
    if (!ok) begin
      idle_changes += 69;
      $display("%s: idle exit not done within 1000 word clocks", env.view_corner);
    end else begin
      for (int i = 0; i < 4; i++) if (codes_before[198 + 5*i +: 5] !== codes_after[198 + 5*i +: 5]) idle_changes++;
      if (codes_before[192 +: 6] !== codes_after[192 +: 6]) idle_changes++;
      for (int i = 0; i < 32; i++) if (codes_before[6*i +: 6] !== codes_after[6*i +: 6]) idle_changes++;
      for (int i = 0; i < 32; i++) if (codes_before[218 + TRIM_W*i +: TRIM_W] !== codes_after[218 + TRIM_W*i +: TRIM_W]) idle_changes++;
      if (words > exit_words_max) exit_words_max = words;
      $display("%s: idle exit: %0d word clocks to the first error-free word", env.view_corner, words);
    end
    env.reg_write(6'h00, 16'h0010);
    env.wait_words(32);
    for (int k = 0; k < 8; k++) begin env.reg_read(6'h20 + 6'(k), cnt); after_exit_errors += cnt; end
  endtask

  initial begin
    nviews = 0;
    for (int v = 0; v < 8; v++) begin
      have[v] = $value$plusargs($sformatf("view%0d=%%s", v), view_a);
      if (have[v]) begin views[v] = view_a; nviews++; end
    end
    reset_only = $test$plusargs("reset_only");
    if (reset_only && nviews > 0) begin
      $display("ERROR: +reset_only takes no view");
      $fatal(1);
    end
    if (nviews < 1 && !reset_only) begin
      $display("ERROR: no view given (+view0= ... +view7=)");
      $fatal(1);
    end
    if ($value$plusargs("seed=%d", seed)) base_seed = seed == 0 ? 1 : seed;
    if ($value$plusargs("trace=%s", trace_path)) env.trace_fd = $fopen(trace_path, "w");
    env.max_words = 400000;
    if ($value$plusargs("max_words=%d", seed)) env.max_words = seed;   // a smaller bound, for the bench's own test
    power_up = !$test$plusargs("no_power_up");
    if (reset_only && !power_up) begin
      $display("ERROR: +reset_only with +no_power_up runs nothing");
      $fatal(1);
    end

    // reset from power-up, then the registers
    if (power_up) begin
      int u;
      env.do_reset(8, u);
      reset_unknown += u;
      register_test(register_errors);
    end
    if (reset_only) begin
      $display("register_errors = %0d", register_errors);
`ifdef VERILATOR
      $display("ERROR: +reset_only needs a four-state simulator (Icarus): this build is two-state");
      $fatal(1);
`else
      $display("reset_unknown_outputs = %0d", reset_unknown);
`endif
      $finish;
    end

    for (int v = 0; v < 8; v++) if (have[v]) one_view(v);
    $display("views = %0d", nviews);
    if (env.zq_model_errors) begin
      $display("ERROR: the comparator was clocked %0d times with enables or a reference select of no step", env.zq_model_errors);
      $fatal(1);
    end
    if (env.tx_invalid) begin
      $display("ERROR: the transmitter sent %0d rail pairs (h, l) = (0, 1) or unknown rails after reset", env.tx_invalid);
      $fatal(1);
    end
    if (env.trace_fd) $fclose(env.trace_fd);

    $display("zq_open_flagged = %0d", zq_open_flagged);
    $display("zq_code_error_lsb = %0d", zq_error);
    $display("ref_search_error_lsb = %0.3f", ref_error);
    $display("strobe_training_error_steps = %0.3f", strobe_error);
    $display("prbs_missed_errors = %0d", prbs_missed);
    $display("prbs_false_errors = %0d", prbs_false);
    if (power_up) $display("register_errors = %0d", register_errors);
    $display("idle_code_changes = %0d", idle_changes);
`ifndef VERILATOR
    $display("reset_unknown_outputs = %0d", reset_unknown);
`endif
    $display("zq_nearest_vref_error_lsb = %0d", zq_near_error);
    if (have[0]) $display("zq_timeout_flagged = %0d", zq_timeout_flagged);
    if (have[0]) $display("zq_range_flagged = %0d", zq_range_flagged);
    if (have[0]) $display("zq_trim_code_error_lsb = %0d", zq_trim_error);
    if (have[0]) $display("zq_trim_range_flagged = %0d", zq_trim_range_flagged);
    $display("prbs_bits_checked = %0d", prbs_bits);
    $display("prbs_injected_errors = %0d", prbs_injected);
    $display("prbs_extra_errors = %0d", prbs_extra);
    $display("errors_after_idle_exit = %0d", after_exit_errors);
    $display("idle_exit_words_logic = %0d", exit_words_max);
    $display("zq_word_clocks = %0d", zq_words_max);
    $display("training_word_clocks = %0d", train_words_max);
    $finish;
  end
endmodule
