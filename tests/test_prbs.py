import numpy as np
import pytest

from pudvane import prbs
from pudvane.prbs import count_errors, prbs7


def test_period_and_balance():
    bits = prbs7(254)
    assert np.array_equal(bits[:127], bits[127:])
    assert bits[:127].sum() == 64
    assert all(not np.array_equal(bits[:127], np.roll(bits[:127], shift)) for shift in range(1, 127))


def test_known_start():
    # From the all-ones state the taps cancel until the top bit is the last one left, so six zeros come first.
    assert list(prbs7(8)) == [0, 0, 0, 0, 0, 0, 1, 0]


def test_latency_found_and_errors_counted():
    sent = prbs7(160)
    received = np.concatenate([[0, 0, 0], sent[:-3]])
    assert count_errors(received, sent) == (0, 3, 152)
    received[50] ^= 1
    received[90] ^= 1
    assert count_errors(received, sent)[:2] == (2, 3)


def test_inverted_stream_is_all_errors():
    sent = prbs7(143)
    errors, _, compared = count_errors(1 - sent, sent)
    assert errors > compared // 3


def test_garbled_input_fails():
    with pytest.raises(ValueError, match="0 or 1"):
        count_errors([0, 1, 2] * 10, prbs7(30))
    with pytest.raises(ValueError, match="too few"):
        count_errors(prbs7(10), prbs7(10))
    with pytest.raises(ValueError, match="state"):
        prbs7(5, state=0)


# the eye at the latch input
def nrz(bits, bit_time, delay, edge, step=1e-12):
    """Differential NRZ of +-50 mV, each edge a linear ramp of the given time centred delay after the bit's start."""
    time = np.arange(0, (len(bits) + 2) * bit_time, step)
    levels = 0.05 * (2 * np.asarray(bits) - 1)
    value = np.full_like(time, levels[0])
    for index in range(1, len(bits)):
        centre = index * bit_time + delay
        ramp = np.clip((time - centre) / edge + 0.5, 0, 1)
        value += (levels[index] - levels[index - 1]) * ramp
    return time, value


def test_eye_centre_known_answer():
    bits = prbs7(60)
    bit_time, delay, edge = 1e-9, 0.37e-9, 0.2e-9
    time, value = nrz(bits, bit_time, delay, edge)
    phases = np.arange(0, 2e-9, 5e-12)
    openings = prbs.eye_openings(time, value, bits[:-2], bit_time, phases, first=8)
    centre, width, best = prbs.eye_centre(phases, openings)
    # zero crossings at the edges' centres, so the eye is one bit wide, centred half a bit after the delay
    assert centre == pytest.approx(delay + bit_time / 2, abs=3e-12)
    assert width == pytest.approx(bit_time, abs=6e-12)
    assert best == pytest.approx(0.05, rel=1e-3)


def test_inverted_eye_is_closed():
    bits = prbs7(60)
    time, value = nrz(bits, 1e-9, 0.37e-9, 0.2e-9)
    phases = np.arange(0, 2e-9, 5e-12)
    openings = prbs.eye_openings(time, -value, bits[:-2], 1e-9, phases, first=8)
    assert openings.max() < 0
    with pytest.raises(ValueError, match="closed"):
        prbs.eye_centre(phases, openings)


def test_eye_centre_takes_the_larger_eye_in_either_order():
    phases = np.arange(10.0)
    small = [-1, 1, 2, 1, -1]
    large = [-1, 2, 5, 2, -1]
    centre, width, best = prbs.eye_centre(phases, small + large)
    assert (centre, best) == (7.0, 5.0)
    assert width == pytest.approx(10 / 3)
    centre, _, best = prbs.eye_centre(phases, large + small)
    assert (centre, best) == (2.0, 5.0)


def test_eye_at_the_end_of_the_sweep_fails():
    with pytest.raises(ValueError, match="end"):
        prbs.eye_centre(np.arange(5.0), [1, 2, 3, 2, -1])


def test_least_overdrive_in_either_order():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.08, -0.02, 0.05, -0.07, 0.03])
    assert prbs.least_overdrive(time, value, [0.0, 1.0, 3.0]) == pytest.approx(0.02)
    assert prbs.least_overdrive(time, value, [3.0, 1.0, 0.0]) == pytest.approx(0.02)
    assert prbs.least_overdrive(time, value[::-1], [1.0, 3.0]) == pytest.approx(0.02)
    assert prbs.least_overdrive(time, value, [0.5]) == pytest.approx(0.03)


@pytest.mark.parametrize("call", [
    lambda: prbs.least_overdrive([0.0, 1.0], [0.1, 0.2], [2.0]),
    lambda: prbs.least_overdrive([0.0, 1.0], [0.1, 0.2], []),
    lambda: prbs.least_overdrive([0.0, 1.0], [0.1, np.nan], [0.5]),
    lambda: prbs.least_overdrive([0.0, 1.0, 2.0], [0.1, 0.2], [0.5]),
    lambda: prbs.eye_openings([0.0, 1.0], [0.1, 0.2], [0, 1, 2], 0.5, [0.0]),
    lambda: prbs.eye_openings([0.0, 1.0], [0.1, 0.2], [0, 1, 1], 0.5, [0.6]),
    lambda: prbs.eye_centre([0.0, 1.0, 1.0], [-1, 1, -1]),
])
def test_missing_or_garbled_waveform_fails(call):
    with pytest.raises(ValueError):
        call()
