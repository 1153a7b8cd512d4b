"""Boost-loop gain of the preamp at each of the 32 trim codes, inputs at their common mode.

The loop gain is the product of the two halves' ratios (gm1L/gm3)(gm2L/gm4) at the code's own
operating point. One half reads above one at codes far from the part's own best code while the
product falls, so only the product tells whether the preamp can latch.
"""

import math
import sys

from pudvane import devices, spice
from pudvane.benches import frontend

LOOP = {name: devices.PREAMP[name] for name in ("xm1l", "xm2l", "xm3", "xm4")}


def deck(corner):
    sources = f"""* clock held low, normal mode
Vck clkin 0 {corner.vdd}
Vtest test_en 0 0
{frontend.code_levels()}"""
    return frontend.chain_deck(corner, "Pudvane boost-loop gain over the trim codes", sources)


def worst(gains):
    """Code and value of the largest loop gain; every code must have a finite, positive figure."""
    gains = list(gains)
    if len(gains) != 2 ** frontend.CODE_BITS:
        raise ValueError(f"need {2 ** frontend.CODE_BITS} loop gains, got {len(gains)}")
    for code, value in enumerate(gains):
        if not math.isfinite(value) or value <= 0:
            raise ValueError(f"code {code} has loop gain {value}")
    code = max(range(len(gains)), key=lambda index: gains[index])
    return code, gains[code]


def main():
    corner = frontend.Corner()
    found = devices.locate(corner.netlist.read_text(), table=LOOP)
    product = (f"{devices.gm(found, 'xm1l')} / {devices.gm(found, 'xm3')}"
               f" * {devices.gm(found, 'xm2l')} / {devices.gm(found, 'xm4')}")
    gains, outputs = [], []
    with spice.Session(deck(corner), corner.folder, "loop_gain") as session:
        for code in range(2 ** frontend.CODE_BITS):
            frontend.set_code(session, code, corner.vdd)
            session.ask("op")
            gains.append(session.value(product))
            outputs.append(session.value("v(outp) - v(outn)"))
    code, value = worst(gains)
    print(f"loop_gain_mid = {gains[16]:.6g}")
    print(f"loop_gain_code = {code}")
    print(f"output_at_worst_mv = {1e3 * outputs[code]:.6g}")
    print(f"loop_gain_max = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, OSError) as problem:
        sys.exit(f"loop_gain: {problem}")
