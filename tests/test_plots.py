import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import plots  # noqa: E402

CASES = ROOT / "tests" / "cases"


def place(records, run, bench, corner, name, source):
    folder = records / run / "spec" / bench / corner
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(source, folder / name)


def write_trim_sample(records, index, text):
    folder = records / plots.TRIM_RUN / "spec" / "trim" / f"tt_sample_{index}"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


def test_thresholds_keep_the_codes_that_cannot_balance(tmp_path):
    place(tmp_path, plots.TT_RUN, "ds_threshold", "tt", "thresholds.txt", CASES / "plots" / "thresholds.txt")
    place(tmp_path, plots.TT_RUN, "ds_threshold", "tt", "chain.txt", CASES / "plots" / "chain.txt")
    preamp, chain = plots.threshold_curve(tmp_path)
    assert np.isinf(preamp[0, 1]) and preamp[0, 1] > 0
    assert np.isinf(preamp[31, 1]) and preamp[31, 1] < 0
    assert preamp[15, 1] == pytest.approx(-0.5)
    assert list(chain[:, 0]) == [13, 14, 15]


def test_missing_record_names_its_folder(tmp_path):
    with pytest.raises(plots.RecordError, match="ds_threshold"):
        plots.threshold_curve(tmp_path)


def test_garbled_table_fails():
    with pytest.raises(plots.RecordError):
        plots.table(CASES / "garbled_wrdata.txt", 2)


def test_infinite_value_fails_where_none_is_allowed(tmp_path):
    with pytest.raises(plots.RecordError, match="not a number"):
        plots.table(CASES / "plots" / "thresholds.txt", 2)


def test_psrr_sweep_must_reach_1_ghz(tmp_path):
    place(tmp_path, plots.TT_RUN, "ds_psrr", "tt", "psrr.txt", CASES / "plots" / "psrr_short.txt")
    with pytest.raises(plots.RecordError, match="not 1e\\+06 to 1e\\+09"):
        plots.psrr_curve(tmp_path)


def test_tcq_curves_at_every_corner(tmp_path):
    for corner in plots.CORNERS:
        place(tmp_path, plots.CORNER_RUN, "ds_tcq", corner, "tcq.txt", CASES / "plots" / "tcq.txt")
    curves = plots.tcq_curves(tmp_path)
    assert curves["ss_cold"][2] == pytest.approx([10.0, 0.8820436, 1.0])
    assert curves["tt"][:, 2].sum() == 1
    place(tmp_path, plots.CORNER_RUN, "ds_tcq", "ff_hot", "tcq.txt", CASES / "plots" / "tcq_unordered.txt")
    with pytest.raises(plots.RecordError, match="does not rise"):
        plots.tcq_curves(tmp_path)


def test_offsets_in_sample_order(tmp_path):
    write_trim_sample(tmp_path, 2, "offset_untrimmed_mv = 3.5\noffset_trimmed_mv = 0.4\n")
    write_trim_sample(tmp_path, 10, "offset_untrimmed_mv = 0.2\noffset_trimmed_mv = 0.9\n")
    write_trim_sample(tmp_path, 1, "offset_untrimmed_mv = 1.5\noffset_trimmed_mv = 0.1\n")
    untrimmed, trimmed = plots.offsets(tmp_path)
    assert list(untrimmed) == [1.5, 3.5, 0.2]
    assert list(trimmed) == [0.1, 0.4, 0.9]


def test_offsets_without_a_figure_fail(tmp_path):
    write_trim_sample(tmp_path, 1, "offset_untrimmed_mv = 1.5\noffset_trimmed_mv = 0.1\n")
    write_trim_sample(tmp_path, 2, "offset_untrimmed_mv = 1.5\ntrim: ngspice timed out\n")
    with pytest.raises(plots.RecordError, match="offset_trimmed_mv"):
        plots.offsets(tmp_path)


def test_fold_lays_periods_over_each_other():
    time = np.linspace(0, 10e-9, 10001)
    value = np.sin(2 * np.pi * time / 2e-9)
    phase, traces = plots.fold(time, value, 1e-9, 2e-9, 100)
    assert traces.shape == (4, 100)
    assert phase[25] == pytest.approx(0.5e-9)
    assert traces[:, 0] == pytest.approx(np.zeros(4), abs=1e-3)
    assert traces[:, 25] == pytest.approx(-np.ones(4), abs=1e-3)


def test_eye_opening_of_a_known_stream():
    bits = np.array([0, 1, 1, 0, 1, 0, 0, 1])
    time = np.linspace(0, len(bits) * plots.BIT_TIME, 4001)
    levels = np.where(bits == 1, 8e-3, -6e-3)
    value = levels[np.minimum((time // plots.BIT_TIME).astype(int), len(bits) - 1)]
    value = value + np.where(time // plots.BIT_TIME == 4, 1e-3, 0.0)
    assert plots.eye_opening(time, value, bits, 0, 1e-9) == pytest.approx(14e-3)
    assert plots.eye_opening(time, -value, bits, 0, 1e-9) == pytest.approx(-15e-3)


def test_eye_of_one_level_fails():
    time = np.linspace(0, 8e-9, 101)
    with pytest.raises(plots.RecordError, match="one level"):
        plots.eye_opening(time, time, np.ones(4, int), 0, 1e-9)


def test_tcq_without_the_wrong_decisions_fails(tmp_path):
    for corner in plots.CORNERS:
        place(tmp_path, plots.CORNER_RUN, "ds_tcq", corner, "tcq.txt", CASES / "plots" / "tcq_two_columns.txt")
    with pytest.raises(plots.RecordError, match="2 columns"):
        plots.tcq_curves(tmp_path)
