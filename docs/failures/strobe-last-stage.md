# strobe: the delay line's last stage weighed 30 % more

Seen: a code bit whose stage was the last of the line stepped the delay by about 30 % more
than the same stage elsewhere (design runs at tt, code 8 against code 4).
Cause: the last stage drove the clock buffer's input, a pass gate into the 16 fins of a
driver, far more than the 8 fins of a stage's input, and the slower edge weighed the load more.
Fix: ck8buf starts with an inverter equal to a stage's input (pmos_slvt 4 / nmos_lvt 4).

Runs: the figures here are from design runs of the delay line as it was before the fix, which
the project no longer holds: they are not repeatable from it. The delay line as it stands is
measured by `signoff sim signoff/icdqlink.toml strobe --corner C` (docs/strobe.md).
