# The strobe's duty and phases read while the path was still settling

Symptom: the model's budget at ss took 5.10 ps of duty (duty_error_ps, `signoff sim
signoff/icdqlink.toml model --corner ss`, before the change, 2026-12-20), and gave training
sampling phases 0.9 ps early (even) and 1.1 ps late (odd) against the settled path.

Cause: the strobe run read the duty and phases over the two periods before 2.1 ns, 2.0 ns
after the strobe's restart; at ss the path was still settling there (the duty 8.30 ps at 1.27
ns, 1.94 and 5.62 ps in the periods at 1.77 and 1.90 ns). Held at code 0 for 5 ns (a design run
of the same deck) it settles by about 2.5 ns to 2.80 and 3.02 ps in alternate periods (the
first divider loads ck8 every other period), 2.91 ps on average.

Fix: the code-0 window runs to 2.9 ns; the duty and phases are the means over its last two
periods, and the stage fails where they differ from the two periods before by more than 0.5 ps
(model/strobe.py judged(); tests/test_model_strobe_settled.py). The figures after it are in
docs/model.md.
