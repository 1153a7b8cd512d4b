import numpy as np
import pytest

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
