"""Parameters of the slicer's real-number model from the transistors, then the model in Icarus.

The gain at 100 MHz of the transistors is measured only to be compared with the model's own; no
parameter is taken from it.
"""

import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from pudvane import devices, model, search, spice, wiring
from pudvane.benches import frontend, trim

ROOT = Path(__file__).resolve().parents[2]
MID_CODE = trim.MID_CODE
FREQUENCY = 100e6
NOISE_BAND = (1e6, 1e9)
OVERDRIVE = 10e-3
SEED = 1
SIDES = {
    "p": {"out": "outp", "out_bar": "outn", "gate": "gp", "gate_bar": "gn"},
    "n": {"out": "outn", "out_bar": "outp", "gate": "gn", "gate_bar": "gp"},
}
# preamp devices of each half circuit, by their names in devices.PREAMP
ROLES = {
    "p": {"input": "xm2", "follower": "xm3", "boost": "xm1l", "bleed": "xmb1", "diode": "xm5", "cross": "xm7", "sink": "xm10"},
    "n": {"input": "xm1", "follower": "xm4", "boost": "xm2l", "bleed": "xmb2", "diode": "xm6", "cross": "xm8", "sink": "xm11"},
}
CHUNK = 150
ICARUS_ERROR = re.compile(r"^\s*(FATAL|ERROR|VVP ERROR)\b|\berror:|syntax error", re.I | re.M)


def leaves():
    """(instance path, cell, {port: top-level net}) of each leaf block of the front end."""
    found = []
    for line in frontend.LEAVES.splitlines():
        words = line.lower().split()
        if words:
            found.append((words[0], words[-1], words[1:-1]))
    return found


def top_net(path, ports, nets, net):
    """Top-level name of a net inside an instance, ngspice's path for an internal one."""
    return nets[ports.index(net)] if net in ports else f"{path}.{net}"


def ask_values(session, expressions):
    """Values of many ngspice expressions, queried a chunk at a time."""
    values = []
    for first in range(0, len(expressions), CHUNK):
        chunk = expressions[first:first + CHUNK]
        names = [f"probe{index}" for index in range(len(chunk))]
        lines = [f"let {name} = {expression}" for name, expression in zip(names, chunk)]
        found = spice.values(session.ask("\n".join(lines) + "\nprint " + " ".join(names)))
        missing = [expression for name, expression in zip(names, chunk) if name not in found]
        if missing:
            raise spice.SimulationError(f"model: no value for {missing[0]}")
        values += [found[name] for name in names]
    return values


def node_devices(session, text):
    """Transistors with a terminal on the preamp's outputs or gate nodes, as (top-level nets, matrix)."""
    watched = {"outp", "outn", "gp", "gn"}
    chosen = []
    for path, cell, nets in leaves():
        ports, instances = devices.subcircuit(text, cell)
        if len(ports) != len(nets):
            raise ValueError(f"{cell} has {len(ports)} ports and its instance {len(nets)} nets")
        for instance in instances:
            terminals = [top_net(path, ports, nets, net) for net in instance.nets]
            if watched & set(terminals):
                chosen.append((path, instance, terminals))
    if not chosen:
        raise ValueError("no transistor touches the preamp's outputs or gate nodes")

    expressions = []
    for path, instance, terminals in chosen:
        expressions += [devices.probe(path, instance.name, instance.model, name) for name in model.CAPACITANCES]
        expressions += [f"v({terminals[0]})", f"v({terminals[2]})"]
    values = ask_values(session, expressions)

    found, width = [], len(model.CAPACITANCES) + 2
    for index, (path, instance, terminals) in enumerate(chosen):
        row = values[index * width:(index + 1) * width]
        reverse = model.reversed_mode(instance.model == devices.PFET, row[-2], row[-1])
        matrix = model.terminal_matrix(dict(zip(model.CAPACITANCES, row)), reverse)
        drain, gate, source, body = terminals
        found.append(((gate, drain, source, body), matrix))
    return found


