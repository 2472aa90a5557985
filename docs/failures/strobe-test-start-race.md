# tests: a strobe-bench test that assumed every run starts before one fails

**What did not work.** The clean-clone CI run of main at f83cd15 (`bash .ci/run`, 8 cores) ended
with its sign-off SIGNOFF OPEN and every bench as expected, but `make test` beside it failed one
test, tests/test_strobe.py::test_a_failed_run_ends_the_others_and_fails: it found the folders
run0 and run1 and not run2.

**Cause.** The test puts a stand-in ngspice on PATH that fails at once for the second run and
sleeps for the others, and checked that all three runs had made their folders. The bench starts
no run once another has failed (benches/strobe.py, simulate()), which is what it should do; on a
loaded machine the second run failed before the third thread had started, so the third run
never ran and made no folder. The test's folder check depended on the machine's load.

**Fix.** The test asks for what the bench promises: the failing run ran in its own folder
(run1), every folder is one of run0..run2, the bench exits non-zero within 30 s and prints no
figure. The CI run at 454b63d passed with it (532 tests).
