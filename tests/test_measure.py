import math

import numpy as np
import pytest

from oshcyc import measure


def write(path, rows):
    path.write_text("\n".join(" ".join(f"{v:.9e}" for v in row) for row in rows) + "\n")
    return path


def test_wrdata_two_vectors(tmp_path):
    path = write(tmp_path / "a.txt", [[0, 1, 0, 5], [1, 2, 1, 6], [2, 3, 2, 7]])
    data = measure.read_wrdata(path, 2)
    assert data.shape == (3, 3)
    assert list(data[:, 2]) == [5, 6, 7]


def test_wrdata_complex_vector(tmp_path):
    path = write(tmp_path / "c.txt", [[1e3, 10, -1], [1e4, 5, -2]])
    data = measure.read_wrdata(path, 1)
    assert data[1, 1] == 5 and data[1, 2] == -2


@pytest.mark.parametrize("text", ["", "0 1\n", "0 1 0 2\n1 x 1 3\n", "0 1 0 2\n1 2 5 3\n", "0 1 0\n1 2 1\n"])
def test_wrdata_garbled_fails(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, 2)


def test_wrdata_missing_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "none.txt", 1)


VCD = """$date today $end
$timescale 1 fs $end
$var wire 1 ! valid $end
$var wire 1 " code1 $end
$var wire 1 # code0 $end
$enddefinitions $end
#0
$dumpvars
0!
0"
1#
$end
#2000000
1"
0#
#3000000
1!
#5000000
0!
0"
"""


def test_vcd_code_read_at_valid(tmp_path):
    path = tmp_path / "d.vcd"
    path.write_text(VCD)
    changes = measure.read_vcd(path)
    code, moment = measure.read_code(changes, width=2)
    assert code == 2
    assert moment == pytest.approx(3e-9 + 1e-9)


def test_vcd_before_valid_differs(tmp_path):
    path = tmp_path / "d.vcd"
    path.write_text(VCD)
    changes = measure.read_vcd(path)
    assert measure.value_at(changes, "code0", 1e-9) == 1
    assert measure.value_at(changes, "code0", 2.5e-9) == 0


def test_vcd_unknown_and_garbled(tmp_path):
    path = tmp_path / "x.vcd"
    path.write_text(VCD.replace('1"\n0#\n', 'x"\n0#\n'))
    with pytest.raises(measure.MeasureError):
        measure.read_code(measure.read_vcd(path), width=2)
    path.write_text(VCD.replace("#3000000", "#3e6 junk"))
    with pytest.raises(measure.MeasureError):
        measure.read_vcd(path)
    path.write_text(VCD.replace("1!\n", "0!\n"))
    with pytest.raises(measure.MeasureError):
        measure.read_code(measure.read_vcd(path), width=2)


def test_input_for_code_is_bin_centre():
    assert measure.input_for_code(511.25) == pytest.approx(0.0)
    assert measure.input_for_code(8) == pytest.approx(((8 + 0.75) / 512 - 1) * 0.5)
    assert measure.input_for_code(1015) > measure.input_for_code(8)


def test_code_error_both_signs():
    assert measure.code_error(150, 152) == 2
    assert measure.code_error(152, 150) == 2


def test_average_power_known_answer():
    time = np.linspace(0, 1e-6, 101)
    volts = np.full_like(time, 1.2)
    amps = np.where(time < 0.5e-6, -1e-3, -3e-3)
    power = measure.average_power(time, [(volts, amps)], 0.0, 1e-6)
    assert power == pytest.approx(1.2 * 2e-3, rel=0.02)
    assert measure.average_power(time, [(volts, amps)], 0.0, 0.4e-6) == pytest.approx(1.2e-3, rel=1e-6)
    two = measure.average_power(time, [(volts, amps), (volts, amps)], 0.0, 0.4e-6)
    assert two == pytest.approx(2.4e-3, rel=1e-6)


def test_average_power_window_checks():
    time = np.linspace(0, 1e-6, 11)
    flat = np.ones_like(time)
    with pytest.raises(measure.MeasureError):
        measure.average_power(time, [(flat, flat)], 0.5e-6, 2e-6)
    with pytest.raises(measure.MeasureError):
        measure.average_power(time, [(flat, flat)], 0.5e-6, 0.4e-6)


