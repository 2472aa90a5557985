#!/usr/bin/env python3
"""Driver bench (a command bench of the sign-off): ZQ calibration, levels, output resistance.

At the corner that the sign-off's header sets:
 1. takes the four ZQ codes that the logic finds on the model at this corner, as the lane and
    the model do (the training hand-off, "The sequence in one run", steps 1 and 2, through the
    model stage's own functions): the model's block simulations of the ZQ replica (model.zq:
    each replica leg's resistance at its step's operating point at codes 0..31, the
    comparator's offset), the zq analog view (model.view), and the logic in mode zq in Verilator
    (icdqlink.logicsim); a failure flag, a code at an end of its range (0 or 31) or a garbled
    or missing codes record stops the bench with its reason (icdqlink.drvmeas.zq_codes);
 2. with those codes, FFE off (ffe = 0), three copies of the driver hold the low, middle and
    high levels, each pad loaded with 50 ohm to ground, the 200 fF of pad and ESD and its wire;
    one .ac run (1 MHz and 1 GHz) with 1 A into each pad gives, at its one operating point, the
    settled levels V0 < V1 < V2 and the driver's small-signal output resistance at 1 MHz at each
    level's own operating point; at 1 GHz, Im(Y)/w of the driver at the middle level (net of the pull-ups'
    inductive source-follower part, so it may be negative) and of a fourth copy with every
    code at 0 (the receiving slice's driver, held off), which is its capacitance on the pad;
 3. with --power (a design run; the sign-off runs the bench without it), a transient of 64
    random PAM-3 symbols at 16 GBd (seeded; h, l and the previous-symbol rails h1, l1 from
    pulse sources with 12 ps edges behind 100 ohm) gives the mean power from vdd and vddq after
    the first 8 symbols (time step 2 ps). No row of the specification judges the driver's power
    alone (the lane's energy_pj_per_bit counts every supply of both slices), and the transient
    was 75 to 89 of the bench's 100 to 115 CPU-s a run (CI run at c20950a, six runs a CI).
Prints zout_high_ohm, zout_mid_ohm, zout_low_ohm, rlm_pct, the codes (zq_code_a ...), the
levels (level0_mv ...), driver_cap_off_ff, driver_cap_mid_ff and, with --power, the power
(driver_power_mw, driver_power_vdd_mw, driver_power_vddq_mw). All figures are from the
schematic (no layout), in ngspice.
Exits non-zero with a one-line reason, printing no figure, when anything fails. The CPU seconds
of each part (ZQ on the model, the logic, the .ac, the power transient) go to stderr.
The runs go side by side (model.schedule, at most model.stage.WORKERS ngspice runs at once, each
in its own folder under $SIGNOFF_DIR): the ZQ comparator's and the legs' runs after the
references, the logic after them, then the static deck and the power transient together; each
runs the deck it would run alone, so the figures are those of one run after the other.
"""
import argparse
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from icdqlink import drvmeas, energy  # noqa: E402
from icdqlink.spice import SpiceError, read_wrdata, signoff_env as env  # noqa: E402
from model import decks, schedule, stage  # noqa: E402

UI = 62.5e-12
EDGE = 12e-12
R_SRC = 100
R_LOAD = 50.0
C_PAD = 200e-15
SEED = 7
SYMBOLS = 64
WARM = 8
AC_FREQS = (1e6, 1e9)      # the output resistance at low frequency, the pad capacitance at 1 GHz
AC_INDEX = (0, 3)          # their points in `ac dec 1 1e6 1e9`
T_STEP = 2e-12             # the power transient's step (1 ps moved the power by 0.03 % at tt, 0.06 % at ff)


def pad_load(pad):
    """50 ohm to ground, the 200 fF of pad and ESD (spice/pad_esd.sp), and the pad net's wire
    load (the pad joins blocks at the slice; here the bench stands for it)."""
    return [f"Rload_{pad} {pad} 0 {R_LOAD:g}", f"Xesd_{pad} {pad} 0 pad_esd", f"Cw_{pad} {pad} 0 {{cwire*cscale}}"]


