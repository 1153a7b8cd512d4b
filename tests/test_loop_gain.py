import math

import pytest

from pudvane.benches.loop_gain import worst


def test_worst_code_and_its_gain():
    gains = [0.5] * 32
    gains[7] = 0.81
    assert worst(gains) == (7, 0.81)


def test_worst_in_both_orders():
    rising = [0.40 + 0.01 * code for code in range(32)]
    assert worst(rising) == (31, pytest.approx(0.71))
    assert worst(rising[::-1]) == (0, pytest.approx(0.71))


@pytest.mark.parametrize("gains", [[0.5] * 31, [0.5] * 33, [], [0.5] * 31 + [math.nan],
                                   [0.5] * 31 + [math.inf], [0.5] * 31 + [-0.2], [0.5] * 31 + [0.0]])
def test_garbled_gains_fail(gains):
    with pytest.raises(ValueError):
        worst(gains)
