"""Latch half-phases from the latch_phases run, printed after the deck."""

import os
import sys
from pathlib import Path

import numpy as np

from pudvane import waves

NODES = ["clk", "setb", "resetb", "fp", "fn", "dout", "doutb"]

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
    all_falls = [waves.crossings(time, output, trip, "fall") for output in outputs]
    delays = []
    for start, end in zip(rises, ends):
        first = end
        for falls in all_falls:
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


def glitch(time, clk, dout, doutb, vdd):
    """Largest excursion of either output from its rail over a period whose decision repeats the last.

    A period runs from one measured rising edge to the next, and the decision is read at both.
    """
    rises = waves.crossings(time, clk, vdd / 2, "rise")[1:]
    held = waves.sample(time, dout, rises) > vdd / 2
    worst, repeats = 0.0, 0
    for start, end, before, after in zip(rises, rises[1:], held, held[1:]):
        if before != after:
            continue
        repeats += 1
        window = (time >= start) & (time <= end)
        high, low = (dout, doutb) if before else (doutb, dout)
        worst = max(worst, vdd - high[window].min(), low[window].max())
    if not repeats:
        raise waves.WaveformError("no period repeats the last decision")
    return worst


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    run = waves.load(folder / "phases.txt", NODES)
    vdd = float(os.environ["SIGNOFF_VDD"])
    time, clk = run["time"], run["clk"]
    _, decisions = decision_times(time, clk, [run["setb"], run["resetb"]], vdd / 2, vdd)
    precharges, lacking = precharge_times(time, clk, [run[name] for name in ("setb", "resetb", "fp", "fn")], vdd)
    print(f"decide_ns = {1e9 * decisions.max():.6g}")
    print(f"precharge_ns = {1e9 * precharges.max():.6g}")
    print(f"precharge_lacking_mv = {1e3 * lacking:.6g}")
    print(f"glitch_mv = {1e3 * glitch(time, clk, run['dout'], run['doutb'], vdd):.6g}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError, KeyError) as problem:
        sys.exit(f"latch_phases: {problem}")
