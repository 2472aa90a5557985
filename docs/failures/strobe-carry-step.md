# strobe: a step of 4 ps where the code carries into its top bit

Seen: with the stages in bit order (code0 first, code5's eight stages last), the step from
code 31 to 32 was 3.8 to 4.6 ps while the others were near 1.8 ps (design runs of the delay
line and its clock buffer at tt).
Cause: a loaded stage slowed its output edge, which added delay in the next stage only when
that one was loaded too; code5's eight stages in a row weighed more than the sum of each.
Fix: spice/delay_line.sp alternates code5's stages with the others, so that at every carry
neither side has two loaded stages in a row (and, later, each stage restores its own output:
see strobe-neighbour-load).

Runs: the figures here are from design runs of the delay line as it was before the fix, which
the project no longer holds: they are not repeatable from it. The delay line as it stands is
measured by `signoff sim signoff/icdqlink.toml strobe --corner C` (docs/strobe.md).
