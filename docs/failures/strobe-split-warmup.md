# strobe bench in three runs: the warm-up of 28 periods too short for a later run at ss

**Seen.** With the code sweep split into three runs (codes 0 to 19, 20 to 41, 42 to 63), each
run's first code held through the bench's warm-up of 28 periods, the sign-off run at ss
(`signoff sim signoff/icdqlink.toml strobe --corner ss`) failed run 2's warm-up check: code 42's
delay over its measured periods differed by 0.053 ps from its delay over the two periods before
them (the check allows 0.05 ps). The same bench ran through at tt and ff (drifts of 0.0015 ps or
less) and there agreed with the bench in one transient within 0.002 ps at every code. In the run
at ss the first codes of runs 0 and 1, codes 0 and 20, drifted by 0.015 and 0.018 ps (code 0 as
in one transient).

**Cause.** The receiver's AC coupling rings as it settles once the strobe arrives
(strobe-bench-warmup.md). A first code of longer delay settles later: a design run at ss holding
code 42 for 44 periods (`--codes 42,43 --warmup-periods 44 --runs 1`, on the sign-off run's header
and netlist) gave code 42's delay over two periods, against its delay over periods 44 and 45,
0.030 ps short over periods 28 and 29, 0.011 ps over 30 and 31, 0.006 ps over 32 and 33 and
0.002 ps over 36 and 37. Its ring lags code 0's by about a period. (Why it lags was not
measured: code 42 is about 0.9 periods later than code 0 at ss, so each ck8 edge measured
comes from an earlier receiver edge, and more loaded stages may weigh a slope change more.)

**Fix.** Every run's warm-up is 32 periods (4.0 ns, `WARMUP_PERIODS` in benches/strobe.py),
for 4 periods more per run (403 periods in all instead of 391). The sign-off runs at tt, ss and
ff then drift by 0.0055 ps or less at each run's first code, and every code's delay agrees with
the bench in one transient within 0.011 ps (docs/strobe.md, The sweep in three runs).

Later the sweep went back to one transient with this warm-up, one warm-up instead of three, for
the same figures (docs/strobe.md, The bench in one run).
