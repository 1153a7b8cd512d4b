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


def eye_openings(time, difference, bits, bit_time, phases, first=0):
    """Eye opening at the latch input for each phase after the start of a bit at the source.

    At each phase it is the least of (2 b - 1) times the difference over bits first to the last,
    each taken at its own start plus the phase, so it is negative where some bit has the wrong sign.
    """
    time, difference = np.asarray(time, float), np.asarray(difference, float)
    bits, phases = np.asarray(bits), np.asarray(phases, float)
    if len(time) != len(difference) or len(time) < 2 or not np.all(np.isfinite(difference)):
        raise ValueError("time and difference must be finite arrays of the same length")
    if not np.isin(bits, (0, 1)).all() or not 0 <= first < len(bits) - 1:
        raise ValueError("bits must be 0 or 1, with two or more from first on")
    starts = bit_time * np.arange(first, len(bits))
    at = starts[:, None] + phases[None, :]
    if at.min() < time[0] or at.max() > time[-1]:
        raise ValueError(f"the phases reach {at.max():g} s, past the run's {time[-1]:g} s")
    signs = 2.0 * bits[first:, None] - 1
    return (signs * np.interp(at, time, difference)).min(axis=0)


def eye_centre(phases, openings):
    """Centre and width of the open eye, as (centre, width, best opening).

    The eye is the run of phases, around the largest opening, over which the opening stays above
    zero. A closed eye fails.
    """
    phases, openings = np.asarray(phases, float), np.asarray(openings, float)
    if len(phases) != len(openings) or len(phases) < 3 or np.any(np.diff(phases) <= 0):
        raise ValueError("phases must rise and match the openings, three or more")
    best = int(np.argmax(openings))
    if openings[best] <= 0:
        raise ValueError("the eye is closed at every phase")
    low = best
    while low > 0 and openings[low - 1] > 0:
        low -= 1
    high = best
    while high < len(phases) - 1 and openings[high + 1] > 0:
        high += 1
    if low == 0 or high == len(phases) - 1:
        raise ValueError("the eye reaches the end of the phases swept")
    # the zero crossings on each side, interpolated
    left = np.interp(0.0, openings[low - 1:low + 1], phases[low - 1:low + 1])
    right = np.interp(0.0, openings[high:high + 2][::-1], phases[high:high + 2][::-1])
    return (left + right) / 2, right - left, float(openings[best])


def least_overdrive(time, difference, instants):
    """Least magnitude of the difference at the given instants, which must lie inside the run."""
    time, difference, instants = (np.asarray(values, float) for values in (time, difference, instants))
    if len(time) != len(difference) or len(time) < 2 or len(instants) == 0 or not np.all(np.isfinite(difference)):
        raise ValueError("time and difference must be finite arrays of the same length, with instants given")
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise ValueError(f"instants from {instants.min():g} to {instants.max():g} s lie outside the run")
    return float(np.abs(np.interp(instants, time, difference)).min())
