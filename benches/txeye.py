#!/usr/bin/env python3
"""The transmitter's design bench: the eye at the far pad without the whole lane.

A command bench of the sign-off (bench `txeye`): at the corner that $SIGNOFF_HEADER sets, it
  1. calibrates the four ZQ codes on the transistor replica (icdqlink.zq.calibrate, 20 decisions);
  2. runs one transient (benches/txeye.sp): slice A's transmit half (dq_tx: clock buffers,
     serializer rails, driver) with, on its pad, what its idle receive half puts there (the
     termination off, the four slicers' inputs held in reset), the pad's 200 fF and its wire;
     the channel with both neighbours driven by 50 ohm bench sources carrying PAM-3 PRBS7 of
     other seeds, as in the lane; at the far pad, the receiving slice's real load: its whole
     receive half (dq_rx: termination on, reference DACs, slicers clocked by bench clocks
     through the IP's own receive clock buffer, deserializers), its idle driver legs (off),
     the 200 fF and the wire. The strobe path is left out: the far slicers' clock comes from
     bench sources (50 ohm, real edges) at a fixed phase, so their kickback lands on the pad
     at a fixed place in the UI (near the eye's centre; see RX_CLOCK_DELAY) rather than where
     training would put it;
  3. measures both PAM-3 eyes at the far pad with icdqlink.lane.symbol_eye, over the same
     symbols as the lane checks (PRBS7 from seed 0x7F coded three bits to two symbols by
     icdqlink.pam3, symbols 48 to 223: 264 payload bits), and the eye at the near pad.
Prints `name = number`: eye_height_mv and eye_width_ps (the worst eye at the far pad), both
eyes' heights and widths, the mean levels at the worst eye's best phase, the near pad's
worst eye, the ZQ codes, the FFE code used and the count of symbols and payload bits in the
eye. Every figure is from the schematic (no layout) in ngspice. Exits non-zero with a
one-line reason, printing no figure, when any simulation or measurement fails.

Options: --ffe N (0..7) sets the FFE code (default: FFE_CODE, the design's code for the
lane); --step S the largest time step in seconds (default: 2 ps, 1 ps at ff, as the lane).
The pads' waveforms and the symbols go to txeye.npz in the run folder, for
tools/eye_isi.py (where the eye goes: the symbol-response fit).
"""
import argparse
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from icdqlink import lane, pam3, prbs, spice, zq  # noqa: E402
from icdqlink.lane import UI, WORD  # noqa: E402
from icdqlink.spice import signoff_env as env  # noqa: E402

# The serializer's contract (spice/tx_rail.sp) and the lane's stimulus (benches/lane.py): bench
# clocks ck2, ck4, ck8 rise together from T_CLOCK; the word changes at the rising edge of ck2;
# d0 leaves first.
TX_ORDER = list(range(8))
EDGE = 15e-12
T_CLOCK = 100e-12
WARM_WORDS = 6                 # as the lane: the eye is taken over the same symbols
PAY_WORDS = 22                 # 176 symbols, 264 payload bits
TAIL_WORDS = 4                 # the last checked symbol crosses the 452 ps channel and the fold
TX_LATENCY = 0.875e-9 + 30e-12
NEIGHBOUR_SEEDS = (0x35, 0x5A)
CHANNEL_DELAY = 0.45e-9       # the channel's delay, 452 ps (spice/channel.sp), for the near pad's window
# The far slicers' bench clock (8 GHz into dq_rx's own clock buffer) is delayed from the
# transmit clock by this much: the transmitter's latency, the channel's 452 ps and half a UI
# come to about 530 ps, 30 ps past a whole number of UIs, less the receive clock buffer's delay,
# so that the slicers evaluate (both edges) near the centre of each far-pad symbol.
RX_CLOCK_DELAY = 20e-12
FFE_CODE = 1                   # the design's FFE code (one FFE slice a rail type on the tap, a = 1/9; docs/driver.md)
MAX_STEP = {"ff": 1e-12}
MAX_STEP_DEFAULT = 2e-12


