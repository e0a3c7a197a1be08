import math

import pytest

from oshcyc import records
from oshcyc.measure import MeasureError


@pytest.mark.parametrize("values", [[0.04, -0.09, 0.02], [0.02, -0.09, 0.04]])
def test_worst_takes_the_value_nearest_a_bound_in_either_order(values):
    assert records.worst(values, -0.1, 0.1) == -0.09


@pytest.mark.parametrize("values", [[61.0, 88.0], [88.0, 61.0]])
def test_worst_of_a_lower_bound_is_the_least(values):
    assert records.worst(values, low=60) == 61.0


@pytest.mark.parametrize("values", [[3.0, -4.0, 1.0], [1.0, -4.0, 3.0]])
def test_worst_without_bounds_is_the_largest_magnitude(values):
    assert records.worst(values) == -4.0


def test_margin_is_negative_outside():
    assert records.margin(0.12, -0.1, 0.1) == pytest.approx(-0.02)
    assert records.margin(59.0, low=60) == pytest.approx(-1.0)
    assert records.margin(1.5, high=2) == pytest.approx(0.5)


def test_spread_known_answer():
    mean, sigma, far = records.spread([1.0, 2.0, 3.0, -6.0])
    assert mean == pytest.approx(0.0)
    # sample standard deviation, not the population one (3.536)
    assert sigma == pytest.approx(math.sqrt(50 / 3))
    assert far == -6.0


def test_spread_needs_two_samples():
    with pytest.raises(MeasureError):
        records.spread([1.0])


def test_figures_from_the_logs(tmp_path):
    (tmp_path / "command.log").write_text("gain_err_pct = -0.05\ngain_err_pct = 0.08\noffset_mv = 1.5\n"
                                          "Total elapsed time (seconds) = 12\n")
    figures = records.read_figures(tmp_path)
    assert records.numbers(figures, "gain_err_pct") == [-0.05, 0.08]
    assert records.numbers(figures, "offset_mv") == [1.5]
    assert "Total" not in figures


@pytest.mark.parametrize("text", ["offset_mv = 1.5x\n", "offset_mv = nan\n", "cpu_s = 3\n"])
def test_garbled_or_missing_figure_fails(tmp_path, text):
    (tmp_path / "command.log").write_text(text)
    with pytest.raises(MeasureError):
        records.numbers(records.read_figures(tmp_path), "offset_mv")


def test_judged_marks_a_miss_and_a_failed_run(tmp_path):
    row = {"figure": "residue.gain_err_pct", "min": -0.1, "max": 0.1}
    (tmp_path / "command.log").write_text("gain_err_pct = -0.05\ngain_err_pct = -0.148\n")
    assert records.judged(tmp_path, row) == ("-0.148 (miss)", True)
    (tmp_path / "command.log").write_text("gain_err_pct = -0.05\n")
    assert records.judged(tmp_path, row) == ("-0.05", False)
    (tmp_path / "command.log").write_text("Traceback\nMeasureError: no sampling edge\n")
    assert records.judged(tmp_path, row) == ("run failed", True)
    assert records.judged(None, row) == ("not run", True)


def test_run_folder_names():
    for name, expected in [("slow_cold_high", ("slow_cold_high", None, None)),
                           ("typical_sample_3", ("typical", "3", None)),
                           ("fast_hot_low_dc_code_523", ("fast_hot_low", None, "523"))]:
        match = records.RUN_FOLDER.match(name)
        assert (match.group("corner"), match.group("sample"), match.group("code")) == expected
