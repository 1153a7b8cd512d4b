"""PRBS7 through the whole slicer at 500 Mb/s, with the code that zeroes the preamp's own offset."""

import sys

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


def data_source(name, node, bits, sign):
    """PWL source for one side, twice the pad swing because of the 50 ohm divider.

    The source starts at its mean level, so that the operating point charges the coupling capacitors
    to the stream's own DC level, as a long run of PRBS would.
    """
    level = sign * AMPLITUDE
    points = [(0.0, 0.0), (EDGE, level * (2 * bits[0] - 1))]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            start = index * BIT_TIME
            points.append((start, level * (2 * bits[index - 1] - 1)))
            points.append((start + EDGE, level * (2 * bits[index] - 1)))
    text = " ".join(f"{time:.6g} {value:.6g}" for time, value in points)
    return f"{name} {node} 0 pwl({text})"


def deck(corner, bits):
    stop = len(bits) * BIT_TIME + SAMPLE_PHASE + READ_DELAY + 0.5e-9
    return f"""* Pudvane PRBS7 at 500 Mb/s
{corner.includes()}{corner.top_level()}
* supply with 100 MHz ripple, reference, clean supply for the bench's cells
Vdd vdd 0 dc {corner.vdd} sin({corner.vdd} {RIPPLE} {RIPPLE_FREQUENCY:g})
Vss vss 0 0
Vbench vbench 0 {corner.vdd}
Iref vdd ibias 20u

* 50 ohm sources, 10 nF coupling
{data_source("Vsp", "srcp", bits, +1)}
{data_source("Vsn", "srcn", bits, -1)}
Rsp srcp coup 50
Rsn srcn coun 50
Csp coup padp 10n
Csn coun padn 10n

* 500 MHz clock, 50 ps edges, rising {SAMPLE_PHASE * 1e9:g} ns into each bit
Vck clkin 0 pulse({corner.vdd} 0 {SAMPLE_PHASE - 25e-12:.6g} 50p 50p {BIT_TIME / 2 - 50e-12:.6g} {BIT_TIME:.6g})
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


def main():
    corner = frontend.Corner()
    bits = prbs.prbs7(BITS)
    text, stop = deck(corner, bits)
    with spice.Session(text, corner.folder, "prbs") as session:
        offsets = frontend.output_offsets(session, corner.vdd, "xdut.")
        code = search.best_code(-offsets, 0.0)
        frontend.set_code(session, code, corner.vdd)
        session.ask(f"save dout vdd vdd#branch\ntran 5p {stop:.6g}\nwrdata prbs.txt v(dout)\nlet supply = -v(vdd) * vdd#branch\n"
                    f"meas tran power avg supply from={WARM_UP * BIT_TIME:.6g} to={stop - 0.5e-9:.6g}")
        power = session.value("power")
    run = waves.load(corner.folder / "prbs.txt", ["dout"])
    edges = SAMPLE_PHASE + BIT_TIME * np.arange(BITS)
    received = (waves.sample(run["time"], run["dout"], edges + READ_DELAY) > corner.vdd / 2).astype(int)
    errors, latency, compared = prbs.count_errors(received[WARM_UP - 8:], bits[WARM_UP - 8:], max_latency=8)
    print(f"code = {code}")
    print(f"latency_bits = {latency}")
    print(f"bits_compared = {compared}")
    print(f"errors = {errors}")
    print(f"power_mw = {1e3 * power:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, OSError) as problem:
        sys.exit(f"prbs: {problem}")
