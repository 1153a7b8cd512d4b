import numpy as np
import pytest

from pudvane import waves
from pudvane.benches import macro_tcq

LEVEL = 0.9
RAMP = 50e-12
EDGES = [1e-9, 3e-9, 5e-9, 7e-9, 9e-9]
SIGNS = [-1, 1, -1, 1, -1]


def ramps(time, starts, first):
    """A 0 to 1.8 V signal that toggles with a linear ramp at each start, beginning at first."""
    value = np.full_like(time, first)
    level = first
    for start in starts:
        target = 1.8 - level
        inside = (time >= start) & (time < start + RAMP)
        value[inside] = level + (target - level) * (time[inside] - start) / RAMP
        value[time >= start + RAMP] = target
        level = target
    return value


def run(delays, signs=SIGNS, edges=EDGES):
    """Clock pulses 1 ns wide, and an output that reaches its 50 % point the given delays later."""
    time = np.linspace(0, 10.5e-9, 21001)
    starts = sorted([edge - RAMP / 2 for edge in edges] + [edge + 1e-9 - RAMP / 2 for edge in edges])
    clock = ramps(time, starts, 0.0)
    output = ramps(time, [edge + delay - RAMP / 2 for edge, delay in zip(edges, delays) if delay is not None], 0.0)
    return time, clock, output


def test_known_delays_and_the_first_edge_left_out():
    time, clock, output = run([None, 300e-12, 250e-12, 310e-12, 260e-12])
    delays, edges = macro_tcq.decision_delays(time, clock, output, LEVEL, SIGNS)
    assert delays == pytest.approx([300e-12, 250e-12, 310e-12, 260e-12], abs=1e-13)
    assert edges == pytest.approx(EDGES[1:], abs=1e-13)


def test_the_worst_delay_in_either_order():
    for pattern in ([200e-12, 400e-12, 210e-12, 220e-12], [400e-12, 200e-12, 220e-12, 210e-12]):
        time, clock, output = run([None] + pattern)
        delays, _ = macro_tcq.decision_delays(time, clock, output, LEVEL, SIGNS)
        assert delays.max() == pytest.approx(400e-12, abs=1e-13)


def test_a_decision_the_wrong_way_fails():
    time, clock, output = run([None, 300e-12, 250e-12, 310e-12, 260e-12])
    with pytest.raises(waves.WaveformError, match="no decision"):
        macro_tcq.decision_delays(time, clock, output, LEVEL, [1, -1, 1, -1, 1])


def test_a_missing_decision_fails():
    time, clock, output = run([None, 300e-12, 250e-12, None, None])
    with pytest.raises(waves.WaveformError, match="no decision"):
        macro_tcq.decision_delays(time, clock, output, LEVEL, SIGNS)


def test_a_missing_clock_edge_fails():
    time, clock, output = run([None, 300e-12, 250e-12, 310e-12], SIGNS[:4], EDGES[:4])
    with pytest.raises(waves.WaveformError, match="rising clock edges"):
        macro_tcq.decision_delays(time, clock, output, LEVEL, SIGNS)


def test_the_least_overdrive_in_either_order():
    time = np.linspace(0, 10e-9, 1001)
    edges = np.array([3e-9, 5e-9, 7e-9, 9e-9])
    for values in ([12e-3, -9e-3, 11e-3, -10e-3], [9e-3, -12e-3, 10e-3, -11e-3]):
        difference = np.interp(time, edges, values)
        least = macro_tcq.edge_overdrive(time, difference, edges, SIGNS[1:])
        assert least == pytest.approx(9e-3, abs=1e-9)


def test_an_overdrive_against_its_decision_reads_negative():
    time = np.linspace(0, 10e-9, 1001)
    edges = np.array([3e-9, 5e-9])
    difference = np.interp(time, edges, [10e-3, 4e-3])
    assert macro_tcq.edge_overdrive(time, difference, edges, [1, -1]) == pytest.approx(-4e-3, abs=1e-9)


def test_an_edge_outside_the_run_fails():
    time = np.linspace(0, 5e-9, 501)
    with pytest.raises(waves.WaveformError):
        macro_tcq.edge_overdrive(time, np.zeros_like(time), np.array([3e-9, 7e-9]), [1, -1])


def test_pad_levels_of_a_known_transfer():
    inputs = np.linspace(-6e-3, 6e-3, 121)
    outputs = 12 * (inputs - 0.5e-3)
    zero, high, low = macro_tcq.pad_levels(inputs, outputs, 10e-3)
    assert zero == pytest.approx(0.5e-3, abs=1e-9)
    assert high == pytest.approx(0.5e-3 + 10e-3 / 12, abs=1e-9)
    assert low == pytest.approx(0.5e-3 - 10e-3 / 12, abs=1e-9)


def test_a_transfer_that_folds_back_fails():
    inputs = np.linspace(-6e-3, 6e-3, 121)
    outputs = 12 * inputs
    outputs[70] = outputs[68]
    with pytest.raises(ValueError, match="monotonic"):
        macro_tcq.pad_levels(inputs, outputs, 10e-3)


def test_the_input_alternates_while_the_clock_is_low():
    points = macro_tcq.input_steps(2e-3, -1e-3)
    levels = [value for _, value in points]
    assert levels[0] == -1e-3 and levels[-1] == -1e-3
    for time, _ in points[1:]:
        phase = (time - macro_tcq.FIRST_EDGE) % macro_tcq.PERIOD
        assert macro_tcq.PERIOD / 2 < phase < macro_tcq.PERIOD


def test_a_garbled_differential_fails():
    time = np.linspace(0, 10e-9, 1001)
    difference = np.full_like(time, 10e-3)
    difference[300] = np.nan
    with pytest.raises(waves.WaveformError, match="not finite"):
        macro_tcq.edge_overdrive(time, difference, np.array([3e-9, 5e-9]), [1, -1])


def test_a_clock_and_output_of_unequal_length_fail():
    time, clock, output = run([None, 300e-12, 250e-12, 310e-12, 260e-12])
    with pytest.raises(waves.WaveformError):
        macro_tcq.decision_delays(time, clock, output[:-5], LEVEL, SIGNS)
