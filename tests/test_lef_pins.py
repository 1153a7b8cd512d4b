import os
import shutil
import subprocess
from pathlib import Path

import pytest

from pudvane import lef_pins

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "lef_pins"
LEF = ROOT / "build" / "layout" / "pudvane_slicer.lef"


def openroad(lef):
    assert shutil.which("openroad"), "openroad is not on the path"
    assert lef.is_file(), f"{lef} is missing; make layout writes it"
    done = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", "scripts/lef_pins.tcl"], cwd=ROOT,
                          env={**os.environ, "MACRO_LEF": str(lef)}, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    return done.stdout


# the built macro
def test_built_lef_gives_every_pin_its_use_and_direction():
    assert lef_pins.misread(lef_pins.read(openroad(LEF))) == []
    assert lef_pins.unstated(LEF.read_text()) == []


def test_pin_without_use_in_the_lef():
    # padp and test_en have no USE; OpenROAD reads both as signals, which hides test_en's
    lef = CASES / "no_use.lef"
    assert lef_pins.unstated(lef.read_text()) == ["padp", "test_en"]
    assert lef_pins.misread(lef_pins.read(openroad(lef))) == ["padp"]


# reading the output
def test_output_is_read_as_printed():
    pins = lef_pins.read((CASES / "stated.txt").read_text())
    assert pins == lef_pins.PORTS
    assert list(pins)[:3] == ["vdd", "vss", "padp"]


def test_pin_without_use_is_reported():
    assert lef_pins.misread(lef_pins.read((CASES / "no_use.txt").read_text())) == ["padp"]


def test_swapped_or_missing_pins_are_reported():
    pins = dict(lef_pins.PORTS)
    pins["vdd"], pins["vss"] = pins["vss"], pins["vdd"]
    pins["dout"] = ("SIGNAL", "INPUT")
    del pins["doutb"]
    pins["peak0"] = ("SIGNAL", "INPUT")
    assert lef_pins.misread(pins) == ["dout", "doutb", "peak0", "vdd", "vss"]


@pytest.mark.parametrize("text", [
    (CASES / "garbled.txt").read_text(),
    "",
    "[INFO ODB-0227] LEF file: build/layout/pudvane_slicer.lef, created 1 library cells\n",
    "pin vdd use POWER direction INOUT\npin vdd use POWER direction INOUT\n",
    "pin vdd use power direction inout\n",
])
def test_garbled_or_empty_output_fails(text):
    with pytest.raises(ValueError):
        lef_pins.read(text)


@pytest.mark.parametrize("text", ["", "MACRO other\n  PIN a\n  END a\nEND other\n", "MACRO pudvane_slicer\nEND pudvane_slicer\n"])
def test_lef_without_the_macro_or_its_pins_fails(text):
    with pytest.raises(ValueError):
        lef_pins.unstated(text)
