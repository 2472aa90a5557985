# logic: the slicers' trims searched only at the delay in force before training

What failed: the training searched each slicer's own trim once, first, at the delay in force
(d0: the reset code 32, or the last trained one) and the references in force, and never again.
On the trim case (tests/cases/analog_view_trim.txt, offsets of -70 and +60 mV that the DAC alone
cannot meet) with every eye moved 20 delay codes earlier (centred at 11 and 13, so closed at
d0 = 32; tb/make_views.py now writes it as tests/cases/analog_view_trim_early.txt), the logic
bench's image of a44f524 run from a shell on that one view (+view6=, +no_power_up, 2026-12-20)
printed ref_search_error_lsb 4.655 against its row's 1, with nothing flagged: the training ended
at delay 13 with slicer 1 of DQ 0 at trim 6 and reference 5, its eye's centre at 3.03. On the
trim case itself (eyes at 31 and 33, open at d0) it printed 0.433.

Cause: with the eyes closed at d0 every trim code gives a count off its band, and the search
(the middle of the codes from the first not above the band's top to the last not under its
bottom) lands where the closed eye's count crosses the band. The scan then finds the eyes at
another delay with those trims, and there slicer 1's eye centre lay below the DAC's code 0:
its run of passing references ran from 0 up, the reference went to the middle of that run, two
codes above the centre, and the checker passed it.

Fix (rtl/dq_train.sv, step 4b): after the first delay and reference sweeps the trims are
searched again at that delay, every reference first put back at its home code (its reset code:
14 low, 40 high, the DAC codes nearest VDDQ/8 and 3 VDDQ/8 at the pad), then the references are
swept again at those trims before the second delay and reference sweeps. Each trim then centres
its slicer's open eye on its home code, whatever d0 was. The same image run (0.433 on the moved
view, the trims and references of the trim case itself at delay 13; the same on copies with the
eyes centred at 3, 7, 12, 13, 20, 26, 40, 45, 50 and 56), the logic bench's view 7 (every row met,
ref_search_error_lsb 0.558 over its eight views) and tests/test_logic_bench.py
(test_the_trims_do_not_depend_on_the_delay_at_the_start). Cost: about 1,400 word clocks of
training and some 40 cells.

Tried first: the second search at the trained references instead of the home codes. On the
moved view it printed 2.344 (1.439 on the trim case itself): a reference whose run of passing
codes stops at code 0 is itself off its eye's centre, so the trim centred the eye on a
reference still too near the DAC's end, and the last sweep's run stopped at 0 again.
