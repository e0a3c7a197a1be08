import numpy as np
import pytest

from oshcyc import bench, measure, residue, sequence

VREF = 0.5
GAIN_A = {1: 1.998, 0: 1.9994, -1: 1.9972}
GAIN_B = {1: 2.0016, 0: 1.9988, -1: 1.9962}


def held_conversions(gain_a=GAIN_A, gain_b=GAIN_B, offset=0.003, offset_b=None):
    offset_b = -offset if offset_b is None else offset_b
    held = []
    for first, second in residue.SETS:
        for vin_d in residue.set_inputs((first, second), VREF):
            r1 = gain_a[first] * vin_d - first * VREF + offset
            r2 = gain_b[second] * r1 - second * VREF + offset_b
            held.append((vin_d, r1, r2))
    return held


def test_inputs_keep_every_residue_in_range():
    for decisions in residue.SETS:
        low, high = residue.set_inputs(decisions, VREF)
        assert high - low == pytest.approx(0.3 * VREF)
        for vin_d in (low, high):
            assert abs(vin_d) <= 0.5 * VREF
            for value in residue.ideal_residues(vin_d, decisions, VREF):
                assert abs(value) <= 0.8 * VREF + 1e-12


def test_every_decision_is_set_on_both_pairs():
    assert sorted(first for first, _ in residue.SETS) == [-1, 0, 1]
    assert sorted(second for _, second in residue.SETS) == [-1, 0, 1]


@pytest.mark.parametrize("index", [0, 1, 2])
def test_plan_shows_each_decision_before_its_step(index):
    plan = sequence.plan(residue.gain_segments(VREF, index))
    steps = plan.first_step[:-1]
    assert len(steps) == 1 + residue.REPEATS * 2
    expected = [residue.SETS[index - 1]] + [residue.SETS[index]] * (2 * residue.REPEATS)
    for step, (first, second) in zip(steps, expected):
        assert plan.decisions[step - 1] == first
        assert plan.decisions[step] == second
        assert plan.tracking[step - 1] == 1 and plan.tracking[step] == 0 and plan.tracking[step + 1] == 0


def test_gains_known_answer():
    figures = residue.gains(held_conversions())
    for decision, label in residue.LABELS.items():
        assert figures[f"gain_err_a_{label}_pct"] == pytest.approx(100 * (GAIN_A[decision] / 2 - 1), abs=1e-9)
        assert figures[f"gain_err_b_{label}_pct"] == pytest.approx(100 * (GAIN_B[decision] / 2 - 1), abs=1e-9)
    assert figures["gain_err_a_p1_pct"] == pytest.approx(-0.1, abs=1e-9)


def test_gains_keep_the_pairs_apart():
    figures = residue.gains(held_conversions(gain_a=GAIN_B, gain_b=GAIN_A))
    assert figures["gain_err_a_p1_pct"] == pytest.approx(0.08, abs=1e-9)
    assert figures["gain_err_b_p1_pct"] == pytest.approx(-0.1, abs=1e-9)


@pytest.mark.parametrize("size", [0.45, -0.45])
def test_residue_peak_takes_the_largest_of_either_sign(size):
    held = held_conversions()
    assert 390 < residue.gains(held)["residue_peak_mv"] < 410
    x, r1, r2 = held[3]
    held[3] = (x, r1, size)
    assert residue.gains(held)["residue_peak_mv"] == pytest.approx(450)


def test_every_gain_error_is_printed_for_the_row():
    result = residue.gains(held_conversions())
    lines = residue.lines(result)
    row = [float(line.split("=")[1]) for line in lines if line.startswith("gain_err_pct =")]
    assert len(row) == 6
    expected = [100 * (gain / 2 - 1) for gain in list(GAIN_A.values()) + list(GAIN_B.values())]
    assert sorted(row) == pytest.approx(sorted(expected), abs=1e-5)


def test_offset_is_referred_to_the_input():
    # 3 mV at the output of a gain of 1.9994 is 1.5004 mV at the input, not 3 mV
    figures = residue.gains(held_conversions(offset=0.003, offset_b=0.0016))
    assert figures["offset_mv"] == pytest.approx(3 / GAIN_A[0], abs=1e-9)
    assert figures["offset_mv"] == pytest.approx(1.5004, abs=1e-4)
    assert figures["offset_b_mv"] == pytest.approx(1.6 / GAIN_B[0], abs=1e-9)


@pytest.mark.parametrize("offset", [-0.002, 0.002])
def test_offset_keeps_its_sign(offset):
    figures = residue.gains(held_conversions(offset=offset, offset_b=0.0))
    assert figures["offset_mv"] == pytest.approx(1e3 * offset / GAIN_A[0], abs=1e-9)
    assert figures["offset_b_mv"] == pytest.approx(0.0, abs=1e-9)


def test_offset_is_printed():
    lines = residue.lines(residue.gains(held_conversions()))
    assert any(line.startswith("offset_mv = 1.50") for line in lines)


