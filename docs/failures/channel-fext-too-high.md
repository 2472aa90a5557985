# channel: far-end crosstalk above the window

What failed: with package coupling kl = 0.10, kc = 0.05 and trace coupling kl = 0.04,
kc = 0.035, each neighbour's far-end coupling at 8 GHz was -22.1 dB, about -16 dB for both
together, above the specification's -20 dB limit (AC run in the design folder).

Cause: far-end crosstalk grows with the difference of inductive and capacitive coupling
(kl - kc) times the coupled delay; the packages' 0.05 over 80 ps and the trace's 0.005 over
360 ps were each too large.

Fix: package kl = 0.05, kc = 0.04; trace kl = 0.032, kc = 0.03; via kl = kc = 0.02. The bench
now prints -27.2 dB for both together, inside -35 to -20 dB.

Runs: the figures before the fix came from an AC run of the earlier coupling values in a design
folder outside the project, which does not hold that version: they are not repeatable from
it. The figure after the fix is the bench's: `signoff sim signoff/icdqlink.toml channel --corner
tt` printed fext_8ghz_db = -27.246 on 2026-12-19.
