#!/usr/bin/env python3
"""txser: the transmit serializer of one slice (both rails) on transistors, with its clock buffers.

Fills benches/txser.sp, runs it once with ngspice, and reads the four 16 Gb/s outputs (qh, qh1,
ql, ql1). Each rail carries PRBS7 (x^7 + x^6 + 1) through its word bits d0..d7 at 2 Gb/s (d0 of a
word is the pattern's earlier bit). Each output is sampled at its UI centres, found from the mean
phase of its own edges; q is aligned to the pattern once (the lag with fewest errors among a
bounded set), and q1 is compared with the same alignment one UI later. Prints, as `name = number`:
  txser_bits         bits compared, all four outputs together
  txser_errors       of those, bits that differ from the pattern
  txser_jitter_ps    worst peak-to-peak spread of an output's edges about its UI grid
  txser_edge_ps      slowest 20-80 % transition of any output
  txser_latency_ps   from the ck2 rising edge at which a word is applied to the start of the UI
                     of its d0 on q (rail h), as read
  txser_power_uw     mean power from the IP's vdd (six clkbufs and two rails) over the words compared
  txser_clock_edge_ps  slowest 20-80 % edge of the buffered ck2 and ck8 (clkbuf into its load)
  txser_HANDOFF_setup_ps, txser_HANDOFF_hold_ps   for each hand-off of HANDOFFS (word, tree,
                     sample, retime, main, swap), both rails: the smallest time from a data edge
                     to the clock edge at which the element fed by it samples or closes (set-up),
                     and from that clock edge to the next data edge (hold); 50 % crossings of the
                     data net and of the buffered clock named in HANDOFFS, before the element's
                     own set-up or hold time
  txser_sim_cpu_s    CPU seconds of the ngspice run
A failed simulation, measure or waveform exits non-zero with a one-line reason and prints no figure.

Under the sign-off (command bench) the deck includes $SIGNOFF_HEADER and $SIGNOFF_NETLIST and runs in
$SIGNOFF_DIR. For design runs: `python3 benches/txser.py --design CORNER [--words N]` uses the
project's design header and build/netlist/*.spice, in build/work/tx/; `--cwire C` sets the wire
load of the design run (farads, default the corner's 1.5e-16), `--max-step S` the largest time
step (seconds, default 1e-12). The settings of the run go to stderr.
"""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from icdqlink import energy, serial, spice  # noqa: E402
from icdqlink.errors import align  # noqa: E402
from icdqlink.waveform import crossings  # noqa: E402

CELLS = ["clkbuf", "tspc_mux2", "retime2", "mux2_hr"]
UI = 62.5e-12
WORD = 8 * UI
T0 = 100e-12          # first rising edge of every clock
EDGE = 10e-12         # 0-100 % edge of every bench source
WARM = 3              # words before the compared ones (latency 875 ps plus the pipeline fill)
STATES = {"h": 0x7F, "l": 0x35}
MAX_STEP = 1e-12      # largest time step (and print step) of the transient
RAILS = ("h", "l")

# The hand-offs of one rail (tx_rail's nets, {r} the rail): name -> [(data net, buffered clock,
# edge at which the element fed by the net samples or closes)]. Every data net of a hand-off is
# judged against its own clock edge; the figure is the worst over the nets and both rails.
HANDOFFS = {
    # the word bits into ser8to2's 8:4 stage (tspc_mux2 on ck2 samples at the falling edge)
    "word": [(f"d{{r}}{k}", "ck2", "fall") for k in range(8)],
    # the 8:4 stage's outputs into the 4:2 stage (tspc_mux2 on ck4 samples at the falling edge)
    "tree": [(f"x{{r}}.xser.u{c}", "ck4", "fall") for c in "abcd"],
    # ser8to2's outputs s0, s1 into retime2 (both sampled at the falling edge of ck8)
    "sample": [("x{r}.s0", "ck8", "fall"), ("x{r}.s1", "ck8", "fall")],
    # inside retime2: t1 (f1's output) into f2 and a0 into f3, both sampled at the rising edge of
    # ck8; a1 into f4, sampled at the falling edge
    "retime": [("x{r}.xrt.t1", "ck8", "rise"), ("x{r}.a0", "ck8", "rise"), ("x{r}.a1", "ck8", "fall")],
    # retime2 into the main mux2_hr, (d0, d1) = (a0, a1): d0's latch closes at the rising edge,
    # d1's at the falling edge
    "main": [("x{r}.a0", "ck8", "rise"), ("x{r}.a1", "ck8", "fall")],
    # retime2's later pair into the one-UI-later mux2_hr, (d0, d1) = (b1, b0)
    "swap": [("x{r}.b1", "ck8", "rise"), ("x{r}.b0", "ck8", "fall")],
}
CLOCKS = {"ck2": 8 * UI, "ck4": 4 * UI, "ck8": 2 * UI}     # period of each bench clock


