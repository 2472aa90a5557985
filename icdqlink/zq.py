"""Four-point ZQ calibration of the driver, run on the transistor replica (zq_cal) in ngspice.

The replica, its references and the order of the steps are described in the zq_cal level
(spice/zq_cal.sp). Each step is a 5-bit binary search (successive approximation), MSB first:
a trial code sets the bit under test; one transient run clocks the comparator and its output
decides whether the leg under test is still too weak (keep the bit) or already strong enough
(clear it). The result is the largest code at which the leg is still too weak against the
step's reference; each reference sits half an LSB (at tt) past its balance point, so that this
is the code nearest the target. Four steps of five decisions: 20 transient runs,
bounded by that count.

    step  leg  enables                vref_sel  vref (of VDDQ)  zq high means
    C     C    cal_en                 00        0.24563         C too weak   (raise the code)
    A     A    cal_en pd_c2 pu_a pu_a2 01       0.22984         A too strong (lower the code)
    D     D    cal_en pd_d            10        0.14136         D too weak   (raise the code)
    B     B    cal_en pu_a pu_b       11        0.46237         B too strong (lower the code)

(the references and why they sit where they do: the zq_ref cell and the zq_cal level).

The off-die 300 ohm reference (a precision part, no rscale) runs from the pin zq to vddq.
This script makes the code searches only, with the comparator's input short low and its offset
trim held at 0 (tp and tn all low): the ZQ sequencer's trim search ahead of each step, which
cancels the comparator's offset, is the logic's (rtl/zq_seq.sv); the sign-off's benches take
their codes from the logic.
"""
from pathlib import Path

import numpy as np

from icdqlink.spice import SpiceError, read_wrdata, run

BITS = 5
FULL = (1 << BITS) - 1

# (name, leg whose code is searched, enables on, vref_sel1 vref_sel0, zq-high-means-too-weak)
STEPS = (("C", "c", ("cal_en",), (0, 0), True),
         ("A", "a", ("cal_en", "pd_c2", "pu_a", "pu_a2"), (0, 1), False),
         ("D", "d", ("cal_en", "pd_d"), (1, 0), True),
         ("B", "b", ("cal_en", "pu_a", "pu_b"), (1, 1), False))
ENABLES = ("cal_en", "pu_a", "pu_a2", "pu_b", "pd_c2", "pd_d")

# The comparator clock: full swing, 10 ps edges behind 100 ohm. Each run starts from the
# operating point with ck low (the comparator in reset, every node settled), and makes one
# decision on one rising edge at 0.2 ns; out is read 0.5 ns later. One decision a run keeps the
# comparator's kickback of one decision out of the next.
CLOCK = "pulse(0 {vdd} 0.2n 10p 10p 0.6n 2n)"
T_STOP = 0.8e-9
T_STEP = 5e-12
T_READ = (0.7e-9,)


def sar(decide, bits=BITS):
    """Binary search, MSB first. decide(code) is True when the leg at `code` is still too weak.

    Returns (code, saturated): the largest code found too weak (0 when even the LSB alone is
    strong enough), and whether the search ended at an end of the range (0 or all ones), which
    means the target may lie outside it."""
    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        verdict = decide(trial)
        if verdict not in (True, False):
            raise SpiceError(f"decision at code {trial} is not a yes or a no: {verdict!r}")
        if verdict:
            code = trial
    return code, code in (0, (1 << bits) - 1)


def read_decision(path, vdd, times=T_READ):
    """The comparator's decision from a wrdata file with v(out): True when out is high at
    every read time, False when low at every one. A level between 20 % and 80 % of vdd, a read
    time outside the waveform, or two reads that disagree make the decision unreadable."""
    wave = read_wrdata(path, ["v(out)"])
    t, v = wave["time"], wave["v(out)"]
    bits = []
    for when in times:
        if when < t[0] or when > t[-1]:
            raise SpiceError(f"{path}: no sample at {when:g} s")
        x = float(np.interp(when, t, v))
        if x > 0.8 * vdd:
            bits.append(True)
        elif x < 0.2 * vdd:
            bits.append(False)
        else:
            raise SpiceError(f"{path}: comparator output {x:.3f} V at {when:g} s is neither high nor low")
    if len(set(bits)) != 1:
        raise SpiceError(f"{path}: the comparator decided differently on two clock edges")
    return bits[0]


TRIM_PINS = tuple(f"{side}{b}" for side in ("tp", "tn") for b in range(5, -1, -1))


