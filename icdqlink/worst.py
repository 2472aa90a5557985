"""The worst-of picks that benches use, each saying which end is the worst.

A figure judged against a lower limit (eye height, margin, ratio) is worst at its minimum:
`lowest`. A figure judged against an upper limit (errors, offset, step) is worst at its
maximum: `highest`. Each takes a sequence (key = position) or a mapping such as
{seed: figure} and returns (worst value, its key); on a tie the first key wins. An empty
input or a value that is not finite raises ValueError: a missing figure is never a pass.
"""
import math


def _items(values):
    items = list(values.items()) if hasattr(values, "items") else list(enumerate(values))
    if not items:
        raise ValueError("no values to pick the worst of")
    out = []
    for key, value in items:
        try:
            number = float(value) if not isinstance(value, (str, bytes)) else None
        except (TypeError, ValueError):
            number = None
        if number is None or not math.isfinite(number):
            raise ValueError(f"value at {key!r} is not a finite number: {value!r}")
        out.append((key, number))
    return out


def lowest(values):
    """The worst where smaller is worse: (min value, its key)."""
    key, value = min(_items(values), key=lambda kv: kv[1])
    return value, key


def highest(values):
    """The worst where larger is worse: (max value, its key)."""
    key, value = max(_items(values), key=lambda kv: kv[1])
    return value, key


def steps(values):
    """Successive steps v[k+1] - v[k], signed (a falling step is negative)."""
    v = [value for _, value in _items(values)]
    if len(v) < 2:
        raise ValueError("a step needs at least two values")
    return [b - a for a, b in zip(v, v[1:])]


def largest_step(values):
    """The greatest signed step v[k+1] - v[k]: (step, k)."""
    return highest(steps(values))


def smallest_step(values):
    """The least signed step v[k+1] - v[k] (negative where the sequence falls): (step, k)."""
    return lowest(steps(values))


def worst_eye(*eyes):
    """Of eyes with a `height_mv`, the one with the smallest height (the first on a tie)."""
    if not eyes:
        raise ValueError("no eyes to pick the worst of")
    _, k = lowest([eye.height_mv for eye in eyes])
    return eyes[k]
