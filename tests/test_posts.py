import math

import numpy as np
import pytest

from oshcyc import loop, measure, noise, operating


def write_op(folder, cm=1e-3, sp=2e-3, devices=(("xm1", 0.3, 0.1), ("xm2", 0.2, 0.15))):
    lines = [f"cm_err {cm}", f"sp_err {sp}", f"sn_err {-sp}"]
    lines += [f"dev {name} {vds} {vdsat}" for name, vds, vdsat in devices]
    (folder / "op.txt").write_text("\n".join(lines) + "\n")


def write_complex(path, frequency, values):
    path.write_text("".join(f"{f:.9e} {v.real:.9e} {v.imag:.9e}\n" for f, v in zip(frequency, values)))


def two_pole(frequency, dc, pole1, pole2):
    s = 2j * np.pi * frequency
    return dc / ((1 + s / (2 * np.pi * pole1)) * (1 + s / (2 * np.pi * pole2)))


def write_loop_files(folder, dm_pole2=1e8):
    frequency = np.logspace(3, 10, 701)
    write_complex(folder / "loop_dm.txt", frequency, two_pole(frequency, 2000, 1e4, dm_pole2))
    write_complex(folder / "loop_cm.txt", frequency, two_pole(frequency, 300, 1e5, 3e7))
    time = np.linspace(0, 100e-9, 1001)
    response = np.where(time < 10e-9, 0, 0.01 * (1 - np.exp(-(time - 10e-9) / 3e-9)))
    (folder / "step.txt").write_text("".join(f"{t:.9e} {v:.9e}\n" for t, v in zip(time, response)))


def test_operating_point_faults_each_kind():
    values = {"cm_err": 6e-3, "sp_err": -11e-3, "sn_err": 1e-3}
    faults = operating.check(values, {"xm3": (0.05, 0.1), "xm4": (0.2, 0.1)})
    assert len(faults) == 3
    assert any("xm3" in f for f in faults) and not any("xm4" in f for f in faults)
    assert operating.check({"cm_err": -4e-3, "sp_err": 9e-3, "sn_err": -9e-3}, {"xm4": (0.2, 0.1)}) == []


def test_operating_file_garbled(tmp_path):
    (tmp_path / "op.txt").write_text("cm_err 1e-3\nsp_err x\n")
    with pytest.raises(measure.MeasureError):
        operating.read(tmp_path / "op.txt")
    (tmp_path / "op.txt").write_text("cm_err 1e-3\nsp_err 1e-3\nsn_err 1e-3\n")
    with pytest.raises(measure.MeasureError):
        operating.read(tmp_path / "op.txt")


def test_loop_figures(tmp_path):
    write_op(tmp_path)
    write_loop_files(tmp_path)
    result = loop.figures(tmp_path)
    # unity of the differential loop near 20 MHz, second pole at 100 MHz
    assert result["unity_mhz"] == pytest.approx(19.6, rel=0.03)
    assert result["pm_deg"] == pytest.approx(180 - 90 - math.degrees(math.atan(19.6 / 100)), abs=1)
    assert result["dc_gain_db"] == pytest.approx(20 * math.log10(2000 / 0.45), abs=0.1)
    assert 0 < result["cm_pm_deg"] < 90
    assert result["overshoot_pct"] == pytest.approx(0, abs=0.1)


def test_loop_lower_margin_with_closer_pole(tmp_path):
    write_op(tmp_path)
    write_loop_files(tmp_path, dm_pole2=2e7)
    assert loop.figures(tmp_path)["pm_deg"] < 55


def test_loop_refuses_bad_operating_point(tmp_path):
    write_op(tmp_path, cm=8e-3)
    write_loop_files(tmp_path)
    with pytest.raises(measure.MeasureError):
        loop.figures(tmp_path)


def test_loop_missing_file(tmp_path):
    write_op(tmp_path)
    with pytest.raises(measure.MeasureError):
        loop.figures(tmp_path)


def test_noise_figures(tmp_path):
    write_op(tmp_path)
    frequency = np.logspace(3, 10, 1401)
    # 150 uV rms over 1 kHz..10 GHz from a flat density
    density = np.full_like(frequency, 150e-6 / math.sqrt(1e10 - 1e3))
    (tmp_path / "noise.txt").write_text("".join(f"{f:.9e} {d:.9e}\n" for f, d in zip(frequency, density)))
    result = noise.figures(tmp_path, 85)
    assert result["opamp_out_uv"] == pytest.approx(150, rel=1e-3)
    assert result["vin_uv"] == pytest.approx(math.sqrt(143.5 ** 2 + 66.2 ** 2 / 3), abs=0.5)
    assert result["reset_uv"] == pytest.approx(66.2, abs=0.5)
    hotter = noise.figures(tmp_path, 125)["vin_uv"]
    assert hotter > result["vin_uv"]


def test_cpu_table_reads_both_kinds(tmp_path):
    from oshcyc import cputable
    (tmp_path / "convert" / "typical_dc_code_8").mkdir(parents=True)
    (tmp_path / "convert" / "typical_dc_code_8" / "command.log").write_text("code = 8\ncpu_s = 201.5\n")
    (tmp_path / "loop" / "typical").mkdir(parents=True)
    (tmp_path / "loop" / "typical" / "run.log").write_text("x\nTotal elapsed time (seconds) = 19.250 \n")
    (tmp_path / "noise" / "slow_hot").mkdir(parents=True)
    (tmp_path / "noise" / "slow_hot" / "run.log").write_text("garbled\n")
    rows = cputable.collect(tmp_path)
    assert rows == [("convert", "typical_dc_code_8", 201.5, "cpu_s"), ("loop", "typical", 19.25, "elapsed"),
                    ("noise", "slow_hot", None, "none")]
    text = cputable.table(rows)
    assert "no time in the log" in text and "Sum over the runs with a time: 4 CPU minutes." in text
    with pytest.raises(measure.MeasureError):
        cputable.collect(tmp_path / "noise" / "slow_hot")
