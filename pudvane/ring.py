"""Ring-down of a step response."""

import numpy as np


def ring_ratio(time, value, step_time, tail=0.1):
    """Second swing over first swing of a step response that starts at step_time.

    The final value is the mean of the last tail fraction of the run. With the response normalised so
    that it starts at -1 and ends at 0, the first swing runs from -1 to the highest point, and the second
    swing from there to the lowest point after it. For a second-order step response this ratio is the
    overshoot, and a response that never passes its final value gives nearly 0.
    """
    time, value = np.asarray(time, float), np.asarray(value, float)
    if len(time) != len(value) or len(time) < 10:
        raise ValueError("time and value must be arrays of the same length, ten points or more")
    if not time[0] < step_time < time[-1]:
        raise ValueError(f"the step at {step_time:g} s is outside the run")
    before = value[time < step_time]
    if not len(before):
        raise ValueError("no point before the step")
    initial = before[-1]
    final = value[time >= time[-1] - tail * (time[-1] - step_time)].mean()
    if abs(final - initial) < 1e-12 + 1e-9 * abs(final):
        raise ValueError("the response does not move")
    after = (value[time >= step_time] - final) / (final - initial)
    peak = int(np.argmax(after))
    first = after[peak] + 1
    second = after[peak] - after[peak:].min()
    return second / first
