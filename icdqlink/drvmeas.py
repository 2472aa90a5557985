"""Measurements of the driver bench: level mismatch ratio, output resistance and pad capacitance
(the supplies' mean power is icdqlink.energy.mean_power). Each takes plain numbers or arrays and raises ValueError on an input that is
missing, not finite or out of order (a check that can't run fails). zq_record checks the logic's
ZQ codes record that the bench runs on."""
import math

import numpy as np


def _finite(*values):
    for v in values:
        if v is None or not np.all(np.isfinite(np.asarray(v, dtype=complex))):
            raise ValueError(f"not a finite value: {v!r}")


def rlm_pct(v0, v1, v2):
    """Level separation mismatch ratio of settled PAM-3 levels V0 < V1 < V2:
    100 x min(V1 - V0, V2 - V1) / ((V2 - V0) / 2)."""
    _finite(v0, v1, v2)
    if not v0 < v1 < v2:
        raise ValueError(f"levels out of order: {v0}, {v1}, {v2}")
    return 100.0 * min(v1 - v0, v2 - v1) / ((v2 - v0) / 2.0)


def output_admittance(v_pad, i_in, r_load, c_load, freq):
    """The driver's own admittance at the pad from an .ac run: a current i_in (complex) is driven
    into the pad, which is loaded by r_load to ground in parallel with c_load; v_pad (complex)
    is the pad's response. Y_driver = i_in / v_pad - (1 / r_load + j w c_load)."""
    _finite(v_pad, i_in, r_load, c_load, freq)
    if v_pad == 0 or r_load <= 0 or c_load < 0 or freq <= 0:
        raise ValueError("pad response, load or frequency out of range")
    w = 2 * math.pi * freq
    return complex(i_in) / complex(v_pad) - (1.0 / r_load + 1j * w * c_load)


def output_resistance(v_pad, i_in, r_load, c_load, freq):
    """Small-signal output resistance 1 / Re(Y_driver) (see output_admittance)."""
    y = output_admittance(v_pad, i_in, r_load, c_load, freq)
    if y.real <= 0:
        raise ValueError(f"driver conductance is not positive: {y.real}")
    return 1.0 / y.real


def output_capacitance(v_pad, i_in, r_load, c_load, freq):
    """The driver's own capacitance at the pad, Im(Y_driver) / w (see output_admittance)."""
    y = output_admittance(v_pad, i_in, r_load, c_load, freq)
    return y.imag / (2 * math.pi * freq)


ZQ_LEGS = ("zq_a", "zq_b", "zq_c", "zq_d")
ZQ_TOP = 31


def zq_codes(found):
    """The four ZQ codes that the driver bench runs on, from the codes record of the logic's zq run
    (icdqlink.logicsim.run: zq_a .. zq_d, zq_fail). Raises ValueError with the reason when a record
    is missing or is not an integer in range (zq_record), when the failure flag is raised, or when
    a code sits at an end of its range (0 or 31: the target may lie outside it). Returns {zq_a: n,
    ... zq_d: n}."""
    codes, fail = zq_record(found)
    if fail:
        raise ValueError("the logic's ZQ calibration raised its failure flag")
    ends = [k for k, v in codes.items() if v in (0, ZQ_TOP)]
    if ends:
        raise ValueError(f"ZQ search ended at an end of the code range: {', '.join(f'{k} {codes[k]}' for k in ends)}")
    return codes


def zq_record(found):
    """The four ZQ codes and the failure flag of the logic's zq run on one seed of the mismatch
    run (icdqlink.logicsim.run's codes record): ({zq_a: n, ... zq_d: n}, fail 0 or 1). A raised
    failure flag and a code at 0 or 31 are returned, not refused (the driver bench measures such a
    seed at the codes it was left with and counts it); a record that is not a mapping, misses a
    key, holds a value that is not an integer, or one out of range raises ValueError."""
    if not isinstance(found, dict):
        raise ValueError(f"ZQ codes record is not a mapping: {found!r}")
    missing = [k for k in (*ZQ_LEGS, "zq_fail") if k not in found]
    if missing:
        raise ValueError(f"ZQ codes record misses {', '.join(missing)}")
    for k in (*ZQ_LEGS, "zq_fail"):
        v = found[k]
        if isinstance(v, bool) or not isinstance(v, (int, np.integer)):
            raise ValueError(f"ZQ codes record: {k} is not an integer: {v!r}")
    if found["zq_fail"] not in (0, 1):
        raise ValueError(f"ZQ codes record: zq_fail {found['zq_fail']} is not 0 or 1")
    codes = {k: int(found[k]) for k in ZQ_LEGS}
    out = [k for k, v in codes.items() if not 0 <= v <= ZQ_TOP]
    if out:
        raise ValueError(f"ZQ code out of range 0..{ZQ_TOP}: {', '.join(f'{k} {codes[k]}' for k in out)}")
    return codes, int(found["zq_fail"])