def bits_of(code, width):
    """LSB first."""
    if not 0 <= int(code) < (1 << width) or int(code) != code:
        raise ValueError(f"code {code!r} is outside 0..{(1 << width) - 1}")
    return [(int(code) >> k) & 1 for k in range(width)]


def stimulus(words, vdd, vddq):
    """The payload rails for dq_tx and the neighbours' sources. Returns (symbols, text)."""
    n_sym = 8 * words
    symbols = pam3.encode(prbs.prbs7(n_sym * 3 // 2, seed=0x7F))
    h, l = lane.word_streams(symbols, TX_ORDER)
    change = T_CLOCK + np.arange(words) * WORD
    lines = ["* the bench's data sources, written by benches/txeye.py"]
    for rail, name in ((h, "da"), (l, "la")):
        for k in range(8):
            values = [vdd * b for b in rail[:, k]]
            lines.append(f"v{name}{k} {name}{k}_s 0 pwl({lane.pwl(change, values, EDGE)})")
            lines.append(f"r{name}{k} {name}{k}_s {name}{k} 200")
    launch = T_CLOCK + TX_LATENCY + np.arange(n_sym) * UI
    for seed, node in zip(NEIGHBOUR_SEEDS, ("n1_s", "n2_s")):
        other = pam3.encode(prbs.prbs7(n_sym * 3 // 2, seed=seed))
        volts = [s * vddq / 2 for s in other]
        lines.append(f"v{node} {node} 0 pwl({lane.pwl(launch, volts, EDGE)})")
    return symbols, "\n".join(lines) + "\n"


def code_sources(codes, ffe, vdd, vddq):
    """Each static code bit from a source behind 1 kohm; the far slicers' references at the
    DAC codes nearest VDDQ/8 and 3 VDDQ/8 (a 6-bit ladder over 0..VDDQ/2: code = v / (VDDQ/2) x 63)."""
    nets = {"lo": 0, "hi": 1}
    for leg, name in (("zq_a", "za"), ("zq_b", "zb"), ("zq_c", "zc"), ("zq_d", "zd")):
        for k, b in enumerate(bits_of(codes[leg], 5)):
            nets[f"{name}{k}"] = b
    for k, b in enumerate(bits_of(ffe, 3)):
        nets[f"fe{k}"] = b
    for s, frac in enumerate((0.25, 0.25, 0.75, 0.75)):
        for k, b in enumerate(bits_of(int(round(frac * 63)), 6)):
            nets[f"r{s}{k}"] = b
    for k in range(6):
        nets[f"t{k}"] = 1
    lines = ["* static code inputs, written by benches/txeye.py"]
    for net, b in nets.items():
        lines += [f"vc_{net} {net}_s 0 {vdd * b}", f"rc_{net} {net}_s {net} 1k"]
    return "\n".join(lines) + "\n"


def measure(t, v, symbols, first, count, near=False):
    """Both eyes over symbols [first, first + count) of a pad's waveform. The window for the
    symbols' timing at the far pad is the lane's, 0.2 to 1.0 ns after the transmitter's latency
    (the channel's 452 ps and about half a UI); at the near pad it is 0.45 ns earlier."""
    lo = T_CLOCK + TX_LATENCY + 0.2e-9 - (CHANNEL_DELAY if near else 0.0)
    return lane.symbol_eye(t, v, symbols, first, count, lo, lo + 0.8e-9)


def main():
    parser = argparse.ArgumentParser(description="the transmitter's eye at the far pad")
    parser.add_argument("--ffe", type=int, default=FFE_CODE)
    parser.add_argument("--step", type=float, default=None)
    args = parser.parse_args()
    if not 0 <= args.ffe <= 7:
        raise ValueError(f"--ffe {args.ffe}: the FFE code is 0..7")
    folder = Path(env("SIGNOFF_DIR"))
    header, netlist = Path(env("SIGNOFF_HEADER")), Path(env("SIGNOFF_NETLIST"))
    corner = env("SIGNOFF_CORNER")
    vdd, vddq = float(env("SIGNOFF_VDD")), float(env("SIGNOFF_VDDQ"))
    for name, path in (("header.spice", header), ("cells.spice", netlist)):
        if not path.is_file():
            raise spice.SpiceError(f"{path}: missing")
        (folder / name).write_text(path.read_text())
    levels = [ROOT / "spice" / f"{n}.sp" for n in
              ("leg_drv", "driver", "ser8to2", "tx_rail", "dq_tx", "tspc_deser4", "dq_rx", "channel", "pad_esd")]
    for p in levels:
        if not p.is_file():
            raise spice.SpiceError(f"{p}: missing")
    (folder / "levels.spice").write_text("".join(f".include {p}\n" for p in levels))
    started = time.time()

    codes = zq.calibrate(header, [netlist, ROOT / "spice" / "leg_drv.sp", ROOT / "spice" / "zq_cal.sp"], folder / "zq")
    if codes.get("saturated"):
        raise spice.SpiceError(f"ZQ search ended at the end of its range for legs {codes['saturated']}")

    words = WARM_WORDS + PAY_WORDS + TAIL_WORDS
    step = args.step if args.step else MAX_STEP.get(corner, MAX_STEP_DEFAULT)
    symbols, stim = stimulus(words, vdd, vddq)
    (folder / "stimulus.spice").write_text(stim)
    (folder / "codebits.spice").write_text(code_sources(codes, args.ffe, vdd, vddq))
    (folder / "codes.spice").write_text(
        "* this run's times, written by benches/txeye.py\n"
        f".param tedge={EDGE:.4e} t8={T_CLOCK:.4e} trx={T_CLOCK + RX_CLOCK_DELAY:.4e}\n"
        f".param tstop={T_CLOCK + words * WORD:.6e} tsave={(WARM_WORDS - 2) * WORD:.6e} tmax={step:.3e}\n")
    out = folder / "txeye_waves.txt"
    if out.exists():
        out.unlink()
    spice.run((ROOT / "benches" / "txeye.sp").read_text(), folder, "txeye")
    data = spice.read_wrdata(out, ["v(pad_a)", "v(pad_b)"])
    t = data["time"]
    first, count = WARM_WORDS * 8, PAY_WORDS * 8
    start, far = measure(t, data["v(pad_b)"], symbols, first, count)
    _, near = measure(t, data["v(pad_a)"], symbols, first, count, near=True)
    np.savez(folder / "txeye.npz", t=t, pad_a=data["v(pad_a)"], pad_b=data["v(pad_b)"], start=start, ui=UI,
             symbols=symbols, first=first, count=count, corner=corner)
    figures = {
        "eye_height_mv": far.eye_height_mv, "eye_width_ps": far.eye_width_ps,
        "eye_lower_height_mv": far.lower.height_mv, "eye_lower_width_ps": far.lower.width_ps,
        "eye_upper_height_mv": far.upper.height_mv, "eye_upper_width_ps": far.upper.width_ps,
        "level0_mv": far.levels_mv[0], "level1_mv": far.levels_mv[1], "level2_mv": far.levels_mv[2],
        "near_eye_height_mv": near.eye_height_mv, "near_eye_width_ps": near.eye_width_ps,
        "zq_code_a": codes["zq_a"], "zq_code_b": codes["zq_b"], "zq_code_c": codes["zq_c"], "zq_code_d": codes["zq_d"],
        "ffe_code": args.ffe, "symbols_in_eye": count, "payload_bits_in_eye": count * 3 // 2,
        "txeye_wall_s": time.time() - started,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, ValueError, OSError) as error:
        print(f"txeye: {str(error).splitlines()[0] if str(error) else type(error).__name__}", file=sys.stderr)
        sys.exit(1)
