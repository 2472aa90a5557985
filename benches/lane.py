#!/usr/bin/env python3
"""The lane bench: the whole lane in transistors at the sign-off's corner.

Run by the sign-off as a command bench (in $SIGNOFF_DIR, with $SIGNOFF_HEADER and
$SIGNOFF_NETLIST), it derives every code from simulations of this run and shares nothing with
other benches:
  1. ZQ: the four 5-bit binary searches on the transistor replica and comparator (icdqlink.zq).
  2. The reference DAC's output at every code, each loaded by its slicer (one .op).
  3. The strobe path's delay at a few delay codes (transmitter, pads, pair, receiver), one
     transient stepping through the codes.
  4. A training run of the lane deck (benches/lane.sp): a short PRBS7 after the warm-up, at the
     middle delay code and references at VDDQ/8 and 3 VDDQ/8. From the slicer-input waveform:
     the mean received levels and the eye centre. The references go midway between the levels
     (the DAC code whose simulated output is nearest); the delay code moves the even slicers'
     sampling instant (the fall of their clock, probed inside dq_rx) onto the centre of the
     worst eye's open window, modulo one UI. This is the project's first method, which stands
     until the logic's own training is in the lane.
  5. The lane run: warm-up, the checked payload, a tail. The receiving slice's 2 GHz
     deserializer outputs are sampled midway between rises of its 2 GHz clock, decoded to
     symbols and bits, and compared with the PRBS7 bits sent after the latency is aligned once.
     The eye at the slicer input (the pad) over the checked symbols. The power of every supply
     of both slices and of the whole strobe path over the checked window, over 24 Gb/s.
Prints `name = number` lines only, and exits non-zero with a one-line reason, printing no
figure, when any simulation, measure or waveform fails.

Design run outside the sign-off: set SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_VDD
and SIGNOFF_VDDQ by hand (make lane uses the sign-off instead).
"""
import os
import resource
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from icdqlink import energy, errors, lane, pam3, prbs, rx, spice, zq  # noqa: E402
from icdqlink.lane import UI, WORD, BIT_RATE  # noqa: E402

# The serializer's contract (spice/tx_rail.sp): bench clocks ck2, ck4, ck8 rise together; the
# word d7..d0 changes at the rising edge of ck2 and is sampled at its falling edge; d0 leaves
# first. The receiver's (spice/dq_rx.sp): symbol k of a 2 GHz word (k = 0 earliest) is the
# low-threshold bit LOW_Q[k] and the high-threshold bit HIGH_Q[k] of q15..q0, which change one
# clock-to-q after the rising edge of ck2.
TX_ORDER = list(range(8))
LOW_Q = [7, 3, 6, 2, 5, 1, 4, 0]
HIGH_Q = [15, 11, 14, 10, 13, 9, 12, 8]
EDGE = 15e-12                 # bench clock and data edges
T_CLOCK = 100e-12             # the bench clocks start once the supplies are up (50 ps ramp)
WARM_WORDS = 6                # words sent before the first checked one (the strobe receiver's
                              # coupling and the pipelines settle)
PAY_WORDS = 22                # checked words: 22 x 12 = 264 payload bits, 176 symbols
TRAIN_WORDS = 6               # words of the training run's eye
TRAIN_TAIL_WORDS = 3          # the training run's tail: its last symbols reach the far pad
TAIL_WORDS = 5                # words after the last checked one, to carry it through the pipelines
TX_LATENCY = 0.875e-9 + 30e-12  # word change to its first symbol on the pad (tx_rail's contract)
NEIGHBOUR_SEEDS = (0x35, 0x5A)
STROBE_CODES = [0, 8, 16, 24, 32, 40, 48, 56, 63]
START_DELAY_CODE = 32
# Largest time step of the lane's transients: 2 ps at tt and ss, for cost (against 1 ps, the pad
# waveform moved by about 1 mV rms in a trial at tt: docs/failures/lane-cost.md); at ff, whose
# edges are the fastest, ngspice's time step collapsed at 2 ps in the training run and 1 ps
# runs through (docs/failures/lane-ff-timestep.md).
MAX_STEP = {"ff": 1e-12}
MAX_STEP_DEFAULT = 2e-12
SUPPLIES = (("vdda", "vdd"), ("vddqa", "vddq"), ("vddb", "vdd"), ("vddqb", "vddq"),
            ("vddst", "vdd"), ("vddqst", "vddq"), ("vddsr", "vdd"))
