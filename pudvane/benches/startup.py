"""Settling time of the startup run, printed after the deck."""

import os
import sys
from pathlib import Path

import numpy as np

from pudvane import waves

NAMES = ["vdd", "vcm", "vbp", "vbn", "vbg", "outp", "outn"]
BIAS_BAND = 5e-3
OUTPUT_BAND = 10e-3
BALANCE_BAND = 2e-3


def settle_ns(run, vdd):
    time = run["time"]
    start = waves.crossings(time, run["vdd"], 0.95 * vdd, "rise")
    if not len(start):
        raise ValueError("the supply never reaches 95 %")
    tail = time >= time[-1] - 0.1 * (time[-1] - time[0])

    def final(value):
        return value[tail].mean()

    balance = run["outp"] - run["outn"]
    signals = [(run[name], final(run[name]), BIAS_BAND) for name in ("vcm", "vbp", "vbn", "vbg")]
    signals += [(run[name], final(run[name]), OUTPUT_BAND) for name in ("outp", "outn")]
    signals.append((balance, final(balance), BALANCE_BAND))
    return 1e9 * waves.settle_time(time, signals, start[0])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    run = waves.load(folder / "startup.txt", NAMES)
    if np.ptp(run["vdd"]) < 0.5 * vdd:
        raise ValueError("the run holds no supply ramp")
    print(f"settle_ns = {settle_ns(run, vdd):.6g}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, KeyError, OSError) as problem:
        sys.exit(f"startup: {problem}")