def decision_deck(header, netlist, codes, enables, vref_sel, out_file, step=T_STEP):
    """A transient deck of the replica with static codes and enables, each from a source
    at 0 or vdd behind 1 kohm, the 300 ohm reference from zq to vddq, and the clock. The
    comparator's short and its trim (tp5..tp0, tn5..tn0) are held at 0: out means zq above vref
    with the comparator's own offset untrimmed."""
    lines = ["* ZQ calibration decision (written by icdqlink.zq)", f".include {header}"]
    lines += [f".include {p}" for p in netlist]
    lines += ["vvdd vdd 0 {vdd}", "vvddq vddq 0 {vddq}",
              "* off-die precision reference and the pin's own wire", "Rzq vddq zq 300", "Cwzq zq 0 {cwire*cscale}"]
    pins = []
    def static(name, high):
        lines.append(f"v_{name} s_{name} 0 {'{vdd}' if high else '0'}")
        lines.append(f"r_{name} s_{name} {name} 1k")
        pins.append(name)
    sel1, sel0 = vref_sel
    static("vref_sel1", sel1)
    static("vref_sel0", sel0)
    for e in ENABLES:
        static(e, e in enables)
    for leg in "abcd":
        for bit in reversed(range(BITS)):
            static(f"zq_{leg}{bit}", codes[leg] >> bit & 1)
    static("short", 0)
    for pin in TRIM_PINS:
        static(pin, 0)
    lines += [f"vck s_ck 0 {CLOCK}", "rck s_ck ck 100"]
    ports = ["zq", "vref_sel1", "vref_sel0", *ENABLES] + [f"zq_{leg}{b}" for leg in "abcd" for b in reversed(range(BITS))]
    lines.append("Xcal " + " ".join(ports) + " ck short " + " ".join(TRIM_PINS) + " out vdd vddq 0 zq_cal")
    lines += [f".tran {step} {T_STOP}", ".control", "set wr_singlescale", "set wr_vecnames",
              "run", f"wrdata {out_file} v(out) v(zq) v(xcal.vref)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def calibrate(header, netlist, folder, vdd=None, log=None):
    """Run the four searches on the replica at the corner that `header` sets.

    header: the path of the design header ($SIGNOFF_HEADER or an equal one). netlist: the path
    (or a list of paths) of the cells' netlist followed by spice/leg_drv.sp and spice/zq_cal.sp.
    Returns {"zq_a": n, "zq_b": n, "zq_c": n, "zq_d": n, "saturated": [legs whose search ended at
    an end of the code range]}. Raises SpiceError when a run fails or a decision is unreadable."""
    header = str(Path(header).resolve())
    netlist = [netlist] if isinstance(netlist, (str, Path)) else list(netlist)
    netlist = [str(Path(p).resolve()) for p in netlist]
    for p in [header, *netlist]:
        if not Path(p).is_file():
            raise SpiceError(f"{p}: file missing")
    if vdd is None:
        vdd = _param(header, "vdd")
    folder = Path(folder)
    codes = {"a": 0, "b": 0, "c": 0, "d": 0}
    saturated = []
    count = 0
    for name, leg, enables, vref_sel, high_is_weak in STEPS:
        def decide(trial):
            nonlocal count
            count += 1
            trial_codes = dict(codes, **{leg: trial})
            tag = f"zq_{name}_{trial:02d}"
            out = folder / f"{tag}.txt"
            if out.exists():
                out.unlink()
            try:
                run(decision_deck(header, netlist, trial_codes, enables, vref_sel, out.name), folder, tag)
            except SpiceError as error:
                # one retry, with a finer step, when the step control gave up; any other failure stands
                if "timestep too small" not in str(error).lower():
                    raise
                run(decision_deck(header, netlist, trial_codes, enables, vref_sel, out.name, step=T_STEP / 5), folder, tag)
            high = read_decision(out, vdd)
            if log:
                log(f"step {name}: code {trial:2d} -> zq {'above' if high else 'below'} vref")
            return high if high_is_weak else not high
        codes[leg], sat = sar(decide)
        if sat:
            saturated.append(leg)
    assert count == len(STEPS) * BITS
    return {"zq_a": codes["a"], "zq_b": codes["b"], "zq_c": codes["c"], "zq_d": codes["d"], "saturated": saturated}


def _param(header, name):
    """The value of `.param name=...` in a header file; raises SpiceError when it is absent."""
    import re
    text = Path(header).read_text()
    found = re.findall(rf"(?im)^\s*\.param\b.*?\b{name}\s*=\s*([0-9.eE+-]+)", text)
    if not found:
        raise SpiceError(f"{header}: no .param {name}")
    return float(found[-1])