def probes():
    """The nets that the bench writes out: the four outputs, the clocks, every hand-off's nets."""
    nets = ["qh", "qh1", "ql", "ql1"] + list(CLOCKS)
    for taps in HANDOFFS.values():
        for net, _, _ in taps:
            for rail in RAILS:
                if net.format(r=rail) not in nets:
                    nets.append(net.format(r=rail))
    return nets


def clocks():
    lines = []
    for name, period in (("ck2", 8 * UI), ("ck4", 4 * UI), ("ck8", 2 * UI)):
        # period: ck2 500 ps, ck4 250 ps, ck8 125 ps; rising crossing at T0 + k period
        width = period / 2 - EDGE
        start = T0 - EDGE / 2
        lines.append(f"vs_{name} {name}_v 0 pulse(0 {{vdd}} {start:.4e} {EDGE:.1e} {EDGE:.1e} {width:.4e} {period:.4e})")
        lines.append(f"rs_{name} {name}_v {name}_s 50")
        lines.append(f"vs_{name}b {name}b_v 0 pulse({{vdd}} 0 {start:.4e} {EDGE:.1e} {EDGE:.1e} {width:.4e} {period:.4e})")
        lines.append(f"rs_{name}b {name}b_v {name}b_s 50")
    return "\n".join(lines)


def word_sources(rail, bits, words):
    """PWL sources for d7..d0 of one rail: word w holds bits[8w .. 8w+7] (d0 = bits[8w]) from the
    ck2 rising edge T0 + w*WORD, with 10 ps edges."""
    lines = []
    for k in range(8):
        pts, level = [(0.0, bits[k])], bits[k]
        for w in range(1, words):
            new = bits[8 * w + k]
            if new != level:
                edge = T0 + w * WORD
                pts += [(edge - EDGE / 2, level), (edge + EDGE / 2, new)]
                level = new
        body = " ".join(f"{t:.5e} {'{vdd}' if b else '0'}" for t, b in pts)
        lines.append(f"vd{rail}{k} d{rail}{k}_v 0 pwl({body})")
        lines.append(f"rd{rail}{k} d{rail}{k}_v d{rail}{k} 200")
    return "\n".join(lines)


def loads():
    lines = []
    for q in ("qh", "qh1", "ql", "ql1"):
        lines += [f"cw_{q} {q} 0 {{cwire*cscale}}",
                  f"N{q}_lp {q}_ld {q} vdd_ld vdd_ld pmos_lvt nfin=4 l=21n",
                  f"N{q}_ln {q}_ld {q} 0 0 nmos_lvt nfin=4 l=21n",
                  f"cw_{q}_ld {q}_ld 0 {{cwire*cscale}}"]
    return "\n".join(lines)


def design_inputs(corner, folder, params=None):
    """Header and netlist for a design run outside the sign-off (params: corner parameters
    replaced for the run, as spice.design_header takes them)."""
    spice.design_spiceinit(folder)
    parts = []
    for cell in CELLS:
        path = ROOT / "build" / "netlist" / f"{cell}.spice"
        if not path.is_file():
            raise spice.SpiceError(f"{path}: no netlist (make {path.relative_to(ROOT)})")
        text = path.read_text().replace("**.subckt", ".subckt").replace("**.ends", ".ends")
        parts.append(text.replace("\n.end\n", "\n"))
    (folder / "txser_cells.spice").write_text("\n".join(parts))
    return spice.design_header(corner, params=params), f".include {folder / 'txser_cells.spice'}"


