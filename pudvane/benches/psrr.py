"""Input-referred supply rejection at 100 MHz, at the code that zeroes the sample's own preamp offset.

The code matters because the DAC's share of the supply current grows with the offset that it cancels.
"""

import math
import sys

from pudvane import search, spice
from pudvane.benches import frontend

FREQUENCY = 100e6


def deck(corner):
    return f"""* Pudvane supply rejection
{corner.includes()}
* supplies and reference
Vdd vdd 0 dc {corner.vdd} ac 0
Vss vss 0 0
Vbench vbench 0 {corner.vdd}
Iref vdd ibias 20u

{frontend.LEAVES}Vtest test_en 0 0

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


def gain(session, what):
    session.ask(f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}")
    return session.value(f"mag(v(outp) - v(outn)) / mag({what})")


def main():
    corner = frontend.Corner()
    with spice.Session(deck(corner), corner.folder, "psrr") as session:
        offsets = frontend.output_offsets(session, corner.vdd)
        code = search.best_code(-offsets, 0.0)
        frontend.set_code(session, code, corner.vdd)
        session.ask("alter @vsp[acmag] = 0.5\nalter @vsn[acmag] = 0.5\nalter @vsn[acphase] = 180")
        signal = gain(session, "v(inp) - v(inn)")
        session.ask("alter @vsp[acmag] = 0\nalter @vsn[acmag] = 0\nalter @vdd[acmag] = 1")
        supply = gain(session, "v(vdd)")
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
