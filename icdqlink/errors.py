"""Latency alignment of a received stream against the one sent (the project's one alignment,
align). The lane's bit_errors figure counts its errors at the latency found here
(icdqlink.lanefig.count_errors).

align: for each latency L of the candidates, in the order given, the symbols (or bits)
    received[n + L]  and  sent[n]    for n in [first, first + count)
are compared; the same n are compared at every L, and an L at which some n + L falls outside
the received record is left out. The L with the fewest mismatches is kept, the first in the
given order on a tie. A stream compared the other way round (every received symbol, each
latency a different stretch of the sent one) is the same call with the two streams exchanged
and the latencies negated.
"""
import numpy as np

from icdqlink.spice import SpiceError


def align(sent, received, latencies, first=0, count=None):
    """(L, mismatches) at the best latency L among `latencies` (see the module's text).

    count=None compares every sent symbol from `first` on. Raises SpiceError on a stream that is
    not 1-D, a window outside the sent stream or shorter than one symbol, or when no latency
    fits the received record."""
    sent, received = np.asarray(sent), np.asarray(received)
    if sent.ndim != 1 or received.ndim != 1:
        raise SpiceError("align: the sent and received streams must be 1-D")
    first = int(first)
    count = sent.size - first if count is None else int(count)
    if first < 0 or count < 1 or first + count > sent.size:
        raise SpiceError(f"align: {count} symbols from {first} do not lie within the {sent.size} sent")
    want = sent[first:first + count]
    best = None
    for latency in latencies:
        latency = int(latency)
        lo = first + latency
        if lo < 0 or lo + count > received.size:
            continue
        miss = int(np.count_nonzero(received[lo:lo + count] != want))
        if best is None or miss < best[1]:
            best = (latency, miss)
    if best is None:
        raise SpiceError("align: the received record fits the sent symbols at no latency tried")
    return best

