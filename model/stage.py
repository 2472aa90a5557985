"""The model's stage of a run (the training hand-off, "The sequence in one run", steps 1 to 5):

 1. block simulations of the ZQ replica (model.zq) -> the zq view (model.view);
 2. the logic in mode zq (icdqlink.logicsim) -> the ZQ codes;
 3. block simulations at those codes: the channel (model.channel_ac), the pads (model.pads),
    the receive equaliser (model.ctle),
    the driver's levels, FFE taps and edges (model.driver), the reference DAC (model.refdac),
    the slicers (model.slicer) and the strobe path (model.strobe);
 4. peak-distortion analysis (model.pda) at every FFE code; the FFE code that opens the worst
    eye most; at that code, each slicer's levels at its sampling instant at every delay code ->
    the train view;
 5. the logic in mode train -> trims, references, delay code, idle exit count; the model's eye,
    margins and budget (model.budget) at the trained codes, the budget's slicer offset the
    residual after the logic's trim over slicers whose offsets span the trim's reach
    (model.residual).

The train view carries the nominal slicers' own trim table at the corner (model.slicer.trim_table),
so that the logic's trim search acts on it, and the lane runs on the trims it finds. The lane's
neighbours run at the alignment that peak-distortion analysis finds worst for the victim
(neighbour_alignment): each neighbour's phase over one UI at which its crosstalk spreads most
(model.pda.crosstalk_extremes), put on the worst eye's best instant.

run(folder, header, netlist, corner, vdd, vddq) -> Result. Every figure comes from simulations
of this run at this corner; nothing is kept from another run.

Steps 1 to 3 run side by side (model.schedule, block_jobs()): at most WORKERS ngspice runs at
once, each in its own folder under the run's blocks folder, each started once the results that
its deck holds are there (the driver's runs and the pads wait for the codes, the slicers, the
DAC's output pole and the strobe run for the DAC's levels; the rest need nothing). They run the
decks that one run after the other would run, on the same inputs, so every figure is the same.
The logic's training (step 5) runs while the figures before it are written.
"""
import math
import os
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from icdqlink import logicsim
from icdqlink.spice import SpiceError
from model import (budget, channel_ac, ctle, decks, driver, noise, pads, pattern, pda, refdac, residual, responses,
                   schedule, slicer, strobe, view, zq)

UI = 62.5e-12
WORD = 1e-9
ZQ_REF_OHM = 300.0
# ngspice runs at once in the block simulations (one thread each); MODEL_PARALLEL changes it for
# design runs (1: one run after the other)
WORKERS = int(os.environ.get("MODEL_PARALLEL", "3"))
# The lane's neighbour sources (benches/lane.sp) launch their symbols 905 ps after a rise of the
# bench clocks, with 15 ps ramps (50 % 7.5 ps later); the driver's symbols start 875 ps after it
# plus the clock buffer, the mux and the driver (the transmit rail's contract): the neighbours
# lead the victim by launch - 37.5 ps.
NEIGHBOUR_AFTER_WORD = 905e-12 + 7.5e-12 - 875e-12


@dataclass
class Result:
    codes: dict                    # zq_a..zq_d, ref [4], trim [4], delay, ffe, neighbour_shift [2] (s): what the
                                   # lane runs on
    eye_height_mv: float           # the worst eye on the lane's own pattern (model.pattern), the
    eye_width_ps: float            # figure to hold against the lane's transistor eye
    eye: str                       # "lower" or "upper"
    pda_eye_height_mv: float       # the worst eye over every pattern (peak distortion)
    pda_eye_width_ps: float
    pda_eye: str
    timing_margin_ui: float
    noise_mv_rms: float
    rj_ps_rms: float
    idle_exit_word_clocks: int
    budget: list
    budget_md: str
    figures: dict = field(default_factory=dict)
    # on the lane's own checked symbols (model.pattern): both eyes, the waveform, and what each
    # trained slicer does there, for the lane's comparison (benches/lane.py)
    eye_lower_mv: float = None
    eye_upper_mv: float = None
    lane_wave: object = None       # model.pattern.LaneWave
    sample_times: list = None      # slicers 0..3 at the trained delay: after the launch of the symbol sampled (s)
    thresholds: list = None        # slicers 0..3: dac[ref] - offset, referred to the input (V)
    slicer_instant: list = None    # slicers 0..3: the sampling instant after the clock's fall (s)
    slicer_offset: list = None     # slicers 0..3: the slicer's own offset at its trained trim code (V): its
                                   # block run's offset at the middle code less its trim table's rise there


def _zq_view(ctx, folder, zqr):
    data = {"corner": ctx.corner, "vddq": ctx.vddq, "zq_ref_ohm": ZQ_REF_OHM, **zqr}
    return view.write(Path(folder) / "view_zq.txt", data, "zq")


