"""Arithmetic of the slicer's real-number model: its transfer, parameter file, node loads and fits."""

import math

import numpy as np

# names and units of rtl/pudvane_slicer_model.sv, in the order written
PARAMETERS = {
    "gain_dc": "V/V",
    "gm4": "S",
    "gm2l": "S",
    "gds": "S",
    "g_gate": "S",
    "c_gate": "F",
    "c_go": "F",
    "c_out": "F",
    "offset": "V",
    "step": "V",
    "half_step": "steps",
    "tcq": "s",
    "noise_rms": "V",
    "seed": "",
}


def write_parameters(path, values):
    """Write the model's parameter file, one 'name value' line each, refusing a missing or odd value."""
    missing = [name for name in PARAMETERS if name not in values]
    extra = [name for name in values if name not in PARAMETERS]
    if missing or extra:
        raise ValueError(f"parameters missing: {missing}, unknown: {extra}")
    lines = []
    for name in PARAMETERS:
        value = float(values[name])
        if not math.isfinite(value):
            raise ValueError(f"parameter {name} is {value}")
        if name == "seed":
            if value != int(value):
                raise ValueError(f"seed {value} is not an integer")
            lines.append(f"seed {int(value)}")
        else:
            lines.append(f"{name} {value:.9g}")
    path.write_text("\n".join(lines) + "\n")


def response(values, frequency):
    """Complex gain of the model's preamp, gain_dc Y(0)/Y(s), at the given frequencies in Hz."""
    s = 2j * math.pi * np.asarray(frequency, float)
    gm4, c_go, g_gate, c_gate = (values[name] for name in ("gm4", "c_go", "g_gate", "c_gate"))
    rest = values["gds"] - values["gm2l"]
    follower = (gm4 + s * c_go) * (g_gate + s * c_gate) / (g_gate + s * (c_gate + c_go))
    load = follower + rest + s * values["c_out"]
    return values["gain_dc"] * (gm4 + rest) / load


def sine_fit(times, samples, frequency):
    """Amplitude and phase (radians) of the sine of one frequency in samples, with an offset fitted too.

    The record should span whole periods. Fewer than three periods is refused, because the fit then
    mixes offset and sine.
    """
    times, samples = np.asarray(times, float), np.asarray(samples, float)
    if times.shape != samples.shape or times.ndim != 1 or len(times) < 8:
        raise ValueError("need matching time and sample records of at least 8 points")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(samples))) or np.any(np.diff(times) <= 0):
        raise ValueError("the record has values that are not finite, or times that do not rise")
    if frequency <= 0 or (times[-1] - times[0]) * frequency < 3:
        raise ValueError("the record spans fewer than three periods")
    angle = 2 * math.pi * frequency * times
    basis = np.column_stack([np.sin(angle), np.cos(angle), np.ones_like(angle)])
    (sine, cosine, _), *_ = np.linalg.lstsq(basis, samples, rcond=None)
    return math.hypot(sine, cosine), math.atan2(cosine, sine)


def band_rms(frequencies, density, low, high):
    """rms of a spectral density in units per root hertz, integrated from low to high.

    The squared density is integrated by the trapezoid rule over the record's points, with the band's
    ends interpolated. The band must lie inside the record.
    """
    frequencies, density = np.asarray(frequencies, float), np.asarray(density, float)
    if frequencies.shape != density.shape or len(frequencies) < 2:
        raise ValueError("need matching frequency and density records of at least 2 points")
    if not (np.all(np.isfinite(density)) and np.all(density >= 0)) or np.any(np.diff(frequencies) <= 0):
        raise ValueError("the density has values that are negative or not finite, or frequencies that do not rise")
    if not frequencies[0] <= low < high <= frequencies[-1] * (1 + 1e-9):
        raise ValueError(f"the band {low:g} to {high:g} Hz is not inside {frequencies[0]:g} to {frequencies[-1]:g} Hz")
    high = min(high, frequencies[-1])
    inside = (frequencies > low) & (frequencies < high)
    grid = np.concatenate([[low], frequencies[inside], [high]])
    power = np.interp(grid, frequencies, density) ** 2
    return math.sqrt(np.sum((power[1:] + power[:-1]) / 2 * np.diff(grid)))


