import math
from pathlib import Path

import numpy as np
import pytest

from pudvane import model, wiring

CASES = Path(__file__).parent / "cases"

TYPICAL = {
    "gain_dc": 12.0, "gm4": 4.3e-4, "gm2l": 3.1e-4, "gds": 1.3e-4, "g_gate": 5e-5,
    "c_gate": 2.9e-13, "c_go": 8e-15, "c_out": 1.8e-13, "offset": 5e-4, "step": 1.4e-3,
    "half_step": -0.57, "tcq": 4.4e-10, "noise_rms": 1.6e-4, "seed": 1,
}


# parameter file

def test_parameter_file_holds_every_name_once_in_order(tmp_path):
    path = tmp_path / "params.txt"
    model.write_parameters(path, TYPICAL)
    lines = [line.split() for line in path.read_text().splitlines()]
    assert [words[0] for words in lines] == list(model.PARAMETERS)
    read = {name: float(value) for name, value in lines}
    assert read["step"] == pytest.approx(1.4e-3, rel=1e-9)
    assert read["half_step"] == pytest.approx(-0.57, rel=1e-9)
    assert lines[-1] == ["seed", "1"]


def test_parameter_file_refuses_missing_unknown_and_odd_values(tmp_path):
    path = tmp_path / "params.txt"
    with pytest.raises(ValueError):
        model.write_parameters(path, {name: value for name, value in TYPICAL.items() if name != "c_go"})
    with pytest.raises(ValueError):
        model.write_parameters(path, {**TYPICAL, "gm1": 3e-3})
    with pytest.raises(ValueError):
        model.write_parameters(path, {**TYPICAL, "noise_rms": math.nan})
    with pytest.raises(ValueError):
        model.write_parameters(path, {**TYPICAL, "seed": 1.5})
    assert not path.exists()


# transfer

def test_transfer_gives_the_dc_gain_at_low_frequency():
    assert abs(model.response(TYPICAL, 1e3)) == pytest.approx(12.0, rel=1e-4)


def test_without_gate_coupling_the_output_pole_is_first_order():
    values = {**TYPICAL, "c_go": 0.0}
    y0 = values["gm4"] - values["gm2l"] + values["gds"]
    pole = y0 / (2 * math.pi * values["c_out"])
    assert abs(model.response(values, pole)) == pytest.approx(12.0 / math.sqrt(2), rel=1e-6)
    assert np.angle(model.response(values, pole)) == pytest.approx(-math.pi / 4, rel=1e-6)


def test_gate_coupling_raises_the_shelf_by_the_share_of_the_follower_that_it_unloads():
    # gate zero near 0.5 MHz and follower's own zero near 1.4 GHz, so the shelf is flat at 10 MHz
    values = {**TYPICAL, "c_out": 0.0, "c_go": 50e-15, "g_gate": 1e-6}
    k = values["c_gate"] / (values["c_gate"] + values["c_go"])
    y0 = values["gm4"] - values["gm2l"] + values["gds"]
    shelf = 12.0 * y0 / (k * values["gm4"] - values["gm2l"] + values["gds"])
    assert abs(model.response(values, 1e7)) == pytest.approx(shelf, rel=1e-2)
    assert shelf > 12.0


# sine fit

def test_sine_fit_finds_amplitude_and_phase_beside_an_offset():
    times = np.arange(0, 200e-9, 50e-12)
    samples = 0.3 + 2.5e-3 * np.sin(2 * math.pi * 100e6 * times + 0.4)
    amplitude, phase = model.sine_fit(times, samples, 100e6)
    assert amplitude == pytest.approx(2.5e-3, rel=1e-6)
    assert phase == pytest.approx(0.4, abs=1e-6)


def test_sine_fit_refuses_short_or_broken_records():
    times = np.arange(0, 20e-9, 50e-12)
    with pytest.raises(ValueError):
        model.sine_fit(times, np.sin(2 * math.pi * 100e6 * times), 100e6)
    times = np.arange(0, 200e-9, 50e-12)
    samples = np.sin(2 * math.pi * 100e6 * times)
    samples[7] = math.nan
    with pytest.raises(ValueError):
        model.sine_fit(times, samples, 100e6)
    with pytest.raises(ValueError):
        model.sine_fit(times[:-1], samples[1:], 100e6)


# noise

def test_white_noise_over_the_band():
    frequencies = np.logspace(5, 10, 101)
    rms = model.band_rms(frequencies, np.full_like(frequencies, 10e-9), 1e6, 1e9)
    assert rms == pytest.approx(10e-9 * math.sqrt(1e9 - 1e6), rel=1e-9)


