// lane_env: the logic of one byte (dq_byte) with behavioural models of the analog blocks around
// it, read from an analog view (the training hand-off's view format: one record a line; a
// record missing, repeated, unknown or garbled stops the run with an ERROR line).
//
// Models (from the view):
//  - ZQ replica: the legs that the sequencer's enables turn on (3 C with cal_en, 9 more with
//    pd_c2, 3 D with pd_d, 1 A with pu_a, 2 more with pu_a2, 1 B with pu_b), each with the
//    view's resistance at its code at the step's operating point (zq_r), the off-die reference
//    (zq_ref_ohm; 0 or force_open: open) from zq to vddq; v(zq) = vddq Gup / (Gup + Gdn). The
//    comparator decides at each rising edge of zq_ck: out = vin + zq_offset[step] -
//    zq_trim[step][t] > zq_vref of the step that vref_sel selects, held until the next rising
//    edge; vin is v(zq), or with zq_short high the step's zq_vref itself (the pre-amplifier's
//    inputs both on vref: the decision is the sign of offset - trim); t is the signed trim code,
//    +zq_trim_p or -zq_trim_n (both non-zero at once counts as a model error). The offset
//    (zq_offset STEP V, at t = 0) and the trim's input-referred shift at every code (zq_trim STEP
//    T V, T -63..63, zero at 0 and rising with T) are the view's.
//  - Channel: per DQ, the symbols that the serializer sends (h + l of each rail pair) arrive
//    lat[k] symbols later; lat[k] = 37 + 3k + 2 divphase[k], where divphase (0..3) stands for
//    the ck8 cycle in which the receive dividers started (drawn from the seed at reset and at
//    each idle exit when new_phases is called).
//  - Slicers: symbol k of a 2 GHz word (k = 0 earliest) is decided by the odd-phase slicers
//    (1 low, 3 high) for an even k and the even-phase ones (0, 2) for an odd k; each takes vin
//    from the view's eye record at the present delay code for the level sent, its least or its
//    greatest value by one pseudo-random bit a symbol (xorshift32 from the seed), and decides
//    1 when vin + slicer_offset - trim(its trim code) > dac(its reference code): trim(c), the
//    rise of the slicer's trip point at its own trim code c against the middle code 8, is the
//    view's slicer_trim record, or 0 where the view has none (the model's views: its slicer has
//    no offset to trim, and the logic then keeps the middle code). The slicer bench's
//    views give each DQ k its own slicers (dq_offset K S V, dq_trim K S CODE V, dq_dac K S CODE V:
//    offset, trim table and DAC levels of DQ k's slicer s), which replace slicer_offset,
//    slicer_trim and dac for that slicer. The bits go to q15..q0 in the
//    receive half's order (low bits q7 q3 q6 q2 q5 q1 q4 q0, high bits q15 q11 q14 q10 q13 q9
//    q12 q8, for symbols 0..7).
// Clocks: clk2 2 GHz, clk 1 GHz, rising edges together; time unit 1 ps. Inputs to the logic
// change only just after rising edges of clk (non-blocking), as the logic's reset requires.
`timescale 1ps/1ps
module lane_env;
  import dqlink_pkg::*;                 // TRIM_W, TRIM_MID, TRIM_LAST
  // ---------------------------------------------------------------- clocks and the logic
  logic clk = 1'b0, clk2 = 1'b0, rst = 1'b1;
  initial forever begin
    #250;
    clk2 = ~clk2;
    if (clk2) clk = ~clk;
  end
  longint words = 0;
  longint max_words = 100000;       // the run's bound, by count of word clocks
  always @(posedge clk) begin
    words <= words + 1;
    if (words > max_words) begin
      $display("ERROR: timeout: %0d word clocks without the end of the run", words);
      $fatal(1);
    end
  end

  logic [5:0]   reg_addr = '0;
  logic [15:0]  reg_wdata = '0;
  logic         reg_we = 1'b0;
  wire  [15:0]  reg_rdata;
  wire  [63:0]  tx_h, tx_l;
  logic [127:0] rx_q = '0;
  wire  [191:0] ref_code;
  wire  [32*TRIM_W-1:0] trim_code;     // TRIM_W, TRIM_MID, TRIM_LAST: dqlink_pkg
  wire  [5:0]   delay_code;
  wire  [4:0]   zq_a, zq_b, zq_c, zq_d;
  wire  [1:0]   zq_vref_sel;
  wire          zq_cal_en, zq_pu_a, zq_pu_a2, zq_pu_b, zq_pd_c2, zq_pd_d, zq_ck, zq_short;
  wire  [5:0]   zq_trim_p, zq_trim_n;
  logic         zq_out = 1'b0;
  wire  [9:0]   status;

  dq_byte dut (
    .clk, .clk2, .rst, .reg_addr, .reg_wdata, .reg_we, .reg_rdata, .tx_h, .tx_l, .rx_q,
    .ref_code, .trim_code, .delay_code, .zq_a, .zq_b, .zq_c, .zq_d, .zq_vref_sel, .zq_cal_en, .zq_pu_a,
    .zq_pu_a2, .zq_pu_b, .zq_pd_c2, .zq_pd_d, .zq_ck, .zq_short, .zq_trim_p,
    .zq_trim_n, .zq_out, .status);

  // every output bit of the logic, for the reset test
  localparam int NOUT = 394 + 32 * TRIM_W;
  wire [NOUT-1:0] all_outputs = {reg_rdata, tx_h, tx_l, ref_code, trim_code, delay_code, zq_a, zq_b, zq_c, zq_d,
                              zq_vref_sel, zq_cal_en, zq_pu_a, zq_pu_a2, zq_pu_b, zq_pd_c2, zq_pd_d,
                              zq_ck, zq_short, zq_trim_p, zq_trim_n, status};

  function automatic int unknown_outputs();
    int n = 0;
    for (int i = 0; i < $bits(all_outputs); i++)
      if (all_outputs[i] === 1'bx || all_outputs[i] === 1'bz) n++;
    return n;
  endfunction

  // ---------------------------------------------------------------- the analog view
  string view_corner;
  real   vddq, zq_ref_ohm;
  real   zq_offset [0:3];               // by step (= vref_sel): the offset at trim code 0
  real   zq_trim [0:3][-63:63];         // by step and signed trim code: the trim's input-referred shift
  real   zq_vref [0:3];                 // by step: 0 C, 1 A, 2 D, 3 B (= vref_sel)
  real   zq_r [0:3][0:3][0:31];         // step, leg (0 a, 1 b, 2 c, 3 d), code
  bit    zq_r_seen [0:3][0:3][0:31];
  real   dac [0:63];
  real   sl_off [0:3];
  real   sl_trim [0:3][0:TRIM_LAST];    // the trip point's rise at each trim code against the middle code
  real   dq_off [0:7][0:3];             // per DQ (the slicer bench's views); else sl_off, sl_trim, dac
  real   dq_trim [0:7][0:3][0:TRIM_LAST];
  real   dq_dac [0:7][0:3][0:63];
  real   eye [0:63][0:3][0:5];          // code, slicer, v0min v0max v1min v1max v2min v2max
  int    ffe, settle_words;
  bit    view_train;                    // the view holds the train-mode records
  int    view_count = 0;                // views loaded so far (a new view clears the slicers' decision tables)

  function automatic int step_index(string s);
    if (s == "C") return 0;
    if (s == "A") return 1;
    if (s == "D") return 2;
    if (s == "B") return 3;
    return -1;
  endfunction

  function automatic int leg_index(string s);
    if (s == "a") return 0;
    if (s == "b") return 1;
    if (s == "c") return 2;
    if (s == "d") return 3;
    return -1;
  endfunction

  // which legs each step's records hold: C: c; A: a c; D: c d; B: a b c
  function automatic bit leg_in_step(int st, int lg);
    case (st)
      0: return lg == 2;
      1: return lg == 0 || lg == 2;
      2: return lg == 2 || lg == 3;
      3: return lg <= 2;
      default: return 0;
    endcase
  endfunction

  // a signed decimal integer, all of the word (an optional '-', then one to three digits), or
  // NOT_INT when the word is anything else
  localparam int NOT_INT = 1 << 30;
  function automatic int signed_int(string w);
    int k, v;
    bit neg;
    v = 0;
    neg = w.len() > 0 && w.substr(0, 0) == "-";
    k = neg ? 1 : 0;
    if (w.len() <= k || w.len() > k + 3) return NOT_INT;
    for (int i = k; i < w.len(); i++) begin
      if (w[i] < "0" || w[i] > "9") return NOT_INT;
      v = 10 * v + (w[i] - "0");
    end
    return neg ? -v : v;
  endfunction

  task automatic view_fail(string path, int line_no, string why);
    $display("ERROR: analog view %s line %0d: %s", path, line_no, why);
    $fatal(1);
  endtask

  // Read a view; need_train: the train-mode records are required too.
  task automatic load_view(string path, bit need_train);
    int fd, n, line_no, code, s, st, lg;
    string line, key, a1, a2, extra;
    real x, v[0:5];
    int n_corner, n_vddq, n_ref, n_ffe, n_settle, k;
    bit trim_seen [0:3][0:TRIM_LAST];
    bit dqo_seen [0:7][0:3];
    bit dqt_seen [0:7][0:3][0:TRIM_LAST];
    bit dqd_seen [0:7][0:3][0:63];
    bit vref_seen [0:3];
    bit zoff_seen [0:3];
    bit ztrim_seen [0:3][-63:63];
    bit dac_seen [0:63];
    bit off_seen [0:3];
    bit eye_seen [0:63][0:3];
    n_corner = 0; n_vddq = 0; n_ref = 0; n_ffe = 0; n_settle = 0;
    for (int i = 0; i < 4; i++) begin vref_seen[i] = 0; off_seen[i] = 0; zoff_seen[i] = 0; for (int t = -63; t <= 63; t++) ztrim_seen[i][t] = 0; end
    for (int i = 0; i < 64; i++) begin dac_seen[i] = 0; for (int j = 0; j < 4; j++) eye_seen[i][j] = 0; end
    for (int i = 0; i < 4; i++) for (int j = 0; j < 4; j++) for (int c = 0; c < 32; c++) zq_r_seen[i][j][c] = 0;
    for (int i = 0; i < 4; i++) for (int c = 0; c <= TRIM_LAST; c++) trim_seen[i][c] = 0;
    for (int q = 0; q < 8; q++) for (int i = 0; i < 4; i++) begin
      dqo_seen[q][i] = 0;
      for (int c = 0; c <= TRIM_LAST; c++) dqt_seen[q][i][c] = 0;
      for (int c = 0; c < 64; c++) dqd_seen[q][i][c] = 0;
    end
    fd = $fopen(path, "r");
    if (fd == 0) view_fail(path, 0, "cannot open the file");
    line_no = 0;
    // Each record is scanned with one more %s than it has fields, on the line with a sentinel
    // token " ~" appended: a well-formed record converts every field and leaves extra == "~";
    // a missing or garbled field stops the scan early (a smaller count), and anything after the
    // last field (a stray token, or the rest of a number such as the x of "0.5x") lands in
    // extra. Icarus and Verilator count a scan that runs out of input differently (Icarus the
    // fields converted, Verilator -1), so no check may rest on a scan that runs out.
    while (!$feof(fd)) begin
      line = "";
      n = $fgets(line, fd);
      if (n <= 0) break;
      line_no++;
      n = $sscanf(line, "%s", key);
      if (n < 1) continue;                      // a blank line
      if (key.substr(0, 0) == "#") continue;    // a comment
      if (key == "corner") begin
        n = $sscanf({line, " ~"}, "%s %s %s", key, a1, extra);
        if (n != 3 || extra != "~") view_fail(path, line_no, "corner: one name expected");
        if (n_corner++) view_fail(path, line_no, "corner repeated");
        view_corner = a1;
      end else if (key == "vddq") begin
        n = $sscanf({line, " ~"}, "%s %f %s", key, x, extra);
        if (n != 3 || extra != "~" || x <= 0.0 || x > 2.0) view_fail(path, line_no, "vddq: one voltage in (0, 2] expected");
        if (n_vddq++) view_fail(path, line_no, "vddq repeated");
        vddq = x;
      end else if (key == "zq_ref_ohm") begin
        n = $sscanf({line, " ~"}, "%s %f %s", key, x, extra);
        if (n != 3 || extra != "~" || x < 0.0) view_fail(path, line_no, "zq_ref_ohm: one resistance >= 0 expected");
        if (n_ref++) view_fail(path, line_no, "zq_ref_ohm repeated");
        zq_ref_ohm = x;
      end else if (key == "zq_vref") begin
        n = $sscanf({line, " ~"}, "%s %s %f %s", key, a1, x, extra);
        st = step_index(a1);
        if (n != 4 || extra != "~" || st < 0) view_fail(path, line_no, "zq_vref: a step (C A D B) and a voltage expected");
        if (vref_seen[st]) view_fail(path, line_no, "zq_vref repeated");
        vref_seen[st] = 1;
        zq_vref[st] = x;
      end else if (key == "zq_offset") begin
        n = $sscanf({line, " ~"}, "%s %s %f %s", key, a1, x, extra);
        st = step_index(a1);
        if (n != 4 || extra != "~" || st < 0)
          view_fail(path, line_no, "zq_offset: a step (C A D B) and a voltage expected");
        if (zoff_seen[st]) view_fail(path, line_no, "zq_offset repeated");
        zoff_seen[st] = 1;
        zq_offset[st] = x;
      end else if (key == "zq_trim") begin
        // the code read as a word and checked digit by digit: Verilator's %d takes "17x" as 17
        n = $sscanf({line, " ~"}, "%s %s %s %f %s", key, a1, a2, x, extra);
        st = step_index(a1);
        code = signed_int(a2);
        if (n != 5 || extra != "~" || st < 0 || code < -63 || code > 63)
          view_fail(path, line_no, "zq_trim: a step (C A D B), a trim code -63..63 and a voltage expected");
        if (ztrim_seen[st][code]) view_fail(path, line_no, "zq_trim repeated");
        if (code == 0 && x != 0.0) view_fail(path, line_no, "zq_trim: the shift at code 0 is not 0");
        ztrim_seen[st][code] = 1;
        zq_trim[st][code] = x;
      end else if (key == "zq_r") begin
        n = $sscanf({line, " ~"}, "%s %s %s %d %f %s", key, a1, a2, code, x, extra);
        st = step_index(a1);
        lg = leg_index(a2);
        if (n != 6 || extra != "~" || st < 0 || lg < 0 || code < 0 || code > 31 || x <= 0.0)
          view_fail(path, line_no, "zq_r: step, leg, code 0..31 and a resistance > 0 expected");
        if (!leg_in_step(st, lg)) view_fail(path, line_no, "zq_r: that leg is not on in that step");
        if (zq_r_seen[st][lg][code]) view_fail(path, line_no, "zq_r repeated");
        zq_r_seen[st][lg][code] = 1;
        zq_r[st][lg][code] = x;
      end else if (key == "dac") begin
        n = $sscanf({line, " ~"}, "%s %d %f %s", key, code, x, extra);
        if (n != 4 || extra != "~" || code < 0 || code > 63) view_fail(path, line_no, "dac: code 0..63 and a voltage expected");
        if (dac_seen[code]) view_fail(path, line_no, "dac repeated");
        dac_seen[code] = 1;
        dac[code] = x;
      end else if (key == "slicer_offset") begin
        n = $sscanf({line, " ~"}, "%s %d %f %s", key, s, x, extra);
        if (n != 4 || extra != "~" || s < 0 || s > 3) view_fail(path, line_no, "slicer_offset: slicer 0..3 and a voltage expected");
        if (off_seen[s]) view_fail(path, line_no, "slicer_offset repeated");
        off_seen[s] = 1;
        sl_off[s] = x;
      end else if (key == "slicer_trim") begin
        n = $sscanf({line, " ~"}, "%s %d %d %f %s", key, s, code, x, extra);
        if (n != 5 || extra != "~" || s < 0 || s > 3 || code < 0 || code > TRIM_LAST)
          view_fail(path, line_no, $sformatf("slicer_trim: slicer 0..3, code 0..%0d and a voltage expected", TRIM_LAST));
        if (trim_seen[s][code]) view_fail(path, line_no, "slicer_trim repeated");
        trim_seen[s][code] = 1;
        sl_trim[s][code] = x;
      end else if (key == "dq_offset") begin
        n = $sscanf({line, " ~"}, "%s %d %d %f %s", key, k, s, x, extra);
        if (n != 5 || extra != "~" || k < 0 || k > 7 || s < 0 || s > 3) view_fail(path, line_no, "dq_offset: DQ 0..7, slicer 0..3 and a voltage expected");
        if (dqo_seen[k][s]) view_fail(path, line_no, "dq_offset repeated");
        dqo_seen[k][s] = 1;
        dq_off[k][s] = x;
      end else if (key == "dq_trim") begin
        n = $sscanf({line, " ~"}, "%s %d %d %d %f %s", key, k, s, code, x, extra);
        if (n != 6 || extra != "~" || k < 0 || k > 7 || s < 0 || s > 3 || code < 0 || code > TRIM_LAST)
          view_fail(path, line_no, $sformatf("dq_trim: DQ 0..7, slicer 0..3, code 0..%0d and a voltage expected", TRIM_LAST));
        if (dqt_seen[k][s][code]) view_fail(path, line_no, "dq_trim repeated");
        dqt_seen[k][s][code] = 1;
        dq_trim[k][s][code] = x;
      end else if (key == "dq_dac") begin
        n = $sscanf({line, " ~"}, "%s %d %d %d %f %s", key, k, s, code, x, extra);
        if (n != 6 || extra != "~" || k < 0 || k > 7 || s < 0 || s > 3 || code < 0 || code > 63)
          view_fail(path, line_no, "dq_dac: DQ 0..7, slicer 0..3, code 0..63 and a voltage expected");
        if (dqd_seen[k][s][code]) view_fail(path, line_no, "dq_dac repeated");
        dqd_seen[k][s][code] = 1;
        dq_dac[k][s][code] = x;
      end else if (key == "eye") begin
        n = $sscanf({line, " ~"}, "%s %d %d %f %f %f %f %f %f %s", key, code, s, v[0], v[1], v[2], v[3], v[4], v[5], extra);
        if (n != 10 || extra != "~" || code < 0 || code > 63 || s < 0 || s > 3)
          view_fail(path, line_no, "eye: code 0..63, slicer 0..3 and six voltages expected");
        if (v[0] > v[1] || v[2] > v[3] || v[4] > v[5]) view_fail(path, line_no, "eye: a level's least value above its greatest");
        if (eye_seen[code][s]) view_fail(path, line_no, "eye repeated");
        eye_seen[code][s] = 1;
        for (int i = 0; i < 6; i++) eye[code][s][i] = v[i];
      end else if (key == "ffe") begin
        n = $sscanf({line, " ~"}, "%s %d %s", key, code, extra);
        if (n != 3 || extra != "~" || code < 0 || code > 7) view_fail(path, line_no, "ffe: one code 0..7 expected");
        if (n_ffe++) view_fail(path, line_no, "ffe repeated");
        ffe = code;
      end else if (key == "settle_word_clocks") begin
        n = $sscanf({line, " ~"}, "%s %d %s", key, code, extra);
        if (n != 3 || extra != "~" || code < 0) view_fail(path, line_no, "settle_word_clocks: one count >= 0 expected");
        if (n_settle++) view_fail(path, line_no, "settle_word_clocks repeated");
        settle_words = code;
      end else begin
        view_fail(path, line_no, {"unknown record ", key});
      end
    end
    $fclose(fd);
    // missing records
    if (!n_corner) view_fail(path, 0, "corner missing");
    if (!n_vddq) view_fail(path, 0, "vddq missing");
    if (!n_ref) view_fail(path, 0, "zq_ref_ohm missing");
    for (int i = 0; i < 4; i++) if (!zoff_seen[i]) view_fail(path, 0, "a zq_offset step missing");
    for (int i = 0; i < 4; i++) for (int t = -63; t <= 63; t++) if (!ztrim_seen[i][t]) view_fail(path, 0, "a zq_trim record missing");
    for (int i = 0; i < 4; i++) for (int t = -63; t < 63; t++)
      if (!(zq_trim[i][t + 1] > zq_trim[i][t])) view_fail(path, 0, "zq_trim: a step's shift not rising with the code");
    for (int i = 0; i < 4; i++) if (!vref_seen[i]) view_fail(path, 0, "a zq_vref step missing");
    for (int i = 0; i < 4; i++) for (int j = 0; j < 4; j++) for (int c = 0; c < 32; c++)
      if (leg_in_step(i, j) && !zq_r_seen[i][j][c]) view_fail(path, 0, "a zq_r record missing");
    view_train = 1;
    if (!n_ffe || !n_settle) view_train = 0;
    for (int i = 0; i < 4; i++) if (!off_seen[i]) view_train = 0;
    for (int i = 0; i < 64; i++) begin
      if (!dac_seen[i]) view_train = 0;
      for (int j = 0; j < 4; j++) if (!eye_seen[i][j]) view_train = 0;
    end
    if (need_train && !view_train) view_fail(path, 0, "a train-mode record (dac, slicer_offset, eye, ffe, settle_word_clocks) missing");
    // the trim table: the view's, all of it or none; else the default step
    for (int i = 0; i < 4; i++) begin
      n = 0;
      for (int c = 0; c <= TRIM_LAST; c++) n += trim_seen[i][c];
      if (n != 0 && n != TRIM_LAST + 1) view_fail(path, 0, "slicer_trim: a slicer with some of its trim codes, not all");
      for (int c = 0; c <= TRIM_LAST; c++) if (n == 0) sl_trim[i][c] = 0.0;
    end
    // per-DQ slicers: a DQ's slicer has all three records, complete, or none
    for (int q = 0; q < 8; q++) for (int i = 0; i < 4; i++) begin
      int nt, nd;
      nt = 0; nd = 0;
      for (int c = 0; c <= TRIM_LAST; c++) nt += dqt_seen[q][i][c];
      for (int c = 0; c < 64; c++) nd += dqd_seen[q][i][c];
      if (dqo_seen[q][i] || nt || nd) begin
        if (!dqo_seen[q][i] || nt != TRIM_LAST + 1 || nd != 64) view_fail(path, 0, "dq_offset, dq_trim and dq_dac: a DQ's slicer with some, not all");
      end else begin
        dq_off[q][i] = sl_off[i];
        for (int c = 0; c <= TRIM_LAST; c++) dq_trim[q][i][c] = sl_trim[i][c];
        for (int c = 0; c < 64; c++) dq_dac[q][i][c] = dac[c];
      end
    end
    view_count++;
    $display("view %s: corner %s, vddq %0.4f V, zq_ref %0.1f ohm", path, view_corner, vddq, zq_ref_ohm);
  endtask

  // ---------------------------------------------------------------- ZQ replica and comparator
  bit force_open = 0;       // the bench's case: reference open whatever the view says
  real force_ref = 0.0;     // the bench's case: a reference of this many ohms (0: the view's)
  bit cmp_toggle = 0;       // the bench's case: a comparator whose decision alternates
  bit force_offset = 0;     // the bench's case: every step's offset forced_offset, whatever the view says
  real forced_offset = 0.0;
  int zq_trim_used [0:3];   // the signed trim code in force at each step's last decision with short low
  int zq_model_errors = 0;  // comparator clocked with enables or a reference select of no step

  // v(zq) for step `st` with codes ca..cd; st < 0: from the present enables
  function automatic real replica_v(int st, int ca, int cb, int cc, int cd, int na, int nb, int nc, int nd);
    real gup, gdn;
    gup = (force_open || zq_ref_ohm == 0.0) ? 0.0 : 1.0 / (force_ref > 0.0 ? force_ref : zq_ref_ohm);
    if (na) gup += na / zq_r[st][0][ca];
    if (nb) gup += nb / zq_r[st][1][cb];
    gdn = 0.0;
    if (nc) gdn += nc / zq_r[st][2][cc];
    if (nd) gdn += nd / zq_r[st][3][cd];
    if (gup + gdn == 0.0) return 0.0;
    return vddq * gup / (gup + gdn);
  endfunction

  // the legs on in each step: (na, nb, nc, nd)
  function automatic int legs_on(int st, int lg);
    case (st)
      0: return lg == 2 ? 3 : 0;                        // C: 3 C
      1: return lg == 0 ? 3 : (lg == 2 ? 12 : 0);       // A: 3 A, 12 C
      2: return (lg == 2 || lg == 3) ? 3 : 0;           // D: 3 C, 3 D
      default: return lg == 2 ? 3 : (lg <= 1 ? 1 : 0);  // B: 1 A, 1 B, 3 C
    endcase
  endfunction

  function automatic int present_step();
    logic [5:0] e;
    e = {zq_cal_en, zq_pd_c2, zq_pu_a, zq_pu_a2, zq_pu_b, zq_pd_d};
    case (e)
      6'b100000: return 0;
      6'b111100: return 1;
      6'b100001: return 2;
      6'b101010: return 3;
      default: return -1;
    endcase
  endfunction

  always @(posedge zq_ck) begin : comparator
    int st, t;
    real v;
    st = present_step();
    if (st < 0 || zq_vref_sel !== 2'(st)) begin
      zq_model_errors++;
      zq_out <= 1'b0;
    end else begin
      if (zq_trim_p != 6'd0 && zq_trim_n != 6'd0) zq_model_errors++;
      t = (zq_trim_p != 6'd0) ? int'(zq_trim_p) : -int'(zq_trim_n);
      if (zq_short) v = zq_vref[st];
      else begin
        v = replica_v(st, zq_a, zq_b, zq_c, zq_d, (zq_pu_a ? 1 : 0) + (zq_pu_a2 ? 2 : 0), zq_pu_b ? 1 : 0,
                      (zq_cal_en ? 3 : 0) + (zq_pd_c2 ? 9 : 0), zq_pd_d ? 3 : 0);
        zq_trim_used[st] = t;
      end
      zq_out <= cmp_toggle ? !zq_out : (v + (force_offset ? forced_offset : zq_offset[st]) - zq_trim[st][t] > zq_vref[st]);
    end
  end

  // The ideal codes, earlier legs at their ideal codes. nearest = 0: the code at which an exact
  // search ends (successive approximation with a comparator of no offset: the largest code at
  // which the leg is still too weak against vref; the references sit half an LSB past balance
  // so that this is the code nearest balance). nearest = 1: the code whose v(zq) lies nearest
  // vref itself (the training hand-off's wording).
  task automatic ideal_codes(input bit nearest, output int ia, output int ib, output int ic, output int id);
    int c [0:3];   // a b c d
    int leg, bestk, trial;
    real best, d, v;
    bit high;
    for (int i = 0; i < 4; i++) c[i] = 16;
    for (int st = 0; st < 4; st++) begin
      leg = (st == 0) ? 2 : (st == 1) ? 0 : (st == 2) ? 3 : 1;   // the leg of steps C A D B
      if (nearest) begin
        best = 1e9;
        bestk = 0;
        for (int k = 0; k < 32; k++) begin
          c[leg] = k;
          d = replica_v(st, c[0], c[1], c[2], c[3], legs_on(st, 0), legs_on(st, 1), legs_on(st, 2), legs_on(st, 3)) - zq_vref[st];
          if (d < 0) d = -d;
          if (d < best) begin best = d; bestk = k; end
        end
      end else begin
        bestk = 0;
        for (int b = 4; b >= 0; b--) begin
          trial = bestk | (1 << b);
          c[leg] = trial;
          v = replica_v(st, c[0], c[1], c[2], c[3], legs_on(st, 0), legs_on(st, 1), legs_on(st, 2), legs_on(st, 3));
          high = v > zq_vref[st];
          if ((st == 0 || st == 2) ? high : !high) bestk = trial;   // C, D: high is too weak
        end
      end
      c[leg] = bestk;
    end
    ia = c[0]; ib = c[1]; ic = c[2]; id = c[3];
  endtask

  // ---------------------------------------------------------------- channel and slicers
  // The symbols sent are kept per DQ as 2 GHz words of eight in two bit planes, two = h & l and
  // one = h ^ l, so that a symbol's level h + l is 2 * two + one (an unknown rail counts as
  // level 0). HWORDS words hold far more than the longest latency (64 symbols and the eight of
  // a word). The channel works on whole words with vector operations: Icarus pays for every
  // load and store of a variable, so a loop over symbols would cost most of the run.
  localparam int HWORDS = 32;
  logic [7:0] hist_two [0:7][0:HWORDS-1];  // bit i: symbol i of the word is level 2
  logic [7:0] hist_one [0:7][0:HWORDS-1];  // bit i: symbol i of the word is level 1
  int sent_words = 0;                // 2 GHz words sent so far (eight symbols each, every DQ)
  int divphase [0:7];
  int latency [0:7];                 // lat(k), set with the phases
  int tx_invalid = 0;                // rail pair (0, 1) or unknown rails after reset
  bit after_reset = 0;
  int unsigned rnd = 32'h1234_5678;

  function automatic int unsigned next_rnd();
    rnd ^= rnd << 13;
    rnd ^= rnd >> 17;
    rnd ^= rnd << 5;
    return rnd;
  endfunction

  function automatic int lat(int k);
    return 37 + 3 * k + 2 * divphase[k];
  endfunction

  task automatic new_phases();
    for (int k = 0; k < 8; k++) divphase[k] = next_rnd() % 4;
    for (int k = 0; k < 8; k++) latency[k] = lat(k);
  endtask

  initial for (int k = 0; k < 8; k++) begin
    divphase[k] = 0;
    latency[k] = lat(k);
    for (int i = 0; i < HWORDS; i++) begin hist_two[k][i] = '0; hist_one[k][i] = '0; end
  end

  // Each slicer's decisions at the codes in force, as masks over the eight symbols of a word:
  // bit i of dlo[k][j] (dhi[k][j]) is the decision of DQ k's low (high) slicer that takes
  // symbol i (even i: the odd-phase slicers 1 and 3; odd i: 0 and 2) on the eye record's value
  // j at the present delay code (j = 2 lv + e: level lv, its least value e = 0 or greatest
  // e = 1): 1 when vin + offset > dac(its code). The masks are worked out again whenever a code
  // or the view changes, so the decisions are those of the comparison made symbol by symbol.
  logic [7:0]   dlo [0:7][0:5];
  logic [7:0]   dhi [0:7][0:5];
  logic [197+32*TRIM_W:0] dec_codes = 'x;      // the delay, reference and trim codes the masks were made at
  int           dec_view = -1;

  // The logic's outputs as the channel takes them at a rising edge of clk2: their values from
  // before that edge, held from the falling edge half a cycle earlier (every output of the
  // logic changes only at rising edges of clk and clk2). Read at the rising edge itself they
  // would race with the logic's own updates at that edge: Icarus runs the channel first (the
  // values from before the edge), Verilator after them (a 2 GHz word earlier on every DQ).
  logic [63:0]  tx_h_s, tx_l_s;
  logic [5:0]   delay_s;
  logic [191:0] ref_s;
  logic [32*TRIM_W-1:0] trim_s;
  always @(negedge clk2) begin
    tx_h_s <= tx_h;
    tx_l_s <= tx_l;
    delay_s <= delay_code;
    ref_s <= ref_code;
    trim_s <= trim_code;
  end

  always @(posedge clk2) begin : channel
    int k, s, j, i, first, w0, dcode;
    logic [7:0] h8, l8, bad, two, one, zero, r8, lo, hi;
    logic [15:0] win_two, win_one;
    logic [127:0] q_all;
    logic d [0:3];
    dcode = delay_s;
    if (view_train && (dec_view != view_count || {delay_s, ref_s, trim_s} !== dec_codes)) begin
      for (k = 0; k < 8; k++) for (j = 0; j < 6; j++) begin
        for (s = 0; s < 4; s++)
          d[s] = (eye[dcode][s][j] + dq_off[k][s] - dq_trim[k][s][trim_s[TRIM_W*(4*k + s) +: TRIM_W]] > dq_dac[k][s][ref_s[24*k + 6*s +: 6]]);
        dlo[k][j] = ({8{d[1]}} & 8'h55) | ({8{d[0]}} & 8'hAA);
        dhi[k][j] = ({8{d[3]}} & 8'h55) | ({8{d[2]}} & 8'hAA);
      end
      dec_codes = {delay_s, ref_s, trim_s};
      dec_view = view_count;
    end
    for (k = 0; k < 8; k++) begin
      // the serializer takes the rails now (values from before this edge)
      h8 = tx_h_s[8*k +: 8];
      l8 = tx_l_s[8*k +: 8];
      if ((^{h8, l8}) === 1'bx) begin          // an unknown or floating rail: level 0
        for (i = 0; i < 8; i++) begin
          if ((h8[i] ^ l8[i]) === 1'bx) begin
            h8[i] = 1'b0;
            l8[i] = 1'b0;
            if (after_reset) tx_invalid++;
          end
        end
      end
      bad = ~h8 & l8;
      if (bad != 8'd0) tx_invalid += $countones(bad);
      hist_two[k][sent_words % HWORDS] = h8 & l8;
      hist_one[k][sent_words % HWORDS] = h8 ^ l8;
    end
    sent_words++;
    for (k = 0; k < 8; k++) begin
      // the receiver's 2 GHz word: the eight symbols that arrive now, first .. first + 7
      first = 8 * sent_words - latency[k] - 8;
      if (view_train && first >= 0 && dcode >= 0 && dcode < 64) begin
        w0 = first >> 3;
        win_two = {hist_two[k][(w0 + 1) % HWORDS], hist_two[k][w0 % HWORDS]} >> (first & 7);
        win_one = {hist_one[k][(w0 + 1) % HWORDS], hist_one[k][w0 % HWORDS]} >> (first & 7);
        two = win_two[7:0];
        one = win_one[7:0];
        zero = ~(two | one);
        // which extreme of its level each symbol takes: one pseudo-random bit a symbol, symbol 0
        // first (next_rnd(), written out)
        for (i = 0; i < 8; i++) begin
          rnd ^= rnd << 13;
          rnd ^= rnd >> 17;
          rnd ^= rnd << 5;
          r8[i] = rnd[0];
        end
        lo = (r8 & ((two & dlo[k][5]) | (one & dlo[k][3]) | (zero & dlo[k][1])))
           | (~r8 & ((two & dlo[k][4]) | (one & dlo[k][2]) | (zero & dlo[k][0])));
        hi = (r8 & ((two & dhi[k][5]) | (one & dhi[k][3]) | (zero & dhi[k][1])))
           | (~r8 & ((two & dhi[k][4]) | (one & dhi[k][2]) | (zero & dhi[k][0])));
        // q15..q0 in the receive half's order: low bits q7 q3 q6 q2 q5 q1 q4 q0 and high bits
        // q15 q11 q14 q10 q13 q9 q12 q8 for symbols 0..7
        q_all[16*k +: 16] = {hi[0], hi[2], hi[4], hi[6], hi[1], hi[3], hi[5], hi[7],
                             lo[0], lo[2], lo[4], lo[6], lo[1], lo[3], lo[5], lo[7]};
      end else begin
        q_all[16*k +: 16] = '0;
      end
    end
    rx_q <= q_all;                   // one update of the receive words a 2 GHz cycle
  end

  // ---------------------------------------------------------------- trace of the training
  int trace_fd = 0;
  string trace_tag = "";
  // the references in force during the delay sweep (at its first measurement)
  logic [191:0] refs_delay_sweep = '0;
  always @(posedge clk) if (dut.meas_end === 1'b1 && dut.meas_kind === 2'd0 && dut.meas_code == 0)
    refs_delay_sweep <= ref_code;
  // tag, kind (delay, ref: the checker's sweeps; scan: the density scan), code, the 32
  // slicers' fail flags, the delay code in force
  always @(posedge clk) if (trace_fd != 0 && dut.meas_end === 1'b1)
    $fdisplay(trace_fd, "%s %s %0d %08h %0d", trace_tag,
              dut.meas_kind == 2'd0 ? "delay" : (dut.meas_kind == 2'd1 ? "ref" : "scan"),
              dut.meas_code, dut.meas_err, delay_code);

  // ---------------------------------------------------------------- register access
  task automatic reg_write(input logic [5:0] a, input logic [15:0] d);
    @(posedge clk);
    reg_addr <= #1 a;
    reg_wdata <= #1 d;
    reg_we <= #1 1'b1;
    @(posedge clk);
    reg_we <= #1 1'b0;
  endtask

  task automatic reg_read(input logic [5:0] a, output logic [15:0] d);
    @(posedge clk);
    reg_addr <= #1 a;
    @(posedge clk);
    #1 d = reg_rdata;
  endtask

  task automatic wait_words(int n);
    repeat (n) @(posedge clk);
  endtask

  // Reset for `n` word clocks; returns the output bits that are X or Z at the end of reset or
  // four word clocks after its release.
  task automatic do_reset(int n, output int unknown);
    logic [NOUT-1:0] bad;
    @(posedge clk);
    rst <= #1 1'b1;
    reg_we <= #1 1'b0;
    wait_words(n);
    #1 bad = '0;
    for (int i = 0; i < $bits(all_outputs); i++) if (all_outputs[i] === 1'bx || all_outputs[i] === 1'bz) bad[i] = 1'b1;
    @(posedge clk);
    rst <= #1 1'b0;
    after_reset = 1;
    wait_words(4);
    #1;
    for (int i = 0; i < $bits(all_outputs); i++) if (all_outputs[i] === 1'bx || all_outputs[i] === 1'bz) bad[i] = 1'b1;
    unknown = 0;
    for (int i = 0; i < $bits(all_outputs); i++) if (bad[i]) unknown++;
  endtask

  // Wait until status bit `b` is 1, at most `limit` word clocks; took: word clocks waited.
  task automatic wait_status(int b, int limit, output int took, output bit ok);
    took = 0;
    ok = 0;
    while (took < limit) begin
      @(posedge clk);
      took++;
      #1 if (status[b] === 1'b1) begin ok = 1; break; end
    end
  endtask

  // ZQ: start the sequencer and wait for done. took: word clocks from the command to done.
  // The bound: four steps of the sequencer's time-out (511 word clocks each) and a margin.
  // zq_trim_used: each step's trim code as the code search used it (0 where none ran).
  task automatic run_zq(output int took, output bit ok);
    for (int i = 0; i < 4; i++) zq_trim_used[i] = 0;
    reg_write(6'h00, 16'h0001);
    wait_status(1, 4 * 512 + 64, took, ok);
  endtask

  task automatic run_train(output int took, output bit ok);
    reg_write(6'h00, 16'h0002);
    wait_status(5, 150000, took, ok);
  endtask

  // slicer calibration (CMD b6): the training's trims and references at the present delay
  task automatic run_cal(output int took, output bit ok);
    reg_write(6'h00, 16'h0040);
    wait_status(5, 4000, took, ok);
  endtask

  // idle entry, `hold` word clocks idle, new divider phases, idle exit; exit_words from the
  // logic's counter (EXITW), ok when the exit completed within `limit` word clocks
  task automatic idle_cycle(int hold, int limit, output int exit_words, output bit ok);
    logic [15:0] d;
    int took;
    reg_write(6'h00, 16'h0004);
    wait_words(hold);
    new_phases();
    reg_write(6'h00, 16'h0008);
    wait_status(9, limit, took, ok);
    reg_read(6'h07, d);
    exit_words = d;
  endtask
endmodule
