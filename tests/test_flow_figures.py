"""Figures of the logic's flow from its metrics files."""

import subprocess
from pathlib import Path

import pytest

from pudvane import spice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"


def figures(case):
    done = subprocess.run([str(ROOT / "flow" / "figures.sh"), str(CASES / case)], capture_output=True, text=True)
    return done.returncode, spice.values(done.stdout)


def test_figures_are_read_as_written():
    status, found = figures("met")
    assert status == 0
    assert found == {"setup_slack_ns": 1.22012, "hold_slack_ns": 0.113767, "route_violations": 3}


def test_negative_slack_keeps_its_sign():
    status, found = figures("negative")
    assert status == 0
    assert found["setup_slack_ns"] == -0.25
    assert found["hold_slack_ns"] == -0.031


@pytest.mark.parametrize("case", ["no_route", "garbled", "absent"])
def test_missing_or_garbled_report_fails(case):
    status, found = figures(case)
    assert status != 0
    assert "route_violations" not in found