def zq_logic(ctx, folder, zqr):
    """Step 2: the zq view of step 1's records (folder/view_zq.txt), and the logic in mode zq on
    it (in folder/logic): the codes record as icdqlink.logicsim.run returns it, zq_fail included
    (the caller decides what a failure flag means)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    return logicsim.run(_zq_view(ctx, folder, zqr), folder / "logic", "zq")


def trim_residual(dac, offsets, refs, lo, hi, eye):
    """The trained thresholds against the eyes at the trained delay. lo[s, level], hi[s, level]:
    each slicer's extremes there. A slicer's threshold is dac[ref] - offset (it decides 1 when
    vin + offset > dac); its residual is the threshold less its eye's centre, its margin the
    nearer level's distance. Returns (the residual of largest magnitude among the two slicers of
    `eye`, [margin of each slicer])."""
    residuals, margins = [], []
    for s in range(4):
        below, above = (0, 1) if s < 2 else (1, 2)
        thr = dac[refs[s]] - offsets[s]
        residuals.append(thr - 0.5 * (lo[s, above] + hi[s, below]))
        margins.append(min(lo[s, above] - thr, thr - hi[s, below]))
    mine = (0, 1) if eye == "lower" else (2, 3)
    return max((residuals[s] for s in mine), key=abs), margins


def sampling_times(st, launch, centre, codes=range(64), later=(0.0, 0.0, 0.0, 0.0)):
    """Each slicer's sampling instant at each delay code, relative to the launch of the symbol it
    samples (its Thevenin source's 50 % crossing), taken within half a UI of the symbol's
    centre: [code][slicer] (slicers 0, 2 even, 1, 3 odd). The strobe run's phases hold slicer
    0's sampling instant after its clock's fall; later[s] is how much later slicer s samples
    after its own clock's fall (its own instant less slicer 0's, model.slicer)."""
    if len(later) != 4:
        raise ValueError("one instant for each of the four slicers")
    out = np.zeros((len(codes), 4))
    for i, c in enumerate(codes):
        for s in range(4):
            ph = (st["odd_phase"] if s % 2 else st["even_phase"]) + st["delay"][c] - launch + later[s]
            out[i, s] = centre + ((ph - centre + UI / 2) % UI) - UI / 2
    return out


def eye_noise(slicer_noise, sigma_pad):
    """The noise at each eye's slicers: their own devices' at that eye's threshold (model.noise,
    [lower, upper]) and the pad's, independent, so added in quadrature: {eye: sigma}."""
    if len(slicer_noise) != 2:
        raise SpiceError(f"the slicers' noise at {len(slicer_noise)} thresholds, not 2")
    return {eye: math.hypot(r["sigma"], sigma_pad) for eye, r in zip(("lower", "upper"), slicer_noise)}


def eye_budget(r, times, name, offset_residual, sigma_n, sigma_rj, st):
    """The budget of eye `name` (model.budget.table) with the strobe run's duty and the greatest of
    its delay steps: the trained instant lies within half of the largest step of the one aimed
    at, each side."""
    return budget.table(r, times, name, offset_residual, sigma_n, sigma_rj, st["duty"], float(np.max(st["steps"])))


def neighbour_alignment(worst_phases, t0, sample_time, default_phase):
    """Each neighbour's launch relative to the victim's (s) that puts the phase at which its
    crosstalk spreads most (worst_phases: model.pda.crosstalk_extremes' phase of each, on its
    pulse response's grid starting at t0) on the victim's sampling instant sample_time (after
    the victim's launch): the crosstalk of neighbour symbol k launched at phase + k UI reaches
    sample_time at x(sample_time - phase - k UI), its worst samples where sample_time - phase is
    t0 + worst_phase modulo the UI. Returns ([phase of each], [its shift from default_phase, the
    lane's own launch of the neighbours, within half a UI either way])."""
    phases, shifts = [], []
    for phi in worst_phases:
        phase = (sample_time - t0 - phi) % UI
        shift = (phase - default_phase + UI / 2) % UI - UI / 2
        phases.append(default_phase + shift)
        shifts.append(shift)
    return phases, shifts


def trim_rise(table, trims):
    """Each slicer's trim rise at its code: table[s][trims[s]] (V)."""
    if len(table) != 4 or len(trims) != 4:
        raise SpiceError("a trim table and a trim code for each of the four slicers")
    return [float(table[s][int(trims[s])]) for s in range(4)]


def _cpu_so_far():
    import resource
    own, kids = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + kids.ru_utime + kids.ru_stime


