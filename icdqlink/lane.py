"""The lane's own pieces of measurement: its stimulus, sampling and latency alignment of the
2 GHz words (their decoding is icdqlink.lanefig's), and the first methods that choose the
reference and strobe-delay codes from simulations of the run.

Time base. The bench clocks start at t = 0; symbol n of the transmitted stream is the n-th
symbol that the serializer puts on the pad. UI = 62.5 ps (16 GBd); a 2 GHz word carries eight
symbols, which is twelve payload bits (three bits in two symbols).
"""
import numpy as np

from . import eye, pam3
from .spice import SpiceError

UI = 62.5e-12
WORD = 8 * UI          # one 2 GHz word: eight symbols
BIT_RATE = 24e9        # payload bits per second on the pin


# ---------------------------------------------------------------- stimulus

def pwl(times, values, edge):
    """A PWL source's value list: each value held from its time until the next, with ramps of
    `edge` seconds centred on each change."""
    points = [(0.0, values[0])]
    for t, previous, value in zip(times[1:], values[:-1], values[1:]):
        if value != previous:
            points += [(t - edge / 2, previous), (t + edge / 2, value)]
    return " ".join(f"{t:.4e} {v:.4g}" for t, v in points)


def word_streams(symbols, order):
    """Split a symbol stream into the serializer's eight word inputs of each rail.

    order[k] is the position in time, within the word, of the symbol that input d<k> carries.
    Returns (h, l): arrays of shape (words, 8), column k for input d<k>."""
    symbols = np.asarray(symbols)
    if len(symbols) % 8:
        raise ValueError("the symbol stream must be whole 2 GHz words")
    h, l = pam3.to_rails(symbols)
    words = len(symbols) // 8
    h, l = h.reshape(words, 8), l.reshape(words, 8)
    return h[:, order], l[:, order]


# ---------------------------------------------------------------- sampling and aligning the receiver's words

def crossings(t, v, level, rising=True):
    """Times at which v crosses level, going up (or down), by linear interpolation."""
    from .waveform import crossings as one_finder
    return one_finder(t, v, level, rising=bool(rising))


def sample(t, v, when):
    """v at the given times (linear interpolation); raises where a time lies outside the record."""
    when = np.asarray(when)
    if len(when) and (when.min() < t[0] or when.max() > t[-1]):
        raise SpiceError("a sampling time lies outside the simulated record")
    return np.interp(when, t, v)


def align_symbols(sent, received, max_latency, start, count):
    """The latency L (in symbols) at which received[n + L] best matches sent[n] for n in
    [start, start + count); returns (L, symbol mismatches at L)."""
    from .errors import align
    return align(sent, received, range(-max_latency, max_latency + 1), start, count)


# ---------------------------------------------------------------- first methods for the codes

def find_symbol_timing(t, v, symbols, t_guess_lo, t_guess_hi, step=1e-12, start=0, count=None):
    """The time t0 at which symbol n of `symbols` is centred at t0 + n UI on the waveform,
    from the correlation of the samples with the symbols over [t_guess_lo, t_guess_hi]."""
    symbols = np.asarray(symbols, dtype=float)
    count = len(symbols) - start if count is None else count
    n = np.arange(start, start + count)
    s = symbols[n] - symbols[n].mean()
    best = None
    for t0 in np.arange(t_guess_lo, t_guess_hi, step):
        when = t0 + n * UI
        if when[0] < t[0] or when[-1] > t[-1]:
            continue
        x = np.interp(when, t, v)
        score = float(np.dot(x - x.mean(), s))
        if best is None or score > best[1]:
            best = (t0, score)
    if best is None:
        raise SpiceError("the waveform does not cover the symbols to be timed")
    if best[0] - t_guess_lo < 2 * step or t_guess_hi - best[0] < 2 * step:
        # the best correlation at either end of the window: the true timing lies outside it
        raise SpiceError("the symbols' timing lies outside the window searched")
    return best[0]