def includes(header, netlist):
    lines = [f".include {header}", f".include {netlist}", f".include {ROOT}/spice/leg_drv.sp",
             f".include {ROOT}/spice/driver.sp", f".include {ROOT}/spice/pad_esd.sp"]
    return lines


def code_sources(codes):
    lines = []
    for leg in "abcd":
        for bit in reversed(range(5)):
            level = "{vdd}" if codes[f"zq_{leg}"] >> bit & 1 else "0"
            lines += [f"v_zq_{leg}{bit} s_zq_{leg}{bit} 0 {level}", f"r_zq_{leg}{bit} s_zq_{leg}{bit} zq_{leg}{bit} 1k"]
    for bit in range(3):
        lines += [f"v_ffe{bit} s_ffe{bit} 0 0", f"r_ffe{bit} s_ffe{bit} ffe{bit} 1k"]
    return lines


CODE_PORTS = " ".join(f"zq_{leg}{b}" for leg in "abcd" for b in reversed(range(5))) + " ffe2 ffe1 ffe0"


def static_deck(header, netlist, codes):
    lines = ["* driver bench: levels and output resistance (written by benches/driver.py)", *includes(header, netlist),
             "vvdd vdd 0 {vdd}", "vvddq vddq 0 {vddq}", *code_sources(codes)]
    for level, (h, l) in enumerate(((0, 0), (1, 0), (1, 1))):
        for name, bit in (("h", h), ("l", l), ("h1", 0), ("l1", 0)):
            lines += [f"v_{name}{level} s_{name}{level} 0 {'{vdd}' if bit else '0'}", f"r_{name}{level} s_{name}{level} {name}{level} {R_SRC}"]
        lines.append(f"X{level} h{level} l{level} h1{level} l1{level} {CODE_PORTS} pad{level} vdd vddq 0 driver")
        lines += pad_load(f"pad{level}")
        lines.append(f"Iac{level} 0 pad{level} dc 0 ac 1")
    # a fourth copy with every code at 0: the receiving slice's driver, held off
    lines += ["v_off s_off 0 0", "r_off s_off off 1k"]
    for name in ("h", "l", "h1", "l1"):
        lines += [f"r_{name}3 off {name}3 {R_SRC}"]
    lines.append("X3 h3 l3 h13 l13 " + " ".join("off" for _ in CODE_PORTS.split()) + " pad3 vdd vddq 0 driver")
    lines += pad_load("pad3")
    lines.append("Iac3 0 pad3 dc 0 ac 1")
    # one .ac for both frequencies: 1 MHz and 1 GHz are its points 0 and 3 (a decade a point);
    # each point's frequency is read back and checked. The levels are the .ac's own operating
    # point, kept as the plot op1 (keepopinfo) instead of an .op before it that the .ac would
    # solve again; KLU for the four drivers (the same 21 values to the digits printed as the
    # sparse solver's .op and .ac at tt, ss and ff, in a sixth of the CPU)
    lines += [".options klu", ".control", "set keepopinfo", f"ac dec 1 {AC_FREQS[0]:g} {AC_FREQS[1]:g}"]
    for j, index in enumerate(AC_INDEX):
        lines += [f"let f_{j} = real(frequency[{index}])", f'echo "MEAS f_{j} $&f_{j}"']
        for k in range(4):
            lines += [f"let re{k}_{j} = real(v(pad{k})[{index}])", f"let im{k}_{j} = imag(v(pad{k})[{index}])",
                      f'echo "MEAS re{k}_{j} $&re{k}_{j}"', f'echo "MEAS im{k}_{j} $&im{k}_{j}"']
    lines += ["setplot op1"] + [f'echo "MEAS v{k} $&v(pad{k})"' for k in range(3)]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def check_ac_points(m):
    """The .ac points that the static deck reads (measures f_0, f_1) must sit at AC_FREQS."""
    for j, freq in enumerate(AC_FREQS):
        f = m.get(f"f_{j}")
        if f is None or not abs(f - freq) <= 1e-6 * freq:
            raise SpiceError(f"driver_static: .ac point {AC_INDEX[j]} is at {f} Hz, not {freq:g}")


