#!/usr/bin/env python3
"""Pad bench (a command bench of the sign-off): return loss and capacitance at the DQ pad of the
whole slice, channel removed, the 200 fF of pad and ESD included, the slice calibrated at the corner.

Two whole slices (spice/dq_slice.sp, both halves each), each on a pad of its own with the 200 fF
of pad and ESD (spice/pad_esd.sp) and nothing of the channel; the pads share no net but ground
(each slice has its own supplies, static inputs and clocks), so each is measured alone:
 - slice A transmits the middle level: its ZQ codes those that the logic finds on the model at
   this corner (model.stage.zq_jobs, checked by icdqlink.drvmeas.zq_codes, as the driver bench
   takes them), its serializer's word h = 1, l = 0 in every bit, so that the driver's rails h, h1
   sit high and l, l1 low (the middle level after a middle level); its termination off (every
   segment's switch off) and its receive half present with its equaliser, references, slicers
   and deserializers behind it;
 - slice B receives: its driver's codes all 0 (every leg segment's gate held at vss by its
   predriver, the legs off), its termination on at its code (TERM_CODE: every segment on, the
   code that the lane's receiving slice runs at; the termination has no register), the receive
   equaliser, references at the codes nearest the thresholds (REF_CODES), the slicers' own trims
   at the middle code.
Each pad is driven through a port: a source behind 50 ohm (the reference impedance), 1 V in
the .ac. At DC the port's 50 ohm to ground stands for the line's far end: it holds the
transmitting pad at the middle level (VDDQ/4 into 50 ohm), and, with an open-circuit level of 0,
VDDQ/2 or VDDQ (the Thevenin source of each level sent, RX_LEVELS), the receiving pad at each of
the three levels that it receives.

FFE as in the lane: the lane runs on the FFE code that the model chooses at the corner (model.stage:
peak-distortion analysis at every code, the worst eye's largest height x width), which needs the
model's whole set of block simulations. At the middle level after a middle level the code's bits
only choose which of each FFE slice's third-legs are on (a tap slice's B and D third-legs in
place of its A and C ones: spice/driver.sp), and the three FFE slices are identical, so the pad's
state depends only on how many bits are set: the bench measures the transmitting pad at one code
of each count, FFE_CODES (0, 1, 3, 7), which hold every one of the eight codes, and takes the
worst; the lane's code is one of them whatever the model chooses.

Clocked blocks at an operating point. A .ac needs a DC operating point, and the slice's dynamic
stages (TSPC serializer and deserializer, C2MOS latches) have none: nodes held only by charge
make the DC matrix singular (docs/failures/rx-tspc-operating-point.md, tx-operating-point.md).
So each slice's state is made by a transient from rest, as in operation, and frozen:
 1. a transient (`uic`, supplies and static inputs ramped from 0 in T_SUPPLY): slice A's bench
    clocks (ck2, ck4, ck8 and complements, full swing, EDGE edges, behind 50 ohm, entering through
    the IP's own clock buffers) run for CLOCK_WORDS periods of ck2 and stop, ck2, ck4, ck8 low and
    their complements high, and the state is taken HOLD later; slice B's clocks are held from the
    start. The last point of every node voltage is kept (an ASCII raw file);
 2. for each stage (a state of the slicers, and an FFE code or a received level), the same
    circuit with every source at its held DC value, every node started at the kept voltage
    (.ic), and ngspice's transient operating point (optran, OPTRAN_STEP for OPTRAN_STOP from that
    state, supplies not ramped) settles the few nets that the stage's inputs change (the
    static FFE selects and predrivers, the slicers' clocks, the pad's level) while every charge-
    held node keeps its charge; the .ac (AC_POINTS from F_LO to F_HI, linear: 100 MHz steps, 1 GHz
    one of them) runs at that point. Each stage's .ac and operating point are written (wrdata)
    and the operating point checked: the transmitting driver's rails at the middle level and
    every FFE select's output on the rail that the code chooses (the selects read from
    spice/driver.sp), the pad at its level, every leg segment's gate of the receiving slice off
    (the legs read from spice/driver.sp and spice/leg_drv.sp), the slicers' clocks in the
    stage's state.

The slicers' state. In operation the receiving slice's strobe clocks run: at any instant two
slicers evaluate and two are in reset (the even slicers evaluate while ck8 is high, the odd ones
while it is low: dq_rx, rx_ckbuf). Held, the clocks give that state ("even": ck8 high, ck8_b
low, the real one) and, with ck8 and ck8_b at the same level, all four slicers in reset
("reset") or all four evaluating ("evaluate"): never met in operation, but the bounds of the
slicers' share of the pad, whose input devices sit at another operating point in each. Every
figure is the worst over the three states, whichever gives it, and the bench prints each state's
worst beside it, so the state that gives the larger capacitance is on the record (it is
"evaluate" at every corner and both wire loads in the runs of docs/pad.md). The fourth held
state, ck8 low and ck8_b high, is the mirror of "even" (the odd slicers evaluating): in a run
with all four at tt it gave the same return loss within 0.001 dB and capacitances within
0.03 fF, and it is left out (a quarter of the stages). Both slices' receive halves take each
state (the transmitting slice's slicers are idle but clocked by the same strobe path).

Figures (each over its pad's stages; the frequencies of the grid from F_LO to F_HI):
  return_loss_tx_db  the least -20 log10 |Gamma| against 50 ohm over the band and over the
                     transmitting pad's stages (FFE codes x slicer states)
  return_loss_rx_db  the same over the receiving pad's stages (levels x slicer states)
  pad_cap_ff         Im(Y) / (2 pi F_CAP) less the 200 fF, the greatest over both pads' stages
and for the record: pad_cap_tx_ff, pad_cap_rx_ff; the frequency of each least return loss;
termination_ohm (the termination alone at its code with the pad at the middle level, 1 / Re(Y)
at F_LO, from a deck of that cell alone); rx_pad_ohm and tx_pad_ohm (1 / Re(Y) of each pad at
F_LO, the middle level, with everything on it); each FFE code's, each received level's and each
slicer state's worst; the ZQ codes; bench_cpu_s. All from the schematic (no layout), ngspice.
Exits non-zero with a one-line reason, printing no figure, when anything fails.

Design runs (not the sign-off's): --points N sets the .ac's points over the band (the finer-grid
check), --max-step S the transient's largest step, --optran-step S the operating point's step.
"""
import argparse
import math
import re
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from icdqlink import drvmeas, logicsim, padmeas  # noqa: E402
from icdqlink.spice import SpiceError, signoff_env as env  # noqa: E402
from model import decks, schedule, stage  # noqa: E402