def pretrain(folder, corner, codes, ffe, by_ffe, t, er, ef, levels, xs, vddq, phi, sigma_eye, sigma_rj, st, sl,
             edges, settle_words, cpu, dac_tau, dac_bound, blocks_wall=None):
    """The figures that the model has before the logic's training, in model_pretrain.md in the run
    folder (kept whether or not the training then succeeds): the ZQ codes, the eyes at every FFE
    code, the eye on the lane's pattern at every FFE code, the settling, and the
    budget at both codes with the trim's row left at zero (the trim comes from the training)."""
    lines = [f"# The model before training, corner {corner} (written by model/stage.py)", "",
             f"ZQ codes from the logic on the model: A {codes['zq_a']} B {codes['zq_b']} C {codes['zq_c']} D {codes['zq_d']}",
             f"FFE code chosen: {ffe}", "", "| FFE code | worst eye (peak distortion) | height mV | width ps |", "|---|---|---|---|"]
    for f, (eye, _, _) in by_ffe.items():
        lines.append(f"| {f} | {eye.name} | {1e3 * eye.height:.2f} | {1e12 * eye.width:.2f} |")
    lines += ["", "| FFE code | tap weight | eye on the lane's pattern | height mV | width ps |", "|---|---|---|---|---|"]
    for f in by_ffe:
        h, w, name = pattern.eye(t, er, ef, levels["v"][f], xs, vddq, phi, centre=by_ffe[f][2])
        lines.append(f"| {f} | {driver.tap_weight(f):.3f} | {name} | {1e3 * h:.2f} | {1e12 * w:.2f} |")
    noise_text = ("noise and random jitter not run (the lane bench's model stage: the budget is the model "
                  "bench's)" if sigma_eye is None else
                  f"noise {1e3 * sigma_eye['lower']:.3f} (lower eye) and {1e3 * sigma_eye['upper']:.3f} (upper) mV rms, "
                  f"random jitter {1e12 * sigma_rj:.3f} ps rms")
    lines += ["", noise_text + ", aperture "
              f"{1e12 * sl['aperture']:.2f} ps, duty {1e12 * st['duty']:.2f} ps, delay step {1e12 * np.min(st['steps']):.2f} to "
              f"{1e12 * np.max(st['steps']):.2f} ps, range {1e12 * (st['delay'][-1] - st['delay'][0]):.1f} ps",
              "settling after idle exit (ps): " + ", ".join(f"{k} {1e12 * v:.0f}" for k, v in st["settle"].items()) +
              f" (the strobe run), driver {1e12 * edges['settle']:.0f}, the DACs' bound from their pole "
              f"{1e12 * dac_bound:.0f} (tau {1e12 * dac_tau:.0f}); {settle_words} word clocks",
              "ngspice CPU seconds of the block simulations: " + ", ".join(f"{k} {v:.1f}" for k, v in cpu.items()) +
              f"; in all {sum(cpu.values()):.1f}; this process and every run it started (the logic's zq run "
              f"included) so far: {_cpu_so_far():.1f}" +
              (f"; wall seconds to the end of the block simulations: {blocks_wall:.1f}" if blocks_wall is not None else ""),
              ""]
    for f in sorted({0, ffe}) if sigma_eye is not None else ():
        eye, r, centre = by_ffe[f]
        times = centre + np.arange(-UI, UI, 0.25e-12)
        rows, _, _ = eye_budget(r, times, eye.name, 0.0, sigma_eye[eye.name], sigma_rj, st)
        lines.append(budget.markdown(rows, f"Budget of the {eye.name} eye at {corner}, FFE code {f}, before the trim "
                                           "(its row at zero), model"))
    (Path(folder) / "model_pretrain.md").write_text("\n".join(lines) + "\n")


def choose_ffe(worst_eyes):
    """The FFE code whose worst eye (peak distortion) opens most: {code: eye with .height (V) and
    .width (s)} -> the code of the largest height x width (a closed eye counts as zero), then the
    greater height, then the smaller code. An empty table raises ValueError."""
    if not worst_eyes:
        raise ValueError("no FFE code to choose from")
    def key(code):
        e = worst_eyes[code]
        area = max(e.height, 0.0) * max(e.width, 0.0)
        return (area, e.height, -code)
    return max(worst_eyes, key=key)