def test_settle_error_sign_and_scale():
    assert measure.settle_error_pct(0.5005, 0.5) == pytest.approx(0.05)
    assert measure.settle_error_pct(0.4995, 0.5) == pytest.approx(-0.05)


def test_worst_keeps_sign_in_both_orders():
    assert measure.worst([0.01, -0.03, 0.02]) == -0.03
    assert measure.worst([-0.03, 0.01, 0.04]) == 0.04
    assert measure.worst([0.04, -0.03]) == 0.04
    with pytest.raises(measure.MeasureError):
        measure.worst([])


def test_integrate_white_noise():
    frequency = np.logspace(3, 9, 2001)
    density = np.full_like(frequency, 10e-9)
    rms = measure.integrate_noise(frequency, density)
    assert rms == pytest.approx(10e-9 * math.sqrt(1e9 - 1e3), rel=1e-3)


def test_integrate_noise_rejects_bad_input():
    frequency = np.logspace(4, 9, 11)
    with pytest.raises(measure.MeasureError):
        measure.integrate_noise(frequency, np.ones(11))
    frequency = np.logspace(3, 9, 11)
    density = np.ones(11)
    density[3] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.integrate_noise(frequency, density)
    with pytest.raises(measure.MeasureError):
        measure.integrate_noise(frequency[::-1], np.ones(11))


def test_input_noise_budget_figure():
    # 1 pF at 85 C and 150 uV of op-amp noise give the plan's 144 uV
    assert measure.input_noise_uv(150e-6, 1e-12, 85) == pytest.approx(143.5, abs=0.5)
    assert measure.input_noise_uv(0.0, 1e-12, 85) == pytest.approx(114.7, abs=0.5)
    assert measure.input_noise_uv(150e-6, 0.5e-12, 85) > 160
    # the summing-node reset adds 2kT*Csum/Cf^2 to every step: 66 uV at 0.11 pF and 85 C
    with_reset = measure.input_noise_uv(150e-6, 1e-12, 85, 0.11e-12, 0.5e-12)
    assert with_reset == pytest.approx(math.sqrt(143.5 ** 2 + 66.2 ** 2 / 3), abs=0.5)


def two_pole(frequency, dc, pole1, pole2):
    s = 2j * np.pi * frequency
    return dc / ((1 + s / (2 * np.pi * pole1)) * (1 + s / (2 * np.pi * pole2)))


def test_phase_margin_two_pole():
    frequency = np.logspace(3, 10, 1401)
    # unity near 10 MHz with the second pole at 10 MHz: margin 45 degrees
    loop = two_pole(frequency, 1e4, 1e3, 1e7)
    margin, unity = measure.phase_margin(frequency, loop)
    assert unity == pytest.approx(7.86e6, rel=0.02)
    assert margin == pytest.approx(180 - 90 - math.degrees(math.atan(unity / 1e7)), abs=0.5)
    # the second pole at 40 MHz lifts the margin to about 76 degrees
    margin, _ = measure.phase_margin(frequency, two_pole(frequency, 1e4, 1e3, 4e7))
    assert 74 < margin < 78


def test_phase_margin_rejects_inverted_loop():
    frequency = np.logspace(3, 10, 101)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequency, -two_pole(frequency, 1e4, 1e3, 1e7))
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequency, two_pole(frequency, 0.5, 1e3, 1e7))


def test_overshoot_and_settle_time():
    time = np.linspace(0, 100e-9, 10001)
    tau = 5e-9
    response = np.where(time < 10e-9, 0.0,
                        1 - np.exp(-(time - 10e-9) / tau) * np.cos(2 * np.pi * (time - 10e-9) / 40e-9))
    shoot = measure.overshoot_pct(time, response, 10e-9)
    assert 0 < shoot < 10
    falling = -response
    assert measure.overshoot_pct(time, falling, 10e-9) == pytest.approx(shoot, rel=1e-6)
    settled = measure.settle_time(time, 1 - np.exp(-np.clip(time - 10e-9, 0, None) / tau), 0.01, 10e-9)
    assert settled == pytest.approx(tau * math.log(100), rel=0.02)