Z0 = 50.0                  # the reference impedance of the return loss, and the port's resistance
C_PAD = 200e-15            # the pad and ESD (spice/pad_esd.sp), taken off the capacitance
F_LO, F_HI = 1e8, 8e9      # the band of the return loss
F_CAP = 1e9                # the frequency of the capacitance
AC_POINTS = 80             # linear from F_LO to F_HI: 100 MHz steps, F_CAP the tenth point
LEVELS = ("leg_drv", "driver", "ser8to2", "tx_rail", "dq_tx", "tspc_deser4", "dq_rx", "dq_slice", "pad_esd")
FFE_CODES = (0, 1, 3, 7)   # one code of each count of FFE slices on the tap (0 to 3)
RX_LEVELS = (0, 1, 2)      # the port's open-circuit level, in units of VDDQ/2
TERM_CODE = 0b111111       # the receiving slice's termination: every segment on
REF_CODES = (16, 16, 48, 48)   # slicers 0..3: VDDQ/8 and 3 VDDQ/8 on the DAC's ideal 64 steps of VDDQ/2 / 64
TRIM_MID = logicsim.TRIM_MID   # the slicers' own trims at their middle code
# (ck8, ck8_b) of the receive halves, held: see the module's text
SLICER_STATES = {"even": (1, 0), "reset": (0, 0), "evaluate": (1, 1)}
START_STATE = "even"       # the state of the transients (each stage then sets its own)
R_CODE = 1e3               # static code inputs, each from its source behind 1 kohm (as the logic holds them)
R_DATA = 200.0             # the serializer's word inputs (as the lane's word sources)
R_CLOCK = 50.0             # bench clocks
C_DPIN = 0.56e-15          # each deserializer output's next stage: a flip-flop's D pin (as benches/lane.sp)
T_SUPPLY = 50e-12          # supplies and static inputs ramp from 0
T_CLOCK = 100e-12          # slice A's bench clocks start
EDGE = 15e-12
CLOCK_WORDS = 2            # periods of ck2 that slice A's clocks run
HOLD = 200e-12             # the state is taken this long after the clocks stop
T_RX = 1.0e-9              # slice B's transient (nothing clocked)
MAX_STEP = 2.5e-12         # the transients' largest step (that of the lane)
# each stage's transient operating point: its step and length (ngspice takes at most a fiftieth of
# the length as its step: 50 steps); 200 ps in place of 100 moved no stage's response at tt by
# more than 3.5e-6 of the 1 V source
OPTRAN_STEP = 2e-12
OPTRAN_STOP = 100e-12
TX_CLOCKS = ("ck2", "ck2_b", "ck4", "ck4_b", "ck8", "ck8_b")
RX_CLOCKS = ("rck8", "rck8_b", "rck4", "rck2")
PERIOD = {"ck2": 500e-12, "ck4": 250e-12, "ck8": 125e-12}


