"""Latch delay on the whole macro, with 10 mV across the latch's inputs from the preamp at its best code."""

import sys

import numpy as np

from pudvane import search, spice, waves
from pudvane.benches import frontend

OVERDRIVE = 10e-3
TOLERANCE = 0.1
PERIOD = 2e-9
FIRST_EDGE = 1e-9
DECISIONS = 5
EDGE = 50e-12
INPUT_DELAY = 0.1e-9
SWEEP_SPAN = 6e-3
SWEEP_STEP = 0.1e-3

# The first decision only sets the SR latch, which the operating point may leave balanced.
SIGNS = [(-1) ** (decision + 1) for decision in range(DECISIONS)]


def deck(corner):
    return f"""* Pudvane latch delay on the whole macro
{corner.includes()}{corner.top_level()}
* supplies and reference, clean supply for the bench's cells
Vdd vdd 0 {corner.vdd}
Vss vss 0 0
Vbench vbench 0 {corner.vdd}
Iref vdd ibias 20u
Vtest test_en 0 0

* floating 2 vx behind 50 ohm a side, as in the front end's DC decks
* The PWL is a placeholder that the bench replaces once the DC sweep has given the levels.
Vx vx 0 dc 0 pwl(0 0 1 0)
Ex srcp srcn vx 0 2
Rsp srcp padp 50
Rsn srcn padn 50

* 500 MHz clock through a kit inverter, 50 ps edges, clk rising at {FIRST_EDGE * 1e9:g} ns
Vck clkin 0 pulse({corner.vdd} 0 {FIRST_EDGE - EDGE / 2:.6g} {EDGE:.6g} {EDGE:.6g} {PERIOD / 2 - EDGE:.6g} {PERIOD:.6g})
Xck clkin vss vss vbench vbench clk sky130_fd_sc_hd__inv_2

{frontend.code_sources(corner.vdd).replace("vdd vdd", "vbench vbench")}
Xdut vdd vss padp padn ibias clk test_en code0 code1 code2 code3 code4 dout doutb pudvane_slicer

* decision loads
{frontend.LOADS.replace("vdd vdd", "vbench vbench")}
.end
"""


def input_steps(high, low):
    """PWL points of vx: each decision's level, set just after the clk falling edge before it."""
    levels = [high if sign > 0 else low for sign in SIGNS]
    points = [(0.0, levels[0])]
    for decision in range(1, DECISIONS):
        start = FIRST_EDGE + (decision - 0.5) * PERIOD + INPUT_DELAY
        points += [(start, levels[decision - 1]), (start + EDGE, levels[decision])]
    return points


def pad_levels(inputs, outputs, target):
    """Inputs at which a rising DC transfer crosses zero, +target and -target."""
    inputs, outputs = np.asarray(inputs, float), np.asarray(outputs, float)
    if np.any(np.diff(outputs) <= 0):
        raise ValueError("the DC transfer does not rise monotonically over the sweep")
    return tuple(search.zero_crossing(inputs, outputs - level) for level in (0.0, target, -target))


def decision_delays(time, clock, output, level, signs, skip=1):
    """Delay from each clock rising edge to the output's crossing in the direction of its decision.

    signs holds +1 (output rises) or -1 (output falls) for every rising edge of the run, in order.
    The first skip edges are left out. After every other edge the output must cross in the direction
    of its decision before the next rising edge, and must not cross the other way first. Returns the
    delays and the times of the measured edges.
    """
    edges = waves.crossings(time, clock, level, "rise")
    if len(edges) != len(signs):
        raise waves.WaveformError(f"{len(edges)} rising clock edges for {len(signs)} decisions")
    rises = waves.crossings(time, output, level, "rise")
    falls = waves.crossings(time, output, level, "fall")
    delays = []
    for index in range(skip, len(edges)):
        edge, sign = edges[index], signs[index]
        stop = edges[index + 1] if index + 1 < len(edges) else time[-1]
        wanted, other = (rises, falls) if sign > 0 else (falls, rises)
        found = wanted[(wanted > edge) & (wanted <= stop)]
        wrong = other[(other > edge) & (other <= stop)]
        if not len(found):
            raise waves.WaveformError(f"no decision after the clock edge at {edge:.4g} s")
        if len(wrong) and wrong[0] < found[0]:
            raise waves.WaveformError(f"the decision after the clock edge at {edge:.4g} s went the wrong way first")
        delays.append(found[0] - edge)
    return np.array(delays), edges[skip:]


def edge_overdrive(time, difference, edges, signs):
    """Least differential input in the direction of each decision, sampled at the clock edges."""
    values = waves.sample(time, difference, edges) * np.asarray(signs, float)
    if not np.all(np.isfinite(values)):
        raise waves.WaveformError("the differential input is not finite at a clock edge")
    return values.min()


def transient(session, corner, high, low):
    points = input_steps(high, low)
    stop = FIRST_EDGE + (DECISIONS - 0.5) * PERIOD + 0.5e-9
    pwl = " ".join(f"{time:.6g} {value:.9g}" for time, value in points)

    # 5 ps steps, as in the PRBS bench, because 2 ps steps stalled at a clk falling edge (timestep too small).
    session.ask(f"alter vx dc = {points[0][1]:.9g}\nalter @vx[pwl] = [ {pwl} ]\n"
                f"save clk dout xdut.outp xdut.outn\ntran 5p {stop:.6g}\n"
                "wrdata tcq.txt v(clk) v(dout) v(xdut.outp)-v(xdut.outn)")
    run = waves.load(corner.folder / "tcq.txt", ["clk", "dout", "difference"])
    delays, edges = decision_delays(run["time"], run["clk"], run["dout"], corner.vdd / 2, SIGNS)
    overdrive = edge_overdrive(run["time"], run["difference"], edges, SIGNS[1:])
    return delays.max(), overdrive


def main():
    corner = frontend.Corner()
    with spice.Session(deck(corner), corner.folder, "macro_tcq") as session:
        offsets = frontend.output_offsets(session, corner.vdd, "xdut.")
        code = search.best_code(-offsets, 0.0)
        frontend.set_code(session, code, corner.vdd)

        # pad inputs for the overdrive, from a DC sweep
        session.ask(f"dc vx {-SWEEP_SPAN:g} {SWEEP_SPAN:g} {SWEEP_STEP:g}\nwrdata transfer.txt v(xdut.outp)-v(xdut.outn)")
        sweep = waves.load(corner.folder / "transfer.txt", ["difference"])
        zero, high, low = pad_levels(sweep["time"], sweep["difference"], OVERDRIVE)
        tcq, overdrive = transient(session, corner, high, low)

        # The preamp has not fully settled at the edge, so the steps are rescaled once about the zero.
        if overdrive <= 0:
            raise ValueError(f"{1e3 * overdrive:.3g} mV across the latch at a clock edge, against its decision")
        if abs(overdrive - OVERDRIVE) > TOLERANCE * OVERDRIVE:
            scale = OVERDRIVE / overdrive
            high, low = zero + scale * (high - zero), zero + scale * (low - zero)
            tcq, overdrive = transient(session, corner, high, low)
    print(f"code = {code}")
    print(f"tcq_ns = {1e9 * tcq:.6g}")
    print(f"overdrive_mv = {1e3 * overdrive:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, OSError) as problem:
        sys.exit(f"macro_tcq: {problem}")
