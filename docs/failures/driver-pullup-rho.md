# driver: high level at 44 ohm with every leg calibrated to 300 ohm

**Seen.** First nominal run (legs of 4 fins an LSB) of the driver bench at tt (schematic, ngspice), with the ZQ
references at VDDQ/4, VDDQ/2 and VDDQ/7 so that every leg was set to 300 ohm of DC resistance:
zout_low 50.8 ohm, zout_mid 49.3 ohm, zout_high 44.3 ohm (below the specification's 45 to 55),
high level 233 mV, rlm 97.9 %.

**Cause.** A pull-up leg's NMOS has its source on the pad. When the pad rises, its gate drive
vdd - V(pad) falls with it, so the leg's incremental resistance (what the specification's output
impedance is) is well below its DC resistance (what a resistor-ratio calibration sets). DC
sweeps of one leg at its calibrated code give r_small / R_large = 0.79 at the high level and
0.85 at the middle at tt (0.76 / 0.82 at ss, 0.81 / 0.88 at ff). A pull-down leg, source at
vss, is linear within 1 %. With the leg resistor on the drain side (vddq) the resistor is also
partly shielded by the device's gm; with it on the pad side the ratio is better (0.84 to 0.90
at 150 to 200 ohm) but the pull-up then needs two to five times the fins at ss.

**Fix.** The calibration targets the specification's quantities directly: every level's
small-signal resistance at 50 ohm and equal level steps. With the ratios above, the pull-up
legs are set above 300 ohm of DC resistance (A 354 ohm, the A-B pair 191 ohm) and the replica's
references move to 0.2348 VDDQ (step A) and 0.4608 VDDQ (step B); the ratios change little over
corners, so the same references serve all three. Next tt run (same 4-fin legs): zout 49.4 /
49.3 / 50.0 ohm, rlm 97.6 %. The cost is swing: the high level is about 210 to 220 mV instead of
250 mV.

Runs: the figures here are from driver bench runs of the earlier designs (4 fins an LSB, the
earlier references) and from DC sweeps of one leg, which the project does not hold: they are
not repeatable from it. The driver as it stands is measured by `signoff sim
signoff/icdqlink.toml driver --corner C` (docs/driver.md).
