# eye: the first FFE added uncalibrated legs, which moved the levels and the impedance

**Seen.** The first driver's 2-tap FFE was two extra legs on the previous symbol (a pull-down
leg on with h1, a pull-up leg on with not l1, each up to 21 fins on the 3-bit FFE code). It
was never run on the channel: the lane ran with the FFE code at 0. Worked through on the
design before any run: after a middle symbol both legs are on, a Thevenin pair of about 400
ohm (pull-down) against 550 ohm (pull-up) at tt, which pulls the pad towards 0.42 VDDQ rather
than VDDQ/2 (so a middle after a middle no longer sits at VDDQ/4); each leg that is on adds
its conductance to the driver's six calibrated slices, so the output impedance falls below
50 ohm by a pattern-dependent amount; and the tap's weight was not set by anything the ZQ
calibration holds.

**Cause.** The tap was added to the driver instead of being taken from it: in a
voltage-mode driver the tap weight is the share of the output conductance that follows the
previous symbol, and only a share taken from the calibrated slices keeps the total (the
impedance) and the middle level.

**Fix.** The FFE legs are gone. One leg of each group is split into three third-legs
(driver_leg3: 450 ohm and a third of the fins, so the group's ZQ code sets it exactly) with a
data select each (ffe_sel); an FFE code bit turns one A/D and one B/C third-slice over to the
complement of the previous symbol's rails. Every slice still pulls up or down at every
instant, so the impedance is that of the six calibrated slices and a middle after a middle
stays at VDDQ/4; the tap weight is n/9 for n code bits set (spice/driver.sp, docs/driver.md).
