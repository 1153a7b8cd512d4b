"""Latch thresholds on the way up and down from the latch_ramp run, printed after the deck."""

import os
import sys
from pathlib import Path

import numpy as np

from pudvane import waves

# the decision is read this share of a period after each rising clock edge, before the next one
SETTLE = 0.9


def thresholds(edges, inputs, decisions, turn):
    """Input at which the decision changes on the rising and on the falling part of the ramp.

    edges are the clock times, inputs the differential input at each and decisions True for a high
    dout. Each threshold is the midpoint of the two inputs around the change. The ramp turns at turn.
    """
    up = [(x, d) for t, x, d in zip(edges, inputs, decisions) if t < turn]
    down = [(x, d) for t, x, d in zip(edges, inputs, decisions) if t > turn]

    def change(points, to_high):
        for (x0, d0), (x1, d1) in zip(points, points[1:]):
            if d0 != to_high and d1 == to_high:
                return (x0 + x1) / 2
        raise ValueError(f"the decision never turns {'high' if to_high else 'low'} on that part of the ramp")

    return change(up, True), change(down, False)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    run = waves.load(folder / "ramp.txt", ["clk", "vin", "dout"])
    time, clk = run["time"], run["clk"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    # The first edge only sets the SR latch from its operating point.
    edges = waves.crossings(time, clk, vdd / 2, "rise")[1:]
    settle = SETTLE * np.median(np.diff(edges))
    edges = edges[edges + settle < time[-1]]
    inputs = waves.sample(time, run["vin"], edges)
    decisions = waves.sample(time, run["dout"], edges + settle) > vdd / 2
    # the ramp turns where the input peaks
    turn = time[np.argmax(run["vin"])]
    up, down = thresholds(edges, inputs, decisions, turn)
    print(f"threshold_up_mv = {1e3 * up:.6g}")
    print(f"threshold_down_mv = {1e3 * down:.6g}")
    print(f"offset_mv = {1e3 * (up + down) / 2:.6g}")
    print(f"hysteresis_mv = {1e3 * abs(up - down):.6g}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError, KeyError) as problem:
        sys.exit(f"latch_ramp: {problem}")
