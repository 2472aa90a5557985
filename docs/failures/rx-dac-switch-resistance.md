# refdac6: the MSB step fell to 2.7 mV (switch resistance in the R-2R legs)

**Seen:** the first refdac6 (every 2R leg an 80 kohm resistor behind its vddq inverter) gave, in
`python3 benches/refdac.py` at tt (schematic), steps of 3.96 mV but 2.66 mV at the code 31 to 32
transition, 3.34 mV at 15 to 16 and 3.68 mV at 7 to 8 (step_min_mv = 2.66, span_pct = 97.8).

**Cause:** each leg's switch (pmos_lvt 8 fins or nmos_lvt 4 fins, about 1.4 kohm either way)
adds to its 2R, while the ladder's series resistors and its 2R termination have no switch: the
ladder's ratio is 2R + 1.4k to R, not 2 to 1, so the binary weights fall short, most at the MSB.

**Fix:** the leg resistors are 78.6 kohm, so that resistor and switch make 80 kohm (2R) in
either state. After the fix, the same bench at tt: step_min_mv 3.90, step_max_mv 3.97,
span_pct 98.47, bottom_mv 0.00.

Runs: the figures under "Seen" are from the first refdac6, which the project no longer holds:
not repeatable from it. The figures after the fix are the sign-off's bench:
`signoff sim signoff/icdqlink.toml refdac --corner tt` printed them again on 2026-12-19
(step_min_mv 3.9029, step_max_mv 3.9653, span_pct 98.469, bottom_mv 0).
