"""Latch half-phases from the latch_phases run, printed after the deck."""

import os
import sys
from pathlib import Path

import numpy as np

from pudvane import waves

NODES = ["clk", "setb", "resetb", "fp", "fn", "vin", "source", "dout"]

# precharged means within this of vdd
PRECHARGE_BAND = 50e-3


def decision_times(time, clk, outputs, trip, vdd):
    """Delay from each rising clk edge to the first of the outputs falling through trip.

    The first edge only sets the SR latch and is left out. An edge whose outputs stay above trip
    until the next rising edge is an error.
    """
    rises = waves.crossings(time, clk, vdd / 2, "rise")[1:]
    if len(rises) < 2:
        raise waves.WaveformError("fewer than two measured clock edges")
    ends = np.append(rises[1:], time[-1])
    delays = []
    for start, end in zip(rises, ends):
        first = end
        for output in outputs:
            falls = waves.crossings(time, output, trip, "fall")
            falls = falls[(falls > start) & (falls < end)]
            if len(falls):
                first = min(first, falls[0])
        if first >= end:
            raise waves.WaveformError(f"no output falls through {trip:g} V after the edge at {start:g} s")
        delays.append(first - start)
    return rises, np.array(delays)


def precharge_times(time, clk, nodes, vdd, band=PRECHARGE_BAND):
    """Delay from each falling clk edge until every node stays within band of vdd, and the most that
    any node still lacks of vdd at the next rising edge.

    Only falling edges that follow a measured rising edge and precede another count. A phase that
    ends with a node outside the band counts as the whole phase, because the next decision starts
    from that node.
    """
    rises = waves.crossings(time, clk, vdd / 2, "rise")
    falls = waves.crossings(time, clk, vdd / 2, "fall")
    delays, lacking = [], 0.0
    for fall in falls[falls > rises[1]]:
        later = rises[rises > fall]
        if not len(later):
            break
        window = (time >= fall) & (time <= later[0])
        low = np.zeros(window.sum(), bool)
        for node in nodes:
            low |= node[window] < vdd - band
            lacking = max(lacking, vdd - float(waves.sample(time, node, later[0])[0]))
        span = time[window]
        if low[-1]:
            delays.append(later[0] - fall)
        else:
            delays.append(span[np.nonzero(low)[0][-1] + 1] - fall if low.any() else 0.0)
    if not delays:
        raise waves.WaveformError("no precharge phase between two measured edges")
    return np.array(delays), lacking


def kick(error, last, source):
    """Half the difference of the input error after a high and after a low decision.

    error is the latch input minus its source at each edge, last the decision held at that edge
    and source the source's value there. Only edges whose source has the sign of the last decision
    count, so the source had a whole period to settle. Positive means the input moved toward the
    last decision.
    """
    error, last, source = np.asarray(error, float), np.asarray(last, bool), np.asarray(source, float)
    settled = (source > 0) == last
    high, low = error[settled & last], error[settled & ~last]
    if not len(high) or not len(low):
        raise waves.WaveformError("the run needs settled edges after both decisions")
    return (high.mean() - low.mean()) / 2


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    run = waves.load(folder / "phases.txt", NODES)
    vdd = float(os.environ["SIGNOFF_VDD"])
    time, clk = run["time"], run["clk"]
    rises, decisions = decision_times(time, clk, [run["setb"], run["resetb"]], vdd / 2, vdd)
    precharges, lacking = precharge_times(time, clk, [run[name] for name in ("setb", "resetb", "fp", "fn")], vdd)
    error = waves.sample(time, run["vin"] - run["source"], rises)
    last = waves.sample(time, run["dout"], rises) > vdd / 2
    source = waves.sample(time, run["source"], rises)
    print(f"decide_ns = {1e9 * decisions.max():.6g}")
    print(f"precharge_ns = {1e9 * precharges.max():.6g}")
    print(f"precharge_lacking_mv = {1e3 * lacking:.6g}")
    print(f"kick_mv = {1e3 * kick(error, last, source):.6g}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError, KeyError) as problem:
        sys.exit(f"latch_phases: {problem}")