def symbol_eye(t, v, symbols, first, count, t_guess_lo, t_guess_hi):
    """The PAM-3 eye of v(t) over symbols [first, first + count).

    t_guess_lo, t_guess_hi: the window in which symbol 0 of the stream is centred. The stream's
    timing comes from find_symbol_timing; the start of symbol `first`'s UI is then set within
    half a UI by eye.align_start (the fold that gives the widest worst eye). Returns (start,
    eye.PamEye). A window that misses the timing is refused where the best correlation falls
    at its end; one that misses it by whole UIs can still settle on a side peak, so the caller's
    window must hold the true timing."""
    symbols = np.asarray(symbols)
    t0 = find_symbol_timing(t, v, symbols, t_guess_lo, t_guess_hi, start=first, count=count)
    checked = symbols[first:first + count]
    start = eye.align_start(t, v, UI, t0 + first * UI - UI / 2, checked)
    return start, eye.measure(t, v, UI, start, checked)


def reference_codes(level_means, dac_volts):
    """Reference DAC codes for the two thresholds: each threshold midway between the mean
    levels it separates, and the code whose simulated DAC output is nearest it.
    level_means: (m0, m1, m2); dac_volts: the DAC's output at codes 0..63."""
    m0, m1, m2 = level_means
    if not m0 < m1 < m2:
        raise SpiceError(f"the received levels are not in order: {m0:.4f} {m1:.4f} {m2:.4f}")
    dac = np.asarray(dac_volts)
    code = lambda v: int(np.argmin(np.abs(dac - v)))
    return code((m0 + m1) / 2), code((m1 + m2) / 2)


def delay_code(code_now, sample_time, centre_time, codes, delays):
    """The strobe-delay code that moves the slicers' sampling instant from sample_time (seen
    at code code_now) to the eye centre, modulo one UI (both clock edges sample, so a shift
    of one UI only swaps the even and odd slicers). codes/delays: the delay line's simulated
    delay at those codes (seconds), increasing with the code."""
    codes, delays = np.asarray(codes, dtype=float), np.asarray(delays)
    if np.any(np.diff(delays) <= 0):
        raise SpiceError("the strobe delay does not grow with its code")
    now = np.interp(code_now, codes, delays)
    shift = (centre_time - sample_time) % UI      # in [0, UI)
    options = [now + shift + k * UI for k in (-2, -1, 0, 1)]
    options = [d for d in options if delays[0] <= d <= delays[-1]]
    if not options:
        raise SpiceError("the delay line's range cannot reach the eye centre")
    mid = (delays[0] + delays[-1]) / 2
    target = min(options, key=lambda d: abs(d - mid))
    return int(round(np.interp(target, delays, codes)))


def fit_taps(t, v, symbols, first, count, t_sample, pre=1, post=4):
    """The pulse response at the sampling instant, by least squares: with x_n = v(t_sample +
    (n - first) UI) for n in [first, first + count),
        x_n = c + sum over j = -pre .. post of h_j s_(n-j)
    Returns the array (h_-pre .. h_post); the symbols before `first` give the history."""
    symbols = np.asarray(symbols, dtype=float)
    if first < post or first + count + pre > len(symbols) or count < 3 * (pre + post + 2):
        raise SpiceError("too few symbols around the checked ones to fit the pulse response")
    n = np.arange(first, first + count)
    x = sample(t, v, t_sample + (n - first) * UI)
    columns = [np.ones(count)] + [symbols[n - j] for j in range(-pre, post + 1)]
    a = np.stack(columns, axis=1)
    solution, _, rank, _ = np.linalg.lstsq(a, x, rcond=None)
    if rank < a.shape[1]:
        raise SpiceError("the symbols do not determine the pulse response")
    return solution[1:]


def pam3_eye_estimate(taps, pre=1):
    """The vertical opening of each PAM-3 eye (symbols 0, 1, 2) that the pulse response taps
    (h_-pre .. h_post) leave in the worst case: h_0 - 2 sum over j != 0 of |h_j|."""
    taps = np.asarray(taps, dtype=float)
    others = np.delete(taps, pre)
    return float(taps[pre] - 2 * np.abs(others).sum())