def zq_jobs(folder, check=None):
    """Steps 1 and 2 as jobs (model.schedule): the references first, then the comparator's offset
    and its trim table (model.zq.comparator: one DC deck) and the legs at them, then the logic in mode zq on the zq view (in folder). The job "codes"
    gives (the zq view's records, the codes {zq_a .. zq_d}): check(the logic's codes record)
    where given (it raises on a record it refuses), else the record's codes, failing where the
    logic's ZQ calibration raised its failure flag."""
    def codes(ctx, done):
        zqr = zq.records(done["zq_vref"], done["zq_offset"], done["zq_legs"])
        found = zq_logic(ctx, folder, zqr)
        if check is not None:
            return zqr, check(found)
        if found["zq_fail"]:
            raise SpiceError(f"the logic's ZQ calibration failed on the model at {ctx.corner}")
        return zqr, {k: found[k] for k in ("zq_a", "zq_b", "zq_c", "zq_d")}
    return [
        schedule.Job("zq_vref", lambda c, d: zq.references(c)),
        schedule.Job("zq_offset", lambda c, d: zq.comparator(c, d["zq_vref"]), ("zq_vref",)),
        schedule.Job("zq_legs", lambda c, d: zq.leg_resistances(c, d["zq_vref"]), ("zq_vref",)),
        schedule.Job("codes", codes, ("zq_vref", "zq_offset", "zq_legs"), spice=False),
    ]


def _nominal(dac, vddq, gain=1.0):
    """The DAC code nearest each slicer's threshold at its own input: the threshold at the pad
    (model.slicer.thresholds) times the receive equaliser's DC gain."""
    return [int(np.argmin(np.abs(dac - gain * v))) for v in slicer.thresholds(vddq)]


def _at_slicer(done, vddq):
    return _nominal(done["refdac"], vddq, done["ctle"]["gain"])


def _zq_codes(done):
    return dict(done["codes"][1])


def _strobe_jitter(c, d):
    """The strobe path's jitter (model.noise) on the strobe run's waveforms; where that fails (a
    path whose slicer clocks have not settled within its run has no crossings to weigh) the error
    is returned, not raised: strobe.figures() then measures the restart in the long run
    (NoRestart), and run() raises any other path's error when it reads the jitter. (A receiver
    that has not restarted stops the strobe job itself: blocks().)"""
    try:
        return noise.strobe_jitter(c, d["strobe"], strobe.T_SWITCH, strobe.T_END)
    except SpiceError as error:
        return error


# The runs that only the noise and jitter of the budget need (timing_margin_ui, noise_mv_rms,
# rj_ps_rms: the model bench's rows): the lane bench's model stage (run(..., with_budget=False)) needs
# the codes, the model's eye on the lane's pattern and the slicers' instants and offsets, none of
# which these runs enter (the training's view holds the peak-distortion extremes, no noise).
BUDGET_ONLY = ("slicer_devnoise", "strobe_jitter")


def block_jobs(folder, vddq, with_budget=True):
    """Steps 1 to 3 as jobs, in the order in which the ready ones start (the longest chains
    first: the ZQ runs, which the codes and so the driver's runs wait for; the strobe run, the
    longest alone; then the driver's runs at the codes; the rest fill in). What each needs: the
    driver's levels and edges and the pads need the codes; the driver's edge run needs its
    clock-to-q run; the DAC's output pole, the slicers and the strobe run need the DAC's levels
    and the equaliser's DC gain (the codes nearest the thresholds at the slicers' input); the
    channel, the equaliser, the slicers' noise, the strobe receiver's coupling, the DAC and the
    mux's clock-to-q need nothing. The slicers' sampling instant and
    aperture, the DAC's LSB and pole and the receiver's coupling enter the noise's and the
    strobe run's figures only afterwards (their decks do not hold them: blocks()). Without the
    budget (the lane's model stage), the runs that only the budget's noise and jitter need
    (BUDGET_ONLY) are left out."""
    jobs = zq_jobs(folder) + [
        schedule.Job("refdac", lambda c, d: refdac.levels(c)),
        schedule.Job("ctle", lambda c, d: ctle.response(c)),
        schedule.Job("strobe", lambda c, d: strobe.waves(c, _at_slicer(d, vddq)[:2]), ("refdac", "ctle")),
        schedule.Job("driver_edges", lambda c, d: driver.edges(c, _zq_codes(d), d["driver_ckq"]), ("codes", "driver_ckq")),
        schedule.Job("driver_levels", lambda c, d: driver.levels(c, _zq_codes(d)), ("codes",)),
        schedule.Job("pads", lambda c, d: pads.loads(c, _zq_codes(d)), ("codes",)),
        schedule.Job("driver_ckq", lambda c, d: driver.clock_to_q(c)),
        schedule.Job("slicer", lambda c, d: slicer.measure(c, d["refdac"], _at_slicer(d, vddq)), ("refdac", "ctle")),
        schedule.Job("slicer_trim", lambda c, d: slicer.trim_table(c, d["refdac"], _at_slicer(d, vddq)), ("refdac", "ctle")),
        schedule.Job("channel_ac", lambda c, d: channel_ac.network(c)),
        schedule.Job("refdac_z", lambda c, d: refdac.output_pole(c, _at_slicer(d, vddq)[0]), ("refdac", "ctle")),
        schedule.Job("slicer_noise", lambda c, d: slicer.noise_spectrum(c)),
        # at the slicers' own input levels: the thresholds through the receive equaliser's DC gain
        schedule.Job("slicer_devnoise",
                     lambda c, d: noise.slicer_noises(c, [d["ctle"]["gain"] * v for v in slicer.thresholds(vddq)[1:3]]),
                     ("ctle",)),
        schedule.Job("strobe_rx", lambda c, d: strobe.rx_coupling(c)),
        schedule.Job("strobe_jitter", _strobe_jitter, ("strobe",)),
    ]
    return jobs if with_budget else [j for j in jobs if j.name not in BUDGET_ONLY]