def test_noise_band_takes_the_density_where_it_lies():
    frequencies = np.array([1e6, 1e8, 1e9, 2e9])
    density = np.array([1e-8, 1e-8, 0.0, 0.0])
    assert model.band_rms(frequencies, density, 1e8, 1e9) ** 2 == pytest.approx(1e-16 * 0.9e9 / 2)
    # the band's upper end falls inside a segment, where the density reads half of 1e-8
    power = 1e-16 * (1e8 - 1e6) + (1e-16 + 0.25e-16) / 2 * 4.5e8
    assert model.band_rms(frequencies, density, 1e6, 5.5e8) ** 2 == pytest.approx(power)
    assert model.band_rms(frequencies, density, 1e9, 2e9) == 0.0


def test_noise_band_refuses_a_band_outside_the_record_or_a_bad_density():
    frequencies = np.logspace(6, 9, 61)
    with pytest.raises(ValueError):
        model.band_rms(frequencies, np.ones_like(frequencies), 1e5, 1e9)
    density = np.ones_like(frequencies)
    density[3] = -1
    with pytest.raises(ValueError):
        model.band_rms(frequencies, density, 1e6, 1e9)


def test_dc_slope_and_a_transfer_without_spread():
    inputs = np.linspace(-1e-3, 1e-3, 21)
    assert model.dc_slope(inputs, 0.02 - 12.5 * inputs) == pytest.approx(-12.5)
    with pytest.raises(ValueError):
        model.dc_slope(np.zeros(5), np.arange(5.0))


# device capacitances

def device(**values):
    full = {name: 0.0 for name in model.CAPACITANCES}
    full.update(values)
    return full


def test_intrinsic_capacitance_follows_the_mode_and_junctions_their_terminal():
    values = device(cgg=20e-15, cgs=-18e-15, cgb=-2e-15, csg=-10e-15, css=10e-15, capbd=4e-15, capbs=6e-15)
    forward = model.terminal_matrix(values, reverse=False)
    backward = model.terminal_matrix(values, reverse=True)
    g, d, s, b = range(4)
    assert forward[g, s] == pytest.approx(-18e-15, abs=1e-21)
    assert backward[g, d] == pytest.approx(-18e-15, abs=1e-21)
    assert backward[g, s] == pytest.approx(0.0, abs=1e-21)
    assert forward[d, d] == pytest.approx(4e-15, abs=1e-21)
    assert backward[d, d] == pytest.approx(10e-15 + 4e-15, abs=1e-21)
    assert forward[b, s] == backward[b, s] == pytest.approx(-6e-15, abs=1e-21)


def test_the_mode_of_nmos_and_pmos():
    assert model.reversed_mode(False, 0.0, 0.9)
    assert not model.reversed_mode(False, 0.9, 0.0)
    assert model.reversed_mode(True, 1.2, 0.3)
    assert not model.reversed_mode(True, 0.3, 1.2)


SIDE = {"out": "outp", "out_bar": "outn", "gate": "gp", "gate_bar": "gn"}


def test_wires_to_ground_to_the_other_side_and_to_the_gate():
    wires = [("outp", "vss", 10e-15), ("outp", "outn", 3e-15), ("outp", "gp", 2e-15),
             ("gp", "vdd", 50e-15), ("gp", "gn", 5e-15), ("outn", "vss", 99e-15), ("inn", "outp", 4e-15)]
    c_out, c_go, c_gate = model.node_loads([], wires, SIDE)
    assert c_out == pytest.approx(10e-15 + 2 * 3e-15 + 4e-15, abs=1e-21)
    assert c_go == pytest.approx(2e-15, abs=1e-21)
    assert c_gate == pytest.approx(50e-15 + 2 * 5e-15, abs=1e-21)


def test_a_follower_gives_its_gate_capacitance_as_c_go():
    # a follower with gate on gp, source and body on outp, drain on vss: Cgs of 8 fF, Cgd of 1 fF
    values = device(cgg=9e-15, cgs=-8e-15, cgd=-1e-15, csg=-8e-15, css=8e-15, cdg=-1e-15, cdd=1e-15)
    matrix = model.terminal_matrix(values, reverse=False)
    c_out, c_go, c_gate = model.node_loads([(("gp", "vss", "outp", "outp"), matrix)], [], SIDE)
    assert c_go == pytest.approx(8e-15, abs=1e-21)
    assert c_gate == pytest.approx(1e-15, abs=1e-21)
    assert c_out == pytest.approx(0.0, abs=1e-20)


# wiring of a subcircuit

def test_capacitors_of_one_subcircuit_only():
    text = (CASES / "model_wiring.spice").read_text()
    found = wiring.capacitors(text, "block")
    assert found == [("a", "b", pytest.approx(2e-15, abs=1e-21)), ("a", "vss", pytest.approx(1.5e-15, abs=1e-21))]
    with pytest.raises(ValueError):
        wiring.capacitors(text, "missing")
    with pytest.raises(ValueError):
        wiring.capacitors(text, "broken")