def node_wires(text):
    """Capacitor cards of every leaf block, on top-level nets."""
    found = []
    for path, cell, nets in leaves():
        ports, _ = devices.subcircuit(text, cell)
        for first, second, value in wiring.capacitors(text, cell):
            found.append((top_net(path, ports, nets, first), top_net(path, ports, nets, second), value))
    return found


def conductances(session, located):
    """gm1, gm4, gm2L, gds at the outputs and the gate-node conductance, each the mean of the two halves."""
    def parameter(name, what):
        return f"({devices.total('xpre', located[name], devices.PREAMP[name].model, what)})"

    expressions = []
    for side in ("p", "n"):
        role = ROLES[side]
        expressions += [
            parameter(role["input"], "gm"),
            parameter(role["follower"], "gm"),
            parameter(role["boost"], "gm"),
            " + ".join(parameter(role[name], "gds") for name in ("input", "follower", "boost", "bleed")),
            f"{parameter(role['diode'], 'gm')} + {parameter(role['diode'], 'gds')} - {parameter(role['cross'], 'gm')}"
            f" + {parameter(role['cross'], 'gds')} + {parameter(role['sink'], 'gds')}",
        ]
    values = ask_values(session, expressions)
    names = ["gm1", "gm4", "gm2l", "gds", "g_gate"]
    return {name: (values[index] + values[index + 5]) / 2 for index, name in enumerate(names)}


def transistor_gain(session):
    """Preamp gain at 100 MHz from .ac, output over the preamp's own input."""
    session.ask(f"alter @vx[acmag] = 1\nac lin 1 {FREQUENCY:g} {FREQUENCY:g}")
    gain = session.value("mag(v(outp) - v(outn)) / mag(v(inp) - v(inn))")
    session.ask("alter @vx[acmag] = 0")
    return gain


def output_noise(session, folder):
    """Output noise rms of the preamp over the noise band, from .noise."""
    low, high = NOISE_BAND
    session.ask(f"noise v(outp, outn) vx dec 20 {low:g} {high:g}\nsetplot noise1\nwrdata noise.txt onoise_spectrum")
    table = np.loadtxt(Path(folder) / "noise.txt", ndmin=2)
    if table.shape[1] != 2 or len(table) < 10:
        raise spice.SimulationError(f"noise.txt has {table.shape[1]} columns and {len(table)} rows")
    return model.band_rms(table[:, 0], table[:, 1], low, high)


def half_step(session, vdd):
    """Test-mode shift of the half unit in steps, from the outputs at mid code with the inputs at vcm."""
    outputs = {}
    for code in (MID_CODE - 1, MID_CODE + 1, MID_CODE):
        frontend.set_code(session, code, vdd)
        session.ask("op")
        outputs[code] = session.value("v(outp) - v(outn)")
    session.ask(f"alter vtest dc = {vdd}\nop")
    tested = session.value("v(outp) - v(outn)")
    session.ask("alter vtest dc = 0")
    per_code = (outputs[MID_CODE + 1] - outputs[MID_CODE - 1]) / 2
    if per_code <= 0:
        raise ValueError(f"the output moves by {per_code:g} V per code, not up")
    return (tested - outputs[MID_CODE]) / per_code


CLOCK_EDGES = (3e-9, 7e-9, 11e-9)


