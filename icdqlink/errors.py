"""Bit-error count after aligning the latency once, as the lane's bit_errors figure is defined.

Received bit received[n + L] answers sent bit sent[n]; the latency L is searched once over
0 .. max_latency. After `warmup` sent bits, every candidate L compares the same number of bits
    n_check = bits  (if given)  or  min(len(sent) - warmup, len(received) - warmup - max_latency)
and the L with the fewest differences is kept (the smallest L on a tie; PRBS7 repeats every 127
bits, so keep max_latency below 127 or the tie picks the earliest copy). The figures are
    errors       = sum over n in [warmup, warmup + n_check) of sent[n] != received[n + L]
    bits_checked = n_check
An input that is not 0/1, or too short to compare n_check >= 1 bits at every L, raises ValueError.
"""
import numpy as np


def _bits(values, what):
    a = np.asarray(values)
    if a.ndim != 1 or not np.all(np.isin(a, [0, 1])):
        raise ValueError(f"{what} must be a 1-D sequence of 0 and 1")
    return a.astype(int)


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
    want = sent[warmup:warmup + n_check]
    counts = [int(np.sum(want != received[warmup + lat:warmup + lat + n_check]))
              for lat in range(max_latency + 1)]
    latency = int(np.argmin(counts))
    return counts[latency], n_check, latency