# The order of the runs in the CPU record (model_pretrain.md): the sequence's.
CPU_ORDER = ("zq_vref", "zq_offset", "zq_legs", "channel_ac", "pads", "ctle", "driver_levels", "driver_ckq", "driver_edges",
             "refdac", "refdac_z", "slicer", "slicer_trim", "slicer_noise", "slicer_devnoise", "strobe_rx", "strobe",
             "strobe_jitter")


def blocks(ctx, folder, workers=None, with_budget=True):
    """Steps 1 to 3: every block simulation at the corner and the logic's zq run, at most
    `workers` ngspice runs at once (WORKERS unless given), each in its own folder under
    ctx.folder; the CPU record of each run goes to ctx.cpu, in the sequence's order. Returns
    {"zq": the zq view's records, "codes": A B C D, "channel": its Network, "loads": the pads,
    "eq": the receive equaliser's record (model.ctle),
    "levels", "edges": the driver's, "dac": the DAC's levels, "dac_tau": its output pole,
    "slicer": offsets, instant and aperture, "trim": the slicers' trim table (model.slicer.trim_table),
    "sigma_pad": the pad's noise, "slicer_noise": the
    slicers' own noise at each threshold (model.noise), "strobe": the strobe run's
    figures}."""
    try:
        done = schedule.run(block_jobs(folder, ctx.vddq, with_budget), ctx, WORKERS if workers is None else workers)
    except strobe.NoRestart as stopped:
        if stopped.settle is not None:
            raise
        # the strobe path has not restarted (told from its receiver's run, model.strobe.waves):
        # the schedule has stopped the other runs, none of whose figures the bench prints then;
        # the receiver's settling from the long restart run (model.strobe.long_restart)
        sub = ctx.sub("strobe")
        try:
            strobe.long_restart(sub, stopped)
        finally:
            for name, seconds in sub.cpu.items():
                ctx.cpu[name] = ctx.cpu.get(name, 0.0) + seconds
    order = {name: k for k, name in enumerate(CPU_ORDER)}
    ordered = dict(sorted(ctx.cpu.items(), key=lambda kv: order.get(kv[0], len(order))))
    ctx.cpu.clear()
    ctx.cpu.update(ordered)
    dac = done["refdac"]
    sl = done["slicer"]
    _, dac_tau = done["refdac_z"]
    return {"zq": done["codes"][0], "codes": _zq_codes(done), "channel": done["channel_ac"], "loads": done["pads"],
            "eq": done["ctle"],
            "levels": done["driver_levels"], "edges": done["driver_edges"], "dac": dac, "dac_tau": dac_tau,
            "slicer": sl, "trim": done["slicer_trim"], "sigma_pad": slicer.noise_sigma(done["slicer_noise"], sl["aperture"]),
            "slicer_noise": done.get("slicer_devnoise"), "jitter": done.get("strobe_jitter"),
            "strobe": strobe.figures(ctx, done["strobe"], sl["instant"], float(np.mean(np.diff(dac))), dac_tau,
                                     done["strobe_rx"])}


