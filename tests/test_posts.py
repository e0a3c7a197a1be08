import math

import numpy as np
import pytest

from oshcyc import loop, measure, noise, operating


def show_listing(devices):
    """ngspice 'show all : vds vdss ids' text for (name, vds, vdsat, ids) tuples, with a capacitor block."""
    lines = [" Capacitor: Fixed capacitor", "     device                cw_one", "      model                     C",
             "        vds             ?????????", "       vdss             ?????????", "        ids             ?????????", ""]
    for start in range(0, len(devices), 3):
        block = devices[start:start + 3]
        lines.append(" PSP103VA: A simulator independent device loaded with OSDI")
        lines.append("     device " + " ".join(f"{d[0]:>21s}" for d in block))
        lines.append("      model " + " ".join(f"{'m':>21s}" for d in block))
        for k, name in enumerate(("vds", "vdss", "ids"), 1):
            lines.append(f"{name:>11s} " + " ".join(f"{d[k]:>21.6g}" for d in block))
        lines.append("")
    return "\n".join(lines) + "\n"


DEVICES = (("n.xcore.xopamp.xm1p.n", 0.3, 0.1, 1e-4), ("n.xbias.xmnr.nsg13_lv", 0.2, 0.15, 1e-5),
           ("n.xcore.xopamp.xsa1n.n", 1e-6, 0.1, 1e-12), ("n.xswitches.xatop_p.n", 0.01, 0.2, 1e-4))


def write_op(folder, cm=1e-3, sp=2e-3, devices=DEVICES):
    lines = [f"cm_err {cm}", f"sp_err {sp}", f"sn_err {-sp}"]
    (folder / "op.txt").write_text("\n".join(lines) + "\n")
    (folder / "devices.txt").write_text(show_listing(list(devices)))


def test_operating_reads_only_checked_devices_that_carry_current(tmp_path):
    write_op(tmp_path)
    values, devices = operating.read(tmp_path / "op.txt")
    # the cmfb switch carries no current and the mdac switch lies outside the op-amp and bias
    assert devices == {"n.xcore.xopamp.xm1p.n": (0.3, 0.1), "n.xbias.xmnr.nsg13_lv": (0.2, 0.15)}
    assert values["sp_err"] == pytest.approx(2e-3)
    assert operating.least_margin(devices) == (pytest.approx(0.05), "n.xbias.xmnr.nsg13_lv")
    swapped = {"a": (0.2, 0.15), "b": (0.3, 0.1)}
    assert operating.least_margin(swapped)[1] == "a"
    assert operating.least_margin(dict(reversed(list(swapped.items()))))[1] == "a"


def test_operating_listing_garbled(tmp_path):
    write_op(tmp_path)
    text = (tmp_path / "devices.txt").read_text()
    (tmp_path / "devices.txt").write_text(text.replace("0.15", "x0.15"))
    with pytest.raises(measure.MeasureError):
        operating.read(tmp_path / "op.txt")
    # a value row short of one device
    lines = [line for line in text.splitlines() if not line.strip().startswith("ids")]
    (tmp_path / "devices.txt").write_text("\n".join(lines))
    with pytest.raises(measure.MeasureError):
        operating.read(tmp_path / "op.txt")
    (tmp_path / "devices.txt").unlink()
    with pytest.raises(measure.MeasureError):
        operating.read(tmp_path / "op.txt")


def write_complex(path, frequency, values):
    path.write_text("".join(f"{f:.9e} {v.real:.9e} {v.imag:.9e}\n" for f, v in zip(frequency, values)))


def two_pole(frequency, dc, pole1, pole2):
    s = 2j * np.pi * frequency
    return dc / ((1 + s / (2 * np.pi * pole1)) * (1 + s / (2 * np.pi * pole2)))


def injection_runs(frequency, target, ya, yb, mode):
    """Probe readings of both injections for a VCCS loop whose loop gain is `target`.

    The amplifier is a transconductance G = target (ya + yb) from the network node into
    its own output node, with admittances ya (amplifier side) and yb (network side).
    """
    g = target * (ya + yb)
    # series voltage injection of 0.5 a side
    network = 0.5 * ya / (g + ya + yb)
    voltage = (network - 0.5, network, -yb * network)
    # shunt current injection of 0.5 a side
    node = 0.5 / (g + ya + yb)
    current = (node, node, (g + ya) * node)
    sign = -1 if mode == "dm" else 1
    return [[value for quantity in run for value in (quantity, sign * quantity)] for run in (voltage, current)]


def write_injection(path, frequency, values):
    # wrdata order: v(oa_outp) v(oa_outn) v(outp) v(outn) i(vprobep) i(vproben)
    order = [values[0], values[1], values[2], values[3], values[4], values[5]]
    path.write_text("".join(
        " ".join(f"{f:.12e} {v[k].real:.12e} {v[k].imag:.12e}" for v in order) + "\n"
        for k, f in enumerate(frequency)))