# ---------------------------------------------------------------- the slices

class Slice:
    """One dq_slice instance with its own supplies, static inputs, clocks, pad, port and the 200 fF."""

    def __init__(self, name, role, zq=None, ffe=0, vdd=0.7, vddq=0.5):
        if role not in ("tx", "rx"):
            raise ValueError(f"slice role {role!r}")
        if role == "tx" and zq is None:
            raise ValueError("a transmitting slice needs its ZQ codes")
        self.name, self.role, self.vdd, self.vddq = name, role, vdd, vddq
        self.zq = dict(zq) if role == "tx" else {k: 0 for k in drvmeas.ZQ_LEGS}
        self.ffe = ffe if role == "tx" else 0
        self.pad = f"pad_{name}"

    def net(self, port):
        return f"{self.name}_{port}"

    def statics(self, ffe=None, state=START_STATE):
        """{port: (level in V, source resistance)} of every static input: the word, codes,
        references, termination, trims, the held clocks of the receive half and, for slice B,
        of the transmit half."""
        ffe = self.ffe if ffe is None else ffe
        vdd, out = self.vdd, {}
        h = 1 if self.role == "tx" else 0
        for k in range(8):
            out[f"dh{k}"] = (vdd * h, R_DATA)
            out[f"dl{k}"] = (0.0, R_DATA)
        for leg in drvmeas.ZQ_LEGS:
            for bit, b in zip(range(4, -1, -1), decks.code_bits(self.zq[leg], 5)):
                out[f"{leg}{bit}"] = (vdd * b, R_CODE)
        for bit, b in zip(range(2, -1, -1), decks.code_bits(ffe if self.role == "tx" else 0, 3)):
            out[f"ffe{bit}"] = (vdd * b, R_CODE)
        for s, code in enumerate(REF_CODES):
            for bit, b in zip(range(5, -1, -1), decks.code_bits(code, 6)):
                out[f"ref{s}_{bit}"] = (vdd * b, R_CODE)
        for bit, b in zip(range(5, -1, -1), decks.code_bits(TERM_CODE if self.role == "rx" else 0, 6)):
            out[f"term{bit}"] = (vdd * b, R_CODE)
        for s in range(4):
            for bit, b in zip(range(3, -1, -1), decks.code_bits(TRIM_MID, logicsim.TRIM_W)):
                out[f"trim{s}_{bit}"] = (vdd * b, R_CODE)
        ck8, ck8_b = SLICER_STATES[state]
        for port, b in zip(RX_CLOCKS, (ck8, ck8_b, 0, 0)):
            out[port] = (vdd * b, R_CLOCK)
        if self.role == "rx":
            for port in TX_CLOCKS:
                out[port] = (vdd * port.endswith("_b"), R_CLOCK)
        return out

    def ports(self):
        p = [f"dh{k}" for k in range(7, -1, -1)] + [f"dl{k}" for k in range(7, -1, -1)] + list(TX_CLOCKS)
        p += [f"{leg}{b}" for leg in drvmeas.ZQ_LEGS for b in range(4, -1, -1)] + [f"ffe{b}" for b in range(2, -1, -1)]
        p += list(RX_CLOCKS) + [f"ref{s}_{b}" for s in range(4) for b in range(5, -1, -1)]
        p += [f"term{b}" for b in range(5, -1, -1)] + [f"trim{s}_{b}" for s in range(4) for b in range(3, -1, -1)]
        p += [f"q{k}" for k in range(15, -1, -1)]
        return p

    def source(self, port):
        return f"v_{self.name}_{port}"

    def port_source(self):
        return f"vp_{self.name}"

    def port_level(self, level=1):
        """The port's open-circuit DC: 0 for the transmitting pad (the line's far end), level x
        VDDQ/2 for the receiving one."""
        return 0.0 if self.role == "tx" else level * self.vddq / 2

    def lines(self, transient, ffe=None, state=START_STATE, level=1):
        """The slice, its sources, pad and port. transient: the start run (supplies and static
        inputs ramped from 0, slice A's clocks running), else every source at its DC value."""
        n, vdd = self.name, self.vdd
        out = [f"* slice {n}: {'transmits the middle level' if self.role == 'tx' else 'receives'}"]
        out.append(f"x{n} " + " ".join(self.net(p) for p in self.ports()) +
                   f" {self.pad} vdd_{n} vddq_{n} 0 dq_slice")
        for supply, value in ((f"vdd_{n}", "{vdd}"), (f"vddq_{n}", "{vddq}")):
            out.append(f"v_{supply} {supply} 0 " + (f"pwl(0 0 {T_SUPPLY:.4e} {value})" if transient else f"dc {value}"))
        statics = self.statics(ffe, state)
        for port, (volts, r) in statics.items():
            src = self.source(port)
            if transient and volts > 0:
                wave = f"pwl(0 0 {T_SUPPLY:.4e} {volts:.6g})"
            else:
                wave = f"dc {volts:.6g}"
            out += [f"{src} s_{self.net(port)} 0 {wave}", f"r_{n}_{port} s_{self.net(port)} {self.net(port)} {r:g}"]
        if self.role == "tx":
            for port in TX_CLOCKS:
                src = self.source(port)
                wave = clock_pwl(port, vdd) if transient else f"dc {vdd * port.endswith('_b'):.6g}"
                out += [f"{src} s_{self.net(port)} 0 {wave}", f"r_{n}_{port} s_{self.net(port)} {self.net(port)} {R_CLOCK:g}"]
        for k in range(16):
            out.append(f"c_{n}_q{k} {self.net(f'q{k}')} 0 {{(cwire+{C_DPIN:g})*cscale}}")
        out.append(f"x{n}_esd {self.pad} 0 pad_esd")
        out += [f"{self.port_source()} s_{self.pad} 0 dc {self.port_level(level):.6g} ac 1",
                f"r_{n}_port s_{self.pad} {self.pad} {Z0:g}"]
        return out


