from pathlib import Path

import pytest

from pudvane import devices

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"


def test_schematic_devices_are_found_once():
    found = devices.locate((ROOT / "circuits" / "pudvane_preamp.spice").read_text())
    assert found["xm1l"] == ["xm1l"]
    assert found["xm7"] == ["xm7"]
    assert all(found[name] == [name] for name in devices.PREAMP)


def test_split_and_swapped_fingers_are_gathered():
    found = devices.locate((CASES / "preamp_fingers.spice").read_text())
    assert found["xm1"] == ["x1", "x2"]
    assert found["xm2"] == ["x3", "x4"]
    assert found["xm9"] == ["x0"]
    assert "x99" not in sum(found.values(), [])


def test_cross_pair_is_told_from_the_diodes():
    found = devices.locate((CASES / "preamp_fingers.spice").read_text())
    assert found["xm5"] != found["xm7"]
    assert found["xm7"] != found["xm8"]


def test_missing_device_fails():
    text = (CASES / "preamp_fingers.spice").read_text().replace("outp outn boost", "outp outp boost")
    with pytest.raises(ValueError, match="xm1l"):
        devices.locate(text)


def test_missing_ends_fails():
    text = (CASES / "preamp_fingers.spice").read_text().replace(".ends", "")
    with pytest.raises(ValueError, match=".ends"):
        devices.locate(text)


def test_missing_cell_fails():
    with pytest.raises(ValueError, match="no subcircuit"):
        devices.locate("* empty\n.end\n")


def test_sum_over_fingers():
    expression = devices.total("xpre", ["x1", "x2"], devices.PFET, "gm")
    assert expression == ("@m.xpre.x1.msky130_fd_pr__pfet_01v8[gm] + "
                          "@m.xpre.x2.msky130_fd_pr__pfet_01v8[gm]")
