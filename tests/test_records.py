import math

import pytest

from oshcyc import records
from oshcyc.measure import MeasureError


@pytest.mark.parametrize("values", [[3.0, -4.0, 1.0], [1.0, -4.0, 3.0]])
def test_worst_is_the_largest_magnitude(values):
    assert records.worst(values) == -4.0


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


@pytest.mark.parametrize("text", ["gain_err_pct = 0.08\ngain_err_pct = -0.148\n",
                                  "gain_err_pct = -0.148\ngain_err_pct = 0.08\n"])
def test_figure_printed_twice_keeps_its_largest_magnitude(tmp_path, text):
    (tmp_path / "command.log").write_text(text)
    assert records.worst(records.numbers(records.read_figures(tmp_path), "gain_err_pct")) == -0.148


@pytest.mark.parametrize("text", ["offset_mv = 1.5x\n", "offset_mv = nan\n", "cpu_s = 3\n"])
def test_garbled_or_missing_figure_fails(tmp_path, text):
    (tmp_path / "command.log").write_text(text)
    with pytest.raises(MeasureError):
        records.numbers(records.read_figures(tmp_path), "offset_mv")


MET = "row stability, met on the schematic: 70.594 deg (at least 60) at fast_cold; 4 values from 70.594 to 77.369"
MISSED = ("row cm_stability, missed on the schematic: 33.801 deg (at least 45) at fast_cold; "
          "4 values from 33.801 to 44.322, 4 outside")
ROWS = [{"name": "stability", "figure": "loop.pm_deg"}, {"name": "cm_stability", "figure": "loop.cm_pm_deg"},
        {"name": "noise", "figure": "noise.vin_uv"}, {"name": "cm_recovery", "figure": "cmstart.settle_us"}]


def write_out(base, lines, benches="loop noise"):
    base.with_name(base.name + ".run").write_text(
        f"abc1234\nsignoff sim signoff/crossings/oshcyc_crossings.toml {benches} --corner x -j 2 --out {base}\n")
    base.with_name(base.name + ".log").write_text("\n".join(lines) + "\n")


def test_row_lines_are_taken_as_printed(tmp_path):
    base = tmp_path / "schematic"
    write_out(base, ["loop fast_cold: pm_deg=70.594", MET, MISSED, "Not a sign-off. Schematic of bias"])
    assert records.row_lines(base) == {"stability": MET, "cm_stability": MISSED}
    assert not records.missed(MET)
    assert records.missed(MISSED)


def test_verdicts_list_signoffs_misses_and_rows_without_a_line(tmp_path):
    base = tmp_path / "schematic"
    write_out(base, [MISSED, MET])
    table, misses = records.verdicts(base, ROWS)
    assert [cells[1] for cells in table] == [f"``{MET}``", f"``{MISSED}``", "``no row line for noise in schematic.log``"]
    assert misses == [MISSED, "no row line for noise in schematic.log"]


@pytest.mark.parametrize("lines", [["row , met on the schematic"], ["row stability met"]])
def test_garbled_row_line_fails(tmp_path, lines):
    base = tmp_path / "blocks"
    write_out(base, lines)
    with pytest.raises(MeasureError):
        records.row_lines(base)


def test_failed_runs_are_those_signoff_prints_without_figures(tmp_path):
    base = tmp_path / "blocks"
    write_out(base, ["loop slow_cold_high: pm_deg=100.1, unity_mhz=39.563",
                     "loop fast_hot_low: the post of bench loop exited with 1: MeasureError: operating point",
                     "convert fast_hot_low dc_code=523: code=523, code_err_lsb=0",
                     "noise fast_wcs_passives: ngspice: Error: Transient op failed", MET,
                     "Not a sign-off. Schematic of bias; runs in build/crossings/blocks/spec"])
    assert records.failed_runs(base) == [
        ("loop", "fast_hot_low", "the post of bench loop exited with 1: MeasureError: operating point"),
        ("noise", "fast_wcs_passives", "ngspice: Error: Transient op failed")]


def test_missing_log_fails(tmp_path):
    with pytest.raises(MeasureError):
        records.row_lines(tmp_path / "blocks")


def test_benches_of_a_command():
    command = "signoff sim signoff/oshcyc.toml residue convert --corner typical --samples 5 -j 2 --out build/x"
    assert records.benches_of(command) == ["residue", "convert"]
    with pytest.raises(MeasureError):
        records.benches_of("make mismatch")


def test_run_folder_names():
    for name, expected in [("slow_cold_high", ("slow_cold_high", None, None)),
                           ("typical_sample_3", ("typical", "3", None)),
                           ("fast_hot_low_dc_code_523", ("fast_hot_low", None, "523")),
                           ("typical_dc_code_8.0", ("typical", None, "8")),
                           ("typical_dc_code_150.0_sample_4", ("typical", "4", "150"))]:
        match = records.RUN_FOLDER.match(name)
        assert (match.group("corner"), match.group("sample"), match.group("code")) == expected


def test_mismatch_code_error_is_signed(tmp_path):
    base = tmp_path / "convert"
    for name, code in [("typical_dc_code_8.0", 8), ("typical_dc_code_8.0_sample_1", 6),
                       ("typical_dc_code_8.0_sample_2", 11)]:
        folder = base / "spec" / "convert" / name
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(f"code = {code}\ncode_err_lsb = {abs(code - 8)}\n")
    (tmp_path / "convert.run").write_text(
        "abc1234\nsignoff sim signoff/oshcyc.toml convert --corner typical --samples 2 --out build/mismatch/convert\n")
    (tmp_path / "convert.log").write_text(
        "row conversion, met on the schematic: 0 LSB (at most 2) at typical dc_code=8; 1 values from 0 to 0\n"
        "Not a sign-off. Schematic of bias; runs in build/mismatch/convert/spec\n")
    text = records.mismatch(tmp_path)
    assert "     - -2\n     - 3\n     - 0.5\n" in text
    assert "a worst of 3 LSB" in text