def choose_ffe(trial_codes, trial_taps, codes=range(8), pre=1):
    """The FFE code whose estimated worst-case eye is largest, with the taps taken linear in the
    code between the two trial codes (the FFE legs' segments are binary weighted, so their
    conductance is linear in the code). Returns (code, estimated opening in V); on a tie the
    lower code."""
    (c0, c1), (h0, h1) = trial_codes, [np.asarray(h, dtype=float) for h in trial_taps]
    if c0 == c1 or h0.shape != h1.shape:
        raise SpiceError("two trials at different FFE codes, with taps alike, are needed")
    best = None
    for code in codes:
        w = (code - c0) / (c1 - c0)
        opening = pam3_eye_estimate((1 - w) * h0 + w * h1, pre)
        if best is None or opening > best[1] + 1e-12:
            best = (int(code), opening)
    return best


# ---------------------------------------------------------------- a level of the deck written out one level down

def _cards(text):
    """The cards of a SPICE text: '+' continuation lines joined to their card, comment and blank
    lines dropped, inline comments (' ;' or '$ ') cut. Returns [(first line number, card)]."""
    cards = []
    for number, line in enumerate(text.splitlines(), 1):
        for mark in (" ;", " $ "):
            if mark in line:
                line = line[:line.index(mark)]
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not cards:
                raise SpiceError(f"line {number}: a continuation line with no card before it")
            cards[-1] = (cards[-1][0], cards[-1][1] + " " + stripped[1:].strip())
        else:
            cards.append((number, stripped))
    return cards


def subckt(text, name):
    """(ports, body cards) of `.subckt NAME` in a SPICE text, names in lower case (ngspice's are
    case-blind). Raises SpiceError where it is missing, defined twice, unterminated, has
    parameters or holds a nested definition."""
    name = name.lower()
    found, body, inside = None, [], False
    for number, card in _cards(text):
        words = card.split()
        head = words[0].lower()
        if head == ".subckt":
            if inside:
                raise SpiceError(f"line {number}: a .subckt inside .subckt {name}")
            if len(words) > 1 and words[1].lower() == name:
                if found is not None:
                    raise SpiceError(f"line {number}: .subckt {name} is defined twice")
                if any("=" in w for w in words[2:]) or any(w.lower() == "params:" for w in words[2:]):
                    raise SpiceError(f"line {number}: .subckt {name} has parameters")
                found, inside = [w.lower() for w in words[2:]], True
        elif head == ".ends" and inside:
            inside = False
        elif inside:
            body.append(card)
    if found is None:
        raise SpiceError(f"no .subckt {name}")
    if inside:
        raise SpiceError(f".subckt {name} has no .ends")
    return found, body


