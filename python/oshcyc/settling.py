"""Command bench settling: a full-scale step 1 from the opposite end and a D = 0 step.

Each step is read on the charge held by the sampling pair at its real sampling
instant and on the output 80 ns into the amplify phase, against the same step
with its half-period stretched fourfold, which has settled.
"""

from pathlib import Path

from oshcyc import bench, measure, residue, sequence

FULL_SCALE = 1.0
STRETCH = 4
WINDOW = 80e-9
NAMES = ["full_scale", "short"]


def segments():
    return [
        sequence.Segment(15, -0.4875, [-1, -1]),
        sequence.Segment(4, 0.475, [1, 1]),
        sequence.Segment(4, -0.225, [0, -1]),
    ]


def measured(plan):
    return [plan.first_step[1], plan.first_step[2]]


def schedule_for(plan, stretched):
    lengths = [bench.HALF_PERIOD] * plan.halves
    if stretched:
        for index in measured(plan):
            lengths[index] *= STRETCH
    return bench.Schedule(lengths)


def deck(env, plan, schedule, name):
    vdd, vref = float(env["vdd"]), float(env["vref"])
    saves = " ".join(residue.probes() + ["v(a_sum)", "v(outp)", "v(outn)"])
    return f"""settling ({name}) at {env['corner']}
.include {env['header']}
.include {env['netlist']}
{bench.levels()}
{bench.kit_cells(['sg13g2_buf_1', 'sg13g2_buf_2'], env['netlist'])}

{bench.supplies(vdd, vref)}
vdd_logic vdd_logic 0 {vdd}
{sequence.sources(plan, schedule, vdd)}

{bench.DEFAULT_OPTIONS}
.save {saves}
.tran 1n {schedule.end() + 5e-9}
.control
run
wrdata {name}.txt {saves}
.endc
.end
"""


def rise_after(time, drive, level, start):
    import numpy as np
    k = np.nonzero((time > start) & (drive > level))[0]
    if not len(k):
        raise measure.MeasureError("no amplify edge")
    k = k[0]
    return time[k - 1] + (level - drive[k - 1]) / (drive[k] - drive[k - 1]) * (time[k] - time[k - 1])


def read(folder, name, plan, schedule, vdd, late):
    data = measure.read_wrdata(Path(folder) / f"{name}.txt", residue.COLUMNS + 3)
    time = data[:, 0]
    held, output = [], []
    b_top, a_sum = data[:, residue.COLUMNS], data[:, residue.COLUMNS + 1]
    outp, outn = data[:, residue.COLUMNS + 2], data[:, residue.COLUMNS + 3]
    for index in measured(plan):
        instant = residue.sampling_instants(time, b_top, vdd, schedule, index)
        held.append(residue.read_held(data, "b", instant))
        amplify = rise_after(time, a_sum, vdd / 2, schedule.start(index) - 1e-9)
        moment = instant - 1e-9 if late else amplify + WINDOW
        output.append(measure.sample(time, outp - outn, moment))
    return held, output


def main():
    env = bench.environment()
    vdd = float(env["vdd"])
    plan = sequence.plan(segments())
    folder = env["dir"]
    total = 0.0
    results = {}
    for name, stretched in (("normal", False), ("settled", True)):
        schedule = schedule_for(plan, stretched)
        _, cpu = bench.run_ngspice(deck(env, plan, schedule, name), folder, f"settling_{name}")
        total += cpu
        results[name] = read(folder, name, plan, schedule, vdd, late=stretched)
    errors = {}
    for k, step in enumerate(NAMES):
        errors[f"held_{step}_err_pct"] = measure.settle_error_pct(
            results["normal"][0][k], results["settled"][0][k], FULL_SCALE)
        errors[f"out80_{step}_err_pct"] = measure.settle_error_pct(
            results["normal"][1][k], results["settled"][1][k], FULL_SCALE)
    for name, value in errors.items():
        print(f"{name} = {value:.5g}")
    for value in errors.values():
        print(f"settle_err_pct = {abs(value):.5g}")
    print(f"step_full_scale_v = {results['settled'][0][0]:.5g}")
    print(f"step_short_v = {results['settled'][0][1]:.5g}")
    print(f"cpu_s = {total:.1f}")


if __name__ == "__main__":
    main()