def measure(wave, sent, words, vdd):
    """The bench's figures from the waveforms (dict of arrays) and the patterns sent."""
    start = T0 + WARM * WORD
    stop = T0 + words * WORD
    t = wave["time"]
    if t[-1] < stop + 2 * WORD:
        raise spice.SpiceError("waveform ends before the compared words")
    win = (t >= start) & (t <= stop + 2 * WORD)
    figures = {"bits": 0, "errors": 0, "jitter": 0.0, "edge": 0.0}
    lag_h = None
    for rail in ("h", "l"):
        ref = None
        for name, extra in ((f"q{rail}", 0), (f"q{rail}1", 1)):
            v = wave[name]
            if v[win].max() < 0.9 * vdd or v[win].min() > 0.1 * vdd:
                raise spice.SpiceError(f"{name}: no full swing in the compared window")
            tc = crossings(t[win], v[win], vdd / 2)
            if tc.size < 16:
                raise spice.SpiceError(f"{name}: too few edges ({tc.size})")
            phase = serial.edge_phase(tc, UI)
            figures["jitter"] = max(figures["jitter"], serial.edge_spread(tc, UI, phase))
            figures["edge"] = max(figures["edge"], serial.transition_times(t[win], v[win], 0.2 * vdd, 0.8 * vdd).max())
            first = start + ((phase + UI / 2 - start) % UI)
            count = int((stop - first) // UI)
            read = serial.sample_bits(t, v, vdd / 2, first, UI, count)
            # read[k] is the bit in the UI centred at first + k UI; sent index j leaves in the UI
            # starting T0 + 875 ps + j UI (+ the output delay): the contract's lag, bounded search
            nominal = int(round((first - T0 - 14 * UI) / UI))
            # read[k] against sent[k - lag]: the one alignment with the two streams exchanged
            if ref is None:
                shift, errors = align(read, sent[rail], [-lag for lag in range(-nominal - 2, -nominal + 4)])
                lag = -shift
                ref = lag
                if rail == "h":
                    lag_h = lag
                    j0 = -lag                     # read[0] is sent[j0]: word j0 // 8, bit d(j0 % 8)
                    d0_start = first - UI / 2 - (j0 % 8) * UI
                    figures["latency"] = d0_start - (T0 + (j0 // 8) * WORD)
            else:
                _, errors = align(read, sent[rail], [-(ref + extra)])
            figures["bits"] += count
            figures["errors"] += errors
    return figures, lag_h


def clock_edges(wave, clock, words, vdd):
    """Rising and falling 50 % crossings of a buffered clock in the compared window; raises when
    the clock is missing, or its count of edges is not the one its period gives."""
    start, stop = T0 + WARM * WORD, T0 + words * WORD
    if clock not in wave:
        raise spice.SpiceError(f"{clock}: not in the waveforms")
    t, v = wave["time"], wave[clock]
    win = (t >= start) & (t <= stop)
    rise = crossings(t[win], v[win], vdd / 2, rising=True)
    fall = crossings(t[win], v[win], vdd / 2, rising=False)
    expect = (stop - start) / CLOCKS[clock]
    for edges in (rise, fall):
        if abs(edges.size - expect) > 1:
            raise spice.SpiceError(f"{clock}: {edges.size} edges of a kind in the compared window, "
                                   f"its period gives {expect:.0f}")
    return {"rise": rise, "fall": fall}


def handoff_margins(wave, words, vdd, handoffs=None):
    """Set-up and hold (seconds) of every hand-off: {name: (set-up, hold)}, each the smallest over
    the hand-off's data nets, both rails and the clock edges of the compared window (a data net
    judged at its own clock edge, by serial.edge_margins on 50 % crossings). Raises when a net or
    clock is missing, a data net has no edge, or a clock is garbled."""
    handoffs = HANDOFFS if handoffs is None else handoffs
    start, stop = T0 + WARM * WORD, T0 + words * WORD
    t = wave["time"]
    win = (t >= start) & (t <= stop)
    clocks, out = {}, {}
    for name, taps in handoffs.items():
        if not taps:
            raise spice.SpiceError(f"hand-off {name}: no data net")
        setup = hold = np.inf
        for net, clock, edge in taps:
            if edge not in ("rise", "fall"):
                raise spice.SpiceError(f"hand-off {name}: edge {edge!r} is neither rise nor fall")
            if clock not in clocks:
                clocks[clock] = clock_edges(wave, clock, words, vdd)
            for rail in RAILS:
                node = net.format(r=rail)
                if node not in wave:
                    raise spice.SpiceError(f"{node}: not in the waveforms")
                data = crossings(t[win], wave[node][win], vdd / 2)
                if data.size < 2:
                    raise spice.SpiceError(f"{node}: fewer than two edges in the compared window")
                s_, h_ = serial.edge_margins(data, clocks[clock][edge])
                setup, hold = min(setup, s_), min(hold, h_)
        out[name] = (setup, hold)
    return out


def supply_power(wave, words, vdd):
    """Mean power (W) from the IP's vdd source (ngspice's i(vip)) over the compared words, by
    energy.mean_power; raises when the source gives no power."""
    power = float(energy.mean_power(wave["time"], vdd, wave["ivip"], T0 + WARM * WORD, T0 + words * WORD))
    if not power > 0:
        raise spice.SpiceError(f"vip: the supply gives no power ({power:g} W)")
    return power


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--design", "--corner", dest="design", metavar="CORNER", help="design run outside the sign-off")
    parser.add_argument("--words", type=int, default=24, help="words a rail (default 24)")
    parser.add_argument("--cwire", type=float, help="design runs: the wire load (F; default the corner's, 1.5e-16)")
    parser.add_argument("--max-step", type=float, default=MAX_STEP, help="the largest time step (s; default 1e-12)")
    args = parser.parse_args(argv)
    try:
        if not (np.isfinite(args.max_step) and 0 < args.max_step <= 2e-12):
            raise spice.SpiceError("--max-step must lie in (0, 2e-12] s")
        if args.cwire is not None and not (np.isfinite(args.cwire) and 0 <= args.cwire <= 1e-14):
            raise spice.SpiceError("--cwire must lie in [0, 1e-14] F")
        if args.design:
            corner = args.design
            vdd = spice.corner(corner)["vdd"]
            cwire = spice.corner(corner)["cwire"] if args.cwire is None else args.cwire
            folder = ROOT / "build" / "work" / "tx" / f"txser_{corner}_cwire_{cwire:g}_step_{args.max_step:g}"
            header, netlist = design_inputs(corner, folder, {"cwire": cwire})
        else:
            for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
                if not os.environ.get(key):
                    raise spice.SpiceError(f"{key} is not set (run under signoff, or use --design)")
            if args.cwire is not None:
                raise spice.SpiceError("--cwire is for design runs: under the sign-off the row's corner sets cwire")
            corner, cwire = os.environ.get("SIGNOFF_CORNER", "?"), os.environ.get("SIGNOFF_CWIRE", "?")
            folder = Path(os.environ["SIGNOFF_DIR"])
            header = f".include {os.environ['SIGNOFF_HEADER']}"
            netlist = f".include {os.environ['SIGNOFF_NETLIST']}"
            vdd = float(os.environ["SIGNOFF_VDD"])
        if args.words < WARM + 4:
            raise spice.SpiceError(f"--words must be at least {WARM + 4}")
        print(f"txser: corner {corner}, cwire {cwire} F, max step {args.max_step:g} s, {args.words} words a rail",
              file=sys.stderr)
        words = args.words
        sent = {r: serial.prbs7(8 * (words + 4), s) for r, s in STATES.items()}
        deck = (ROOT / "benches" / "txser.sp").read_text().format(
            header=header, netlist=netlist, spice=ROOT / "spice", clocks=clocks(),
            words="\n".join(word_sources(r, sent[r], words + 4) for r in ("h", "l")),
            word_wires="\n".join(f"cw_d{r}{k} d{r}{k} 0 {{cwire*cscale}}" for r in "hl" for k in range(8)),
            loads=loads(), tstop=f"{T0 + (words + 3) * WORD:.4e}", step=f"{args.max_step:.4e}",
            probes=" ".join(f"v({n})" for n in probes()))
        _, cpu = spice.run_counted(deck, folder, "txser")
        names = probes()
        data = spice.read_wrdata(folder / "txser.dat", [f"v({n})" for n in names] + ["i(vip)"])
        wave = {n: data[f"v({n})"] for n in names}
        wave["time"], wave["ivip"] = data["time"], data["i(vip)"]
        figures, lag = measure(wave, sent, words, vdd)
        margins = handoff_margins(wave, words, vdd)
        win = wave["time"] >= T0 + WARM * WORD
        clock_edge = max(serial.transition_times(wave["time"][win], wave[c][win], 0.2 * vdd, 0.8 * vdd).max()
                         for c in ("ck2", "ck8"))
        power = supply_power(wave, words, vdd)
    except (spice.SpiceError, ValueError, KeyError) as err:
        sys.exit(f"txser: {err}")
    print(f"txser_bits = {figures['bits']}")
    print(f"txser_errors = {figures['errors']}")
    print(f"txser_jitter_ps = {figures['jitter'] * 1e12:.2f}")
    print(f"txser_edge_ps = {figures['edge'] * 1e12:.2f}")
    print(f"txser_latency_ps = {figures['latency'] * 1e12:.1f}")
    print(f"txser_power_uw = {power * 1e6:.1f}")
    print(f"txser_clock_edge_ps = {clock_edge * 1e12:.2f}")
    for name, (setup, hold) in margins.items():
        print(f"txser_{name}_setup_ps = {setup * 1e12:.1f}")
        print(f"txser_{name}_hold_ps = {hold * 1e12:.1f}")
    print(f"txser_sim_cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    main(sys.argv[1:])
