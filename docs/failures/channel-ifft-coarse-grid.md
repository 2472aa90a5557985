# channel: inverse-FFT reference sampled too coarsely

What failed: the first inverse FFT of S21 times the pulse used 2 N points for the N frequencies
of the .ac grid (10 MHz to 100 GHz), a 5 ps time step. Its tests failed: a pulse through a pure
300 ps delay crossed its half height 4 ps late (410 ps against 406 ps), and the bench's pulse
error read 0.155%, with the 5 ps samples interpolated linearly onto the transient's 1 ps points.

Fix: the spectrum is zero padded eight times (above 100 GHz the product is taken as zero), a
0.625 ps step; the tests of a delay, an attenuator and a first-order low-pass pass, and the
bench reads about 0.14%.

Runs: the figures before the fix came from the earlier inverse FFT, which the project no longer
holds: they are not repeatable from it. After the fix, `make test` runs the delay, attenuator
and low-pass tests, and `signoff sim signoff/icdqlink.toml channel --corner tt` printed
pulse_error_pct = 0.135 on 2026-12-19.
