"""Input-referred supply rejection at 100 MHz, at the code that zeroes the sample's own preamp offset.

The code matters because the DAC's share of the supply current grows with the offset that it cancels.
With --macro the bench runs the top-level instance, so that the drawn macro's own netlist can stand in.
"""

import argparse
import math
import sys

from pudvane import search, spice
from pudvane.benches import frontend

FREQUENCY = 100e6

MACRO = "Xdut vdd vss padp padn ibias clk test_en code0 code1 code2 code3 code4 dout doutb pudvane_slicer\n"


def deck(corner, macro=False):
    # The leaves' deck must not change, because its instance order sets each seed's mismatch draw.
    top, front = (corner.top_level(), MACRO) if macro else ("", frontend.LEAVES)
    return f"""* Pudvane supply rejection
{corner.includes()}{top}
* supplies and reference
Vdd vdd 0 dc {corner.vdd} ac 0
Vss vss 0 0
Vbench vbench 0 {corner.vdd}
Iref vdd ibias 20u

{front}Vtest test_en 0 0

* 50 ohm sources, 10 nF coupling
Vsp srcp 0 dc 0 ac 0
Vsn srcn 0 dc 0 ac 0
Rsp srcp coup 50
Rsn srcn coun 50
Csp coup padp 10n
Csn coun padn 10n

* clock held low
Vck clkin 0 {corner.vdd}
Xck clkin vss vss vbench vbench clk sky130_fd_sc_hd__inv_2

{frontend.code_sources(corner.vdd).replace("vdd vdd", "vbench vbench")}
{frontend.LOADS.replace("vdd vdd", "vbench vbench")}
.end
"""


def gain(session, what, prefix=""):
    session.ask(f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}")
    return session.value(f"mag(v({prefix}outp) - v({prefix}outn)) / mag({what})")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="psrr")
    parser.add_argument("--macro", action="store_true", help="run the top-level instance Xdut and probe its nets")
    options = parser.parse_args(argv)
    prefix = "xdut." if options.macro else ""
    corner = frontend.Corner()
    with spice.Session(deck(corner, options.macro), corner.folder, "psrr") as session:
        offsets = frontend.output_offsets(session, corner.vdd, prefix)
        code = search.best_code(-offsets, 0.0)
        frontend.set_code(session, code, corner.vdd)
        session.ask("alter @vsp[acmag] = 0.5\nalter @vsn[acmag] = 0.5\nalter @vsn[acphase] = 180")
        signal = gain(session, f"v({prefix}inp) - v({prefix}inn)", prefix)
        session.ask("alter @vsp[acmag] = 0\nalter @vsn[acmag] = 0\nalter @vdd[acmag] = 1")
        supply = gain(session, "v(vdd)", prefix)
    if not (signal > 0 and supply > 0 and math.isfinite(signal / supply)):
        raise ValueError(f"gains {signal:g} from the input and {supply:g} from the supply give no finite ratio")
    print(f"code = {code}")
    print(f"gain_db = {20 * math.log10(signal):.6g}")
    print(f"supply_gain_db = {20 * math.log10(supply):.6g}")
    print(f"psrr_db = {20 * math.log10(signal / supply):.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, OSError) as problem:
        sys.exit(f"psrr: {problem}")
