"""Threshold searches and the choice of the trim code."""

import math

import numpy as np

CODES = 32


def bisect(decides_high, low, high, resolution):
    """Input at which a comparator's decision changes, by bisection.

    decides_high(x) must be False at low and True at high. Returns the midpoint of the last bracket,
    which is narrower than resolution.
    """
    if not low < high or resolution <= 0:
        raise ValueError("need low < high and a positive resolution")
    if decides_high(low) or not decides_high(high):
        raise ValueError(f"the threshold is not inside {low:g} to {high:g}")
    while high - low > resolution:
        middle = (low + high) / 2
        if decides_high(middle):
            high = middle
        else:
            low = middle
    return (low + high) / 2


def zero_crossing(inputs, outputs):
    """Input at which a rising transfer curve crosses zero, interpolated between sweep points."""
    inputs, outputs = np.asarray(inputs, float), np.asarray(outputs, float)
    if len(inputs) != len(outputs) or len(inputs) < 2 or not np.all(np.isfinite(outputs)):
        raise ValueError("the sweep has too few points or values that are not finite")
    above = np.nonzero(outputs > 0)[0]
    if not len(above) or above[0] == 0:
        raise ValueError(f"the output does not cross zero from below between {inputs[0]:g} and {inputs[-1]:g}")
    index = above[0]
    x0, x1, y0, y1 = inputs[index - 1], inputs[index], outputs[index - 1], outputs[index]
    return x0 - y0 * (x1 - x0) / (y1 - y0)


def best_code(thresholds, latch_share):
    """Code whose chain threshold, preamp threshold plus latch share, lies nearest zero.

    thresholds holds the preamp's input-referred threshold at each of the 32 codes. A higher code moves
    the threshold down, so the thresholds must fall with the code. A code at which the preamp could not
    be balanced within its sweep holds +inf (lowest codes) or -inf (highest codes).
    """
    thresholds = np.asarray(thresholds, float)
    if thresholds.shape != (CODES,) or np.isnan(thresholds).any():
        raise ValueError(f"need {CODES} thresholds, one a code, none of them NaN")
    finite = np.isfinite(thresholds)
    if not finite.any():
        raise ValueError("no code balances the preamp")
    inside = np.nonzero(finite)[0]
    if not finite[inside[0]:inside[-1] + 1].all() or np.any(thresholds[:inside[0]] < 0) or np.any(thresholds[inside[-1] + 1:] > 0):
        raise ValueError("codes out of range must lie at the ends, +inf below and -inf above")
    if not np.all(np.diff(thresholds[finite]) < 0):
        raise ValueError("the thresholds do not fall with the code")
    if not math.isfinite(latch_share):
        raise ValueError("the latch share is not finite")
    return int(np.argmin(np.abs(thresholds + latch_share)))


def neighbours(code):
    """The code and its neighbours inside the range."""
    return [value for value in (code - 1, code, code + 1) if 0 <= value < CODES]


def confirmed_code(chain_thresholds):
    """Code of the smallest measured chain threshold from {code: threshold}; the lower code wins a tie."""
    if not chain_thresholds:
        raise ValueError("no chain threshold was measured")
    for code, value in chain_thresholds.items():
        if not 0 <= code < CODES or not math.isfinite(value):
            raise ValueError(f"code {code} has threshold {value}")
    return min(sorted(chain_thresholds), key=lambda code: abs(chain_thresholds[code]))


def step_and_span(thresholds):
    """Mean threshold step per code over the codes that balance, and the span that this step gives."""
    thresholds = np.asarray(thresholds, float)
    if thresholds.shape != (CODES,):
        raise ValueError(f"need {CODES} thresholds")
    inside = np.nonzero(np.isfinite(thresholds))[0]
    if len(inside) < 2:
        raise ValueError("fewer than two codes balance the preamp")
    step = (thresholds[inside[0]] - thresholds[inside[-1]]) / (inside[-1] - inside[0])
    return step, step * (CODES - 1) / 2
