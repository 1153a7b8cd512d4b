import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).parent.parent


def test_trim_dac_netlist_is_the_generators_output(tmp_path):
    fresh = tmp_path / "pudvane_trimdac.spice"
    subprocess.run([sys.executable, str(ROOT / "scripts" / "gen_trimdac.py"), "--output", str(fresh)], check=True)
    assert fresh.read_text() == (ROOT / "circuits" / "pudvane_trimdac.spice").read_text()


def test_every_unit_is_its_own_instance():
    text = (ROOT / "circuits" / "pudvane_trimdac.spice").read_text()
    units = [line for line in text.splitlines() if line.startswith("XMU")]
    assert len(units) == 31
    assert len({line.split()[0] for line in units}) == 31
    assert " m=" not in text.lower()


def test_units_steer_between_the_gate_nodes_and_the_half_unit_follows_test_mode():
    text = (ROOT / "circuits" / "pudvane_trimdac.spice").read_text()
    switches = [line.split() for line in text.splitlines() if line.startswith("XMS")]
    assert len(switches) == 2 * 31 + 2
    assert {words[1] for words in switches} == {"gp", "gn"}
    half = {words[0]: words for words in switches if words[0].startswith("XMSH")}
    assert half["XMSHN"][1:3] == ["gn", "test_b"]
    assert half["XMSHP"][1:3] == ["gp", "test_en"]
    lengths = {line.split()[0]: line.split("l=")[1].split()[0] for line in text.splitlines() if line.startswith(("XMU0 ", "XMH "))}
    assert float(lengths["XMH"]) == 2 * float(lengths["XMU0"])
