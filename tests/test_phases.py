import numpy as np
import pytest

from oshcyc import phases

VDD = 1.2
HALF = 20e-9
FIRST = 5e-9
EDGE = 0.1e-9
FALL = 0.8e-9
SKEW = 40e-12  # pmos drives switch this much before their nmos drives

# halves as the table drives them: phase, tracking state, drives that are on, (dec_up, dec_dn)
SCHEDULE = [
    (1, 0, "a_fb a_cso a_top b_sum b_up ph1 mux_res", (1, 0)),
    (2, 0, "a_fb a_sum a_up b_top b_cso ph2 mux_res", (1, 0)),
    (1, 1, "a_in a_top b_sum b_zero ph1 mux_vin", (0, 0)),
    (2, 1, "a_in a_top b_sum b_zero ph2 mux_vin", (0, 0)),
    (1, 1, "a_in a_top b_sum b_zero ph1 mux_vin", (0, 0)),
    (2, 0, "a_fb a_sum a_dn b_top b_cso ph2 mux_res", (0, 1)),
    (1, 0, "a_fb a_cso a_top b_sum b_up ph1 mux_res", (1, 0)),
    (2, 0, "a_fb a_sum a_zero b_top b_cso ph2 mux_res", (0, 0)),
    (1, 0, "a_fb a_cso a_top b_sum b_dn ph1 mux_res", (0, 1)),
    (2, 0, "a_fb a_sum a_up b_top b_cso ph2 mux_res", (1, 0)),
]


def edge_time(k):
    return FIRST + k * HALF


def pulse(time, start, stop):
    rise = (time - start) / EDGE + 0.5
    fall = (stop - time) / EDGE + 0.5
    return np.clip(np.minimum(rise, fall), 0, 1)


def build(gap12=1.2e-9, gap21=1.7e-9, lead=None, margin=0.5e-9, mux_gap=0.2e-9,
          reset_start=0.3e-9, reset_margin=0.5e-9, schedule=SCHEDULE, late_off=None,
          reference_delay=None):
    lead = lead or {"a_top": 0.4e-9, "b_top": 0.4e-9}
    late_off = late_off or {}
    reference_delay = reference_delay or {}
    count = len(schedule)
    time = np.arange(0, edge_time(count) + 0.5e-9, 5e-12)
    gap = [gap12 if schedule[k][0] == 2 else gap21 for k in range(count)]
    rise = [edge_time(k) + FALL + gap[k] for k in range(count)]
    fall = [edge_time(k) + FALL for k in range(count)] + [edge_time(count) + FALL]
    on = lambda k, name: name in schedule[k][2].split()
    waves = {"time": time, "vdd_block": np.full_like(time, VDD)}

    for name in phases.DRIVES:
        level = np.zeros_like(time)
        if name == "lclk":
            for k in range(count):
                level = np.maximum(level, pulse(time, fall[k] - lead["a_top"], rise[k] + margin))
        elif name == "s_rst":
            for k in range(1, count):
                level = np.maximum(level, pulse(time, fall[k] + reset_start, rise[k] - reset_margin))
        elif name in phases.MUX:
            for k in range(count):
                if on(k, name) and (k == 0 or not on(k - 1, name)):
                    stop = next((rise[j] for j in range(k, count) if not on(j, name)), 1.0)
                    start = -1.0 if k == 0 else rise[k] + 0.2e-9 + mux_gap
                    level = np.maximum(level, pulse(time, start, stop + 0.2e-9))
        else:
            early = lead.get(name, 0.0) - late_off.get(name, 0.0)
            wait = reference_delay.get(name[0], 0.0) if name in phases.REFERENCES else 0.0
            for k in range(count):
                if on(k, name):
                    start = -1.0 if k == 0 else rise[k] + wait
                    level = np.maximum(level, pulse(time, start, fall[k + 1] - early))
            if name == "b_sum":
                # held through the gaps inside the track
                for k in range(1, count):
                    if schedule[k - 1][1] and schedule[k][1] and on(k - 1, name) and on(k, name):
                        level = np.maximum(level, pulse(time, fall[k] - EDGE, rise[k] + EDGE))
        waves[name] = VDD * level
        if name in phases.PAIRS:
            waves[phases.PAIRS[name]] = VDD * (1 - np.interp(time + SKEW, time, level))

    for index, name in enumerate(("dec_up", "dec_dn")):
        level = np.full_like(time, schedule[0][3][index], dtype=float)
        for k in range(1, count):
            level = np.where(time > fall[k] + 0.5e-9, schedule[k][3][index], level)
        waves[name] = VDD * level

    clock = np.zeros_like(time)
    for k in range(0, count, 2):
        clock = np.maximum(clock, pulse(time, edge_time(k), edge_time(k + 1)))
    waves["clk"] = VDD * clock
    track = np.full_like(time, schedule[0][1], dtype=float)
    for k in range(count - 1):
        track = np.where(time > edge_time(k) + 1e-9, schedule[k + 1][1], track)
    waves["track"] = VDD * track
    hi = np.zeros_like(time)
    lo = np.zeros_like(time)
    for k in range(count):
        window = (time > edge_time(k) - HALF / 2) & (time <= edge_time(k) + HALF / 2)
        hi[window], lo[window] = schedule[k][3]
    waves["q_hi"], waves["qb_lo"] = VDD * hi, VDD * lo
    return waves


