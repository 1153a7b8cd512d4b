"""Kick that the latch leaves at its inputs from the latch_kick run, printed after the deck."""

import os
import sys
from pathlib import Path

import numpy as np

from pudvane import waves

# edges while the preamp settles from the operating point, left out
SETTLING_EDGES = 4


def kick(error, last, source):
    """Half the difference of the input error after a high and after a low decision.

    error is the latch input at each edge less its value in the same run with the clock held, last
    the decision held at that edge and source the pads' source there. Only edges whose source has
    the sign of the last decision count, so that an input that has just changed sign does not
    enter. Positive means the input moved toward the last decision.
    """
    error, last, source = np.asarray(error, float), np.asarray(last, bool), np.asarray(source, float)
    settled = (source > 0) == last
    high, low = error[settled & last], error[settled & ~last]
    if not len(high) or not len(low):
        raise waves.WaveformError("the run needs settled edges after both decisions")
    return (high.mean() - low.mean()) / 2


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    clocked = waves.load(folder / "kick_clocked.txt", ["clk", "vin", "source", "dout"])
    held = waves.load(folder / "kick_held.txt", ["vin"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    time = clocked["time"]
    edges = waves.crossings(time, clocked["clk"], vdd / 2, "rise")[SETTLING_EDGES:]
    error = waves.sample(time, clocked["vin"], edges) - waves.sample(held["time"], held["vin"], edges)
    last = waves.sample(time, clocked["dout"], edges) > vdd / 2
    source = waves.sample(time, clocked["source"], edges)
    print(f"kick_mv = {1e3 * kick(error, last, source):.6g}")
    print(f"kick_peak_mv = {1e3 * abs(error).max():.6g}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError, KeyError) as problem:
        sys.exit(f"latch_kick: {problem}")
