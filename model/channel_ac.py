"""Block simulation of the channel (spice/channel.sp) for the model: its S-parameters between
the victim's two ends and both neighbours' near ends, as a scikit-rf Network.

Four .ac copies of the channel in one deck, each driven at one port from 1 V behind 50 ohm,
every other port closed by 50 ohm (the neighbours' far ends stay closed by 50 ohm, as the lane
closes them): port 0 the victim's tx, 1 its rx, 2 neighbour a1's tx, 3 neighbour a2's tx.
S_kj = 2 V_kj - delta_kj (model.channel). The grid df, 2 df, ..., N df (df = 25 MHz to 80 GHz)
holds a period of 40 ns in time, far beyond the pulse responses' reflections.
"""
import numpy as np

from icdqlink.spice import SpiceError
from model import channel

DF = 25e6
POINTS = 3200
PORTS = ("tx", "rx", "a1tx", "a2tx")
CLOSED = ("a1rx", "a2rx")


def deck(ctx):
    lines = ["* channel S-parameters for the model (model/channel_ac.py)", *ctx.includes("channel")]
    cols = []
    for j, driven in enumerate(PORTS):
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
    v = np.zeros((f.size, n, n), complex)
    for k in range(n):
        for j in range(n):
            v[:, k, j] = w[f"re{k}{j}"] + 1j * w[f"im{k}{j}"]
    if abs(f[0] - DF) > 1e-3 * DF or f.size != POINTS:
        raise SpiceError("channel_ac: the frequency grid is not the one asked for")
    return channel.network(f, channel.s_from_port_voltages(v), name="channel")