def clock_pwl(port, vdd):
    """A bench clock of slice A's transient: rising at T_CLOCK (the complement falling), full
    swing with EDGE edges, for CLOCK_WORDS periods of ck2, then held: ck low, ck_b high (the
    complement first ramps with the supply to its high level)."""
    period = PERIOD[port.replace("_b", "")]
    edges = []
    t = T_CLOCK
    while t < T_CLOCK + CLOCK_WORDS * PERIOD["ck2"] - 1e-15:
        edges += [(t, 0), (t + EDGE, 1), (t + period / 2, 1), (t + period / 2 + EDGE, 0)]
        t += period
    if port.endswith("_b"):
        pts = [(0.0, 0.0), (T_SUPPLY, vdd)] + [(a, vdd * (1 - b)) for a, b in edges]
    else:
        pts = [(0.0, 0.0)] + [(a, vdd * b) for a, b in edges]
    return "pwl(" + " ".join(f"{a:.4e} {v:.6g}" for a, v in pts) + ")"


def t_stop(role):
    return T_CLOCK + CLOCK_WORDS * PERIOD["ck2"] + HOLD if role == "tx" else T_RX


def start_deck(includes, sl, max_step=MAX_STEP):
    """The transient from rest that makes the slice's state (see the module's text, step 1); its
    last points go to state.raw (ASCII). includes: the header's, the cells' and the LEVELS'
    .include lines (model.decks.Context.includes)."""
    stop = t_stop(sl.role)
    lines = [f"* pad bench: slice {sl.name}'s state from rest (written by benches/pad.py)", *includes,
             *sl.lines(transient=True), ".options klu", ".control", "set filetype=ascii",
             f"tran {max_step:.4e} {stop:.6e} {stop - 4 * max_step:.6e} {max_step:.4e} uic", "write state.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ic_lines(state):
    """.ic of every node voltage of the kept state (names v(net) as the raw file writes them);
    the devices' own internal nodes (names with #) are left to the operating point."""
    picked = [(k, v) for k, v in state.items() if k.startswith("v(") and k.endswith(")") and "#" not in k]
    if not picked:
        raise SpiceError("the kept state holds no node voltage")
    return [".ic"] + [f"+ {k}={v:.9e}" for k, v in picked]


def stages(sl):
    """The stages of a slice: {name: (ffe code, slicer state, received level)}."""
    out = {}
    for state in SLICER_STATES:
        if sl.role == "tx":
            for f in FFE_CODES:
                out[f"f{f}_{state}"] = (f, state, 1)
        else:
            for level in RX_LEVELS:
                out[f"l{level}_{state}"] = (0, state, level)
    return out


def subckt_instances(path, name):
    """The instance lines of .subckt `name` in a SPICE file: [(instance, [nets...], subckt)],
    continuation lines joined, names lowercased (as ngspice names them); the subckt's ports too."""
    text = Path(path).read_text()
    lines, body, ports = [], None, None
    for raw in text.splitlines():
        line = "" if raw.lstrip().startswith("*") else raw.rstrip()
        if not line.strip():
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        words = line.lower().split()
        if words[0] == ".subckt" and words[1] == name:
            body, ports = [], words[2:]
        elif words[0] == ".ends" and body is not None:
            return body, ports
        elif body is not None and words[0].startswith("x"):
            body.append((words[0], words[1:-1], words[-1]))
    raise SpiceError(f"{path}: no .subckt {name}")


def driver_gates():
    """Every leg segment's gate net of the driver, as names under the driver's instance: each
    driver_leg and driver_leg3 (ports top bot g4 g3 g2 g1 g0 vss) placed in spice/driver.sp,
    directly or inside leg_drv (spice/leg_drv.sp). Read from the files, so that the check holds
    whatever the driver's legs are."""
    legs = ("driver_leg", "driver_leg3")
    inner, _ = subckt_instances(ROOT / "spice" / "leg_drv.sp", "leg_drv")
    inner_gates = [net for _, nets, cell in inner if cell in legs for net in nets[2:7]]
    body, ports = subckt_instances(ROOT / "spice" / "driver.sp", "driver")
    gates = []
    for inst, nets, cell in body:
        if cell in legs:
            gates += nets[2:7]
        elif cell == "leg_drv":
            gates += [f"{inst}.{net}" for net in inner_gates]
    if not gates or any(g in ports for g in gates):
        raise SpiceError("spice/driver.sp: no leg gate nets found, or a gate on a port")
    return gates


def driver_selects():
    """The driver's FFE data selects (ffe_sel: ports a b s y, y = a with s low, b with s high):
    [(a, b, FFE code bit of s, y)], nets as names under the driver's instance."""
    body, ports = subckt_instances(ROOT / "spice" / "driver.sp", "driver")
    out = []
    for inst, nets, cell in body:
        if cell == "ffe_sel":
            a, b, sel, y = nets[:4]
            m = re.fullmatch(r"ffe(\d)", sel)
            if not m or sel not in ports or any(n in ports for n in (a, b, y)):
                raise SpiceError(f"spice/driver.sp: {inst}: select {sel} is not an FFE code port, or a rail is a port")
            out.append((a, b, int(m.group(1)), y))
    if not out:
        raise SpiceError("spice/driver.sp: no FFE select (ffe_sel)")
    return out


def op_nets(sl):
    """{name: node} of the operating-point values each stage writes and checks: the pad, the
    receive half's slicer clocks, and for the transmitting slice its rails and every FFE select's
    inputs and output, for the receiving slice every leg segment's gate."""
    n = sl.name
    out = {"pad": sl.pad, "cke_b": f"x{n}.xrx.cke_b", "cko_b": f"x{n}.xrx.cko_b"}
    drv = f"x{n}.xtx.xdrv"
    if sl.role == "tx":
        out.update({r: f"x{n}.xtx.{r}" for r in ("h", "l", "h1", "l1")})
        for a, b, _, y in driver_selects():
            out.update({f"sel_{net}": f"{drv}.{net}" for net in (a, b, y)})
    else:
        out.update({f"gate_{g}": f"{drv}.{g}" for g in driver_gates()})
    return out


def ac_deck(includes, sl, state, points=AC_POINTS, optran_step=OPTRAN_STEP):
    """Every stage of the slice in one ngspice run (see the module's text, step 2)."""
    lines = [f"* pad bench: slice {sl.name}'s .ac at each stage (written by benches/pad.py)", *includes,
             *sl.lines(transient=False), *ic_lines(state), ".options klu", ".control", "set keepopinfo",
             "set wr_singlescale", "set wr_vecnames"]
    nets = op_nets(sl)
    for k, (name, (ffe, st, level)) in enumerate(stages(sl).items(), 1):
        statics = sl.statics(ffe, st)
        for port in ("ffe2", "ffe1", "ffe0", "rck8", "rck8_b"):
            lines.append(f"alter {sl.source(port)} dc = {statics[port][0]:.6g}")
        lines.append(f"alter {sl.port_source()} dc = {sl.port_level(level):.6g}")
        # the .ac's plot is ac{k} and its operating point op{k} (keepopinfo): the k-th of this run
        lines += [f"optran 0 0 0 {optran_step:.4e} {OPTRAN_STOP:.4e} 0", f"ac lin {points} {F_LO:g} {F_HI:g}",
                  f"let re = real(v({sl.pad}))", f"let im = imag(v({sl.pad}))", f"wrdata ac_{name}.txt re im",
                  f"setplot op{k}", f"wrdata op_{name}.txt " + " ".join(f"v({node})" for node in nets.values())]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def check_op(sl, name, op, vdd, vddq):
    """The stage's operating point is the one meant (see the module's text); raises SpiceError."""
    ffe, state, level = stages(sl)[name]
    low, high = 0.1 * vdd, 0.9 * vdd
    problems = []
    ck8, ck8_b = SLICER_STATES[state]
    for node, want in (("cke_b", 1 - ck8), ("cko_b", 1 - ck8_b)):   # rx_ckbuf: cke_b = not ck8, cko_b = not ck8_b
        if not (op[node] > high if want else op[node] < low):
            problems.append(f"{node} {op[node]:.3f} V")
    if sl.role == "tx":
        for rail, want in (("h", 1), ("h1", 1), ("l", 0), ("l1", 0)):
            if not (op[rail] > high if want else op[rail] < low):
                problems.append(f"rail {rail} {op[rail]:.3f} V")
        for a, b, bit, y in driver_selects():     # ffe_sel: y = a with its bit low, b with it high
            want = op[f"sel_{b if ffe >> bit & 1 else a}"]
            if not abs(op[f"sel_{y}"] - want) < low:
                problems.append(f"FFE select {y} {op[f'sel_{y}']:.3f} V, not its {'tap' if ffe >> bit & 1 else 'main'} rail")
            if not (op[f"sel_{a}"] > high and op[f"sel_{b}"] < low or op[f"sel_{a}"] < low and op[f"sel_{b}"] > high):
                problems.append(f"FFE select {y}: rails {a}, {b} not complementary at a middle after a middle")
        if not vddq / 8 < op["pad"] < 3 * vddq / 8:
            problems.append(f"pad {op['pad']:.4f} V, not at the middle level")
    else:
        on = [k[5:] for k, v in op.items() if k.startswith("gate_") and not v < low]
        if on:
            problems.append(f"driver leg gates not off: {', '.join(on[:4])}")
        want = level * vddq / 4          # the port's level over 50 ohm into about 50 ohm
        if not abs(op["pad"] - want) < vddq / 16:
            problems.append(f"pad {op['pad']:.4f} V, not near {want:.4f} V")
    if problems:
        raise SpiceError(f"slice {sl.name}, stage {name}: operating point not as meant: {'; '.join(problems)}")


def stage_figures(freqs, v_pad):
    """(least return loss over the band (dB), its frequency, capacitance at F_CAP less the pad's
    200 fF (F), resistance 1 / Re(Y) at F_LO (ohm)) of one stage's .ac record."""
    gamma = padmeas.reflection(v_pad, 1.0, Z0, Z0)
    rl, f_rl = padmeas.least_in_band(freqs, padmeas.return_loss_db(gamma), F_LO, F_HI)
    y = padmeas.admittance(v_pad, 1.0, Z0)
    cap = float(padmeas.at_frequency(freqs, padmeas.capacitance(freqs, y), F_CAP)) - C_PAD
    g = float(padmeas.at_frequency(freqs, y.real, F_LO))
    if not g > 0:
        raise SpiceError(f"the pad's conductance at {F_LO:g} Hz is {g}")
    return rl, f_rl, cap, 1.0 / g


def term_deck(includes, vddq):
    """The termination alone at TERM_CODE, the pad at the middle level through the port."""
    bits = decks.code_bits(TERM_CODE, 6)
    lines = ["* pad bench: the termination alone (written by benches/pad.py)", *includes, "vvdd vdd 0 {vdd}"]
    for bit, b in zip(range(5, -1, -1), bits):
        lines.append(decks.static(f"t{bit}", b))
    lines += ["xterm pad t5 t4 t3 t2 t1 t0 0 termination", f"vport sp 0 dc {vddq / 2:.6g} ac 1", f"rport sp pad {Z0:g}",
              ".control", f"ac lin 1 {F_LO:g} {F_LO:g}", "let re = real(v(pad))", "let im = imag(v(pad))",
              'echo "MEAS re $&re"', 'echo "MEAS im $&im"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def termination_ohm(m):
    y = padmeas.admittance(complex(m["re"], m["im"]), 1.0, Z0)[0]
    if not y.real > 0:
        raise SpiceError(f"the termination's conductance is {y.real}")
    return 1.0 / y.real


# ---------------------------------------------------------------- the run

def bench_jobs(work, vdd, vddq, points=AC_POINTS, max_step=MAX_STEP, optran_step=OPTRAN_STEP):
    """The bench's runs as jobs (model.schedule): the ZQ codes (model.stage.zq_jobs), slice B's
    start and stages (which need no code), slice A's start and stages at the codes, the
    termination alone. Each job runs in its own folder under work, its decks including the
    header, cells and levels of its context (model.decks.Context.includes)."""
    rx = Slice("b", "rx", vdd=vdd, vddq=vddq)

    def tx_slice(done):
        return Slice("a", "tx", zq=done["codes"][1], ffe=FFE_CODES[0], vdd=vdd, vddq=vddq)

    def start(sl):
        def work_(ctx, done):
            target = sl(done) if callable(sl) else sl
            raw = ctx.folder / "state.raw"
            if raw.exists():
                raw.unlink()
            ctx.run(start_deck(ctx.includes(*LEVELS), target, max_step), f"start_{target.name}")
            if not raw.is_file():
                raise SpiceError(f"slice {target.name}: the start run wrote no state")
            try:
                return padmeas.raw_last_point(raw.read_text())
            except ValueError as error:
                raise SpiceError(f"slice {target.name}: {error}")
        return work_

    def ac(sl, start_job):
        def work_(ctx, done):
            target = sl(done) if callable(sl) else sl
            names = list(stages(target))
            for name in names:
                for kind in ("ac", "op"):
                    stale = ctx.folder / f"{kind}_{name}.txt"
                    if stale.exists():
                        stale.unlink()
            ctx.run(ac_deck(ctx.includes(*LEVELS), target, done[start_job], points, optran_step), f"ac_{target.name}")
            nets = op_nets(target)
            out = {}
            for name in names:
                try:
                    freqs, v_pad = padmeas.read_ac(ctx.folder / f"ac_{name}.txt")
                    volts = padmeas.read_op(ctx.folder / f"op_{name}.txt", [f"v({node})" for node in nets.values()])
                except ValueError as error:
                    raise SpiceError(f"slice {target.name}, stage {name}: {error}")
                check_op(target, name, {key: volts[f"v({node})"] for key, node in nets.items()}, vdd, vddq)
                if freqs.size != points:
                    raise SpiceError(f"slice {target.name}, stage {name}: {freqs.size} .ac points, not {points}")
                try:
                    out[name] = stage_figures(freqs, v_pad)
                except ValueError as error:
                    raise SpiceError(f"slice {target.name}, stage {name}: {error}")
            return out
        return work_

    def term(ctx, done):
        m = decks.need(decks.measures(ctx.run(term_deck(ctx.includes(), vddq), "termination")), ["re", "im"],
                       "termination")
        return termination_ohm(m)

    return stage.zq_jobs(Path(work) / "zq", check=drvmeas.zq_codes) + [
        schedule.Job("start_a", start(tx_slice), ("codes",)),
        schedule.Job("start_b", start(rx)),
        schedule.Job("ac_a", ac(tx_slice, "start_a"), ("codes", "start_a")),
        schedule.Job("ac_b", ac(rx, "start_b"), ("start_b",)),
        schedule.Job("termination", term),
    ]


def figures(tx, rx, codes, term_ohm):
    """The printed figures from each slice's stages ({stage: stage_figures()}): see the module's text."""
    if not tx or not rx:
        raise SpiceError("a pad has no stage")
    rl_tx_state, rl_tx = padmeas.worst({k: v[0] for k, v in tx.items()})
    rl_rx_state, rl_rx = padmeas.worst({k: v[0] for k, v in rx.items()})
    cap_tx_state, cap_tx = padmeas.worst({k: v[2] for k, v in tx.items()}, larger=True)
    cap_rx_state, cap_rx = padmeas.worst({k: v[2] for k, v in rx.items()}, larger=True)
    out = {"return_loss_tx_db": rl_tx, "return_loss_rx_db": rl_rx, "pad_cap_ff": 1e15 * max(cap_tx, cap_rx),
           "pad_cap_tx_ff": 1e15 * cap_tx, "pad_cap_rx_ff": 1e15 * cap_rx,
           "return_loss_tx_ghz": 1e-9 * tx[rl_tx_state][1], "return_loss_rx_ghz": 1e-9 * rx[rl_rx_state][1],
           "termination_ohm": term_ohm,
           "rx_pad_ohm": rx[f"l1_{START_STATE}"][3], "tx_pad_ohm": tx[f"f{FFE_CODES[0]}_{START_STATE}"][3]}
    for state in SLICER_STATES:
        out[f"return_loss_tx_{state}_db"] = min(v[0] for k, v in tx.items() if k.endswith(f"_{state}"))
        out[f"return_loss_rx_{state}_db"] = min(v[0] for k, v in rx.items() if k.endswith(f"_{state}"))
        out[f"pad_cap_tx_{state}_ff"] = 1e15 * max(v[2] for k, v in tx.items() if k.endswith(f"_{state}"))
        out[f"pad_cap_rx_{state}_ff"] = 1e15 * max(v[2] for k, v in rx.items() if k.endswith(f"_{state}"))
    for f in FFE_CODES:
        out[f"return_loss_tx_ffe{f}_db"] = min(v[0] for k, v in tx.items() if k.startswith(f"f{f}_"))
    for level in RX_LEVELS:
        out[f"return_loss_rx_level{level}_db"] = min(v[0] for k, v in rx.items() if k.startswith(f"l{level}_"))
    out.update({f"zq_code_{leg[-1]}": codes[leg] for leg in drvmeas.ZQ_LEGS})
    return out, {"return_loss_tx": rl_tx_state, "return_loss_rx": rl_rx_state, "pad_cap_tx": cap_tx_state,
                 "pad_cap_rx": cap_rx_state}


def children_cpu():
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def main(argv=None):
    parser = argparse.ArgumentParser(description="pad bench (see the module's description)")
    parser.add_argument("--points", type=int, default=AC_POINTS, help="design runs: .ac points over the band")
    parser.add_argument("--max-step", type=float, default=MAX_STEP, help="design runs: the transients' largest step (s)")
    parser.add_argument("--optran-step", type=float, default=OPTRAN_STEP, help="design runs: the operating point's step (s)")
    args = parser.parse_args(argv)
    if args.points < 2 or (args.points - 1) % (AC_POINTS - 1):
        parser.error(f"--points must be {AC_POINTS - 1} k + 1, so that {F_CAP:g} Hz stays a grid point")
    header, netlist, work = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST"), Path(env("SIGNOFF_DIR"))
    corner, vdd, vddq = env("SIGNOFF_CORNER"), float(env("SIGNOFF_VDD")), float(env("SIGNOFF_VDDQ"))
    start = children_cpu()
    ctx = decks.Context(work, header, netlist, corner, vdd, vddq)
    done = schedule.run(bench_jobs(work, vdd, vddq, args.points, args.max_step, args.optran_step), ctx,
                        stage.WORKERS)
    codes = done["codes"][1]
    out, where = figures(done["ac_a"], done["ac_b"], codes, done["termination"])
    out["bench_cpu_s"] = children_cpu() - start
    for pad, stage_table in (("tx", done["ac_a"]), ("rx", done["ac_b"])):
        for name, (rl, f_rl, cap, r) in stage_table.items():
            print(f"pad: {pad} {name}: return loss {rl:.3f} dB at {f_rl / 1e9:.2f} GHz, {1e15 * cap:.3f} fF, "
                  f"{r:.2f} ohm at {F_LO / 1e9:g} GHz", file=sys.stderr)
    print("pad: worst stages: " + ", ".join(f"{k} {v}" for k, v in where.items()), file=sys.stderr)
    print("pad: CPU seconds: " + ", ".join(f"{k} {v:.1f}" for k, v in ctx.cpu.items()), file=sys.stderr)
    for k, v in out.items():
        if not math.isfinite(v):
            raise SpiceError(f"{k} is not finite")
    for k, v in out.items():
        print(f"{k} = {v:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (SpiceError, ValueError, OSError) as error:
        print(f"pad bench failed: {error}".splitlines()[0], file=sys.stderr)
        sys.exit(1)