def expand(card, text, senses, complete=("vdd", "vddq")):
    """An instance card of the lane's deck written out one level down, so that its blocks' pins
    can be sensed from the deck (ngspice 45's .probe reaches only a top-level instance's pins).

    card: an X card (name, nodes, subcircuit; no parameters); text: the SPICE text that defines
    its subcircuit. Each card of the subcircuit's body becomes a top-level card named as ngspice
    names it inside the instance: an X card `xb2` of instance `xa` becomes `xa.xb2`, a C or R
    card `cw1` becomes `c.xa.cw1`; each node is the instance's outer node where it is a port,
    `0` where it is ground, and else `xa.NODE` (so that v(xa.NODE) reads the same node as
    before). The subcircuit's body may hold X, C and R cards only, none with parameters.

    senses: {port: {child: part or None}}. On each port named, each child listed with a part has
    that port's node replaced by the part's sensed net `s_PART`, and one 0 V source `vs_PART`
    runs from the port's outer node to that net: i(vs_PART) is the current that the port
    delivers into the part's blocks. A child listed with None stays on the outer node (a port
    whose blocks are one part, measured at its own supply source). On a port in `complete`,
    every body card that touches the port must be listed, and its children are either all
    sensed or all None (a supply left partly unsensed is refused); a listed child that is not
    in the body or does not touch the port is refused, as is a part fed from two outer nodes.
    Returns the new cards (a comment first, then the sense sources, then the body)."""
    words = card.split()
    if len(words) < 3 or not words[0].lower().startswith("x") or any("=" in w for w in words):
        raise SpiceError(f"not a plain instance card: {card[:60]}")
    inst, nodes, name = words[0].lower(), [w.lower() for w in words[1:-1]], words[-1].lower()
    ports, body = subckt(text, name)
    if len(ports) != len(nodes):
        raise SpiceError(f"{inst}: {len(nodes)} nodes for the {len(ports)} ports of {name}")
    outer = dict(zip(ports, nodes))
    unknown = [p for p in senses if p not in outer]
    if unknown:
        raise SpiceError(f"{inst}: {name} has no port {', '.join(unknown)}")
    part_node = {}                       # part -> the outer node that feeds it
    seen = {p: set() for p in senses}    # children met on each sensed port
    out = []
    for body_card in body:
        bw = body_card.split()
        kind = bw[0][0].lower()
        if kind == "x":
            child, cnodes, tail = bw[0].lower(), [w.lower() for w in bw[1:-1]], [bw[-1].lower()]
            if any("=" in w for w in bw[1:]):
                raise SpiceError(f"{inst}: {bw[0]} has parameters")
            new_name = f"{inst}.{child}"
        elif kind in "cr":
            if len(bw) != 4:
                raise SpiceError(f"{inst}: {bw[0]} is not NAME NODE NODE VALUE")
            child, cnodes, tail = bw[0].lower(), [w.lower() for w in bw[1:3]], [bw[3]]
            new_name = f"{kind}.{inst}.{child}"
        else:
            raise SpiceError(f"{inst}: {bw[0]}: only X, C and R cards are written out")
        mapped = []
        for node in cnodes:
            if node in senses:
                seen[node].add(child)
                if child not in senses[node] and node in complete:
                    raise SpiceError(f"{inst}: {child} draws from {node} and is in no part")
                part = senses[node].get(child)
                if part is not None:
                    if part_node.setdefault(part, outer[node]) != outer[node]:
                        raise SpiceError(f"part {part} is fed from {part_node[part]} and {outer[node]}")
                    mapped.append(f"s_{part}")
                    continue
            mapped.append(outer[node] if node in outer else node if node in ("0", "gnd") else f"{inst}.{node}")
        out.append(" ".join([new_name] + mapped + tail))
    for port, children in senses.items():
        missing = sorted(c for c in children if c not in seen[port])
        if missing:
            raise SpiceError(f"{inst}: {', '.join(missing)} not in {name}, or not on its port {port}")
        if port in complete and len({part is None for part in children.values()}) > 1:
            raise SpiceError(f"{inst}: port {port} has blocks sensed and blocks left on it unsensed")
    sources = [f"vs_{part} {node} s_{part} 0" for part, node in part_node.items()]
    return [f"* {inst} ({name}) written out one level down, its blocks' pins sensed by benches/lane.py"] + \
        sources + out


def expand_deck(deck, texts, senses):
    """The deck with each instance card named in senses ({instance: {port: {child: part}}})
    replaced by expand(card, texts[its subcircuit], senses[instance]); every other line as it was.
    Raises SpiceError where a named instance is missing or met twice, or a sense source's name
    is used twice."""
    lines, out, done = deck.splitlines(), [], set()
    k = 0
    while k < len(lines):
        line = lines[k]
        words = line.split()
        k += 1
        if not words or words[0].lower() not in senses:
            out.append(line)
            continue
        inst = words[0].lower()
        card = line
        while k < len(lines) and lines[k].lstrip().startswith("+"):
            card += " " + lines[k].lstrip()[1:]
            k += 1
        if inst in done:
            raise SpiceError(f"instance {inst} appears twice in the deck")
        done.add(inst)
        name = card.split()[-1].lower()
        if name not in texts:
            raise SpiceError(f"{inst}: no text defines {name}")
        out += expand(card, texts[name], senses[inst])
    missing = sorted(set(senses) - done)
    if missing:
        raise SpiceError(f"no instance {', '.join(missing)} in the deck")
    names = [ln.split()[0].lower() for ln in out if ln.strip() and ln.split()[0].lower().startswith("vs_")]
    if len(names) != len(set(names)):
        raise SpiceError("a sense source's name is used twice")
    return "\n".join(out) + "\n"
