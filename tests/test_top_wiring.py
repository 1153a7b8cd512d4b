import subprocess
import sys
from pathlib import Path

import pytest

from pudvane import wiring

ROOT = Path(__file__).resolve().parents[1]

BUDGET = [
    ("outp", 5e-15, [("pre", "outp"), ("latch", "inp")], None),
    ("gp", 10e-15, [("pre", "gp"), ("dac", "gp")], "dac"),
]

LEAVES = {
    "pre": """.subckt pre outp gp vss
Cw0 outp vss 2f
Cw1 outp tail 1f
Cw2 outp gp 0.5f
Cw3 gp vss 3f
.ends pre
""",
    "latch": """.subckt latch inp ck vss
Cw0 inp vss 1f
Cw1 inp ck 0.25f
.ends latch
""",
    "dac": """.subckt dac gp vss
Cw0 gp vss 6f
.ends dac
""",
}

# the leaves' cards again, flattened, then the top level's own from Cw7 on
MACRO = """.subckt top vss
Cw0 outp vss 2f
Cw1 outp xpre_tail 1f
Cw2 outp gp 0.5f
Cw3 gp vss 3f
Cw4 outp vss 1f
Cw5 outp xlatch_ck 0.25f
Cw6 gp vss 6f
Cw7 outp vss 1f
Cw8 outp xlatch_ck 0.75f
Cw9 gp vss 2f
Cw10 xpre_tail xlatch_ck 4f
.ends top
"""


def femto(value):
    return pytest.approx(value * 1e-15, rel=1e-9, abs=1e-21)


def rows(macro=MACRO, leaves=LEAVES):
    return {row.net: row for row in wiring.top_wiring(macro, leaves, BUDGET, "top")}


def test_top_share_of_a_known_netlist():
    found = rows()
    # outp: 1 fF to the substrate and 0.75 fF to the latch's inner clock, the leaves' own taken out
    assert found["outp"].macro == femto(6.5)
    assert found["outp"].top == femto(1.75)
    assert found["outp"].budgeted == femto(1.75)
    # gp: 2 fF of top wire, and 6 fF of the DAC's own on top of it
    assert found["gp"].top == femto(2)
    assert found["gp"].budgeted == femto(8)


def test_coupling_between_two_leaves_inner_nets_counts_nowhere():
    found = rows(MACRO.replace("Cw10 xpre_tail xlatch_ck 4f", "Cw10 xpre_tail xlatch_ck 40f"))
    assert found["outp"].top == femto(1.75)


def test_coupling_between_two_ports_of_one_leaf_cancels():
    leaves = dict(LEAVES, pre=LEAVES["pre"].replace("0.5f", "5f"))
    found = rows(MACRO.replace("Cw2 outp gp 0.5f", "Cw2 outp gp 5f"), leaves)
    assert found["outp"].top == femto(1.75)
    assert found["gp"].top == femto(2)


def test_a_missing_net_or_port_or_leaf_fails():
    with pytest.raises(ValueError, match="net gp"):
        rows(MACRO.replace("gp", "gq"))
    with pytest.raises(ValueError, match="port inp"):
        rows(leaves=dict(LEAVES, latch=LEAVES["latch"].replace("inp", "in1")))
    with pytest.raises(ValueError, match="no netlist of dac"):
        rows(leaves={"pre": LEAVES["pre"], "latch": LEAVES["latch"]})


def write_macro(folder, extra):
    """Netlists of every budgeted net, each leaf port with 1 fF of its own, for the script."""
    cells = {}
    for net, _, ports, _ in wiring.TOP_BUDGET:
        for cell, port in ports:
            cells.setdefault(cell, []).append(port)
    for cell, ports in cells.items():
        cards = "".join(f"Cw{index} {port} vss 1f\n" for index, port in enumerate(ports))
        (folder / f"{cell}.spice").write_text(f".subckt {cell} {' '.join(ports)} vss\n{cards}.ends {cell}\n")
    cards = []
    for net, _, ports, _ in wiring.TOP_BUDGET:
        cards.append(f"C{net} {net} vss {len(ports) + extra.get(net, 0.0)}f")
    (folder / "pudvane_slicer.spice").write_text(".subckt pudvane_slicer vss\n" + "\n".join(cards) + "\n.ends pudvane_slicer\n")


def script(folder):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "top_wiring.py"), str(folder)],
                          capture_output=True, text=True)


def test_the_script_prints_an_over_budget_figure_and_still_passes(tmp_path):
    write_macro(tmp_path, {"outp": 7.5, "inp": 2.0})
    done = script(tmp_path)
    assert done.returncode == 0, done.stderr
    assert "outp_top_ff = 7.5" in done.stdout
    assert "inp_top_ff = 2" in done.stdout
    assert "gp_with_own_ff = 1" in done.stdout
    assert "over budget: outp carries 7.50 fF" in done.stdout
    assert "over budget: outp and outn differ by 7.50 fF" in done.stdout
    assert "over budget: inp carries" not in done.stdout


def test_the_script_fails_on_a_missing_file_or_net(tmp_path):
    write_macro(tmp_path, {})
    (tmp_path / "pudvane_latch.spice").unlink()
    assert script(tmp_path).returncode != 0
    write_macro(tmp_path, {})
    text = (tmp_path / "pudvane_slicer.spice").read_text()
    (tmp_path / "pudvane_slicer.spice").write_text(text.replace("Cclk clk vss", "Cclk clkx vss"))
    done = script(tmp_path)
    assert done.returncode != 0 and "net clk" in done.stderr
