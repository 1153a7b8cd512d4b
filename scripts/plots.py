#!/usr/bin/env python3
"""Datasheet curves from the recorded runs of make datasheet-runs, as small PNGs."""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from pudvane import spread  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
CODES = 32
BIT_TIME = 2e-9
WARM_UP = 16
SAMPLE_PHASE = 1.5e-9
PATTERN_BITS = WARM_UP + 127

# run folders under build/records, as make datasheet-runs writes them
CORNER_RUN = "datasheet_corners"
TT_RUN = "datasheet_tt"
TRIM_RUN = "datasheet_trim"


class RecordError(ValueError):
    pass


def bench_folder(records, run, bench, corner):
    folder = Path(records) / run / "spec" / bench / corner
    if not folder.is_dir():
        raise RecordError(f"{folder} is missing; make datasheet-runs writes it")
    return folder


def table(path, columns, infinite=False):
    """Numeric columns of a wrdata or savetxt file, refusing a missing, short or garbled one."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as problem:
        raise RecordError(f"{path}: {problem}") from None
    if data.shape[1] != columns or len(data) < 2:
        raise RecordError(f"{path}: {data.shape[1]} columns and {len(data)} rows, expected {columns} columns")
    if np.isnan(data).any() or (not infinite and np.isinf(data).any()):
        raise RecordError(f"{path}: a value is not a number")
    return data


def swept(data, path, low, high):
    """Check that a curve's first column rises and covers low to high."""
    if np.any(np.diff(data[:, 0]) <= 0):
        raise RecordError(f"{path}: the sweep does not rise")
    if data[0, 0] > low * 1.001 or data[-1, 0] < high * 0.999:
        raise RecordError(f"{path}: the sweep runs {data[0, 0]:g} to {data[-1, 0]:g}, not {low:g} to {high:g}")
    return data


def gain_curves(records):
    curves = {}
    for corner in CORNERS:
        path = bench_folder(records, CORNER_RUN, "ds_gain", corner) / "gain.txt"
        curves[corner] = swept(table(path, 2), path, 1e6, 10e9)
    return curves


def tcq_curves(records):
    """Overdrive, delay and count of wrong decisions at each corner, one row an overdrive."""
    curves = {}
    for corner in CORNERS:
        path = bench_folder(records, CORNER_RUN, "ds_tcq", corner) / "tcq.txt"
        data = table(path, 4)
        if not np.array_equal(data[:, 0], data[:, 2]):
            raise RecordError(f"{path}: the two vectors have different overdrives")
        data = data[:, [0, 1, 3]]
        if np.any(data[:, :2] <= 0) or np.any(data[:, 2] < 0) or np.any(data[:, 2] != np.round(data[:, 2])):
            raise RecordError(f"{path}: an overdrive or delay is not positive, or a count is not whole")
        curves[corner] = swept(data, path, data[0, 0], data[-1, 0])
    return curves


def threshold_curve(records):
    """Preamp threshold at each code (infinite where the preamp cannot balance) and the chain's at a few codes."""
    folder = bench_folder(records, TT_RUN, "ds_threshold", "tt")
    preamp = table(folder / "thresholds.txt", 2, infinite=True)
    if not np.array_equal(preamp[:, 0], np.arange(CODES)):
        raise RecordError(f"{folder / 'thresholds.txt'}: codes are not 0 to {CODES - 1}")
    if not np.isfinite(preamp[:, 1]).any():
        raise RecordError(f"{folder / 'thresholds.txt'}: no code balances the preamp")
    chain = table(folder / "chain.txt", 2)
    if not np.isin(chain[:, 0], np.arange(CODES)).all():
        raise RecordError(f"{folder / 'chain.txt'}: a code is out of range")
    return preamp, chain


def offsets(records):
    """Offset before and after trim of each mismatch sample, in mV, as two arrays."""
    try:
        samples = spread.sample_figures(Path(records) / TRIM_RUN, "trim", ("offset_untrimmed_mv", "offset_trimmed_mv"))
    except ValueError as problem:
        raise RecordError(str(problem)) from None
    return (np.array([sample["offset_untrimmed_mv"] for sample in samples]),
            np.array([sample["offset_trimmed_mv"] for sample in samples]))


def psrr_curve(records):
    path = bench_folder(records, TT_RUN, "ds_psrr", "tt") / "psrr.txt"
    return swept(table(path, 2), path, 1e6, 1e9)