Q_NAMES = [f"v(qb{j})" for j in range(16)]


def fail(reason):
    print(f"lane: {reason}", file=sys.stderr)
    sys.exit(1)


def env(name):
    value = os.environ.get(name)
    if not value:
        raise spice.SpiceError(f"{name} is not set (the sign-off runs this bench)")
    return value


def bits_of(code, width):
    return rx.code_bits(code, width)[::-1]              # LSB first; refuses an out-of-range code


class Run:
    """One lane deck: its folder, the corner's values and the codes."""

    def __init__(self, folder, vdd, vddq, max_step=MAX_STEP_DEFAULT):
        self.folder, self.vdd, self.vddq, self.max_step = folder, vdd, vddq, max_step

    def sources(self, words):
        """The payload: PRBS7 (seed 0x7F) coded three bits to two symbols; the neighbours'
        PAM-3 PRBS7 of other seeds. Returns (bits, symbols, stimulus text)."""
        n_sym = 8 * words
        bits = prbs.prbs7(n_sym * 3 // 2, seed=0x7F)
        symbols = pam3.encode(bits)
        h, l = lane.word_streams(symbols, TX_ORDER)
        change = T_CLOCK + np.arange(words) * WORD          # each word from a rise of ck2
        lines = ["* the bench's data sources, written by benches/lane.py"]
        for rail, name in ((h, "da"), (l, "la")):
            for k in range(8):
                values = [self.vdd * b for b in rail[:, k]]
                lines.append(f"v{name}{k} {name}{k}_s 0 pwl({lane.pwl(change, values, EDGE)})")
                lines.append(f"r{name}{k} {name}{k}_s {name}{k} 200")
        launch = T_CLOCK + TX_LATENCY + np.arange(n_sym) * UI
        for seed, node in zip(NEIGHBOUR_SEEDS, ("n1_s", "n2_s")):
            other = pam3.encode(prbs.prbs7(n_sym * 3 // 2, seed=seed))
            volts = [s * self.vddq / 2 for s in other]      # 0, VDDQ/2, VDDQ open circuit: 0 to VDDQ/2 into 50 ohm
            lines.append(f"v{node} {node} 0 pwl({lane.pwl(launch, volts, EDGE)})")
        return bits, symbols, "\n".join(lines) + "\n"

    def codes(self, zq_codes, ffe, refs, delay, words, t_save):
        """codes.spice (the run's parameters) and codebits.spice (a source behind 1 kohm for each
        code bit)."""
        t_stop = T_CLOCK + words * WORD
        (self.folder / "codes.spice").write_text(
            "* this run's codes and times, written by benches/lane.py\n"
            f".param tedge={EDGE:.4e} t8={T_CLOCK:.4e} t4={T_CLOCK:.4e} t2={T_CLOCK:.4e} tst={T_CLOCK:.4e}\n"
            f".param tstop={t_stop:.6e} tsave={t_save:.6e} tmax={self.max_step:.3e}\n")
        nets = {"lo": 0, "hi": 1}
        for leg, name in (("zq_a", "za"), ("zq_b", "zb"), ("zq_c", "zc"), ("zq_d", "zd")):
            for k, b in enumerate(bits_of(zq_codes[leg], 5)):
                nets[f"{name}{k}"] = b
        for k, b in enumerate(bits_of(ffe, 3)):
            nets[f"fe{k}"] = b
        for s, code in enumerate(refs):
            for k, b in enumerate(bits_of(code, 6)):
                nets[f"r{s}{k}"] = b
        for k in range(6):
            nets[f"t{k}"] = 1                             # slice B's termination: every segment on
        for k, b in enumerate(bits_of(delay, 6)):
            nets[f"sd{k}"] = b
        lines = ["* static code inputs, written by benches/lane.py"]
        for net, b in nets.items():
            lines += [f"vc_{net} {net}_s 0 {self.vdd * b}", f"rc_{net} {net}_s {net} 1k"]
        (self.folder / "codebits.spice").write_text("\n".join(lines) + "\n")
        return t_stop

    def simulate(self, name, stimulus):
        (self.folder / "stimulus.spice").write_text(stimulus)
        deck = (ROOT / "benches" / "lane.sp").read_text()
        out = self.folder / "lane_waves.txt"
        if out.exists():
            out.unlink()
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        spice.run(deck, self.folder, name)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
        names = ["v(pad_a)", "v(pad_b)", "v(rck8)", "v(rck2)", "v(xb.cke_b)"] + Q_NAMES + \
                [f"i({src})" for src, _ in SUPPLIES]
        data = spice.read_wrdata(out, names)
        out.rename(self.folder / f"{name}_waves.txt")
        return data, cpu


def measure_eye(data, symbols, first, count):
    """The eye at slice B's pad over symbols [first, first + count)."""
    t, v = data["time"], data["v(pad_b)"]
    # symbol 0 is centred at the far pad after the transmitter's latency, the channel's 452 ps
    # and about half a UI: searched 0.2 to 1.0 ns after the latency
    guess_lo = T_CLOCK + TX_LATENCY + 0.2e-9
    return lane.symbol_eye(t, v, symbols, first, count, guess_lo, guess_lo + 0.8e-9)


def main():
    folder = Path(env("SIGNOFF_DIR"))
    header, netlist = Path(env("SIGNOFF_HEADER")), Path(env("SIGNOFF_NETLIST"))
    vdd, vddq = float(env("SIGNOFF_VDD")), float(env("SIGNOFF_VDDQ"))
    for name, path in (("header.spice", header), ("cells.spice", netlist)):
        if not path.is_file():
            raise spice.SpiceError(f"{path}: missing")
        (folder / name).write_text(path.read_text())
    levels = sorted((ROOT / "spice").glob("*.sp"))
    (folder / "levels.spice").write_text("".join(f".include {p}\n" for p in levels))
    started = time.time()

    # 1. ZQ calibration on the replica
    codes = zq.calibrate(header, [netlist, ROOT / "spice" / "leg_drv.sp", ROOT / "spice" / "zq_cal.sp"],
                         folder / "zq")
    if codes.get("saturated"):
        raise spice.SpiceError(f"ZQ search ended at the end of its range for legs {codes['saturated']}")

    # 2. the reference DAC at every code, loaded by its slicer
    import refdac
    import rxdeck
    ctx = rxdeck.Context("lane")
    dac = np.array(refdac.levels(ctx.run(refdac.deck(ctx), "lane_refdac")))

    # 3. the strobe path's delay at a few codes
    import strobe
    spice.run(strobe.deck(str(header), str(netlist), STROBE_CODES, vdd), folder, "lane_strobe")
    sdata = spice.read_wrdata(folder / "strobe.dat", ["v(sck)", "v(sckb)", "v(ck8)", "v(ck8_b)", "i(vdd)", "i(vddq)"])
    delays, _ = strobe.measure(sdata, STROBE_CODES, vdd, vddq)

    run = Run(folder, vdd, vddq, MAX_STEP.get(env("SIGNOFF_CORNER"), MAX_STEP_DEFAULT))
    ffe = 0

    # 4. training run
    words = WARM_WORDS + TRAIN_WORDS + TRAIN_TAIL_WORDS
    refs0 = [int(np.argmin(np.abs(dac - v))) for v in (vddq / 8, vddq / 8, 3 * vddq / 8, 3 * vddq / 8)]
    bits, symbols, stim = run.sources(words)
    run.codes(codes, ffe, refs0, START_DELAY_CODE, words, t_save=(WARM_WORDS - 2) * WORD)
    data, _ = run.simulate("lane_train", stim)
    first = WARM_WORDS * 8
    start, pam = measure_eye(data, symbols, first, TRAIN_WORDS * 8)
    m = np.array(pam.levels_mv) / 1e3
    low, high = lane.reference_codes(m, dac)
    worst = pam.worst
    span = (worst.open_to_ps - worst.open_from_ps) % (UI * 1e12)
    centre = start + ((worst.open_from_ps + span / 2) % (UI * 1e12)) * 1e-12
    falls = lane.crossings(data["time"], data["v(xb.cke_b)"], vdd / 2, rising=False)
    falls = falls[falls > start]
    if not len(falls):
        raise spice.SpiceError("the even slicers' clock never falls in the training run")
    dcode = lane.delay_code(START_DELAY_CODE, falls[0], centre, STROBE_CODES, delays)
    refs = [low, low, high, high]

    # 5. the lane run
    words = WARM_WORDS + PAY_WORDS + TAIL_WORDS
    bits, symbols, stim = run.sources(words)
    run.codes(codes, ffe, refs, dcode, words, t_save=(WARM_WORDS - 2) * WORD)
    data, cpu = run.simulate("lane", stim)
    t = data["time"]
    rises = lane.crossings(t, data["v(rck2)"], vdd / 2, rising=True)
    rises = rises[rises + WORD / 2 < t[-1]]
    if len(rises) < PAY_WORDS:
        raise spice.SpiceError(f"only {len(rises)} words of the 2 GHz clock were recorded")
    when = rises + WORD / 2
    words_bits = np.stack([lane.sample(t, data[q], when) > vdd / 2 for q in Q_NAMES], axis=1).astype(int)
    received = lane.rx_symbols(words_bits, LOW_Q, HIGH_Q)
    first, count = WARM_WORDS * 8, PAY_WORDS * 8
    latency, _ = lane.align_symbols(symbols, received, max_latency=len(received), start=first, count=count)
    got = received[first + latency:first + latency + count]
    sent_bits = bits[first * 3 // 2:(first + count) * 3 // 2]
    bit_errors, checked, _ = errors.align_and_count(sent_bits, pam3.decode(got), max_latency=0)

    start, pam = measure_eye(data, symbols, first, count)
    t0, t1 = start, start + count * UI
    power = sum(energy.mean_power(t, np.full_like(t, vdd if rail == "vdd" else vddq), data[f"i({src})"], t0, t1)
                for src, rail in SUPPLIES)
    np.savez(folder / "eye.npz", t=t, v=data["v(pad_b)"], start=start, ui=UI,
             symbols=symbols[first:first + count], corner=os.environ.get("SIGNOFF_CORNER", "?"))

    figures = {
        "bit_errors": bit_errors, "bits_checked": checked,
        "eye_height_mv": pam.eye_height_mv, "eye_width_ps": pam.eye_width_ps,
        "energy_pj_per_bit": energy.energy_pj_per_bit(power, BIT_RATE),
        "sim_cpu_s_per_bit": cpu / (words * 12),
        "zq_code_a": codes["zq_a"], "zq_code_b": codes["zq_b"], "zq_code_c": codes["zq_c"], "zq_code_d": codes["zq_d"],
        "ref_code_low": low, "ref_code_high": high, "strobe_delay_code": dcode,
        "eye_lower_height_mv": pam.lower.height_mv, "eye_upper_height_mv": pam.upper.height_mv,
        "lane_wall_s": time.time() - started,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, ValueError, OSError) as error:
        fail(str(error).splitlines()[0] if str(error) else type(error).__name__)
