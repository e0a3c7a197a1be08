"""Command bench residue: residue gain of each pair with forced D = 0 decisions, and the
shift that a clipped hold leaves on the next conversion's first residue (R9).

The clipped-hold case runs at slow_cold and fast_cold, where the review asks for it,
in a second run whose holds last a whole track of 14 half-periods."""

from pathlib import Path

from oshcyc import bench, measure, sequence

SWING = 0.11
CLIP = 0.6


CLIP_CORNERS = ("slow_cold", "fast_cold")


def gain_segments():
    return [
        sequence.Segment(15, SWING, [0, 0]),
        sequence.Segment(4, -SWING, [0, 0]),
        sequence.Segment(2, -SWING),
    ]


def clip_segments(vref):
    mid = measure.input_for_code(523, vref)
    return [
        sequence.Segment(15, SWING, [0, 0]),
        sequence.Segment(14, mid, [0, 0]),
        sequence.Segment(4, CLIP, [0, 0]),
        sequence.Segment(14, mid, [0]),
        sequence.Segment(2, mid),
    ]


NODES = {
    "a": ["xmdac.a_cs_p", "xmdac.a_cf_p", "xmdac.a_tp_p", "xmdac.a_cs_n", "xmdac.a_cf_n", "xmdac.a_tp_n"],
    "b": ["xmdac.b_cs_p", "outp", "xmdac.b_tp_p", "xmdac.b_cs_n", "outn", "xmdac.b_tp_n"],
}
ORDER = ["cs_p", "cf_p", "top_p", "cs_n", "cf_n", "top_n"]
COLUMNS = 14


def probes():
    return [f"v({n})" for n in NODES["a"] + NODES["b"]] + ["v(a_top)", "v(b_top)"]


def deck(env, plan, schedule, name):
    vdd, vref = float(env["vdd"]), float(env["vref"])
    saves = " ".join(probes())
    return f"""residue ({name}) at {env['corner']}
.include {env['header']}
.include {env['netlist']}
{bench.levels()}
{bench.kit_cells(['sg13g2_buf_1', 'sg13g2_buf_2'], env['netlist'])}

{bench.supplies(vdd, vref)}
vdd_logic vdd_logic 0 {vdd}
{sequence.sources(plan, schedule, vdd)}

{bench.TRAN_OPTIONS}
.save {saves}
.tran 1n {schedule.end() + 5e-9}
.control
run
wrdata {name}.txt {saves}
.endc
.end
"""


def sampling_instants(time, drive, vdd, schedule, index):
    """Fall of a top-plate drive through vdd/2 at the end of half-period `index`."""
    import numpy as np
    start, stop = schedule.start(index + 1) - 5e-9, schedule.start(index + 1) + 2e-9
    window = (time > start) & (time < stop)
    t, v = time[window], drive[window]
    falls = np.nonzero((v[:-1] > vdd / 2) & (v[1:] <= vdd / 2))[0]
    if not len(falls):
        raise measure.MeasureError(f"no sampling edge at the end of h{index}")
    k = falls[-1]
    return t[k] + (v[k] - vdd / 2) / (v[k] - v[k + 1]) * (t[k + 1] - t[k])


def read_held(data, pair, instant):
    base = 1 if pair == "a" else 7
    columns = {name: base + k for k, name in enumerate(ORDER)}
    return bench.held(data, columns, instant + 0.3e-9)


def holder(folder, name, schedule, vdd):
    data = measure.read_wrdata(Path(folder) / f"{name}.txt", COLUMNS)
    time = data[:, 0]
    a_top, b_top = data[:, 13], data[:, 14]

    def hold(pair, index):
        drive = a_top if pair == "a" else b_top
        return read_held(data, pair, sampling_instants(time, drive, vdd, schedule, index))

    def common_mode(index):
        instant = sampling_instants(time, b_top, vdd, schedule, index)
        return (measure.sample(time, data[:, 8], instant) + measure.sample(time, data[:, 11], instant)) / 2

    return hold, common_mode


def gain_figures(folder, plan, schedule, vdd):
    hold, _ = holder(folder, "gain", schedule, vdd)
    first = plan.first_step
    x = [hold("a", first[k] - 1) for k in (0, 1)]
    r1 = [hold("b", first[k]) for k in (0, 1)]
    r2 = [hold("a", first[k] + 1) for k in (0, 1)]
    gain_a = (r1[0] - r1[1]) / (x[0] - x[1])
    gain_b = (r2[0] - r2[1]) / (r1[0] - r1[1])
    return {
        "gain_a": gain_a,
        "gain_b": gain_b,
        "gain_err_a_pct": 100 * (gain_a / 2 - 1),
        "gain_err_b_pct": 100 * (gain_b / 2 - 1),
        "x_held_mv": 1e3 * x[0],
    }


def clip_figures(folder, plan, schedule, vdd):
    hold, common_mode = holder(folder, "clip", schedule, vdd)
    first = plan.first_step
    after_range, after_clip = hold("b", first[1]), hold("b", first[3])
    return {
        "r1_after_range_mv": 1e3 * after_range,
        "r1_after_clip_mv": 1e3 * after_clip,
        "clip_shift_mv": 1e3 * (after_clip - after_range),
        "clip_out_cm_v": common_mode(first[3]),
        "range_out_cm_v": common_mode(first[1]),
    }


def main():
    env = bench.environment()
    vdd, vref = float(env["vdd"]), float(env["vref"])
    folder = env["dir"]
    runs = {"gain": sequence.plan(gain_segments())}
    if env["corner"] in CLIP_CORNERS:
        runs["clip"] = sequence.plan(clip_segments(vref))
    schedules = {name: bench.Schedule.uniform(plan.halves) for name, plan in runs.items()}
    total = 0.0
    for name, plan in runs.items():
        _, cpu = bench.run_ngspice(deck(env, plan, schedules[name], name), folder, f"residue_{name}")
        total += cpu
    result = gain_figures(folder, runs["gain"], schedules["gain"], vdd)
    if "clip" in runs:
        result.update(clip_figures(folder, runs["clip"], schedules["clip"], vdd))
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    print(f"gain_err_pct = {result['gain_err_a_pct']:.6g}")
    print(f"gain_err_pct = {result['gain_err_b_pct']:.6g}")
    print(f"cpu_s = {total:.1f}")


if __name__ == "__main__":
    main()
