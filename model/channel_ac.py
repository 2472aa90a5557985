"""Block simulation of the channel (spice/channel.sp) for the model: its S-parameters between
the victim's two ends and both neighbours' near ends, as a scikit-rf Network.

Ports: 0 the victim's tx, 1 its rx, 2 neighbour a1's tx, 3 neighbour a2's tx (the neighbours'
far ends stay closed by 50 ohm, as the lane closes them). Three .ac copies of the channel in one
deck, each driven at one of ports 0, 1 and 2 (DRIVEN) from 1 V behind 50 ohm, every other port
closed by 50 ohm: S_kj = 2 V_kj - delta_kj (model.channel). The fourth column, port 3 driven, is
not run: the channel is passive and reciprocal (R, L, C and mutual inductance alone, so S_k3 =
S_3k), and spice/channel.sp draws both neighbours alike about the victim (every section's a1 and
a2 lines with the same values and the same coupling to it), so that S_33 = S_22. Against a run
of the fourth copy, the filled column differs by far less than any figure's digits
(docs/model.md, "CPU of the model stage, third pass"). The grid df, 2 df, ..., N df (df = 25 MHz
to 80 GHz) holds a period of 40 ns in time, far beyond the pulse responses' reflections.
"""
import numpy as np

from icdqlink.spice import SpiceError
from model import channel

DF = 25e6
POINTS = 3200
PORTS = ("tx", "rx", "a1tx", "a2tx")
DRIVEN = 3                               # ports 0 .. 2 driven; port 3's column by reciprocity (fill())
CLOSED = ("a1rx", "a2rx")


def deck(ctx):
    lines = ["* channel S-parameters for the model (model/channel_ac.py)", *ctx.includes("channel")]
    cols = []
    for j, driven in enumerate(PORTS[:DRIVEN]):
        nodes = {p: f"c{j}_{p}" for p in PORTS + CLOSED}
        lines += [f"vs{j} s{j} 0 dc 0 ac 1", f"rs{j} s{j} {nodes[driven]} 50"]
        for p in PORTS + CLOSED:
            if p != driven:
                lines.append(f"r{j}_{p} {nodes[p]} 0 50")
        lines.append(f"x{j} {nodes['tx']} {nodes['rx']} {nodes['a1tx']} {nodes['a1rx']} {nodes['a2tx']} {nodes['a2rx']} 0 channel")
        for k, p in enumerate(PORTS):
            lines += [f"let re{k}{j} = real(v({nodes[p]}))", f"let im{k}{j} = imag(v({nodes[p]}))"]
            cols += [f"re{k}{j}", f"im{k}{j}"]
    lets = [l for l in lines if l.startswith("let ")]
    lines = [l for l in lines if not l.startswith("let ")]
    lines += [".control", f"ac lin {POINTS} {DF:.6g} {DF * POINTS:.6g}", *lets, "set wr_singlescale", "set wr_vecnames",
              "wrdata channel_ac.waves.txt " + " ".join(cols), ".endc", ".end"]
    return "\n".join(lines) + "\n", cols


def network(ctx):
    text, cols = deck(ctx)
    ctx.run(text, "channel_ac")
    w = ctx.waves("channel_ac", cols)
    f = w["time"]
    n = len(PORTS)
    v = np.zeros((f.size, n, DRIVEN), complex)
    for k in range(n):
        for j in range(DRIVEN):
            v[:, k, j] = w[f"re{k}{j}"] + 1j * w[f"im{k}{j}"]
    if abs(f[0] - DF) > 1e-3 * DF or f.size != POINTS:
        raise SpiceError("channel_ac: the frequency grid is not the one asked for")
    return channel.network(f, channel.s_from_port_voltages(fill(v)), name="channel")


def fill(v):
    """The port voltages v[f, k, j] (port k, port j driven) of the three columns run, with the
    fourth (port 3 driven) by reciprocity, V_k3 = V_3k, and the neighbours' symmetry, V_33 = V_22:
    [f, 4, 4]. Anything but four rows of three driven ports is refused."""
    v = np.asarray(v)
    if v.ndim != 3 or v.shape[1:] != (len(PORTS), DRIVEN):
        raise SpiceError(f"channel_ac: port voltages of shape {v.shape[1:]}, not ({len(PORTS)}, {DRIVEN})")
    out = np.zeros(v.shape[:1] + (len(PORTS), len(PORTS)), complex)
    out[:, :, :DRIVEN] = v
    for k in range(DRIVEN):
        out[:, k, 3] = v[:, 3, k]
    out[:, 3, 3] = v[:, 2, 2]
    return out
