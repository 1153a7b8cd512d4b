"""Waveforms written by ngspice's wrdata, and times read from them."""

import numpy as np


class WaveformError(ValueError):
    pass


def load(path, names):
    """Read a wrdata file of the given vectors into a dict of arrays, with 'time' first."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as problem:
        raise WaveformError(f"{path}: {problem}") from None
    if table.shape[1] != 2 * len(names) or len(table) < 2:
        raise WaveformError(f"{path}: {table.shape[1]} columns and {len(table)} rows for {len(names)} vectors")
    time = table[:, 0]
    if np.any(np.diff(time) < 0) or not np.all(np.isfinite(table)):
        raise WaveformError(f"{path}: time runs backwards or a value is not finite")
    waves = {"time": time}
    for index, name in enumerate(names):
        waves[name] = table[:, 2 * index + 1]
    return waves


def crossings(time, value, level, edge="either"):
    """Times at which value crosses level, interpolated, for edge 'rise', 'fall' or 'either'."""
    time, value = np.asarray(time, float), np.asarray(value, float) - level
    if len(time) != len(value) or len(time) < 2:
        raise WaveformError("time and value must be arrays of the same length, two points or more")
    above = value > 0
    index = np.nonzero(above[1:] != above[:-1])[0]
    rising = above[index + 1]
    if edge == "rise":
        index = index[rising]
    elif edge == "fall":
        index = index[~rising]
    elif edge != "either":
        raise ValueError(f"unknown edge {edge!r}")
    start, stop = value[index], value[index + 1]
    return time[index] + (time[index + 1] - time[index]) * start / (start - stop)


def sample(time, value, at):
    """Values interpolated at the given times, which must lie inside the waveform."""
    at = np.atleast_1d(np.asarray(at, float))
    if at.min() < time[0] or at.max() > time[-1]:
        raise WaveformError(f"sampling at {at.min():g} to {at.max():g} s, outside {time[0]:g} to {time[-1]:g} s")
    return np.interp(at, time, value)


def settle_time(time, signals, start):
    """Last time after start at which any signal lies outside its band.

    signals is a list of (value, final, band) tuples. The result is relative to start, and 0 when every
    signal is inside its band from start on. A signal still outside its band at the end has not settled.
    """
    time = np.asarray(time, float)
    if start < time[0] or start >= time[-1]:
        raise WaveformError(f"start {start:g} s is outside the run")
    last = start
    for value, final, band in signals:
        outside = np.abs(np.asarray(value, float) - final) > band
        outside &= time >= start
        if outside[-1]:
            raise WaveformError("a signal is still outside its band at the end of the run")
        if outside.any():
            index = np.nonzero(outside)[0][-1]
            last = max(last, time[index + 1])
    return last - start
