import re

import pytest

from pudvane import prbs as patterns
from pudvane.benches import prbs


class Corner:
    vdd = 1.8

    def includes(self):
        return ""

    def top_level(self):
        return ""


def clock(text):
    return [float(value) for value in re.search(r"^Vck clkin 0 pulse\((.*)\)$", text, re.M)[1].replace("p", "e-12").split()]


def test_default_rate_is_500_mbps():
    bits = patterns.prbs7(prbs.BITS)
    text, stop = prbs.deck(Corner(), bits)
    assert (text, stop) == prbs.deck(Corner(), bits, prbs.TIMINGS["500m"])
    assert "* Pudvane PRBS7 at 500 Mb/s" in text
    assert clock(text) == pytest.approx([1.8, 0, 1.475e-9, 50e-12, 50e-12, 0.95e-9, 2e-9])


def test_1_gbps_clock_and_data():
    bits = patterns.prbs7(prbs.BITS)
    text, stop = prbs.deck(Corner(), bits, prbs.TIMINGS["1g"])
    level, low, delay, rise, fall, width, period = clock(text)
    assert period == pytest.approx(1e-9)
    assert width == pytest.approx(0.45e-9)
    assert delay + rise / 2 == pytest.approx(prbs.PHASE_1G)
    # every data edge starts on a whole bit
    source = re.search(r"^Vsp srcp 0 pwl\((.*)\)$", text, re.M)[1].split()
    starts = [float(time) for time in source[4::4]]
    assert all(abs(start / 1e-9 - round(start / 1e-9)) < 1e-6 for start in starts)
    assert stop == pytest.approx(prbs.BITS * 1e-9 + prbs.PHASE_1G + 1e-9 + 0.5e-9)
