"""PRBS7 patterns and error counts."""

import numpy as np


def prbs7(count, state=0x7F):
    """The first count bits of PRBS7 (x^7 + x^6 + 1) from a non-zero 7-bit state."""
    if not 0 < state < 128:
        raise ValueError("the PRBS7 state must be 1 to 127")
    bits = np.empty(count, dtype=int)
    for index in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits[index] = new
    return bits


def count_errors(received, sent, max_latency=8):
    """Errors of received against sent, at the latency in bits that fits best.

    received[k] is taken as the decision on sent[k - latency]. Every latency from 0 to max_latency is tried
    over the same span, and the one with the fewest errors is used. The polarity is never flipped, so an
    inverted stream counts as all errors. Returns (errors, latency, bits compared).
    """
    received, sent = np.asarray(received), np.asarray(sent)
    if not np.isin(received, (0, 1)).all() or not np.isin(sent, (0, 1)).all():
        raise ValueError("bits must be 0 or 1")
    compared = len(received) - max_latency
    if compared < 16 or len(sent) < len(received):
        raise ValueError(f"{len(received)} received and {len(sent)} sent bits are too few to align")
    best = None
    for latency in range(max_latency + 1):
        errors = int(np.sum(received[max_latency:] != sent[max_latency - latency:len(received) - latency]))
        if best is None or errors < best[0]:
            best = (errors, latency)
    return best[0], best[1], compared
