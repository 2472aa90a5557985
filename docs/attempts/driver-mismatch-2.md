# The driver over the mismatch run, attempt 2: a continuous-time pre-amplifier ahead of the ZQ comparator, its offset by operating points

Not kept on main yet: the work stands on branch p21-zq2 (head 965f043; attempt 1's branch p21-zq
with main at 9f51004 merged in), with its notes there (docs/driver.md,
docs/failures/zq-comparator-dc-servo-newton.md, driver-zq-offset-range.md, driver-bench-cost.md
of that branch). Figures from the schematic, ngspice, `signoff sim signoff/icdqlink.toml driver
--corner C -j 1` on that branch at 27a7f25 and after (later commits text and tests only),
2026-12-21, both wire loads (the same figures at both: every judged figure comes from operating
points and a 1 MHz .ac).

## What changed from attempt 1

- **zq_pre, a new leaf** (641 FinFETs): NMOS cross switches on its inputs and outputs, four PMOS
  differential stages with 10 kohm resistor loads (ideal on this kit, so without mismatch),
  about 600 V/V in all; the first pair rvt, 256 one-fin instances a side (each with its own
  draw, standing for 1.33 mV of sigma), the later pairs lvt, 32, 16 and 8 instances a side; an
  enable on cal_en, with no static current outside calibration. (An lvt first pair went into
  triode at ss, step D.) The StrongARM zq_cmp, as in attempt 1, now samples zq_pre's outputs,
  so its own offset counts divided by the gain ahead of it.
- **Swap and mean kept** in the sequencer, with the failure flag and the time-out.
- **Each seed's comparator offset by operating points**: a bench servo from zq_pre's outputs
  back to its input (loop gain about 6,000, leaving 1.6e-4 of the offset), every step and swap
  state; the model's ZQ block the same way. No judged figure rests on a transient's step.

## What it gave

| corner | zout_high | zout_mid | zout_low | rlm, least | offset straight, range (sd) | straight + swapped | least room to the range's end | codes a / b / c / d | bench CPU a load |
|---|---|---|---|---|---|---|---|---|---|
| tt | 47.96 to 53.50 ohm | 48.42 to 52.41 | 49.98 to 51.63 | 96.36 % | -2.60 to +3.36 mV (1.58) | within 0.01 mV | 12.4 mV (step D) | 12-14 / 11-14 / 11-12 / 9-11 | 431 s (470 at 0.3 fF) |
| ss | 46.29 to 48.63 | 47.88 to 49.84 | 49.34 to 50.55 | 97.74 % | -3.38 to +4.09 mV (1.73) | -0.04 to +0.14 mV | 5.2 mV (step B) | 19-21 / 20-23 / 19-20 / 16-18 | 490 s (502) |
| ff | **50.88 to 62.92** | **51.61 to 59.87** | 49.91 to 52.46 | **92.91 %** | -2.66 to +3.26 mV (1.56) | within 0.01 mV | 19.4 mV (step D) | 7-9 / 6-9 / 7-8 / 6-8 | 496 s (462) |

No seed ended with the failure flag at any corner. At tt and ss every zout and rlm row is met
over the 32 seeds at both loads (the stretch rlm of 97 % is missed at tt by one seed); at ff
zout_high, zout_mid and rlm miss.

## Why ff misses

At ff the codes sit low (7 to 9), where one LSB is largest, and the offsets, about 1.6 mV sigma,
are about one LSB of step C. On 19 seeds the straight and swapped searches of step C end one
code apart, the mean (a half rounded down) drops C by one code, and A and B, calibrated against
C, follow it down: zout_high about 62.8 ohm. Redoing each seed's four searches and means on its
own zq view reproduces the bench's codes on every seed at every corner; with no offset every ff
seed lands at C 8, A 9, B 8 to 10. The cause is now the mean's rounding where an LSB is large,
not the range.

## Not done

- The bench costs 431 to 502 CPU-s a corner and load against the 180 s aimed at (the drivers'
  .ac 182 to 235 s, 892 FinFETs a driver; the comparators 191 to 237 s, about 40 s of it the
  nominal comparator's operating point through gmin stepping).
- A transient check of the sampler behind zq_pre and of zq_pre's settling was not shown: its
  operating point failed ("timestep too small" at a zq_ref select node). The argument in the
  branch's docs (the sampler's 17 mV divided by 600, each stage settling in about 30 ps
  against 16 word clocks) is an estimate, not a run.
- The model bench, the lanes and the pad bench were not run on these cells.

## What comes next

Keep the step's two searches' sum (a code of half an LSB) rather than rounding its mean, or a
trim of the comparator's offset well under half an LSB, or a replica whose ff codes sit higher
in the range; then the bench's cost, and the transient check.