def write_loop_files(folder, dm_pole2=1e8):
    frequency = np.logspace(3, 10, 701)
    s = 2j * np.pi * frequency
    ya = 1e-3 * (1 + s / (2 * np.pi * 3e8))
    yb = 2.5e-3 * (1 + s / (2 * np.pi * 1e9))
    targets = {"dm": two_pole(frequency, 2000, 1e4, dm_pole2), "cm": two_pole(frequency, 300, 1e5, 3e7)}
    for mode, target in targets.items():
        voltage, current = injection_runs(frequency, target, ya, yb, mode)
        write_injection(folder / f"{mode}_voltage.txt", frequency, voltage)
        write_injection(folder / f"{mode}_current.txt", frequency, current)
    time = np.linspace(0, 100e-9, 1001)
    response = np.where(time < 10e-9, 0, 0.01 * (1 - np.exp(-(time - 10e-9) / 3e-9)))
    (folder / "step.txt").write_text("".join(f"{t:.9e} {v:.9e}\n" for t, v in zip(time, response)))


def test_loop_gain_recovers_the_return_ratio(tmp_path):
    write_loop_files(tmp_path)
    frequency, dm = loop.mode_gain(tmp_path, "dm")
    assert np.allclose(dm, two_pole(frequency, 2000, 1e4, 1e8), rtol=1e-6)
    frequency, cm = loop.mode_gain(tmp_path, "cm")
    assert np.allclose(cm, two_pole(frequency, 300, 1e5, 3e7), rtol=1e-6)


def test_loop_gain_modes_are_not_mixed(tmp_path):
    write_loop_files(tmp_path)
    # reading a differential run as common mode cancels its probe quantities
    (tmp_path / "cm_voltage.txt").write_text((tmp_path / "dm_voltage.txt").read_text())
    (tmp_path / "cm_current.txt").write_text((tmp_path / "dm_current.txt").read_text())
    with pytest.raises((measure.MeasureError, ZeroDivisionError, FloatingPointError, ValueError)):
        with np.errstate(all="raise"):
            frequency, cm = loop.mode_gain(tmp_path, "cm")
            measure.phase_margin(frequency, cm)


def test_operating_point_faults_each_kind():
    values = {"cm_err": 6e-3, "sp_err": -11e-3, "sn_err": 1e-3}
    faults = operating.check(values, {"xm3": (0.05, 0.1), "xm4": (0.2, 0.1)})
    assert len(faults) == 3
    assert any("xm3" in f for f in faults) and not any("xm4" in f for f in faults)
    assert operating.check({"cm_err": -4e-3, "sp_err": 9e-3, "sn_err": -9e-3}, {"xm4": (0.2, 0.1)}) == []


def test_operating_file_garbled(tmp_path):
    write_op(tmp_path)
    (tmp_path / "op.txt").write_text("cm_err 1e-3\nsp_err x\n")
    with pytest.raises(measure.MeasureError):
        operating.read(tmp_path / "op.txt")
    (tmp_path / "op.txt").write_text("cm_err 1e-3\nsp_err 1e-3\n")
    with pytest.raises(measure.MeasureError):
        operating.read(tmp_path / "op.txt")


def test_loop_figures(tmp_path):
    write_op(tmp_path)
    write_loop_files(tmp_path)
    result, _ = loop.figures(tmp_path)
    # unity of the differential loop near 20 MHz, second pole at 100 MHz
    assert result["unity_mhz"] == pytest.approx(19.6, rel=0.03)
    assert result["pm_deg"] == pytest.approx(180 - 90 - math.degrees(math.atan(19.6 / 100)), abs=1)
    assert result["dc_gain_db"] == pytest.approx(20 * math.log10(2000 / 0.45), abs=0.1)
    assert 0 < result["cm_pm_deg"] < 90
    assert result["overshoot_pct"] == pytest.approx(0, abs=0.1)


def test_loop_lower_margin_with_closer_pole(tmp_path):
    write_op(tmp_path)
    write_loop_files(tmp_path, dm_pole2=2e7)
    assert loop.figures(tmp_path)[0]["pm_deg"] < 55


def test_loop_refuses_bad_operating_point(tmp_path):
    write_op(tmp_path, cm=8e-3)
    write_loop_files(tmp_path)
    with pytest.raises(measure.MeasureError):
        loop.figures(tmp_path)


def test_loop_unjudged_keeps_the_figures_of_a_bad_operating_point(tmp_path):
    write_op(tmp_path, cm=8e-3)
    write_loop_files(tmp_path)
    result, _ = loop.figures(tmp_path, judged=False)
    assert result["unity_mhz"] == pytest.approx(19.6, rel=0.03)
    assert result["cm_err_mv"] == pytest.approx(8)


def test_loop_missing_file(tmp_path):
    write_op(tmp_path)
    with pytest.raises(measure.MeasureError):
        loop.figures(tmp_path)


