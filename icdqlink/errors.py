"""Latency alignment of a received stream against the one sent (the project's one alignment,
align), and the bit-error count after aligning the latency once, as the lane's bit_errors figure
is defined (align_and_count).

align: for each latency L of the candidates, in the order given, the symbols (or bits)
    received[n + L]  and  sent[n]    for n in [first, first + count)
are compared; the same n are compared at every L, and an L at which some n + L falls outside
the received record is left out. The L with the fewest mismatches is kept, the first in the
given order on a tie. A stream compared the other way round (every received symbol, each
latency a different stretch of the sent one) is the same call with the two streams exchanged
and the latencies negated.

align_and_count: received bit received[n + L] answers sent bit sent[n]; the latency L is searched once over
0 .. max_latency. After `warmup` sent bits, every candidate L compares the same number of bits
    n_check = bits  (if given)  or  min(len(sent) - warmup, len(received) - warmup - max_latency)
and the L with the fewest differences is kept (the smallest L on a tie; PRBS7 repeats every 127
bits, so keep max_latency below 127 or the tie picks the earliest copy). The figures are
    errors       = sum over n in [warmup, warmup + n_check) of sent[n] != received[n + L]
    bits_checked = n_check
An input that is not 0/1, or too short to compare n_check >= 1 bits at every L, raises ValueError.
"""
import numpy as np

from icdqlink.spice import SpiceError


def _bits(values, what):
    a = np.asarray(values)
    if a.ndim != 1 or not np.all(np.isin(a, [0, 1])):
        raise ValueError(f"{what} must be a 1-D sequence of 0 and 1")
    return a.astype(int)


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


def align_and_count(sent_bits, received_bits, max_latency, warmup=0, bits=None):
    """(errors, bits_checked, latency) over the bits after `warmup`, at the best latency."""
    sent, received = _bits(sent_bits, "sent bits"), _bits(received_bits, "received bits")
    if int(max_latency) != max_latency or max_latency < 0 or int(warmup) != warmup or warmup < 0:
        raise ValueError("max_latency and warmup must be whole numbers >= 0")
    max_latency, warmup = int(max_latency), int(warmup)
    room = min(sent.size - warmup, received.size - warmup - max_latency)
    n_check = room if bits is None else int(bits)
    if n_check < 1 or n_check > room:
        raise ValueError(f"too short: {n_check if bits is not None else 'any'} bits asked after {warmup} "
                         f"warm-up bits at latencies up to {max_latency}, room for {max(room, 0)}")
    latency, errors = align(sent, received, range(max_latency + 1), warmup, n_check)
    return errors, n_check, latency
