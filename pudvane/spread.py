"""Offset spread from recorded mismatch runs: the slicer's against the trim span (trim and psrr
benches), or the latch's own (latch_ramp)."""

import argparse
import math
import sys
from pathlib import Path

from pudvane import spice

TRIM = ("offset_untrimmed_mv", "offset_trimmed_mv", "span_mv", "step_mv")


def sample_figures(run, bench, names, log_name="command.log"):
    """Figures of every mismatch sample of one bench in a signoff --out folder, one dict a sample.

    A command bench prints into command.log, and a deck's post script into post.log.
    """
    folders = sorted((run / "spec" / bench).glob("*_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if len(folders) < 2:
        raise ValueError(f"{run} holds {len(folders)} mismatch samples of {bench}")
    samples = []
    for folder in folders:
        log = folder / log_name
        if not log.is_file():
            raise ValueError(f"{log} is missing")
        found = spice.values(log.read_text())
        missing = [name for name in names if name not in found]
        if missing:
            raise ValueError(f"{log} has no {', '.join(missing)}")
        samples.append({name: found[name] for name in names})
    return samples


def summary(trim, psrr):
    """rms of the untrimmed offset about zero, the least span and the worst trimmed offset and rejection.

    The bench prints the untrimmed offset's magnitude, so its rms about zero stands for sigma. That
    is the sigma of a part whose offsets centre on zero, and reads high where they do not.
    """
    untrimmed = [sample["offset_untrimmed_mv"] for sample in trim]
    rms = math.sqrt(sum(value * value for value in untrimmed) / len(untrimmed))
    span = min(sample["span_mv"] for sample in trim)
    return {
        "samples": len(trim),
        "untrimmed_rms_mv": rms,
        "untrimmed_3sigma_mv": 3 * rms,
        "span_least_mv": span,
        "fits": 3 * rms < span,
        "trimmed_worst_mv": max(sample["offset_trimmed_mv"] for sample in trim),
        "step_largest_mv": max(sample["step_mv"] for sample in trim),
        "psrr_worst_db": min(sample["psrr_db"] for sample in psrr),
    }


def latch_summary(ramps):
    """Mean and sigma of the latch's own offset, and its largest magnitude, over the ramp samples."""
    offsets = [sample["offset_mv"] for sample in ramps]
    mean = sum(offsets) / len(offsets)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in offsets) / (len(offsets) - 1))
    return {"samples": len(offsets), "offset_mean_mv": mean, "offset_sigma_mv": sigma,
            "offset_largest_mv": max(abs(value) for value in offsets)}


def line(run, result):
    return f"{run.name}: " + ", ".join(f"{name}={value:.4g}" if isinstance(value, float) else f"{name}={value}"
                                     for name, value in result.items())


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", type=Path, help="signoff --out folders, one a corner")
    parser.add_argument("--latch", action="store_true", help="the latch's own offset from latch_ramp runs")
    options = parser.parse_args()
    if options.latch:
        for run in options.runs:
            print(line(run, latch_summary(sample_figures(run, "latch_ramp", ("offset_mv",), "post.log"))))
        return 0
    failed = False
    for run in options.runs:
        result = summary(sample_figures(run, "trim", TRIM), sample_figures(run, "psrr", ("psrr_db",)))
        print(line(run, result))
        failed |= not result["fits"] or result["trimmed_worst_mv"] > 2 or result["psrr_worst_db"] < 30
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ValueError, OSError) as problem:
        sys.exit(f"spread: {problem}")
