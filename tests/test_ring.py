import numpy as np
import pytest

from pudvane.ring import ring_ratio


def second_order(zeta, step=1.0, start=0.0):
    time = np.linspace(-1e-9, 40e-9, 40001)
    omega = 2 * np.pi * 300e6
    shifted = np.clip(time, 0, None)
    damped = omega * np.sqrt(1 - zeta ** 2)
    response = 1 - np.exp(-zeta * omega * shifted) * (np.cos(damped * shifted) + zeta / np.sqrt(1 - zeta ** 2) * np.sin(damped * shifted))
    return time, start + step * np.where(time < 0, 0, response)


@pytest.mark.parametrize("zeta", [0.1, 0.3, 0.5])
def test_ratio_is_the_overshoot(zeta):
    overshoot = np.exp(-np.pi * zeta / np.sqrt(1 - zeta ** 2))
    time, value = second_order(zeta)
    assert ring_ratio(time, value, 0.0) == pytest.approx(overshoot, rel=0.02)


def test_falling_step_and_offset_give_the_same_ratio():
    time, rising = second_order(0.3)
    _, falling = second_order(0.3, step=-0.02, start=1.2)
    assert ring_ratio(time, falling, 0.0) == pytest.approx(ring_ratio(time, rising, 0.0), rel=1e-6)


def test_monotonic_response_is_near_zero():
    time = np.linspace(-1e-9, 40e-9, 4001)
    value = np.where(time < 0, 0, 1 - np.exp(-np.clip(time, 0, None) / 1e-9))
    assert ring_ratio(time, value, 0.0) < 1e-3


def test_bad_input_fails():
    time = np.linspace(0, 1, 100)
    with pytest.raises(ValueError, match="does not move"):
        ring_ratio(time, np.ones(100), 0.5)
    with pytest.raises(ValueError, match="outside"):
        ring_ratio(time, time, 2.0)
    with pytest.raises(ValueError, match="same length"):
        ring_ratio(time, time[:50], 0.5)
