# strobe: steps a quarter larger once code5 was set (loaded stages in a row)

Seen: in the strobe bench at tt (sign-off's `sim`, schematic, 64 codes) with two-inverter
stages loaded on both nodes, every step below code 32 was 1.68 to 2.14 ps, but from code 32 up
the steps were 2.1 to 2.5 ps and the carries 3.2 to 3.5 ps (delay_step_max_ps = 3.51, over the
specification's 3 ps).
Cause: the load on a stage's output node slowed the next stage's input edge, which costs more
delay when that stage is loaded too; with code5 set, every other stage is loaded, so each
lower bit weighed more.
Fix: a third, unloaded inverter in each stage (delay_cell, delay_cell4) restores the output
edge whatever the load, so stages no longer interact; each stage now inverts and the line of
18 stages does not.

Runs: the figures here are from design runs of the delay line as it was before the fix, which
the project no longer holds: they are not repeatable from it. The delay line as it stands is
measured by `signoff sim signoff/icdqlink.toml strobe --corner C` (docs/strobe.md).
