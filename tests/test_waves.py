from pathlib import Path

import numpy as np
import pytest

from pudvane import waves

CASES = Path(__file__).parent / "cases"


def test_crossings_known_times():
    time = np.linspace(0, 4e-9, 4001)
    value = 0.9 + 0.9 * np.sin(2 * np.pi * 0.5e9 * time)
    assert waves.crossings(time, value, 0.9, "fall") == pytest.approx([1e-9, 3e-9], abs=1e-13)
    assert waves.crossings(time, value, 0.9 + 0.9 * np.sin(np.pi / 4), "rise") == pytest.approx([0.25e-9, 2.25e-9], abs=1e-13)
    both = waves.crossings(time, value, 1.35, "either")
    assert both == pytest.approx(np.array([1, 5, 13, 17]) / 6 * 1e-9, abs=1e-13)


def test_rise_and_fall_are_not_swapped():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 1.0, 1.0, 0.0])
    assert waves.crossings(time, value, 0.5, "rise") == pytest.approx([0.5])
    assert waves.crossings(time, value, 0.5, "fall") == pytest.approx([2.5])


def test_settle_time_takes_the_latest_signal_in_either_order():
    time = np.linspace(0, 10, 1001)
    fast = np.where(time < 3, 1.0, 0.0)
    slow = np.where(time < 7, 1.0, 0.0)
    first = waves.settle_time(time, [(fast, 0.0, 0.1), (slow, 0.0, 0.1)], 1.0)
    second = waves.settle_time(time, [(slow, 0.0, 0.1), (fast, 0.0, 0.1)], 1.0)
    assert first == second == pytest.approx(6.0, abs=0.02)


def test_unsettled_signal_fails():
    time = np.linspace(0, 10, 101)
    with pytest.raises(waves.WaveformError, match="end of the run"):
        waves.settle_time(time, [(time, 0.0, 0.1)], 1.0)


def test_load_round_trip(tmp_path):
    path = tmp_path / "run.txt"
    table = np.array([[0, 1.0, 0, 2.0], [1e-9, 1.5, 1e-9, 2.5]])
    np.savetxt(path, table)
    loaded = waves.load(path, ["a", "b"])
    assert loaded["b"] == pytest.approx([2.0, 2.5])
    assert loaded["time"] == pytest.approx([0, 1e-9])


def test_garbled_or_missing_file_fails(tmp_path):
    with pytest.raises(waves.WaveformError):
        waves.load(CASES / "garbled_wrdata.txt", ["a"])
    with pytest.raises(waves.WaveformError):
        waves.load(tmp_path / "missing.txt", ["a"])
    with pytest.raises(waves.WaveformError, match="outside"):
        waves.sample(np.array([0.0, 1.0]), np.array([0.0, 1.0]), 2.0)
