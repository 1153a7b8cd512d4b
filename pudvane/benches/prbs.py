"""PRBS7 through the whole slicer, at 500 Mb/s unless told, with the code that zeroes the preamp's own offset."""

import argparse
import sys
from typing import NamedTuple

import numpy as np

from pudvane import prbs, search, spice, waves
from pudvane.benches import frontend

BIT_TIME = 2e-9
WARM_UP = 16
BITS = WARM_UP + 127
EDGE = 100e-12
AMPLITUDE = 10e-3
SAMPLE_PHASE = 1.5e-9
READ_DELAY = 1.5e-9
RIPPLE = 20e-3
RIPPLE_FREQUENCY = 100e6


class Timing(NamedTuple):
    bit_time: float
    sample_phase: float
    read_delay: float


# The latch's own clock rises about 0.19 ns after these at tt, at the eye's centre at its inputs.
PHASE_750M = 1.03e-9
PHASE_1G = 0.83e-9

# Above 500 Mb/s the decision is read as the next bit's clock rises, when a flip-flop on the
# same clock would take it, because at ss_cold the latch needs most of a bit.
TIMINGS = {
    "500m": Timing(BIT_TIME, SAMPLE_PHASE, READ_DELAY),
    "750m": Timing(4e-9 / 3, PHASE_750M, 4e-9 / 3),
    "1g": Timing(1e-9, PHASE_1G, 1e-9),
}

# phases swept for the eye at the latch input, from each bit's start at the source
EYE_STEP = 10e-12


def data_source(name, node, bits, sign, bit_time=BIT_TIME):
    """PWL source for one side, twice the pad swing because of the 50 ohm divider.

    The source starts at its mean level, so that the operating point charges the coupling capacitors
    to the stream's own DC level, as a long run of PRBS would.
    """
    level = sign * AMPLITUDE
    points = [(0.0, 0.0), (EDGE, level * (2 * bits[0] - 1))]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            start = index * bit_time
            points.append((start, level * (2 * bits[index - 1] - 1)))
            points.append((start + EDGE, level * (2 * bits[index] - 1)))
    text = " ".join(f"{time:.6g} {value:.6g}" for time, value in points)
    return f"{name} {node} 0 pwl({text})"


def deck(corner, bits, timing=TIMINGS["500m"]):
    bit_time, phase, read_delay = timing
    stop = len(bits) * bit_time + phase + read_delay + 0.5e-9
    return f"""* Pudvane PRBS7 at {1e-6 / bit_time:g} Mb/s
{corner.includes()}{corner.top_level()}
* supply with 100 MHz ripple, reference, clean supply for the bench's cells
Vdd vdd 0 dc {corner.vdd} sin({corner.vdd} {RIPPLE} {RIPPLE_FREQUENCY:g})
Vss vss 0 0
Vbench vbench 0 {corner.vdd}
Iref vdd ibias 20u

* 50 ohm sources, 10 nF coupling
{data_source("Vsp", "srcp", bits, +1, bit_time)}
{data_source("Vsn", "srcn", bits, -1, bit_time)}
Rsp srcp coup 50
Rsn srcn coun 50
Csp coup padp 10n
Csn coun padn 10n

* {1e-6 / bit_time:g} MHz clock, 50 ps edges, rising {phase * 1e9:g} ns into each bit
Vck clkin 0 pulse({corner.vdd} 0 {phase - 25e-12:.6g} 50p 50p {bit_time / 2 - 50e-12:.6g} {bit_time:.6g})
Xck clkin vss vss vbench vbench clk sky130_fd_sc_hd__inv_2

{frontend.code_sources(corner.vdd).replace("vdd vdd", "vbench vbench")}
Xdut vdd vss padp padn ibias clk vss code0 code1 code2 code3 code4 dout doutb pudvane_slicer

* decision loads
Xff clk dout vss vss vbench vbench q sky130_fd_sc_hd__dfxtp_1
Xbf doutb vss vss vbench vbench qb sky130_fd_sc_hd__buf_2
Cdout dout vss 10f
Cdoutb doutb vss 10f
.end
""", stop


def eye_figures(corner, bits, timing):
    """The eye at the latch input, and its least overdrive at the rising edges of the latch's clock."""
    bit_time = timing.bit_time
    run = waves.load(corner.folder / "eye.txt", ["difference", "clk"])
    phases = np.arange(0.0, 2 * bit_time, EYE_STEP)
    openings = prbs.eye_openings(run["time"], run["difference"], bits[:-2], bit_time, phases, first=WARM_UP)
    instants = waves.crossings(run["time"], run["clk"], corner.vdd / 2, "rise")
    instants = instants[(instants > WARM_UP * bit_time) & (instants < (len(bits) - 1) * bit_time)]
    delays = instants - timing.sample_phase
    delays -= bit_time * np.round(delays / bit_time)
    clock_phase = timing.sample_phase + delays.mean()
    print(f"clock_phase_ns = {1e9 * (clock_phase % bit_time):.6g}")
    print(f"overdrive_least_mv = {1e3 * prbs.least_overdrive(run['time'], run['difference'], instants):.6g}")
    print(f"eye_opening_mv = {1e3 * openings.max():.6g}")
    try:
        centre, width, _ = prbs.eye_centre(phases, openings)
    except ValueError as problem:
        print(f"eye: {problem}")
        return
    late = (clock_phase - centre + bit_time / 2) % bit_time - bit_time / 2
    print(f"eye_centre_ns = {1e9 * (centre % bit_time):.6g}")
    print(f"eye_width_ns = {1e9 * width:.6g}")
    print(f"clock_after_centre_ns = {1e9 * late:.6g}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rate", choices=TIMINGS, default="500m", help="bit rate")
    parser.add_argument("--eye", metavar="CLOCK", help="also print the eye at the latch input, sampled where this node rises")
    options = parser.parse_args()
    timing = TIMINGS[options.rate]
    bit_time, phase, read_delay = timing

    corner = frontend.Corner()
    bits = prbs.prbs7(BITS)
    text, stop = deck(corner, bits, timing)
    with spice.Session(text, corner.folder, "prbs") as session:
        offsets = frontend.output_offsets(session, corner.vdd, "xdut.")
        code = search.best_code(-offsets, 0.0)
        frontend.set_code(session, code, corner.vdd)
        saved = f"dout vdd vdd#branch xdut.outp xdut.outn {options.eye}" if options.eye else "dout vdd vdd#branch"
        session.ask(f"save {saved}\ntran 5p {stop:.6g}\nwrdata prbs.txt v(dout)\nlet supply = -v(vdd) * vdd#branch\n"
                    f"meas tran power avg supply from={WARM_UP * bit_time:.6g} to={stop - 0.5e-9:.6g}")
        power = session.value("power")
        if options.eye:
            session.ask(f"let difference = v(xdut.outp) - v(xdut.outn)\nwrdata eye.txt difference v({options.eye})")
    run = waves.load(corner.folder / "prbs.txt", ["dout"])
    edges = phase + bit_time * np.arange(BITS)
    received = (waves.sample(run["time"], run["dout"], edges + read_delay) > corner.vdd / 2).astype(int)
    errors, latency, compared = prbs.count_errors(received[WARM_UP - 8:], bits[WARM_UP - 8:], max_latency=8)
    print(f"code = {code}")
    print(f"latency_bits = {latency}")
    print(f"bits_compared = {compared}")
    print(f"errors = {errors}")
    print(f"power_mw = {1e3 * power:.6g}")
    if options.eye:
        eye_figures(corner, bits, timing)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, OSError) as problem:
        sys.exit(f"prbs: {problem}")