def test_settle_time_unsettled_fails():
    time = np.linspace(0, 1, 101)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, np.sin(20 * time), 0.001)


def test_ngspice_failure_names_the_time_step():
    from oshcyc import kit
    log = ("Reference value :  1.34e-06 Reference value :  1.42e-06doAnalyses: TRAN:  Timestep too small; "
           "time = 1.42e-06, timestep = 2.5e-21: cause unrecorded.\n"
           "Error: incomplete or empty netlist\n")
    found = kit.failures(log)
    assert found[0].startswith("doAnalyses: TRAN:  Timestep too small")
    assert found[1] == "Error: incomplete or empty netlist"
    assert kit.failures("Note: Simulation executed from .control section\n") == []


def test_retries_only_on_a_time_step_failure(tmp_path, monkeypatch):
    from oshcyc import bench, kit
    decks = []

    def fake(deck, folder, timeout=600):
        decks.append(deck.read_text())
        if len(decks) < 3:
            raise RuntimeError("ngspice failed: ['doAnalyses: TRAN:  Timestep too small; time = 1e-06']")
        return "done"

    monkeypatch.setattr(kit, "ngspice", fake)
    log, _ = bench.run_ngspice(f"title\n{bench.TRAN_OPTIONS}\n.end\n", tmp_path, "run")
    assert log == "done" and len(decks) == 3
    assert bench.TRAN_OPTIONS in decks[0]
    assert bench.RETRY_OPTIONS[0] + "\n" in decks[1] and bench.RETRY_OPTIONS[1] in decks[2]

    def stuck(deck, folder, timeout=600):
        raise RuntimeError("ngspice failed: ['doAnalyses: TRAN:  Timestep too small; time = 1e-06']")

    monkeypatch.setattr(kit, "ngspice", stuck)
    with pytest.raises(RuntimeError):
        bench.run_ngspice(f"title\n{bench.TRAN_OPTIONS}\n.end\n", tmp_path, "stuck")

    def broken(deck, folder, timeout=600):
        raise RuntimeError("ngspice failed: ['Error: unknown subckt']")

    monkeypatch.setattr(kit, "ngspice", broken)
    with pytest.raises(RuntimeError):
        bench.run_ngspice(f"title\n{bench.TRAN_OPTIONS}\n.end\n", tmp_path, "other")




def _decks_of_a_run_that_always_stops(monkeypatch, tmp_path, options):
    """The deck texts that run_ngspice runs for a deck with these options, when every
    attempt stops on its time step."""
    from oshcyc import bench, kit
    decks = []

    def fake(deck, folder, timeout=600):
        decks.append(deck.read_text())
        raise RuntimeError("ngspice failed: ['doAnalyses: TRAN:  Timestep too small; time = 1e-06']")

    monkeypatch.setattr(kit, "ngspice", fake)
    with pytest.raises(RuntimeError):
        bench.run_ngspice(f"title\n{options}\n.end\n", tmp_path, "run")
    return decks


def test_a_deck_further_down_the_chain_retries_round_it(monkeypatch, tmp_path):
    from oshcyc import bench
    decks = _decks_of_a_run_that_always_stops(monkeypatch, tmp_path, bench.RETRY_OPTIONS[0])
    assert len(decks) == 4
    assert bench.RETRY_OPTIONS[0] + "\n" in decks[0] and bench.RETRY_OPTIONS[1] + "\n" in decks[1]
    assert bench.TRAN_OPTIONS + "\n" in decks[2]
    assert bench.LAST_OPTIONS + "\n" in decks[3]


def test_the_last_options_come_after_the_whole_chain(monkeypatch, tmp_path):
    from oshcyc import bench
    decks = _decks_of_a_run_that_always_stops(monkeypatch, tmp_path, bench.TRAN_OPTIONS)
    assert len(decks) == 4
    assert [bench.TRAN_OPTIONS, *bench.RETRY_OPTIONS, bench.LAST_OPTIONS] == [
        next(line for line in deck.splitlines() if line.startswith(".option")) for deck in decks]


def test_a_deck_with_its_own_options_runs_once(monkeypatch, tmp_path):
    decks = _decks_of_a_run_that_always_stops(monkeypatch, tmp_path, ".option method=gear rshunt=1e12")
    assert len(decks) == 1