def pattern(seed=SEED, n=SYMBOLS):
    """Random PAM-3 symbols (0, 1, 2) as the thermometer rails h, l, seeded."""
    sym = np.random.default_rng(seed).integers(0, 3, n)
    return sym, (sym >= 1).astype(int), (sym >= 2).astype(int)


def pwl(bits, delay=0.0):
    """A PWL source of 0/vdd bits at 16 GBd with EDGE rise and fall, shifted by `delay`."""
    pts = [(0.0, bits[0])]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            t = k * UI + delay
            pts += [(t, bits[k - 1]), (t + EDGE, bits[k])]
    return "pwl(" + " ".join(f"{t:.4e} {'{vdd}' if b else '0'}" for t, b in pts) + ")"


def power_deck(header, netlist, codes, out_file):
    sym, h, l = pattern()
    h1 = np.concatenate(([0], h[:-1]))
    l1 = np.concatenate(([0], l[:-1]))
    lines = ["* driver bench: power on random PAM-3 at 16 GBd (written by benches/driver.py)", *includes(header, netlist),
             "vvdd vdd 0 {vdd}", "vvddq vddq 0 {vddq}", *code_sources(codes)]
    for name, bits in (("h", h), ("l", l), ("h1", h1), ("l1", l1)):
        lines += [f"v_{name} s_{name} 0 {pwl(bits)}", f"r_{name} s_{name} {name} {R_SRC}"]
    lines.append(f"X1 h l h1 l1 {CODE_PORTS} pad vdd vddq 0 driver")
    lines += pad_load("pad")
    lines += [f".tran {T_STEP:.4e} {SYMBOLS * UI:.4e}", ".control", "set wr_singlescale", "set wr_vecnames", "run",
              f"wrdata {out_file} i(vvdd) i(vvddq) v(pad)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def children_cpu():
    """CPU seconds (user + system) of every finished child process so far."""
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def zq_jobs(work):
    """The ZQ codes that the logic finds on the model at this corner, as jobs (the model stage's
    steps 1 and 2, model.stage.zq_jobs; the zq view and the logic's run in work/zq), the codes
    checked by icdqlink.drvmeas.zq_codes."""
    return stage.zq_jobs(Path(work) / "zq", check=drvmeas.zq_codes)


def model_codes(work, header, netlist, corner, vdd, vddq):
    """The ZQ codes alone (zq_jobs(), each ngspice run in its own folder under work), and the
    CPU seconds of the model's ngspice runs by name."""
    ctx = decks.Context(Path(work), header, netlist, corner, vdd, vddq)
    done = schedule.run(zq_jobs(work), ctx, stage.WORKERS)
    return done["codes"][1], dict(ctx.cpu)


def bench_jobs(work, header, netlist, vdd, vddq, power=False):
    """Every run of the bench as jobs (model.schedule): the ZQ codes, then at them the static
    deck (levels, output resistance and capacitance) and, with power, the power transient,
    which need nothing of each other. Each runs in its own folder under work: the static deck's
    job gives its measures, the power's its waveform record."""
    def static(ctx, done):
        return decks.measures(ctx.run(static_deck(header, netlist, done["codes"][1]), "driver_static"))

    def power_run(ctx, done):
        wave_file = ctx.folder / "driver_power.txt"
        if wave_file.exists():
            wave_file.unlink()
        ctx.run(power_deck(header, netlist, done["codes"][1], wave_file.name), "driver_power")
        return read_wrdata(wave_file, ["i(vvdd)", "i(vvddq)", "v(pad)"])

    jobs = [schedule.Job("driver_power", power_run, ("codes",))] if power else []
    return zq_jobs(work) + jobs + [schedule.Job("driver_static", static, ("codes",))]


def main(argv=None):
    parser = argparse.ArgumentParser(description="driver bench (see the module's description)")
    parser.add_argument("--power", action="store_true", help="also the power transient (a design run)")
    args = parser.parse_args(argv)
    header, netlist, work = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST"), Path(env("SIGNOFF_DIR"))
    corner = env("SIGNOFF_CORNER")
    vdd = float(env("SIGNOFF_VDD"))
    vddq = float(env("SIGNOFF_VDDQ"))
    start = children_cpu()
    ctx = decks.Context(work, header, netlist, corner, vdd, vddq)
    done = schedule.run(bench_jobs(work, header, netlist, vdd, vddq, args.power), ctx, stage.WORKERS)
    codes, m = done["codes"][1], done["driver_static"]
    zq_cpu = {k: v for k, v in ctx.cpu.items() if k.startswith("zq_")}
    cpu = {"zq_model": sum(zq_cpu.values()),
           "zq_logic": children_cpu() - start - sum(ctx.cpu.values()),   # the logic's compile and run
           "static": ctx.cpu["driver_static"]}
    if args.power:
        cpu["power"] = ctx.cpu["driver_power"]
    print(f"driver: ZQ codes from the logic on the model at {corner}: " + " ".join(f"{k} {v}" for k, v in codes.items()),
          file=sys.stderr)
    print("driver: CPU seconds: " + ", ".join(f"{k} {v:.1f}" for k, v in cpu.items()) +
          f" ({', '.join(f'{k} {v:.1f}' for k, v in zq_cpu.items())}); in all {sum(cpu.values()):.1f}", file=sys.stderr)
    need = [f"v{k}" for k in range(3)] + [f"{p}{k}_{j}" for p in ("re", "im") for k in range(4) for j in (0, 1)]
    need += [f"f_{j}" for j in (0, 1)]
    missing = [k for k in need if k not in m]
    if missing:
        raise SpiceError(f"driver_static: measures missing: {missing}")
    check_ac_points(m)
    v0, v1, v2 = m["v0"], m["v1"], m["v2"]
    rlm = drvmeas.rlm_pct(v0, v1, v2)
    zout = [drvmeas.output_resistance(complex(m[f"re{k}_0"], m[f"im{k}_0"]), 1.0, R_LOAD, C_PAD, AC_FREQS[0]) for k in range(3)]
    cap_mid = drvmeas.output_capacitance(complex(m["re1_1"], m["im1_1"]), 1.0, R_LOAD, C_PAD, AC_FREQS[1])
    cap_off = drvmeas.output_capacitance(complex(m["re3_1"], m["im3_1"]), 1.0, R_LOAD, C_PAD, AC_FREQS[1])
    figures = {"zout_high_ohm": zout[2], "zout_mid_ohm": zout[1], "zout_low_ohm": zout[0], "rlm_pct": rlm,
               "zq_code_a": codes["zq_a"], "zq_code_b": codes["zq_b"], "zq_code_c": codes["zq_c"], "zq_code_d": codes["zq_d"],
               "level0_mv": 1e3 * v0, "level1_mv": 1e3 * v1, "level2_mv": 1e3 * v2, "driver_cap_off_ff": 1e15 * cap_off, "driver_cap_mid_ff": 1e15 * cap_mid}
    if args.power:
        w = done["driver_power"]
        t0, t1 = WARM * UI, SYMBOLS * UI
        p_vdd = energy.mean_power(w["time"], vdd, w["i(vvdd)"], t0, t1)
        p_vddq = energy.mean_power(w["time"], vddq, w["i(vvddq)"], t0, t1)
        figures.update({"driver_power_mw": 1e3 * (p_vdd + p_vddq), "driver_power_vdd_mw": 1e3 * p_vdd,
                        "driver_power_vddq_mw": 1e3 * p_vddq})
    for k, v in figures.items():
        if not np.isfinite(v):
            raise SpiceError(f"{k} is not finite")
    for k, v in figures.items():
        print(f"{k} = {v:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (SpiceError, ValueError, OSError) as error:
        print(f"driver bench failed: {error}".splitlines()[0], file=sys.stderr)
        sys.exit(1)