def eye_run(records):
    """Preamp output against time and the bits sent, from the eye bench."""
    folder = bench_folder(records, TT_RUN, "ds_eye", "tt")
    run = table(folder / "eye.txt", 2)
    path = folder / "bits.txt"
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    try:
        bits = np.loadtxt(path, dtype=int, ndmin=1)
    except ValueError as problem:
        raise RecordError(f"{path}: {problem}") from None
    if len(bits) != PATTERN_BITS or not np.isin(bits, (0, 1)).all():
        raise RecordError(f"{path}: {len(bits)} bits, expected {PATTERN_BITS} of 0 and 1")
    if np.any(np.diff(run[:, 0]) < 0) or run[-1, 0] < PATTERN_BITS * BIT_TIME:
        raise RecordError(f"{folder / 'eye.txt'}: time runs backwards or stops before the pattern ends")
    return run[:, 0], run[:, 1], bits


def fold(time, value, start, period, points):
    """Traces of one period each from start on, resampled to points a trace."""
    count = int((time[-1] - start) // period)
    if count < 1 or start < time[0]:
        raise RecordError("the run is shorter than one period after its start")
    grid = start + np.arange(count * points) * (period / points)
    return np.arange(points) * (period / points), np.interp(grid, time, value).reshape(count, points)


def eye_opening(time, value, bits, first, phase):
    """Least output of the ones less the greatest of the zeros, sampled at phase into each bit from bit first on."""
    instants = phase + BIT_TIME * np.arange(first, len(bits))
    if instants[-1] > time[-1]:
        raise RecordError("the run stops before the last bit's sample")
    samples = np.interp(instants, time, value)
    sent = np.asarray(bits[first:])
    if not (sent == 1).any() or not (sent == 0).any():
        raise RecordError("the bits hold only one level")
    return samples[sent == 1].min() - samples[sent == 0].max()


def figure(title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plot, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.set_title(title, fontsize=10)
    axes.grid(True, which="both", alpha=0.3)
    return plot, axes


def save(plot, path):
    plot.tight_layout()
    plot.savefig(path, dpi=100, metadata={"Software": "scripts/plots.py, from the records of make datasheet-runs"})
    import matplotlib.pyplot as plt
    plt.close(plot)
    size = Path(path).stat().st_size
    if size > 100e3:
        raise RecordError(f"{path} is {size / 1e3:.0f} kB, over 100 kB")


def draw_gain(curves, path):
    plot, axes = figure("Preamp gain at mid code, extracted core, tt, ss_cold, ff_hot (ds_gain)")
    for corner, data in curves.items():
        axes.semilogx(data[:, 0], data[:, 1], label=corner)
    axes.axhline(16, color="grey", linestyle="--", linewidth=1, label="16 dB to 250 MHz")
    axes.axvline(250e6, color="grey", linestyle=":", linewidth=1)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("(outp - outn) / (inp - inn) (dB)")
    axes.legend(fontsize=8)
    save(plot, path)


def draw_threshold(preamp, chain, path):
    plot, axes = figure("Input-referred threshold against trim code, extracted core, tt (ds_threshold)")
    balanced = np.isfinite(preamp[:, 1])
    axes.plot(preamp[balanced, 0], preamp[balanced, 1], "o-", markersize=3, label="preamp, DC sweeps")
    axes.plot(chain[:, 0], chain[:, 1], "s", markersize=6, fillstyle="none", label="preamp and latch, transient")
    axes.axhline(0, color="grey", linewidth=1)
    axes.set_xlabel("trim code")
    axes.set_ylabel("threshold (mV)")
    axes.legend(fontsize=8)
    save(plot, path)


def draw_offsets(untrimmed, trimmed, path):
    plot, axes = figure(f"Offset before and after trim, {len(untrimmed)} mismatch samples, extracted core, tt (trim)")
    samples = np.arange(1, len(untrimmed) + 1)
    axes.bar(samples - 0.2, untrimmed, width=0.4, label="before trim, codes 15 and 16")
    axes.bar(samples + 0.2, trimmed, width=0.4, label="at the best code")
    axes.axhline(2, color="grey", linestyle="--", linewidth=1, label="2 mV limit after trim")
    axes.set_xlabel("mismatch sample")
    axes.set_ylabel("|input-referred offset| (mV)")
    axes.set_xticks(samples)
    axes.tick_params(axis="x", labelsize=7)
    axes.legend(fontsize=8)
    save(plot, path)


def draw_tcq(curves, path):
    from matplotlib.ticker import NullFormatter
    plot, axes = figure("Clock pin to SR output, extracted core, tt, ss_cold, ff_hot (ds_tcq)")
    for corner, data in curves.items():
        right = data[:, 2] == 0
        line, = axes.semilogx(data[right, 0], data[right, 1], "o-", markersize=3, label=corner)
        if not right.all():
            axes.plot(data[~right, 0], np.full((~right).sum(), 0.1), "x", color=line.get_color(), markersize=8,
                      label=f"{corner}, a decision wrong")
    axes.axhline(1.0, color="grey", linestyle="--", linewidth=1, label="1 ns at 10 mV")
    overdrives = next(iter(curves.values()))[:, 0]
    axes.set_xticks(overdrives)
    axes.set_xticklabels([f"{value:g}" for value in overdrives])
    axes.xaxis.set_minor_formatter(NullFormatter())
    axes.set_ylim(bottom=0)
    axes.set_xlabel("differential overdrive at the latch input (mV)")
    axes.set_ylabel("delay (ns)")
    axes.legend(fontsize=8)
    save(plot, path)


def draw_psrr(data, path):
    plot, axes = figure("Input-referred supply rejection, extracted core, tt (ds_psrr)")
    axes.semilogx(data[:, 0], data[:, 1])
    axes.axhline(30, color="grey", linestyle="--", linewidth=1, label="30 dB at 100 MHz")
    axes.axvline(100e6, color="grey", linestyle=":", linewidth=1)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("PSRR (dB)")
    axes.legend(fontsize=8)
    save(plot, path)


def draw_eye(time, value, bits, path):
    phase, traces = fold(time, value, WARM_UP * BIT_TIME, 2 * BIT_TIME, 200)
    opening = eye_opening(time, value, bits, WARM_UP, SAMPLE_PHASE)
    plot, axes = figure("Preamp output eye, PRBS7 10 mV 500 Mb/s, extracted core, tt (ds_eye)")
    axes.plot(1e9 * phase, 1e3 * traces.T, color="tab:blue", linewidth=0.8, antialiased=False)
    for edge in (SAMPLE_PHASE, SAMPLE_PHASE + BIT_TIME):
        axes.axvline(1e9 * edge, color="grey", linestyle=":", linewidth=1)
    axes.set_xlabel("time in two bits (ns), clock edges dotted")
    axes.set_ylabel("outp - outn (mV)")
    save(plot, path)
    return opening


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--records", type=Path, default=ROOT / "build" / "records")
    parser.add_argument("--output", type=Path, default=ROOT / "doc" / "plots")
    args = parser.parse_args()
    args.output.mkdir(parents=True, exist_ok=True)

    gains = gain_curves(args.records)
    preamp, chain = threshold_curve(args.records)
    untrimmed, trimmed = offsets(args.records)
    delays = tcq_curves(args.records)
    rejection = psrr_curve(args.records)
    time, value, bits = eye_run(args.records)

    draw_gain(gains, args.output / "gain_frequency.png")
    draw_threshold(preamp, chain, args.output / "threshold_code.png")
    draw_offsets(untrimmed, trimmed, args.output / "offset_trim.png")
    draw_tcq(delays, args.output / "tcq_overdrive.png")
    draw_psrr(rejection, args.output / "psrr_frequency.png")
    opening = draw_eye(time, value, bits, args.output / "eye.png")

    # figures quoted beside the plots
    for corner, data in gains.items():
        print(f"gain_1m_db_{corner} = {np.interp(6.0, np.log10(data[:, 0]), data[:, 1]):.4g}")
        print(f"gain_250m_db_{corner} = {np.interp(np.log10(250e6), np.log10(data[:, 0]), data[:, 1]):.4g}")
    for corner, data in delays.items():
        print(f"tcq_10mv_ns_{corner} = {np.interp(10.0, data[:, 0], data[:, 1]):.4g}")
        print(f"wrong_decisions_{corner} = {int(data[:, 2].sum())}")
    print(f"offset_untrimmed_max_mv = {untrimmed.max():.4g}")
    print(f"offset_trimmed_max_mv = {trimmed.max():.4g}")
    print(f"psrr_100m_db = {np.interp(8.0, np.log10(rejection[:, 0]), rejection[:, 1]):.4g}")
    print(f"eye_opening_mv = {1e3 * opening:.4g}")


if __name__ == "__main__":
    try:
        main()
    except RecordError as problem:
        sys.exit(f"plots: {problem}")