def write_noise_files(folder, parts, total=None, sum_cap=0.2e-12):
    """A flat spectrum and a contributions listing whose parts are given in V rms."""
    total = total if total is not None else math.sqrt(sum(v ** 2 for v in parts.values()))
    frequency = np.logspace(3, 10, 1401)
    density = np.full_like(frequency, total / math.sqrt(1e10 - 1e3))
    (folder / "noise.txt").write_text("".join(f"{f:.9e} {d:.9e}\n" for f, d in zip(frequency, density)))
    lines = ["inoise_total = 1.0", f"onoise_total = {total:.12e}"]
    lines += [f"onoise_total_{name} = {value:.12e}" for name, value in parts.items()]
    (folder / "contributions.txt").write_text("\n".join(lines) + "\n")
    (folder / "csum.txt").write_text("".join(f"{f:.6e} {sum_cap:.6e} 0.0\n" for f in (5e6, 1.25e7, 2e7)))


NOISE_PARTS = {
    # input pair: its device total line is ignored, its parts add
    "n.xmdac.xcore.xopamp.xm1p.nsg13_lv_pmos": 7.0,
    "n.xmdac.xcore.xopamp.xm1p.nsg13_lv_pmos_idid": 80e-6,
    "n.xmdac.xcore.xopamp.xm1p.nsg13_lv_pmos_flicker": 60e-6,
    # pair B's sampling switch, counted as kT/C instead
    "n.xmdac.xswitches.xbtop_p.nsg13_lv_nmos_idid": 90e-6,
    # a built-in resistor: its total stands, its thermal part repeats it
    "r.xmdac.xcore.xopamp.xccp.r1": 20e-6,
    "r.xmdac.xcore.xopamp.xccp.r1_thermal": 20e-6,
}


def test_noise_figures(tmp_path):
    write_op(tmp_path)
    total = math.sqrt(80e-6 ** 2 + 60e-6 ** 2 + 90e-6 ** 2 + 20e-6 ** 2)
    write_noise_files(tmp_path, NOISE_PARTS, total)
    result, _ = noise.figures(tmp_path, 85)
    assert result["out_input_pair_uv"] == pytest.approx(100, rel=1e-6)
    assert result["out_pair_b_sampling_uv"] == pytest.approx(90, rel=1e-6)
    assert result["out_cmfb_uv"] == pytest.approx(20, rel=1e-6)
    # pair B's switch leaves the step, the rest stays
    assert result["opamp_out_uv"] == pytest.approx(math.sqrt(100 ** 2 + 20 ** 2), rel=1e-6)
    expected = measure.input_noise_uv(result["opamp_out_uv"] * 1e-6, 1.2e-12, 85, 0.2e-12, 0.6e-12)
    assert result["vin_uv"] == pytest.approx(expected, rel=1e-9)
    assert result["sum_cap_ff"] == pytest.approx(200, rel=1e-6)
    # 0.2 pF over 0.6 pF at 85 C: sqrt(2kT Csum)/Cf is 74.1 uV
    assert result["reset_uv"] == pytest.approx(74.1, abs=0.1)
    # 1.2 pF at 85 C: 2kT/C is 90.8 uV
    assert result["ktc_uv"] == pytest.approx(90.8, abs=0.1)
    hotter, _ = noise.figures(tmp_path, 125)
    assert hotter["vin_uv"] > result["vin_uv"]


def test_noise_groups_the_extracted_core_apart(tmp_path):
    write_op(tmp_path)
    parts = {"n.xcore.x17.nsg13_lv_pmos_idid": 30e-6, "n.xcore.x212.nsg13_lv_nmos_flicker": 40e-6,
             "n.xswitches.xasum_p.nsg13_lv_nmos_idid": 20e-6}
    write_noise_files(tmp_path, parts)
    result, _ = noise.figures(tmp_path, 85)
    assert result["out_core_extracted_uv"] == pytest.approx(50, rel=1e-6)
    assert result["out_sum_switches_uv"] == pytest.approx(20, rel=1e-6)
    assert "out_other_uv" not in result


def test_noise_refuses_parts_that_miss_the_total(tmp_path):
    write_op(tmp_path)
    write_noise_files(tmp_path, NOISE_PARTS, total=200e-6)
    with pytest.raises(measure.MeasureError):
        noise.figures(tmp_path, 85)


def test_noise_refuses_a_summing_node_out_of_range(tmp_path):
    write_op(tmp_path)
    write_noise_files(tmp_path, NOISE_PARTS, sum_cap=2e-12)
    with pytest.raises(measure.MeasureError):
        noise.figures(tmp_path, 85)
    write_noise_files(tmp_path, NOISE_PARTS)
    (tmp_path / "csum.txt").unlink()
    with pytest.raises(measure.MeasureError):
        noise.figures(tmp_path, 85)


def test_noise_garbled_contributions(tmp_path):
    write_op(tmp_path)
    write_noise_files(tmp_path, NOISE_PARTS)
    text = (tmp_path / "contributions.txt").read_text().replace("= 8.0", "= eight").replace("e-05", "e-0x", 1)
    (tmp_path / "contributions.txt").write_text(text)
    with pytest.raises(measure.MeasureError):
        noise.figures(tmp_path, 85)
    (tmp_path / "contributions.txt").unlink()
    with pytest.raises(measure.MeasureError):
        noise.figures(tmp_path, 85)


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