def tcq_deck(corner, low, high):
    """Chain deck with three clock edges: the first sets the SR latch, then one fall and one rise of dout."""
    points = [(0, corner.vdd)]
    for edge in CLOCK_EDGES:
        points += [(edge - 25e-12, corner.vdd), (edge + 25e-12, 0), (edge + 1e-9, 0), (edge + 1.05e-9, corner.vdd)]
    clock = " ".join(f"{time:.6g} {value:.6g}" for time, value in points)
    sources = f"""* clock edges at {', '.join(f'{1e9 * edge:g}' for edge in CLOCK_EDGES)} ns, normal mode
Vck clkin 0 pwl({clock})
Vtest test_en 0 0
{frontend.code_levels(MID_CODE, corner.vdd)}"""
    text = frontend.chain_deck(corner, "Pudvane model bench, clock to output at 10 mV overdrive", sources)
    # input high for the first edge, low for the second, high again for the third
    change = 0.5e-9
    walk = (f"Vx vx 0 pwl(0 {high:.6g} {CLOCK_EDGES[0] + change:.6g} {high:.6g} {CLOCK_EDGES[0] + change + 50e-12:.6g} {low:.6g} "
            f"{CLOCK_EDGES[1] + change:.6g} {low:.6g} {CLOCK_EDGES[1] + change + 50e-12:.6g} {high:.6g})")
    if text.count("Vx vx 0 dc 0\n") != 1:
        raise ValueError("the chain deck has no single input source Vx to replace")
    text = text.replace("Vx vx 0 dc 0\n", walk + "\n")
    stop = CLOCK_EDGES[-1] + 1.5e-9
    half = corner.vdd / 2
    control = f""".control
set num_threads=1
save clk dout
tran 5p {stop:.6g}
meas tran fall trig v(clk) val={half:g} rise=1 td={CLOCK_EDGES[1] - 0.5e-9:.6g} targ v(dout) val={half:g} fall=1 td={CLOCK_EDGES[1] - 0.5e-9:.6g}
meas tran rise trig v(clk) val={half:g} rise=1 td={CLOCK_EDGES[2] - 0.5e-9:.6g} targ v(dout) val={half:g} rise=1 td={CLOCK_EDGES[2] - 0.5e-9:.6g}
print fall rise
quit
.endc
.end
"""
    return text.replace("\n.end\n", "\n" + control)


def clock_to_output(corner, threshold_vx, ratio):
    swing = OVERDRIVE / ratio
    text = spice.run(tcq_deck(corner, threshold_vx - swing, threshold_vx + swing), corner.folder, "model_tcq")
    found = spice.values(text)
    if "fall" not in found or "rise" not in found:
        raise spice.SimulationError("model_tcq: dout did not fall and rise after the clock edges")
    delays = [found["fall"], found["rise"]]
    if not all(0 < delay < 2e-9 for delay in delays):
        raise ValueError(f"clock-to-output delays {delays} are out of range")
    return max(delays)


def run_model(folder, parameters):
    """Compile and run the model with its own bench; its printed figures and the sine record."""
    folder = Path(folder)
    path = folder / "model_params.txt"
    model.write_parameters(path, parameters)
    image = folder / "model.vvp"
    sources = [ROOT / "rtl" / "pudvane_slicer_model.sv", ROOT / "rtl" / "pudvane_slicer_model_bench.sv"]
    commands = [["iverilog", "-g2012", "-o", str(image)] + [str(source) for source in sources],
                ["vvp", "-n", str(image), f"+model_params={path}", f"+sine={folder / 'sine.txt'}"]]
    log = []
    for command in commands:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=600)
        log.append(" ".join(command) + "\n" + done.stdout + done.stderr)
        (folder / "model_icarus.log").write_text("\n".join(log))
        if done.returncode or ICARUS_ERROR.search(done.stdout + done.stderr):
            raise spice.SimulationError(f"model: {command[0]} failed, see model_icarus.log")
    text = log[-1]
    if "model bench done" not in text:
        raise spice.SimulationError("model: the Icarus run did not finish")
    figures = spice.values(text)
    table = np.loadtxt(folder / "sine.txt", ndmin=2)
    if table.shape[1] != 3:
        raise spice.SimulationError("model: the sine record does not have three columns")
    gain = model.sine_fit(table[:, 0], table[:, 2], FREQUENCY)[0] / model.sine_fit(table[:, 0], table[:, 1], FREQUENCY)[0]
    return figures, gain


