"""Decks of the slicer's front end for the command benches."""

import math
import os
import re
from pathlib import Path

import numpy as np

from pudvane import model, search, spice

CODE_BITS = 5
DC_SPAN = 1e-3

LEAVES = """\
Xterm vdd vss padp padn inp inn vcm test_en pudvane_rxterm
Xbias vdd vss ibias vbp vbn vbg vcm pudvane_bias
Xpre vdd vss inp inn outp outn gp gn vbp vbn vbg pudvane_preamp
Xdac vdd vss gp gn vbg test_en code0 code1 code2 code3 code4 pudvane_trimdac
Xlatch vdd vss outp outn clk dout doutb pudvane_latch
"""

LOADS = """\
Xff clk dout vss vss vdd vdd q sky130_fd_sc_hd__dfxtp_1
Xbf doutb vss vss vdd vdd qb sky130_fd_sc_hd__buf_2
Cdout dout vss 10f
Cdoutb doutb vss 10f
"""


class Corner:
    """The corner and sample that the sign-off command runs this bench at."""

    def __init__(self):
        self.header, self.netlist, self.folder = spice.environment()
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.name = os.environ.get("SIGNOFF_CORNER", "")
        self.seed = os.environ.get("SIGNOFF_SEED", "")

    def includes(self):
        return f'.include "{self.header}"\n.include "{self.netlist}"\n'

    def top_level(self):
        """The top level's schematic, unless the netlist brings the drawn macro itself."""
        if re.search(r"^\s*\.subckt\s+pudvane_slicer\s", self.netlist.read_text(), re.I | re.M):
            return ""
        return '.include "circuits/pudvane_slicer.spice"\n'


def code_sources(vdd):
    """DC levels for the code lines, each through a logic buffer as in the product."""
    lines = []
    for bit in range(CODE_BITS):
        lines.append(f"Vcode{bit} codein{bit} 0 dc 0")
        lines.append(f"Xcode{bit} codein{bit} vss vss vdd vdd code{bit} sky130_fd_sc_hd__buf_2")
    return "\n".join(lines) + "\n"


def chain_deck(corner, title, sources):
    """Front end with a floating DC source at the pads and the given clock, test and code sources.

    The subcircuit instances stand in the same order in every such deck, so that one seed draws the
    same mismatch in each, and the trim and self-test runs see the same part.
    """
    return f"""* {title}
{corner.includes()}
* supplies and reference
Vdd vdd 0 {corner.vdd}
Vss vss 0 0
Iref vdd ibias 20u

{LEAVES}
* floating 2 vx behind 50 ohm a side, about vx across the preamp input
* The product's input is AC-coupled, so its source puts no common-mode current into vcm. A floating
* source keeps that true at DC, where sources tied to vcm would push the termination's mismatch
* current, vx times the difference of the two conductances, into vcm's 16 kohm replica.
Vx vx 0 dc 0
Ex srcp srcn vx 0 2
Rsp srcp padp 50
Rsn srcn padn 50

{sources}
Xck clkin vss vss vdd vdd clk sky130_fd_sc_hd__inv_2
{code_buffers()}{LOADS}
.end
"""


def code_levels(code=0, vdd=0.0):
    """DC sources for the code buffers' inputs, set to one code (all low unless given)."""
    return "".join(f"Vcode{bit} codein{bit} 0 dc {vdd if code >> bit & 1 else 0}\n" for bit in range(CODE_BITS))


def code_buffers():
    """The logic buffers that drive the code lines, as in the product."""
    return "".join(f"Xcode{bit} codein{bit} vss vss vdd vdd code{bit} sky130_fd_sc_hd__buf_2\n" for bit in range(CODE_BITS))


def set_code(session, code, vdd):
    """Point the code sources at one code."""
    if not 0 <= code < 2 ** CODE_BITS:
        raise ValueError(f"code {code} is out of range")
    session.ask("\n".join(f"alter Vcode{bit} dc = {vdd if code >> bit & 1 else 0}" for bit in range(CODE_BITS)))