def dc_slope(inputs, outputs):
    """Slope of a straight-line fit of a DC transfer."""
    inputs, outputs = np.asarray(inputs, float), np.asarray(outputs, float)
    if inputs.shape != outputs.shape or len(inputs) < 3:
        raise ValueError("need matching input and output records of at least 3 points")
    if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(outputs))) or np.ptp(inputs) == 0:
        raise ValueError("the transfer has values that are not finite, or no spread of input")
    return float(np.polyfit(inputs, outputs, 1)[0])


# device capacitances
# ngspice gives BSIM4's intrinsic capacitances as dQ_row/dV_column for rows and columns g, d, s, b,
# named c<row><column>, with d and s taken in the device's operating mode: where a drain is driven
# below its source (NMOS) or above it (PMOS), the values belong to the other terminal. Overlaps
# (cgso, cgdo, cgbo) and junctions (capbd, capbs) are separate and stay with their named terminal.
TERMINALS = "gdsb"
INTRINSIC = [f"c{row}{column}" for row in TERMINALS for column in TERMINALS]
EXTRINSIC = ["cgso", "cgdo", "cgbo", "capbd", "capbs"]
CAPACITANCES = INTRINSIC + EXTRINSIC


def reversed_mode(pmos, drain_volts, source_volts):
    """True where the device conducts with its drain and source swapped."""
    return drain_volts > source_volts if pmos else drain_volts < source_volts


def terminal_matrix(values, reverse):
    """4x4 matrix dQ_t/dV_u over the named terminals g, d, s, b, overlaps and junctions included."""
    order = {terminal: index for index, terminal in enumerate(TERMINALS)}
    swap = {"g": "g", "d": "s", "s": "d", "b": "b"} if reverse else {t: t for t in TERMINALS}
    matrix = np.zeros((4, 4))
    for row in TERMINALS:
        for column in TERMINALS:
            matrix[order[swap[row]], order[swap[column]]] = values[f"c{row}{column}"]
    for first, second, name in (("g", "s", "cgso"), ("g", "d", "cgdo"), ("g", "b", "cgbo"),
                                ("b", "d", "capbd"), ("b", "s", "capbs")):
        one, two, value = order[first], order[second], values[name]
        matrix[one, one] += value
        matrix[two, two] += value
        matrix[one, two] -= value
        matrix[two, one] -= value
    return matrix


def node_loads(devices_, wires, side):
    """Half-circuit capacitances (c_out, c_go, c_gate) of one side of the preamp.

    devices_ is a list of (nets, matrix), nets the top-level nets of g, d, s, b. wires is a list of
    (net, net, farads). side names the nets: out, out_bar, gate, gate_bar. A net of the other side moves
    against its partner, so a capacitor to it counts twice; every other net is AC ground. The coupling
    from output to gate is c_go, averaged over both directions since BSIM4's is not reciprocal.
    """
    out, out_bar, gate, gate_bar = (side[key] for key in ("out", "out_bar", "gate", "gate_bar"))
    weight = {out: {out: 1.0, out_bar: -1.0}, gate: {gate: 1.0, gate_bar: -1.0}}
    own = {out: 0.0, gate: 0.0}
    coupling = {out: 0.0, gate: 0.0}
    partner = {out: gate, gate: out}
    entries = []
    for nets, matrix in devices_:
        for row, row_net in enumerate(nets):
            for column, column_net in enumerate(nets):
                entries.append((row_net, column_net, matrix[row, column]))
    for first, second, value in wires:
        if first == second:
            continue
        entries += [(first, first, value), (second, second, value), (first, second, -value), (second, first, -value)]
    for row_net, column_net, value in entries:
        if row_net not in own:
            continue
        own[row_net] += weight[row_net].get(column_net, 0.0) * value
        if column_net == partner[row_net]:
            coupling[row_net] -= value
    c_go = (coupling[out] + coupling[gate]) / 2
    return own[out] - c_go, c_go, own[gate] - c_go
