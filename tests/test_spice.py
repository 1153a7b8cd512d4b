from pathlib import Path

import pytest

from pudvane import spice

CASES = Path(__file__).parent / "cases"


def test_values_are_read():
    found = spice.values((CASES / "ngspice_values.log").read_text())
    assert found["gain_db"] == pytest.approx(19.3)
    assert found["probe"] == pytest.approx(-2.5e-3)
    assert found["tcq"] == pytest.approx(3.1e-10)
    assert "circuit" not in found


def test_error_in_log_fails():
    with pytest.raises(spice.SimulationError, match="no such vector"):
        spice.check((CASES / "ngspice_error.log").read_text(), "chain")


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(spice.SimulationError, match="SIGNOFF_HEADER"):
        spice.environment()