def decibels(ratio):
    return 20 * math.log10(ratio)


def main():
    corner = frontend.Corner()
    text = corner.netlist.read_text()
    located = devices.locate(text)
    wires = node_wires(text)

    with spice.Session(trim.deck(corner), corner.folder, "model") as session:
        frontend.set_code(session, MID_CODE, corner.vdd)
        session.ask("op")
        parameters = conductances(session, located)
        gm1 = parameters.pop("gm1")
        loads = node_devices(session, text)
        sides = [model.node_loads(loads, wires, SIDES[side]) for side in SIDES]
        for index, name in enumerate(("c_out", "c_go", "c_gate")):
            parameters[name] = sum(side[index] for side in sides) / 2

        transistors = transistor_gain(session)
        output_rms = output_noise(session, corner.folder)
        parameters["half_step"] = half_step(session, corner.vdd)
        thresholds, bistable, parameters["gain_dc"], ratio, middle = trim.mid_code(corner, session)

    if not math.isfinite(thresholds[MID_CODE - 1]):
        raise ValueError("the preamp cannot be balanced at code 15 within the sweep")
    parameters["noise_rms"] = output_rms / parameters["gain_dc"]
    latch_share = middle * ratio - thresholds[MID_CODE]
    parameters["step"], _ = search.step_and_span(thresholds)
    parameters["offset"] = -((thresholds[MID_CODE - 1] + thresholds[MID_CODE]) / 2 + latch_share)
    parameters["tcq"] = clock_to_output(corner, middle, ratio)
    parameters["seed"] = SEED

    figures, model_gain = run_model(corner.folder, parameters)
    for name in ("errors_5mv", "errors_750m", "bits_5mv", "bits_750m", "best_code"):
        if name not in figures:
            raise spice.SimulationError(f"model: the Icarus run printed no {name}")
    formula = abs(model.response(parameters, FREQUENCY))

    print(f"gain_error_db = {abs(decibels(model_gain) - decibels(transistors)):.6g}")
    print(f"model_gain_100m_db = {decibels(model_gain):.6g}")
    print(f"transistor_gain_100m_db = {decibels(transistors):.6g}")
    print(f"formula_gain_100m_db = {decibels(formula):.6g}")
    print(f"errors_5mv = {int(figures['errors_5mv'])}")
    print(f"errors_750m = {int(figures['errors_750m'])}")
    print(f"bits_counted = {int(figures['bits_5mv'])}")
    print(f"model_best_code = {int(figures['best_code'])}")
    print(f"bistable_codes = {len(bistable)}")
    print(f"gain_dc_db = {decibels(parameters['gain_dc']):.6g}")
    print(f"gain_gm_db = {decibels(gm1 / (parameters['gm4'] - parameters['gm2l'] + parameters['gds'])):.6g}")
    print(f"gm1_us = {1e6 * gm1:.6g}")
    for name in ("gm4", "gm2l", "gds", "g_gate"):
        print(f"{name}_us = {1e6 * parameters[name]:.6g}")
    for name in ("c_out", "c_go", "c_gate"):
        print(f"{name}_ff = {1e15 * parameters[name]:.6g}")
    print(f"step_mv = {1e3 * parameters['step']:.6g}")
    print(f"offset_mv = {1e3 * parameters['offset']:.6g}")
    print(f"latch_share_mv = {1e3 * latch_share:.6g}")
    print(f"half_step = {parameters['half_step']:.6g}")
    print(f"noise_uv = {1e6 * parameters['noise_rms']:.6g}")
    print(f"output_noise_mv = {1e3 * output_rms:.6g}")
    print(f"tcq_ns = {1e9 * parameters['tcq']:.6g}")
    print(f"input_ratio = {ratio:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, OSError, subprocess.TimeoutExpired) as problem:
        sys.exit(f"model: {problem}")
