"""Fit of the channel ladder's loss branches: prints the coefficients that spice/channel.sp and
spice/strobe_pair.sp carry in their section subcircuits, where they were typed in, to three
decimals, from this script's output (neither file is written by it).

Skin effect: the series resistance of one section is to follow R(f) = rs * sqrt(f / 1 GHz).
The section's series arm is a resistor r0 and three parallel R-L branches in series; branch k
is R_k in parallel with L_k = R_k / (2 pi f_k), so its resistance rises from 0 to R_k around f_k:
    Re Z(f) = r0 + sum_k R_k x_k / (1 + x_k),  x_k = (f / f_k)^2.
Writing r0 = a_0 rs and R_k = a_k rs, the a_k are found by least squares on the relative error
over 0.3 to 20 GHz (60 log-spaced points).

Dielectric loss: the shunt conductance of one section is to follow G(f) = 2 pi f C tand.
The shunt arm holds C and three series R-C branches; branch k is C_k = b_k C tand in series
with R_k = 1 / (2 pi f_k C_k), whose conductance is
    Re Y_k(f) = 2 pi f C tand * b_k y_k / (1 + y_k^2),  y_k = f / f_k,
so the b_k are found by least squares on sum_k b_k y_k / (1 + y_k^2) = 1 over 0.5 to 20 GHz.

Run: python3 tools/channel_fit.py
"""
import numpy as np

SKIN_CORNERS_HZ = np.array([0.6e9, 4e9, 25e9])
DIELECTRIC_CORNERS_HZ = np.array([1e9, 5e9, 25e9])


def skin_fit(corners=SKIN_CORNERS_HZ, f_lo=0.3e9, f_hi=20e9, points=60):
    """Coefficients a_0 (r0) and a_k (branches) in units of rs, and the worst relative error."""
    f = np.logspace(np.log10(f_lo), np.log10(f_hi), points)
    x = (f[:, None] / corners) ** 2
    shape = np.hstack([np.ones((points, 1)), x / (1 + x)])
    target = np.sqrt(f / 1e9)
    a, *_ = np.linalg.lstsq(shape / target[:, None], np.ones(points), rcond=None)
    return a, np.max(np.abs(shape @ a / target - 1))


def dielectric_fit(corners=DIELECTRIC_CORNERS_HZ, f_lo=0.5e9, f_hi=20e9, points=60):
    """Coefficients b_k (branch capacitance in units of C tand), and the worst relative error."""
    f = np.logspace(np.log10(f_lo), np.log10(f_hi), points)
    y = f[:, None] / corners
    shape = y / (1 + y ** 2)
    b, *_ = np.linalg.lstsq(shape, np.ones(points), rcond=None)
    return b, np.max(np.abs(shape @ b - 1))


if __name__ == "__main__":
    a, ea = skin_fit()
    b, eb = dielectric_fit()
    print("skin corners (GHz):", " ".join(f"{c / 1e9:g}" for c in SKIN_CORNERS_HZ))
    print("skin a0 a1 a2 a3:", " ".join(f"{v:.3f}" for v in a), f"(worst error {100 * ea:.1f}%)")
    print("dielectric corners (GHz):", " ".join(f"{c / 1e9:g}" for c in DIELECTRIC_CORNERS_HZ))
    print("dielectric b1 b2 b3:", " ".join(f"{v:.3f}" for v in b), f"(worst error {100 * eb:.1f}%)")
