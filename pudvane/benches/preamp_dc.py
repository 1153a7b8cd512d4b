"""Preamp loop ratios and saturation margins at mid code, with each device found by its nets.

The devices are looked up in the netlist that the sign-off command supplies, so the same bench reads
the schematic and the extracted layout, where a drawn device is split into fingers and renumbered.
"""

import sys

from pudvane import devices, spice
from pudvane.benches import frontend

MID_CODE = 16


def deck(corner, control):
    return f"""* Pudvane preamp at its operating point
{corner.includes()}
* supplies and reference
Vdd vdd 0 {corner.vdd}
Vss vss 0 0
Iref vdd ibias 20u

{frontend.LEAVES}Vtest test_en 0 0

* 50 ohm sources, 10 nF coupling
Rsp padp coup 50
Rsn padn coun 50
Csp coup 0 10n
Csn coun 0 10n

* test currents, set to 1 uA in turn
Iop outp 0 0
Ion outn 0 0
Igp gp 0 0
Ign gn 0 0

* clock held low
Vck clkin 0 {corner.vdd}
Xck clkin vss vss vdd vdd clk sky130_fd_sc_hd__inv_2

* mid code through the logic's buffers
{frontend.code_levels(MID_CODE, corner.vdd)}{frontend.code_buffers()}
{frontend.LOADS}
.control
set num_threads=1
{control}
quit
.endc
.end
"""


def ratio_control(found):
    """Device ratios at the operating point, then conductances from test currents."""
    return f"""op
let out_cm = (v(outp) + v(outn)) / 2
let out_dm = v(outp) - v(outn)
let gate_cm = (v(gp) + v(gn)) / 2
let gate_dm = v(gp) - v(gn)
let load_p = {devices.gm(found, 'xm1l')} / {devices.gm(found, 'xm3')}
let load_n = {devices.gm(found, 'xm2l')} / {devices.gm(found, 'xm4')}
let gate_p = {devices.gm(found, 'xm7')} / {devices.gm(found, 'xm5')}
let gate_n = {devices.gm(found, 'xm8')} / {devices.gm(found, 'xm6')}

alter Iop dc = 1e-6
alter Ion dc = 1e-6
op
let g_out_cm = 1e-6 / (op1.out_cm - (v(outp) + v(outn)) / 2)
alter Ion dc = -1e-6
op
let g_out_dm = 2e-6 / (op1.out_dm - (v(outp) - v(outn)))
alter Iop dc = 0
alter Ion dc = 0

alter Igp dc = 1e-6
alter Ign dc = 1e-6
op
let g_gate_cm = 1e-6 / (op1.gate_cm - (v(gp) + v(gn)) / 2)
alter Ign dc = -1e-6
op
let g_gate_dm = 2e-6 / (op1.gate_dm - (v(gp) - v(gn)))

* The conductance reading alone runs low because gds1 counts as follower conductance. Each device
* reading is the square root of its loop gain, the product of the two halves' ratios.
let device_load = sqrt(op1.load_p * op1.load_n)
let device_gate = sqrt(op1.gate_p * op1.gate_n)
let load_p = op1.load_p
let load_n = op1.load_n
let conductance_load = 1 - op3.g_out_dm / op2.g_out_cm
let conductance_gate = (op4.g_gate_cm - g_gate_dm) / (op4.g_gate_cm + g_gate_dm)
let load_ratio = (device_load + conductance_load + abs(device_load - conductance_load)) / 2
let gate_ratio = (device_gate + conductance_gate + abs(device_gate - conductance_gate)) / 2
print load_p load_n device_load conductance_load load_ratio device_gate conductance_gate gate_ratio"""


def least(target, terms):
    """ngspice lines that set target to the least of the terms, min(a, b) = (a + b - |a - b|) / 2."""
    lines = [f"let {target} = {terms[0]}"]
    lines += [f"let {target} = ({target} + {term} - abs({target} - {term})) / 2" for term in terms[1:]]
    return lines


def margin_control(found):
    """|Vds| - |Vdsat| of every device, the least finger of a drawn one, and the least of all."""
    lines = ["op", "print v(vcm) v(xpre.tail) v(outp) v(outn) v(gp) v(gn) v(xpre.boost)"]
    names = []
    for name, device in devices.PREAMP.items():
        fingers = []
        for index, instance in enumerate(found[name]):
            vds = devices.probe("xpre", instance, device.model, "vds")
            vdsat = devices.probe("xpre", instance, device.model, "vdsat")
            lines.append(f"let finger{index} = 1e3 * (abs({vds}) - abs({vdsat}))")
            fingers.append(f"finger{index}")
        lines += least(f"margin_{name}_mv", fingers)
        names.append(f"margin_{name}_mv")
    lines += least("margin_min_mv", names)
    lines.append("print margin_min_mv " + " ".join(names))
    return "\n".join(lines)


CONTROLS = {"ratio": ratio_control, "op": margin_control}


def main(kind):
    corner = frontend.Corner()
    found = devices.locate(corner.netlist.read_text())
    text = spice.run(deck(corner, CONTROLS[kind](found)), corner.folder, f"preamp_{kind}")
    figures = spice.values(text)
    if not figures:
        raise spice.SimulationError(f"preamp_{kind}: the run printed no figures")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in CONTROLS:
        sys.exit(f"usage: python3 -m pudvane.benches.preamp_dc {'|'.join(CONTROLS)}")
    try:
        main(sys.argv[1])
    except (ValueError, OSError, spice.SimulationError) as problem:
        sys.exit(f"preamp_{sys.argv[1]}: {problem}")
