"""Per-instance copies of a SPICE hierarchy for the mismatch run, every FinFET with its own draw.

In ngspice every instance of a subcircuit shares that subcircuit's lines, so a delvtrand
written on a FinFET line of a cell is the same in every instance of the cell. For a mismatch
run in which each physical device has its own draw, a hierarchy is copied so that every
instance below its top gets a subcircuit of its own (unique()), and then each FinFET line of
the copies gets its own delvtrand from a seeded generator, in the order of the lines (draw()).
What is instanced more than once from one copy is one physical circuit measured more than
once (the driver held at three levels, a comparator measured at four steps): its instances
share its draws.

parse(text) reads every .subckt ... .ends block (continuation lines joined, comments dropped).
unique(defs, top, tag) returns (text, names): the copies, the top's named TOP_TAG and each
instance's CELL_TAG_PATH (PATH the instance names from the top down, joined by '_', in lower
case); names maps each instance path (a tuple of instance names, lower case) to its copy's
name, the top's path being (). draw(text, rng, sigma) returns (text, draws). A cell that is
instanced but not defined, or a hierarchy that instances itself, raises ValueError.
"""
import re

FINFET = re.compile(r"^N\S+\s.*\b[np]mos_\w+", re.I)


def _logical_lines(text):
    out = []
    for line in text.splitlines():
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def parse(text):
    """{name (lower case): (port list, [body lines])} of every .subckt block of text."""
    defs, current = {}, None
    for line in _logical_lines(text):
        s = line.strip()
        if not s or s.startswith("*"):
            continue
        low = s.lower()
        if low.startswith(".subckt"):
            words = s.split()
            if len(words) < 2:
                raise ValueError(f"a .subckt line without a name: {s}")
            current = words[1].lower()
            if current in defs:
                raise ValueError(f"subcircuit {current} defined twice")
            defs[current] = ([w for w in words[2:] if "=" not in w], [])
        elif low.startswith(".ends"):
            current = None
        elif current is not None:
            defs[current][1].append(s)
    return defs


def _instance_cell(words):
    """The subcircuit that an X line instances: its last word that is not a parameter."""
    names = [w for w in words[1:] if "=" not in w]
    if len(names) < 1:
        raise ValueError(f"an instance without a subcircuit: {' '.join(words)}")
    return names[-1].lower()


def unique(defs, top, tag):
    """Copies of `top` and of everything under it, one subcircuit for each instance (see the
    module's description). Returns (text, names)."""
    top = top.lower()
    if top not in defs:
        raise ValueError(f"no subcircuit {top}")
    blocks, names = [], {}

    def copy(cell, path, stack):
        if cell not in defs:
            raise ValueError(f"subcircuit {cell} is instanced but not defined")
        if cell in stack:
            raise ValueError(f"subcircuit {cell} instances itself")
        name = f"{cell}_{tag}" + ("_" + "_".join(path) if path else "")
        names[path] = name
        ports, body = defs[cell]
        lines = []
        for line in body:
            words = line.split()
            if words[0][0] in "xX":
                child = _instance_cell(words)
                sub = copy(child, path + (words[0].lower(),), stack + (cell,))
                k = max(i for i, w in enumerate(words) if "=" not in w)
                words[k] = sub
                line = " ".join(words)
            lines.append(line)
        blocks.append("\n".join([f".subckt {name} {' '.join(ports)}", *lines, f".ends {name}"]))
        return name

    copy(top, (), ())
    return "\n".join(blocks) + "\n", names


def draw(text, rng, sigma):
    """text with every FinFET line (a name starting with N, a [np]mos_ model) given its own
    delvtrand = rng.normal(0, sigma), in the order of the lines. Returns (text, [draws])."""
    if not sigma >= 0:
        raise ValueError(f"sigma {sigma!r} is not a non-negative number")
    out, draws = [], []
    for line in text.splitlines():
        if FINFET.match(line):
            if "delvtrand" in line.lower():
                raise ValueError(f"a FinFET line already carries a draw: {line}")
            value = float(rng.normal(0.0, sigma))
            draws.append(value)
            line = f"{line} delvtrand={value:.6f}"
        out.append(line)
    return "\n".join(out) + "\n", draws