def write(path, waves):
    names = list(waves)
    header = " ".join(name if name == "time" else f"v({name})" for name in names)
    data = np.column_stack([waves[name] for name in names])
    np.savetxt(path, data, header=header, comments="", fmt="%.8e")


def test_known_waveform():
    figures = phases.measure(build())
    assert figures["gap_min_ns"] == pytest.approx(1.16, abs=2e-3)
    assert figures["gap_max_ns"] == pytest.approx(1.7, abs=2e-3)
    assert figures["early_lead_min_ns"] == pytest.approx(0.36, abs=2e-3)
    assert figures["early_lead_max_ns"] == pytest.approx(0.4, abs=2e-3)
    assert figures["capture_to_reset_ns"] == pytest.approx(0.5, abs=2e-3)
    assert figures["s_rst_start_ns"] == pytest.approx(0.3, abs=2e-3)
    assert figures["s_rst_margin_ns"] == pytest.approx(0.5, abs=2e-3)
    assert figures["mux_gap_ns"] == pytest.approx(0.16, abs=2e-3)
    assert figures["edge_max_ns"] == pytest.approx(0.08, abs=2e-3)
    assert figures["glitch_count"] == 0
    assert figures["decode_errors"] == 0


@pytest.mark.parametrize("gap12, gap21", [(1.1e-9, 1.9e-9), (1.9e-9, 1.1e-9)])
def test_gap_extremes_in_both_orders(gap12, gap21):
    figures = phases.measure(build(gap12=gap12, gap21=gap21))
    assert figures["gap_min_ns"] == pytest.approx(1.06, abs=2e-3)
    assert figures["gap_max_ns"] == pytest.approx(1.9, abs=2e-3)


@pytest.mark.parametrize("a_top, b_top", [(0.3e-9, 0.8e-9), (0.8e-9, 0.3e-9)])
def test_lead_extremes_in_both_orders(a_top, b_top):
    figures = phases.measure(build(lead={"a_top": a_top, "b_top": b_top}))
    assert figures["early_lead_min_ns"] == pytest.approx(0.26, abs=2e-3)
    assert figures["early_lead_max_ns"] == pytest.approx(0.8, abs=2e-3)


def test_early_edge_after_the_main_one_reads_negative():
    figures = phases.measure(build(lead={"a_top": -0.3e-9, "b_top": 0.4e-9}))
    assert figures["early_lead_min_ns"] == pytest.approx(-0.34, abs=2e-3)


def test_reset_too_late_and_capture_margin_scale():
    figures = phases.measure(build(margin=0.25e-9, reset_margin=0.1e-9))
    assert figures["capture_to_reset_ns"] == pytest.approx(0.25, abs=2e-3)
    assert figures["s_rst_margin_ns"] == pytest.approx(0.1, abs=2e-3)


def test_break_before_make_known_answer():
    figures = phases.measure(build(reset_start=0.2e-9, reset_margin=0.6e-9))
    assert figures["bbm_a_sum_s_rst_ns"] == pytest.approx(0.2, abs=2e-3)
    assert figures["bbm_b_sum_s_rst_ns"] == pytest.approx(0.2, abs=2e-3)
    figures = phases.measure(build(reset_start=0.6e-9, reset_margin=0.2e-9))
    assert figures["bbm_a_sum_s_rst_ns"] == pytest.approx(0.2, abs=2e-3)
    assert figures["bbm_a_in_a_fb_ns"] == pytest.approx(1.16, abs=2e-3)
    assert figures["bbm_mux_vin_mux_res_ns"] == pytest.approx(0.16, abs=2e-3)
    assert figures["bbm_b_cso_b_dn_ns"] == pytest.approx(1.16, abs=2e-3)
    assert phases.failures(figures) == []


