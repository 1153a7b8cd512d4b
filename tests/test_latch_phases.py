import numpy as np
import pytest

from pudvane import waves
from pudvane.benches import latch_phases

VDD = 1.8
PERIOD = 1e-9
STEP = 1e-12


def clock(edges=6):
    """A clock pin that rises at each period and falls half a period later, 20 ps edges."""
    time = np.arange(0, (edges + 1) * PERIOD, STEP)
    phase = (time % PERIOD) / PERIOD
    value = np.where(phase < 0.5, VDD, 0.0)
    value[time < PERIOD] = 0.0
    return time, np.convolve(value, np.ones(20) / 20, "same")


def falling_node(time, starts, delay):
    """A node at vdd that falls to vss delay after each start and comes back at the next one."""
    node = np.full_like(time, VDD)
    for start in starts:
        node[(time > start + delay) & (time < start + PERIOD / 2)] = 0.0
    return node


def test_decision_time_is_the_first_output_to_fall():
    time, clk = clock()
    rises = waves.crossings(time, clk, VDD / 2, "rise")
    setb = falling_node(time, rises[::2], 0.30e-9)
    resetb = falling_node(time, rises[1::2], 0.20e-9)
    _, delays = latch_phases.decision_times(time, clk, [setb, resetb], VDD / 2, VDD)
    assert delays.max() == pytest.approx(0.30e-9, abs=2e-12)
    assert delays.min() == pytest.approx(0.20e-9, abs=2e-12)
    _, swapped = latch_phases.decision_times(time, clk, [resetb, setb], VDD / 2, VDD)
    assert swapped.max() == pytest.approx(0.30e-9, abs=2e-12)


def test_an_edge_without_a_decision_is_an_error():
    time, clk = clock()
    rises = waves.crossings(time, clk, VDD / 2, "rise")
    setb = falling_node(time, rises[:3], 0.3e-9)
    with pytest.raises(waves.WaveformError):
        latch_phases.decision_times(time, clk, [setb, np.full_like(time, VDD)], VDD / 2, VDD)


def recovering_node(time, falls, delay, floor=0.0):
    """A node low from 100 ps after each rising edge that returns to vdd linearly over delay after
    each fall."""
    node = np.full_like(time, VDD)
    for fall in falls:
        low = (time > fall - PERIOD / 2 + 0.1e-9) & (time <= fall)
        node[low] = floor
        back = (time > fall) & (time < fall + delay)
        node[back] = floor + (VDD - floor) * (time[back] - fall) / delay
    return node


def test_precharge_is_the_last_node_back_at_vdd():
    time, clk = clock()
    falls = waves.crossings(time, clk, VDD / 2, "fall")
    fast = recovering_node(time, falls, 0.1e-9)
    slow = recovering_node(time, falls, 0.3e-9)
    delays, lacking = latch_phases.precharge_times(time, clk, [fast, slow], VDD)
    # linear return: 50 mV short of vdd at (1 - 0.05/1.8) of the ramp
    expected = 0.3e-9 * (1 - 0.05 / VDD)
    assert delays.max() == pytest.approx(expected, abs=3e-12)
    assert lacking == pytest.approx(0.0, abs=1e-9)
    swapped, _ = latch_phases.precharge_times(time, clk, [slow, fast], VDD)
    assert swapped.max() == pytest.approx(expected, abs=3e-12)


def test_an_unfinished_precharge_takes_the_whole_phase_and_reports_what_is_lacking():
    time, clk = clock()
    falls = waves.crossings(time, clk, VDD / 2, "fall")
    slow = recovering_node(time, falls, 1.0e-9)
    delays, lacking = latch_phases.precharge_times(time, clk, [slow], VDD)
    assert delays.max() == pytest.approx(PERIOD / 2, abs=20e-12)
    assert lacking == pytest.approx(VDD / 2, abs=0.05)


def held_outputs(time, rises, decisions, dip=0.0, dip_at=None):
    """dout and doutb holding each decision from 0.2 ns after its edge, dout dipping by dip once."""
    dout = np.zeros_like(time)
    for start, decision in zip(rises, decisions):
        dout[time > start + 0.2e-9] = VDD if decision else 0.0
    if dip_at is not None:
        dout[(time > dip_at) & (time < dip_at + 0.1e-9)] -= dip
    return dout, VDD - dout


def test_glitch_is_the_deepest_dip_on_a_repeated_decision():
    time, clk = clock()
    rises = waves.crossings(time, clk, VDD / 2, "rise")
    decisions = [1, 1, 1, 0, 0, 0]
    dout, doutb = held_outputs(time, rises, decisions, dip=0.4, dip_at=rises[1] + 0.25e-9)
    assert latch_phases.glitch(time, clk, dout, doutb, VDD) == pytest.approx(0.4, abs=1e-9)
    # the same dip on doutb after low decisions
    doutb2, dout2 = held_outputs(time, rises, decisions, dip=0.4, dip_at=rises[1] + 0.25e-9)
    assert latch_phases.glitch(time, clk, VDD - doutb2, VDD - dout2, VDD) == pytest.approx(0.4, abs=1e-9)


def test_a_change_of_decision_is_no_glitch():
    time, clk = clock()
    rises = waves.crossings(time, clk, VDD / 2, "rise")
    dout, doutb = held_outputs(time, rises, [1, 1, 0, 0, 1, 1])
    assert latch_phases.glitch(time, clk, dout, doutb, VDD) == pytest.approx(0.0, abs=1e-9)


def test_glitch_needs_a_repeated_decision():
    time, clk = clock()
    rises = waves.crossings(time, clk, VDD / 2, "rise")
    dout, doutb = held_outputs(time, rises, [1, 0, 1, 0, 1, 0])
    with pytest.raises(waves.WaveformError):
        latch_phases.glitch(time, clk, dout, doutb, VDD)


def test_a_missing_run_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(waves.WaveformError):
        latch_phases.main()


def test_a_garbled_run_fails(tmp_path, monkeypatch):
    (tmp_path / "phases.txt").write_text("0 1 0 1\nnot numbers\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(waves.WaveformError):
        latch_phases.main()