def test_gains_refuse_a_garbled_residue():
    held = held_conversions()
    x, _, r2 = held[2]
    held[2] = (x, float("nan"), r2)
    with pytest.raises(measure.MeasureError):
        residue.gains(held)


def test_gains_refuse_a_missing_conversion():
    with pytest.raises(measure.MeasureError):
        residue.gains(held_conversions()[:-1])


def test_gains_refuse_equal_inputs():
    held = held_conversions()
    held[1] = held[0]
    with pytest.raises(measure.MeasureError):
        residue.gains(held)


@pytest.mark.parametrize("zero_step, reference_step", [(2e-3, 5e-3), (5e-3, 2e-3)])
def test_vcm_figures_known_answer(zero_step, reference_step):
    schedule = bench.Schedule.uniform(14)
    time = np.linspace(0, schedule.end(), 70001)
    vcm = np.full_like(time, 0.6)
    vcm += 0.02 * np.exp(-((time - schedule.start(3) - 2e-9) / 0.5e-9) ** 2)
    for index, size in ((3, zero_step), (5, -reference_step)):
        vcm += size * np.exp(-np.clip(time - schedule.start(index) - 3e-9, 0, None) / 30e-9) \
            * (time > schedule.start(index) + 3e-9)
    figures = residue.vcm_figures(time, vcm, schedule, [3], [5])
    decay = np.exp(-(bench.HALF_PERIOD - 5e-9) / 30e-9)
    assert figures["vcm_kick_mv"] == pytest.approx(20, rel=0.02)
    assert figures["vcm_err_zero_mv"] == pytest.approx(zero_step * 1e3 * decay, rel=0.02)
    assert figures["vcm_err_reference_mv"] == pytest.approx(reference_step * 1e3 * decay, rel=0.02)


def test_garbled_waveform_fails(tmp_path):
    (tmp_path / "gain.txt").write_text("0 1 2\n1e-9 x 3\n")
    with pytest.raises(measure.MeasureError):
        residue.holder(tmp_path, "gain", bench.Schedule.uniform(4), 1.2)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        residue.holder(tmp_path, "gain", bench.Schedule.uniform(4), 1.2)


def test_each_input_is_converted_twice():
    rest = [c for index in range(len(residue.SETS)) for c in residue.deck_conversions(VREF, index)[1:]]
    assert residue.REPEATS == 2
    assert all(rest[k] == rest[k + 1] for k in range(0, len(rest), 2))
    assert [rest[k][1] for k in range(0, len(rest), 2)] == \
        [x for decisions in residue.SETS for x in residue.set_inputs(decisions, VREF)]


def test_each_deck_leads_in_with_the_previous_set():
    for index in range(len(residue.SETS)):
        conversions = residue.deck_conversions(VREF, index)
        assert conversions[0][0] == residue.SETS[index - 1] != residue.SETS[index]
        assert [x for _, x in conversions[1::2]] == residue.set_inputs(residue.SETS[index], VREF)
        assert all(decisions == residue.SETS[index] for decisions, _ in conversions[1:])


def test_static_conversions_are_the_second_of_each_pair_and_memory_is_the_change():
    static = held_conversions()[2:4]
    # the lead-in conversion is neither static nor part of a pair
    held_deck = [(0.3, 0.1, -0.3)]
    for k, (x, r1, r2) in enumerate(static):
        shift = 0.0004 if k == 0 else -0.0001
        held_deck += [(x, r1 + shift, 2 * (r1 + shift)), (x, r1, r2)]
    kept, memory_uv = residue.static_and_memory(held_deck)
    assert kept == static
    # 0.4 mV at pair A's output is 200 uV at the input
    assert memory_uv == pytest.approx(200, abs=1e-6)


def test_static_and_memory_refuse_a_missing_conversion():
    held_deck = [(0.3, 0.1, -0.3)] + [row for row in held_conversions()[:2] for _ in (0, 1)]
    with pytest.raises(measure.MeasureError):
        residue.static_and_memory(held_deck[:-1])


def test_static_gain_errors_count_for_the_row_too():
    result = residue.gains(held_conversions())
    result.update({f"static_{key}": value for key, value in result.copy().items() if key.startswith("gain_err_")})
    result["static_gain_err_b_0_pct"] = -0.2
    row = [float(line.split("=")[1]) for line in residue.lines(result) if line.startswith("gain_err_pct =")]
    assert len(row) == 12
    assert min(row) == pytest.approx(-0.2)



def test_vcm_figures_of_a_deck_without_zero_halves():
    schedule = bench.Schedule.uniform(8)
    time = np.linspace(0, schedule.end(), 8001)
    vcm = np.full_like(time, 0.6)
    figures = residue.vcm_figures(time, vcm, schedule, [], [3, 4])
    assert "vcm_err_zero_mv" not in figures
    assert figures["vcm_err_reference_mv"] == pytest.approx(0, abs=1e-9)