@pytest.mark.parametrize("a_late, b_late", [(0.05e-9, 0.1e-9), (0.1e-9, 0.05e-9)])
def test_break_before_make_keeps_each_pair_apart(a_late, b_late):
    figures = phases.measure(build(late_off={"a_sum": a_late, "b_sum": b_late}))
    assert figures["bbm_a_sum_s_rst_ns"] == pytest.approx(0.3 - a_late * 1e9, abs=2e-3)
    assert figures["bbm_b_sum_s_rst_ns"] == pytest.approx(0.3 - b_late * 1e9, abs=2e-3)


@pytest.mark.parametrize("gap12, gap21", [(1.1e-9, 1.9e-9), (1.9e-9, 1.1e-9)])
def test_break_before_make_takes_the_worst_gap(gap12, gap21):
    figures = phases.measure(build(gap12=gap12, gap21=gap21))
    assert figures["bbm_ph1_ph2_ns"] == pytest.approx(1.06, abs=2e-3)


def test_overlap_reads_negative_and_fails(tmp_path):
    figures = phases.measure(build(reset_margin=-0.1e-9))
    assert figures["bbm_a_sum_s_rst_ns"] == pytest.approx(-0.1, abs=2e-3)
    assert figures["bbm_b_sum_s_rst_ns"] == pytest.approx(-0.1, abs=2e-3)
    assert phases.failures(figures)
    path = tmp_path / "phases.txt"
    write(path, build(reset_margin=-0.1e-9))
    with pytest.raises(SystemExit) as stop:
        phases.main(["phases", str(path)])
    assert stop.value.code == 1


def test_pmos_side_overlap_reads_negative():
    waves = build()
    time = waves["time"]
    waves["a_up_b"] = np.interp(time + 1.3e-9, time, waves["a_up_b"])
    figures = phases.measure(waves)
    assert figures["bbm_a_cso_a_up_ns"] == pytest.approx(-0.14, abs=2e-3)


@pytest.mark.parametrize("a_wait, b_wait", [(0.2e-9, 0.3e-9), (0.3e-9, 0.2e-9)])
def test_reference_delay(a_wait, b_wait):
    figures = phases.measure(build(reference_delay={"a": a_wait, "b": b_wait}))
    assert figures["ref_delay_min_ns"] == pytest.approx(0.2, abs=2e-3)
    assert figures["ref_delay_max_ns"] == pytest.approx(0.3, abs=2e-3)
    assert figures["ref_off_lag_max_ns"] == pytest.approx(0.0, abs=2e-3)
    assert figures["bbm_a_cso_a_up_ns"] == pytest.approx(1.16 + a_wait * 1e9, abs=2e-3)
    assert figures["gap_max_ns"] == pytest.approx(1.7, abs=2e-3)


def test_good_run_passes(tmp_path, capsys):
    path = tmp_path / "phases.txt"
    write(path, build())
    phases.main(["phases", str(path)])
    assert "bbm_a_sum_s_rst_ns = 0.3000" in capsys.readouterr().out


def test_switch_that_never_closes_fails():
    schedule = [(phase, track, drives.replace("b_dn", "b_up"), bits)
                for phase, track, drives, bits in SCHEDULE]
    with pytest.raises(ValueError, match="b_dn"):
        phases.measure(build(schedule=schedule))


def test_glitch_on_a_held_drive():
    waves = build()
    bump = pulse(waves["time"], edge_time(6) + 8e-9, edge_time(6) + 8.5e-9)
    waves["a_dn"] = waves["a_dn"] + 0.3 * VDD * bump
    assert phases.measure(waves)["glitch_count"] == 1
    waves["b_cso"] = waves["b_cso"] + VDD * bump
    assert phases.measure(waves)["glitch_count"] >= 2


def test_wrong_decision_is_a_decode_error():
    schedule = list(SCHEDULE)
    schedule[9] = (2, 0, "a_fb a_sum a_dn b_top b_cso ph2 mux_res", (1, 0))
    assert phases.measure(build(schedule=schedule))["decode_errors"] > 0


def test_file_round_trip(tmp_path):
    path = tmp_path / "phases.txt"
    write(path, build())
    figures = phases.measure(phases.read(path))
    assert figures["gap_min_ns"] == pytest.approx(1.16, abs=2e-3)


def test_missing_net_fails():
    waves = build()
    del waves["b_top"]
    with pytest.raises(ValueError, match="b_top"):
        phases.measure(waves)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "phases.txt"
    write(path, build())
    lines = path.read_text().split("\n")
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(ValueError):
        phases.read(path)


def test_truncated_file_fails(tmp_path):
    path = tmp_path / "phases.txt"
    write(path, build())
    lines = path.read_text().split("\n")
    path.write_text("\n".join(lines[:2000]))
    with pytest.raises(ValueError):
        phases.measure(phases.read(path))


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        phases.main(["phases", str(tmp_path / "absent.txt")])
