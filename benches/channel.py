"""Bench `channel`: the channel alone (board and package, fixed over corners), as the
specification's Part 2, "How each row is measured", channel, defines its figures.

Runs benches/channel_ac.sp and benches/channel_tran.sp through the sign-off's header and netlist
($SIGNOFF_HEADER, $SIGNOFF_NETLIST) in $SIGNOFF_DIR and prints, on stdout only:
    loss_8ghz_db     -20 log10 |S21| at 8 GHz, die pad to die pad, 50 ohm ports, 200 fF excluded
    pulse_error_pct  RMS difference of the ladder's transient response to a one-UI pulse
                     (62.5 ps, 12 ps edges) and that pulse through the inverse FFT of its S21
                     (the model's own transform, model.channel), as a share of the peak
    fext_8ghz_db     20 log10 (|S_a1| + |S_a2|) at 8 GHz, each neighbour's far-end coupling
A failed simulation, a missing or garbled waveform or a failed measure ends the bench with a
one-line reason on stderr, exit status 1, and no figure.
"""
import os
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from icdqlink import channel as ch  # noqa: E402
from icdqlink.spice import SpiceError, read_wrdata, run  # noqa: E402
from model import channel as model_channel  # noqa: E402

# The transient deck's pulse: 1 V open circuit behind 50 ohm, so 0.5 V incident.
PULSE = dict(amplitude=0.5, width=62.5e-12, edge=12e-12, start=100e-12)
AC_COLUMNS = ["s21_re", "s21_im", "s11_re", "s11_im", "fa1_re", "fa1_im", "fa2_re", "fa2_im"]


def deck(name, header, netlist, folder):
    text = (ROOT / "benches" / f"{name}.sp").read_text()
    for key, value in (("@HEADER@", header), ("@NETLIST@", netlist), ("@SPICE@", ROOT / "spice"),
                       ("@OUT@", folder)):
        text = text.replace(key, str(value))
    return text


def simulate(folder, header, netlist):
    """Run both decks in `folder`; returns the AC data (f, S21, S11, S_a1, S_a2) and the
    transient (t, v_rx, v_source, and the far ends of both neighbours while the victim is
    driven, for the model's crosstalk cursors), and the CPU seconds of each run."""
    folder = Path(folder).resolve()
    for path in (header, netlist):
        if not Path(path).is_file():
            raise SpiceError(f"{path}: missing")
    seconds = {}
    for name in ("channel_ac", "channel_tran"):
        (folder / f"{name}.txt").unlink(missing_ok=True)   # no stale waveform can stand in
        t0 = os.times()
        run(deck(name, header, netlist, folder), folder, name)
        t1 = os.times()
        seconds[name] = (t1.children_user + t1.children_system) - (t0.children_user + t0.children_system)
    ac = read_wrdata(folder / "channel_ac.txt", AC_COLUMNS)
    tran = read_wrdata(folder / "channel_tran.txt", ["v(v_rx)", "v(sv)", "v(v_a1rx)", "v(v_a2rx)"])
    data = dict(f=ac["time"],
                s21=ac["s21_re"] + 1j * ac["s21_im"],
                s11=ac["s11_re"] + 1j * ac["s11_im"],
                s_a1=ac["fa1_re"] + 1j * ac["fa1_im"],
                s_a2=ac["fa2_re"] + 1j * ac["fa2_im"],
                t=tran["time"], v_rx=tran["v(v_rx)"], v_src=tran["v(sv)"],
                v_a1_rx=tran["v(v_a1rx)"], v_a2_rx=tran["v(v_a2rx)"])
    return data, seconds


def reference_pulse(f, s21):
    """The pulse through S21 by the model's own code (model.channel): scikit-rf's step response
    of S21, superposed over the pulse's samples."""
    t, s = model_channel.step_response(f, s21)
    x = model_channel.sampled(0.0, t[1] - t[0], lambda u: ch.pulse_wave(u, **PULSE), 1e-9)
    return model_channel.response(t, s, 0.0, x)


def figures(data):
    """The three figures, from the simulated data."""
    # The deck's source must be the pulse the reference uses (open circuit = twice the incident).
    expected = 2 * ch.pulse_wave(data["t"], **PULSE)
    if np.max(np.abs(data["v_src"] - expected)) > 0.01:
        raise SpiceError("the transient's source is not the reference pulse")
    t_ref, y_ref = reference_pulse(data["f"], data["s21"])
    return {
        "loss_8ghz_db": ch.loss_db(data["f"], data["s21"], 8e9),
        "pulse_error_pct": ch.pulse_error_pct(data["t"], data["v_rx"], t_ref, y_ref),
        "fext_8ghz_db": ch.fext_db(data["f"], data["s_a1"], data["s_a2"], 8e9),
    }


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = os.environ["SIGNOFF_DIR"]
    except KeyError as missing:
        print(f"channel: {missing.args[0]} is not set (run through signoff)", file=sys.stderr)
        return 1
    try:
        data, seconds = simulate(folder, header, netlist)
        result = figures(data)
    except Exception as failure:  # any failure ends the bench with one line and no figure
        reason = str(failure).splitlines()[0] if str(failure) else type(failure).__name__
        print(f"channel: {reason}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    print("channel: CPU seconds " + ", ".join(f"{k} {v:.1f}" for k, v in seconds.items()), file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
