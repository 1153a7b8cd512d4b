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
