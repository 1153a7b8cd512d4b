"""Per-device input offset table from a recorded mismatch run of the trim bench.

Each device's share is its threshold spread over the samples times its sensitivity, the input
offset that 1 mV of threshold shift gives at mid code in the part without mismatch. The DAC units
and the latch are left out: the trim bench reports the latch's share, and the DAC's is its DNL.
"""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from pudvane import search, spice
from pudvane.benches import frontend
from pudvane.benches.trim import deck

MID_CODE = 16
SHIFT = 1e-3
DEVICES = {
    "xm9": "pfet", "xm1": "pfet", "xm2": "pfet", "xm3": "pfet", "xm4": "pfet", "xm5": "pfet", "xm6": "pfet",
    "xm7": "pfet", "xm8": "pfet", "xm10": "nfet", "xm11": "nfet", "xm1l": "nfet", "xm2l": "nfet", "xm12": "nfet",
    "xmb1": "nfet", "xmb2": "nfet",
}


class Recorded:
    """A corner or sample folder of a signoff run, read back for its header and netlist."""

    def __init__(self, folder, header):
        self.folder, self.header, self.netlist = folder.resolve(), header.resolve(), (folder / "cells.spice").resolve()
        self.vdd = float(re.search(r"^\.param vdd=(\S+)", header.read_text(), re.M)[1])

    def includes(self):
        return f'.include "{self.header}"\n.include "{self.netlist}"\n'


def reference(name):
    return f"@m.xpre.{name}.msky130_fd_pr__{DEVICES[name]}_01v8"


def gain(session):
    outputs = []
    for x in (-0.5e-3, 0.5e-3):
        session.ask(f"alter vx dc = {x}\nop")
        outputs.append(session.value("v(outp) - v(outn)"))
    session.ask("alter vx dc = 0")
    return (outputs[1] - outputs[0]) / 1e-3


def sensitivities(corner, work):
    """Input offset per volt of threshold shift of each device, in the part without mismatch."""
    with spice.Session(deck(corner), work, "nominal") as session:
        frontend.set_code(session, MID_CODE, corner.vdd)
        amplification = gain(session)
        session.ask("op")
        base = session.value("v(outp) - v(outn)")
        thresholds = {name: session.value(f"{reference(name)}[vth]") for name in DEVICES}
        result = {}
        for name in DEVICES:
            # The kit's delvto moves a PMOS threshold the other way, so the slope is taken against
            # the threshold that the device reports.
            session.ask(f"alter {reference(name)}[delvto] = {SHIFT}\nop")
            moved = session.value(f"{reference(name)}[vth]") - thresholds[name]
            result[name] = -(session.value("v(outp) - v(outn)") - base) / amplification / moved
            session.ask(f"alter {reference(name)}[delvto] = 0")
    return result, thresholds, amplification


def sample_thresholds(corner, work, name):
    with spice.Session(deck(corner), work, name) as session:
        frontend.set_code(session, MID_CODE, corner.vdd)
        session.ask("op")
        return {device: session.value(f"{reference(device)}[vth]") for device in DEVICES}


def measured_threshold(folder):
    table = np.loadtxt(folder / f"sweep{MID_CODE}.txt", ndmin=2)
    return search.zero_crossing(table[:, 1], table[:, 3])


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", type=Path, help="the --out folder of a trim run with mismatch samples")
    arguments = parser.parse_args()
    samples = sorted(arguments.run.glob("spec/trim/tt_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if len(samples) < 2:
        raise ValueError(f"{arguments.run} holds {len(samples)} mismatch samples of the trim bench at tt")
    work = arguments.run / "offsets"
    work.mkdir(exist_ok=True)
    # the sign-off command's ngspice settings, so that the operating points are its own
    settings = arguments.run / "spice"
    if not (settings / ".spiceinit").is_file():
        raise ValueError(f"{settings} holds no .spiceinit of the sign-off run")
    os.environ["SPICE_USERINIT_DIR"] = str(settings.resolve())
    nominal_header = work / "nominal_header.spice"
    nominal_header.write_text((samples[0] / "header.spice").read_text().replace(".param MC_MM_SWITCH=1", ".param MC_MM_SWITCH=0"))
    slopes, nominal, amplification = sensitivities(Recorded(samples[0], nominal_header), work)

    shifts, measured, predicted = [], [], []
    for folder in samples:
        corner = Recorded(folder, folder / "header.spice")
        drawn = sample_thresholds(corner, work, folder.name)
        shifts.append([drawn[name] - nominal[name] for name in DEVICES])
        measured.append(measured_threshold(folder))
        predicted.append(sum(slopes[name] * shift for name, shift in zip(DEVICES, shifts[-1])))
    shifts = np.array(shifts)
    spread = shifts.std(axis=0, ddof=1)

    print(f"Preamp input offset by device at code {MID_CODE}, tt, {len(samples)} mismatch samples of {arguments.run}")
    print(f"DC gain {amplification:.3f}; shares from threshold spread times sensitivity, schematic\n")
    print(f"{'device':8} {'sigma Vt mV':>12} {'mV per mV':>10} {'sigma at input mV':>18}")
    total = 0.0
    for index, name in enumerate(DEVICES):
        share = abs(slopes[name]) * spread[index]
        total += share ** 2
        print(f"{name:8} {1e3 * spread[index]:12.3f} {slopes[name]:10.3f} {1e3 * share:18.3f}")
    print(f"\nroot sum of squares {1e3 * np.sqrt(total):.3f} mV")
    print(f"measured threshold spread {1e3 * np.std(measured, ddof=1):.3f} mV (sweep at code {MID_CODE})")
    print(f"predicted from the device shifts {1e3 * np.std(predicted, ddof=1):.3f} mV, "
          f"correlation {np.corrcoef(measured, predicted)[0, 1]:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, OSError) as problem:
        sys.exit(f"offsets: {problem}")