def output_offsets(session, vdd, prefix=""):
    """Differential preamp output at each code from operating points, inputs at their common mode."""
    offsets = []
    for code in range(2 ** CODE_BITS):
        set_code(session, code, vdd)
        session.ask("op")
        offsets.append(session.value(f"v({prefix}outp) - v({prefix}outn)"))
    return np.array(offsets)


def dc_transfer(session, folder):
    """DC gain at the operating point, and the ratio of the preamp input to the source vx."""
    session.ask(f"dc vx {-DC_SPAN:g} {DC_SPAN:g} {DC_SPAN / 10:g}\nwrdata transfer.txt v(inp)-v(inn) v(outp)-v(outn)")
    table = np.loadtxt(Path(folder) / "transfer.txt", ndmin=2)
    if table.shape[1] != 4 or len(table) < 3:
        raise spice.SimulationError(f"transfer.txt has {table.shape[1]} columns and {len(table)} rows")
    return model.dc_slope(table[:, 1], table[:, 3]), model.dc_slope(table[:, 0], table[:, 1])


def sweep_crossing(session, folder, name, low, high, step, bounds=False):
    """Input-referred threshold from one DC sweep of vx, or None when the output does not cross zero.

    With bounds, a sweep whose output stays below zero gives +inf and one that stays above gives -inf.
    """
    session.ask(f"dc vx {low:.6g} {high:.6g} {step:.6g}\nwrdata {name} v(inp)-v(inn) v(outp)-v(outn)")
    table = np.loadtxt(Path(folder) / name, ndmin=2)
    if table.shape[1] != 4 or len(table) < 2:
        raise spice.SimulationError(f"{name} has {table.shape[1]} columns and {len(table)} rows")
    try:
        return search.zero_crossing(table[:, 1], table[:, 3])
    except ValueError:
        if bounds and (table[:, 3] < 0).all():
            return math.inf
        if bounds and (table[:, 3] > 0).all():
            return -math.inf
        return None


def thresholds_from_sweeps(session, vdd, folder, span=40e-3, coarse=2e-3, fine=0.3e-3, points=4):
    """Input-referred preamp threshold at each code from DC sweeps of the input source vx.

    Operating points are slow in this kit, so only the first code gets a sweep over the whole span.
    Every later code is swept over a few points around the threshold that the last step predicts,
    and over the whole span again only when its threshold lies outside them. A code that the preamp
    cannot balance within the span, because one follower runs out of current, gets an infinite
    threshold of the sign that it lacks. A code whose transfer is not monotonic, where the boost loop
    has turned bistable, is returned in the list of bistable codes and counts as out of range; such
    codes must lie at the ends of the range.
    """
    thresholds, bistable = [], []
    for code in range(2 ** CODE_BITS):
        set_code(session, code, vdd)
        name = f"sweep{code}.txt"
        found = None
        recent = thresholds[-2:]
        if recent and all(value is not None and math.isfinite(value) for value in recent):
            step = recent[0] - recent[1] if len(recent) == 2 else 0.0
            centre = recent[-1] - step
            found = sweep_crossing(session, folder, name, centre - points / 2 * fine, centre + points / 2 * fine, fine)
        if found is None:
            rough = sweep_crossing(session, folder, name, -span, span, coarse, bounds=True)
            if rough is None:
                bistable.append(code)
                thresholds.append(None)
                continue
            if not math.isfinite(rough):
                thresholds.append(rough)
                continue
            found = sweep_crossing(session, folder, name, rough - 2 * coarse, rough + 2 * coarse, fine)
            if found is None:
                raise ValueError(f"the fine sweep at code {code} lost the crossing near {1e3 * rough:.2f} mV")
        thresholds.append(found)
    balanced = [code for code, value in enumerate(thresholds) if value is not None and math.isfinite(value)]
    if not balanced:
        raise ValueError("no code balances the preamp")
    for code in bistable:
        if balanced[0] < code < balanced[-1]:
            raise ValueError(f"the preamp is bistable at code {code}, inside the codes that balance it")
        thresholds[code] = math.inf if code < balanced[0] else -math.inf
    return np.array(thresholds, float), bistable
