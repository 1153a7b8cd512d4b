import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import wiring_caps  # noqa: E402


def test_a_coupling_capacitor_counts_on_both_of_its_nets():
    lines = (ROOT / "tests" / "cases" / "wiring_caps.spice").read_text().splitlines()
    totals = wiring_caps.wiring(lines, ["a", "b", "c"])
    assert totals["a"] == pytest.approx(3.5e-15, abs=1e-21)
    assert totals["b"] == pytest.approx(2e-15, abs=1e-21)
    assert totals["c"] == pytest.approx(0.5e-15, abs=1e-21)


def test_a_netlist_without_capacitors_is_an_error():
    with pytest.raises(ValueError):
        wiring_caps.wiring([".subckt x a", "XM1 a a a a nfet w=1 l=1", ".ends"], ["a"])


def test_an_unreadable_value_is_an_error():
    with pytest.raises(ValueError):
        wiring_caps.wiring(["C1 a b lots"], ["a"])