def run(folder, header, netlist, corner, vdd, vddq, workers=None, with_budget=True):
    """The model at the corner (steps 1 to 5 above): a Result. With with_budget=False (the lane
    bench's model stage) the runs that only the budget's noise and jitter need are not run, and
    timing_margin_ui, noise_mv_rms and rj_ps_rms are NaN (the model bench prints them; the lane
    prints none of them): the codes, the model's eyes on the lane's pattern and the slicers'
    instants and offsets are the same either way."""
    folder = Path(folder).resolve()
    ctx = decks.Context(folder / "blocks", header, netlist, corner, float(vdd), float(vddq))
    figures = {}
    started = time.monotonic()

    # 1 to 3: ZQ, the codes, and the block simulations at them (model.schedule: side by side)
    b = blocks(ctx, folder, workers, with_budget)
    blocks_wall = time.monotonic() - started
    zqr, codes, ntwk, loads, levels, edges = b["zq"], b["codes"], b["channel"], b["loads"], b["levels"], b["edges"]
    dac, dac_tau, sl, st = b["dac"], b["dac_tau"], b["slicer"], b["strobe"]
    lsb = float(np.mean(np.diff(dac)))
    # the noise at each eye's slicers: their own devices at that threshold (model.noise) and
    # the pad's, which are independent (added in quadrature)
    sigma_pad = b["sigma_pad"]
    sigma_eye = sigma_rj = None
    if with_budget:
        sigma_eye = eye_noise(b["slicer_noise"], sigma_pad)
        # the strobe path's own jitter (model.noise) at each delay code, with the pads' and the
        # coupling's; before the training the worst code's, after it the trained code's
        if isinstance(b["jitter"], Exception):
            raise b["jitter"]
        jitter = dict(b["jitter"])
        ends = jitter.pop("_ends")
        extra = noise.strobe_extra_variance(ctx, sigma_pad, st["slope"])
        rj_at = lambda code: max(noise.path_jitter(jitter, strobe.STAGE_BITS, code, extra))
        sigma_rj = max(rj_at(c) for c in range(64))

    # 4: PDA at every FFE code
    eq = b["eq"]
    t, er, ef, xs = responses.build(ntwk, loads, edges, sl["aperture"] / 0.6, eq)
    # each level with its own source resistance into the lane's DC load (model.responses,
    # equation (2)): the responses carry the middle level's
    r_load = responses.dc_load(ntwk, loads, eq)
    levels = dict(levels, v={f: responses.source_levels(levels["v"][f], levels["z"][f], loads["r_drv"], r_load)
                             for f in levels["v"]})
    figures["driver_dc_load_ohm"] = r_load
    figures.update({f"zout_level{a}_ohm": float(levels["z"][0][a, a]) for a in range(3)})
    x_lo = x_hi = 0.0
    worst_phases = []
    for k, x in enumerate(xs):
        lo, hi, phi = pda.crosstalk_extremes(t, x, UI, vddq / 2)
        x_lo, x_hi = x_lo + lo, x_hi + hi
        worst_phases.append(phi)
        figures[f"xtalk{k + 1}_mv"] = 1e3 * (hi - lo)
    by_ffe = {}
    for f in driver.FFE_CODES:
        r = pda.Responses(t, er, ef, levels["v"][f], UI, (x_lo, x_hi))
        centre = pda.symbol_centre(r)
        times = centre + np.arange(-UI, UI, 1e-12)
        lo, hi = pda.extremes(r, times)
        low, up = pda.eyes(times, lo, hi)
        by_ffe[f] = (pda.worst(low, up), r, centre)
        figures[f"eye_ffe{f}_mv"] = 1e3 * by_ffe[f][0].height
    # the FFE code that opens the worst eye most: the largest opening of the worse eye as an
    # area, height times width (the slicer needs both its voltage and its timing margin), then
    # the greater height, then the smaller code
    ffe = choose_ffe({f: by_ffe[f][0] for f in driver.FFE_CODES})
    worst, r, centre = by_ffe[ffe]
    launch = edges["ckq"] + edges["delay"]
    ts = sampling_times(st, launch, centre, later=[x - sl["instant"] for x in slicer.instants(sl)])
    lo, hi = pda.extremes(r, ts.ravel())
    lo, hi = lo.reshape(64, 4, 3), hi.reshape(64, 4, 3)
    eye_rec = {(c, s): tuple(v for level in range(3) for v in (lo[c, s, level], hi[c, s, level]))
               for c in range(64) for s in range(4)}
    offsets = [sl["offset"][s] - st["dac_shift"][s % 2] for s in range(4)]
    table = b["trim"]
    # the DACs: the bound of their output pole over their full scale (model.refdac, equation (1))
    dac_bound = refdac.settling(dac_tau, float(dac[-1] - dac[0]), 0.5 * lsb)
    settle = max(st["settle"].values()) if st["settle"] else 0.0
    settle = max(settle, edges["settle"], dac_bound)
    settle_words = int(math.ceil(settle / WORD))
    data = {"corner": corner, "vddq": vddq, "zq_ref_ohm": ZQ_REF_OHM, **zqr, "dac": list(dac), "slicer_offset": offsets,
            "slicer_trim": {(s, c): v for s in range(4) for c, v in enumerate(table[s])},
            "eye": eye_rec, "ffe": ffe, "settle_word_clocks": settle_words}
    train_view = view.write(folder / "view_train.txt", data, "train")
    # the lane's neighbours at their worst alignment for the victim: each one's worst phase on
    # the worst eye's best instant, a shift from the lane's own launch of them
    launch_phi = NEIGHBOUR_AFTER_WORD - launch
    phis, shifts = neighbour_alignment(worst_phases, float(t[0]), worst.time, launch_phi)

    # 5: the logic's training on the train view, started now; the figures before the training
    # (model_pretrain.md) are written while it runs (they do not depend on it), and are written
    # whether or not it then succeeds
    with ThreadPoolExecutor(max_workers=1) as pool:
        training = pool.submit(logicsim.run, train_view, folder / "logic", "train")
        pretrain(folder, corner, codes, ffe, by_ffe, t, er, ef, levels, xs, vddq, phis, sigma_eye, sigma_rj, st, sl,
                 edges, settle_words, ctx.cpu, dac_tau, dac_bound, blocks_wall)
        trained = training.result()
    for k in ("zq_a", "zq_b", "zq_c", "zq_d"):
        if trained[k] != codes[k]:
            raise SpiceError(f"the train run found ZQ code {k} = {trained[k]}, the zq run {codes[k]}")
    refs, delay, trims = list(trained["ref"]), int(trained["delay"]), list(trained["trim"])
    codes.update(ref=refs, delay=delay, ffe=ffe, trim=trims, neighbour_shift=shifts)
    idle = int(trained["idle_exit_words"]) + settle_words
    # each slicer's offset at its trained trim code: it decides 1 when vin + offset - trim > dac
    rise = trim_rise(table, trims)
    at_trim = [offsets[s] - rise[s] for s in range(4)]

    # the trained slicers: the residual of each threshold against its eye's centre there; the
    # budget of each eye with the noise of its own slicers, and the eye left narrower at BER 1e-12
    times = centre + np.arange(-UI, UI, 0.25e-12)
    residuals = {}
    for name in ("lower", "upper"):
        residuals[name], margins = trim_residual(dac, at_trim, refs, lo[delay], hi[delay], name)
    figures.update({f"margin_slicer{s}_mv": 1e3 * m for s, m in enumerate(margins)})
    figures.update({f"trim_code_{s}": trims[s] for s in range(4)})
    figures.update({f"trim_rise_{s}_mv": 1e3 * rise[s] for s in range(4)})
    figures.update({f"trim_reach_{lh}_{s}_mv": 1e3 * f(table[s]) for s in (0, 2) for lh, f in (("low", min), ("high", max))})
    if with_budget:
        # the budget's slicer offset: the residual after the logic's trim over slicers whose
        # offsets span the trim's reach, and the nominal view's (model.residual)
        figures.update({f"trim_residual_nominal_{n}_mv": 1e3 * residuals[n] for n in residuals})
        found, sweep_delays = residual.sweep(data, offsets, table, lo, hi, folder / "sweep")
        for name, swept in residual.worst(found).items():
            residuals[name] = max((residuals[name], swept), key=abs)
            figures[f"trim_residual_sweep_{name}_mv"] = 1e3 * swept
        figures.update({"trim_sweep_slicers": len(found), "trim_sweep_delay_min": min(sweep_delays),
                        "trim_sweep_delay_max": max(sweep_delays)})
    rows, md, left_v, left_h, sigma_n = [], "", math.nan, math.nan, math.nan
    if with_budget:
        rj_even, rj_odd = noise.path_jitter(jitter, strobe.STAGE_BITS, delay, extra)
        sigma_rj = max(rj_even, rj_odd)
        figures.update({"rj_even_ps_rms": 1e12 * rj_even, "rj_odd_ps_rms": 1e12 * rj_odd,
                        "rj_pads_coupling_ps_rms": 1e12 * math.sqrt(extra), "rj_worst_code_ps_rms": 1e12 * max(rj_at(c) for c in range(64)),
                        **{f"rj_{k}_isf_ends": v for k, v in ends.items()},
                        **{f"rj_stage_{k}_fs": 1e15 * math.sqrt(max(ev[3] for ev in evs)) for k, evs in jitter.items()}})
        tables = {name: eye_budget(r, times, name, residuals[name], sigma_eye[name], sigma_rj, st)
                  for name in ("lower", "upper")}
        which = budget.narrower(tables)
        rows, left_v, left_h = tables[which]
        sigma_n = sigma_eye[which]
        md = "\n".join(budget.markdown(tables[n][0], f"Budget of the {n} eye at {corner} (FFE code {ffe}, model)"
                                       + (", the narrower at BER 1e-12" if n == which else "")) for n in ("lower", "upper"))
        (folder / "budget.md").write_text(md)
        figures.update({f"trim_residual_{n}_mv": 1e3 * residuals[n] for n in residuals})
        figures.update({"budget_eye_upper": 1 if which == "upper" else 0, "noise_lower_mv_rms": 1e3 * sigma_eye["lower"],
                        "noise_upper_mv_rms": 1e3 * sigma_eye["upper"], "noise_pad_mv_rms": 1e3 * sigma_pad,
                        **{f"noise_slicer_{n}_mv_rms": 1e3 * x["sigma"] for n, x in zip(("lower", "upper"), b["slicer_noise"])}})
    else:
        sigma_rj = math.nan
    figures["strobe_settle_drift_ps"] = 1e12 * st["drift"]

    figures.update({
        "eye_height_ber_mv": 1e3 * left_v, "ffe_code": ffe, "zq_code_a": codes["zq_a"], "zq_code_b": codes["zq_b"],
        "zq_code_c": codes["zq_c"], "zq_code_d": codes["zq_d"], "ref_code_0": refs[0], "ref_code_1": refs[1],
        "ref_code_2": refs[2], "ref_code_3": refs[3], "strobe_delay_code": delay,
        "idle_exit_logic_words": trained["idle_exit_words"], "settle_word_clocks": settle_words,
        "settle_strobe_ps": 1e12 * max(st["settle"]["strobe_rise"], st["settle"]["strobe_fall"]),
        "settle_dac_ps": 1e12 * dac_bound, "settle_dac_run_ps": 1e12 * max(st["settle"]["dac0"], st["settle"]["dac1"]),
        "dac_tau_ps": 1e12 * dac_tau, "settle_driver_ps": 1e12 * edges["settle"],
        "slicer_aperture_ps": 1e12 * sl["aperture"], "slicer_instant_ps": 1e12 * sl["instant"],
        "duty_error_ps": 1e12 * st["duty"], "delay_range_ps": 1e12 * (st["delay"][-1] - st["delay"][0]),
        "delay_step_max_ps": 1e12 * float(np.max(st["steps"])), "delay_step_min_ps": 1e12 * float(np.min(st["steps"])),
        "driver_zout_ohm": loads["r_drv"], "term_ohm": loads["r_term"],
        "pad_cap_tx_ff": 1e15 * (loads["c_tx"] + ctle.pad_capacitance(eq)),
        "pad_cap_rx_ff": 1e15 * (loads["c_rx"] + ctle.pad_capacitance(eq)),
        "ctle_pad_cap_ff": 1e15 * ctle.pad_capacitance(eq), "ctle_dc_gain": eq["gain"],
        "ctle_gain_8ghz_db": ctle.gain_db(eq, 8e9) - 20 * np.log10(eq["gain"]), "level0_mv": 1e3 * levels["load"][0][0, 1],
        "level1_mv": 1e3 * levels["load"][0][1, 1], "level2_mv": 1e3 * levels["load"][0][2, 1],
        "ffe_tap_mv": 1e3 * levels["tap"][ffe],
        **{f"zq_offset_{k}_mv": 1e3 * v for k, v in zqr["zq_offset"].items()},
        **{f"zq_trim_full_{k}_mv": 1e3 * zqr["zq_trim"][(k, zq.TRIM_MAX)] for k in zq.STEPS},
        "model_cpu_s": sum(ctx.cpu.values()), "model_blocks_wall_s": blocks_wall,
    })
    wave = pattern.lane_wave(t, er, ef, levels["v"][ffe], xs, vddq, phis, centre)
    pam = pattern.eyes(wave)
    p_h, p_w, p_name = 1e-3 * pam.eye_height_mv, 1e-12 * pam.eye_width_ps, "upper" if pam.worst is pam.upper else "lower"
    figures["neighbour_phase_ps"] = 1e12 * launch_phi
    figures.update({f"neighbour{k + 1}_shift_ps": 1e12 * s for k, s in enumerate(shifts)})
    figures.update({f"neighbour{k + 1}_worst_phase_ps": 1e12 * p for k, p in enumerate(worst_phases)})
    figures.update({"eye_lower_height_mv": pam.lower.height_mv, "eye_upper_height_mv": pam.upper.height_mv})
    return Result(codes=codes, eye_height_mv=1e3 * p_h, eye_width_ps=1e12 * p_w, eye=p_name,
                  pda_eye_height_mv=1e3 * worst.height, pda_eye_width_ps=1e12 * worst.width, pda_eye=worst.name,
                  timing_margin_ui=left_h / UI, noise_mv_rms=1e3 * sigma_n, rj_ps_rms=1e12 * sigma_rj,
                  idle_exit_word_clocks=idle, budget=rows, budget_md=md, figures=figures,
                  eye_lower_mv=pam.lower.height_mv, eye_upper_mv=pam.upper.height_mv, lane_wave=wave,
                  sample_times=[float(x) for x in ts[delay]],
                  thresholds=[float(dac[refs[s]] - at_trim[s]) for s in range(4)],
                  slicer_instant=[float(x) for x in slicer.instants(sl)],
                  slicer_offset=[float(sl["offset"][s] - rise[s]) for s in range(4)])
