# A condition of the driver bench with the two supplies apart within their ranges (the
# specification: the core at 0.7 V and VDDQ at 0.5 V, each 5 % either way, from 0 to 105 C):
# typical transistors and passives, 25 C, the core at the low end of its range and VDDQ at the
# high end, so that the pull-up legs' gate drive (vdd less the pad) is at its least against
# VDDQ. Written for tests/test_driver_supplies.py, which runs the driver bench (nominal
# schematic, its own calibration by the logic) here and holds each figure to the specification's
# rows; none of the project's three corners sets the supplies apart like this.
corner = "tt"
vdd = 0.665
vddq = 0.525
temp = 25
