import numpy as np
import pytest

from pudvane import search

STEP = 1.0e-3


def preamp_thresholds(offset):
    """Thresholds of an ideal DAC: code c adds (2c - 31) units, one unit being half a step."""
    return offset - (2 * np.arange(32) - 31) * STEP / 2


def test_bisection_finds_a_known_threshold():
    found = search.bisect(lambda x: x > 3.21e-3, -20e-3, 20e-3, 1e-6)
    assert found == pytest.approx(3.21e-3, abs=1e-6)


def test_bisection_sign_is_not_swapped():
    with pytest.raises(ValueError, match="not inside"):
        search.bisect(lambda x: x < 0, -1.0, 1.0, 1e-3)


def test_best_code_of_a_known_offset():
    # 5 mV of offset needs five steps above mid scale, code 15.5 + 5.
    assert search.best_code(preamp_thresholds(5.0e-3), 0.0) in (20, 21)
    assert search.best_code(preamp_thresholds(5.2e-3), 0.0) == 21
    assert search.best_code(preamp_thresholds(-5.2e-3), 0.0) == 10


def test_latch_offset_moves_the_best_code():
    thresholds = preamp_thresholds(2.2e-3)
    assert search.best_code(thresholds, 0.0) == 18
    assert search.best_code(thresholds, 1.0e-3) == 19
    assert search.best_code(thresholds, -1.0e-3) == 17


def test_codes_out_of_range_at_the_ends():
    thresholds = preamp_thresholds(12.2e-3)
    thresholds[:3] = np.inf
    thresholds[30:] = -np.inf
    assert search.best_code(thresholds, 0.0) == 28
    step, span = search.step_and_span(thresholds)
    assert step == pytest.approx(STEP)
    thresholds[10] = np.inf
    with pytest.raises(ValueError, match="ends"):
        search.best_code(thresholds, 0.0)


def test_zero_crossing_of_a_known_line():
    inputs = np.linspace(-10e-3, 10e-3, 41)
    assert search.zero_crossing(inputs, 8.0 * (inputs - 1.3e-3)) == pytest.approx(1.3e-3, abs=1e-9)
    with pytest.raises(ValueError, match="does not cross"):
        search.zero_crossing(inputs, -8.0 * (inputs - 1.3e-3))


def test_confirmed_code_picks_the_smallest_in_either_order():
    assert search.confirmed_code({17: 0.9e-3, 18: -0.3e-3, 19: -1.2e-3}) == 18
    assert search.confirmed_code({19: -1.2e-3, 18: -0.3e-3, 17: 0.9e-3}) == 18
    assert search.confirmed_code({18: 0.5e-3, 17: -0.5e-3}) == 17


def test_step_and_span():
    step, span = search.step_and_span(preamp_thresholds(0.0))
    assert step == pytest.approx(STEP)
    assert span == pytest.approx(15.5 * STEP)


def test_garbled_inputs_fail():
    with pytest.raises(ValueError, match="32"):
        search.best_code(np.zeros(31), 0.0)
    with pytest.raises(ValueError, match="fall"):
        search.best_code(-preamp_thresholds(0.0), 0.0)
    with pytest.raises(ValueError, match="NaN"):
        search.best_code(np.full(32, np.nan), 0.0)
    with pytest.raises(ValueError, match="no code"):
        search.best_code(np.full(32, np.inf), 0.0)
    with pytest.raises(ValueError):
        search.confirmed_code({})
    with pytest.raises(ValueError):
        search.confirmed_code({40: 0.0})
