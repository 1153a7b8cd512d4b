import numpy as np
import pytest

from pudvane import waves
from pudvane.benches import latch_kick


def test_kick_is_half_the_difference_after_high_and_low_decisions():
    source = np.array([1, 1, 1, -1, -1, -1, 1, 1]) * 10e-3
    last = np.array([0, 1, 1, 1, 0, 0, 0, 1], bool)
    # +0.3 mV after a high decision, -0.1 mV after a low one, on the settled edges
    error = np.where(last, 0.3e-3, -0.1e-3)
    assert latch_kick.kick(error, last, source) == pytest.approx(0.2e-3)
    # moving away from the last decision reads negative
    away = np.where(last, -0.1e-3, 0.3e-3)
    assert latch_kick.kick(away, last, source) == pytest.approx(-0.2e-3)


def test_kick_needs_settled_edges_after_both_decisions():
    source = np.full(6, 10e-3)
    last = np.ones(6, bool)
    with pytest.raises(waves.WaveformError):
        latch_kick.kick(np.zeros(6), last, source)


def test_a_missing_run_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(waves.WaveformError):
        latch_kick.main()
