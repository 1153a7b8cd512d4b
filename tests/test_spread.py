import pytest

from pudvane import spread


def trim(untrimmed, span=18.0, trimmed=0.5, step=1.2):
    return {"offset_untrimmed_mv": untrimmed, "offset_trimmed_mv": trimmed, "span_mv": span, "step_mv": step}


def test_rms_and_three_sigma():
    result = spread.summary([trim(3.0), trim(4.0)], [{"psrr_db": 40.0}, {"psrr_db": 38.0}])
    assert result["untrimmed_rms_mv"] == pytest.approx(12.5 ** 0.5)
    assert result["untrimmed_3sigma_mv"] == pytest.approx(3 * 12.5 ** 0.5)
    assert result["fits"]


def test_worst_in_both_orders():
    first = spread.summary([trim(1.0, span=20.0, trimmed=0.4), trim(1.0, span=15.0, trimmed=1.9)],
                           [{"psrr_db": 31.0}, {"psrr_db": 45.0}])
    second = spread.summary([trim(1.0, span=15.0, trimmed=1.9), trim(1.0, span=20.0, trimmed=0.4)],
                            [{"psrr_db": 45.0}, {"psrr_db": 31.0}])
    for result in (first, second):
        assert result["span_least_mv"] == 15.0
        assert result["trimmed_worst_mv"] == 1.9
        assert result["psrr_worst_db"] == 31.0


def test_spread_past_the_span():
    assert not spread.summary([trim(7.0, span=18.0), trim(-7.0, span=18.0)], [{"psrr_db": 40.0}])["fits"]


def write_sample(run, bench, index, text):
    folder = run / "spec" / bench / f"ss_cold_sample_{index}"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


def test_samples_are_read(tmp_path):
    write_sample(tmp_path, "trim", 1, "offset_untrimmed_mv = 2.5\noffset_trimmed_mv = 0.3\nspan_mv = 18\nstep_mv = 1.2\n")
    write_sample(tmp_path, "trim", 2, "offset_untrimmed_mv = 1.5\noffset_trimmed_mv = 0.7\nspan_mv = 17\nstep_mv = 1.3\n")
    samples = spread.sample_figures(tmp_path, "trim", spread.TRIM)
    assert [sample["offset_untrimmed_mv"] for sample in samples] == [2.5, 1.5]


def test_missing_figure_fails(tmp_path):
    write_sample(tmp_path, "trim", 1, "offset_untrimmed_mv = 2.5\n")
    write_sample(tmp_path, "trim", 2, "offset_untrimmed_mv = garbled\n")
    with pytest.raises(ValueError, match="no offset_trimmed_mv"):
        spread.sample_figures(tmp_path, "trim", spread.TRIM)


def test_one_sample_is_not_a_spread(tmp_path):
    write_sample(tmp_path, "psrr", 1, "psrr_db = 40\n")
    with pytest.raises(ValueError, match="1 mismatch samples"):
        spread.sample_figures(tmp_path, "psrr", ("psrr_db",))


def test_latch_offset_mean_and_sigma():
    result = spread.latch_summary([{"offset_mv": 2.0}, {"offset_mv": -4.0}, {"offset_mv": 5.0}])
    assert result["offset_mean_mv"] == pytest.approx(1.0)
    assert result["offset_sigma_mv"] == pytest.approx(((1 + 25 + 16) / 2) ** 0.5)
    assert result["offset_largest_mv"] == 5.0


def test_latch_offsets_read_from_the_post_log(tmp_path):
    for index, offset in ((1, "1.5"), (2, "-2.5")):
        folder = tmp_path / "spec" / "latch_ramp" / f"tt_sample_{index}"
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(f"threshold_up_mv = 1\noffset_mv = {offset}\n")
    samples = spread.sample_figures(tmp_path, "latch_ramp", ("offset_mv",), "post.log")
    assert [sample["offset_mv"] for sample in samples] == [1.5, -2.5]
    with pytest.raises(ValueError, match="command.log is missing"):
        spread.sample_figures(tmp_path, "latch_ramp", ("offset_mv",))
