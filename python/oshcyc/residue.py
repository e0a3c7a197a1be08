"""Command bench residue: residue gain of each pair with D = +1, 0 and -1, the
input-referred offset of each pair with D = 0, and the shift that a clipped hold
leaves on the next conversion's first residue (R9).

The gains come from the first two steps of conversions with forced decisions, two
inputs for each set, and every input is converted twice in a row. The gains are read
from the second of each pair, whose previous conversion held the same input and
decisions, so they are static gains. The first of each pair differs from the second
by what the previous conversion left behind, printed as the memory of pair A
referred to the input. Each set runs in its own deck, led in by a conversion with the
previous set's decisions, and the decks run side by side: a short deck that stops on
its time step costs less to run again. The clipped-hold case runs at slow_cold and fast_cold, where
the review asks for it, in a second run whose holds last a whole track of 14
half-periods."""

from pathlib import Path

import numpy as np

from oshcyc import bench, measure, sequence

SWING = 0.11
CLIP = 0.6

# decisions of pair A (step 1) and pair B (step 2) in each set
SETS = ((1, -1), (0, 0), (-1, 1))
LABELS = {1: "p1", 0: "0", -1: "m1"}

# pair B's two inputs lie this share of vref either side of the middle of its range
SPREAD = 0.3
TRACK = 4

CLIP_CORNERS = ("slow_cold", "fast_cold")

# the static gain runs once more at a quarter of the clock rate, where settling adds
# nothing, beside the gain run (design review R6)
STATIC_CORNERS = ("slow_hot",)
STATIC_SLOWDOWN = 4
READ_BEFORE = 1e-9


def set_inputs(decisions, vref):
    """The two inputs of a decision set.

    r1 sits in the middle of pair B's range for its decision, plus or minus SPREAD x
    vref, so r2 is +/-2 SPREAD x vref in every set and every residue stays inside
    +/-0.8 vref."""
    first, second = decisions
    return [(second * vref / 2 + sign * SPREAD * vref + first * vref) / 2 for sign in (-1, 1)]


def ideal_residues(vin_d, decisions, vref):
    r1 = 2 * vin_d - decisions[0] * vref
    return r1, 2 * r1 - decisions[1] * vref


# each input converted twice, and gains read from the second
REPEATS = 2


def deck_conversions(vref, index):
    """The conversions of set `index`'s own deck: a lead-in conversion with the
    previous set's decisions and its upper input, so that the first pair also follows
    a change of decision, then the set's inputs, each REPEATS times."""
    before = SETS[index - 1]
    lead_in = (before, set_inputs(before, vref)[1])
    return [lead_in] + [(SETS[index], vin_d) for vin_d in set_inputs(SETS[index], vref) for _ in range(REPEATS)]


def gain_segments(vref, index):
    segments = [sequence.Segment(TRACK if position else 15, vin_d, list(decisions))
                for position, (decisions, vin_d) in enumerate(deck_conversions(vref, index))]
    segments.append(sequence.Segment(2, segments[-1].vin_d))
    return segments


def static_and_memory(held_deck):
    """The last of each repeat group of one set's deck (its static conversions) and
    the memory: the largest change of pair A's residue from the first to the last
    conversion of a group, referred to the input by the gain of 2, in uV."""
    if len(held_deck) != 1 + REPEATS * 2:
        raise measure.MeasureError(f"{len(held_deck)} held conversions in a set's deck")
    held = held_deck[1:]
    groups = [held[k:k + REPEATS] for k in range(0, len(held), REPEATS)]
    memory = max(abs(group[-1][1] - group[0][1]) for group in groups) / 2
    return [group[-1] for group in groups], 1e6 * memory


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
    saves = " ".join(probes() + ["v(vcm)", "v(vinp)", "v(vinn)"])
    return f"""residue ({name}) at {env['corner']}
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
    """Readers of a run: the input and the residue that a pair samples at its sampling
    instant, and the output common mode there.

    The input is read at the pair's input nodes and each residue on the op-amp's
    outputs, READ_BEFORE ahead of the instant the sampling pair's top plate opens,
    since the comparators' kickback reaches both as that plate opens. The charge on
    the plates would need their extracted parasitics to be read right.
    """
    data = measure.read_wrdata(Path(folder) / f"{name}.txt", COLUMNS + 3)
    time = data[:, 0]
    a_top, b_top = data[:, 13], data[:, 14]
    outp, outn = data[:, 8], data[:, 11]
    vinp, vinn = data[:, 16], data[:, 17]

    def sample(what, index):
        if what == "input":
            instant = sampling_instants(time, a_top, vdd, schedule, index)
            return measure.sample(time, vinp - vinn, instant - READ_BEFORE)
        drive = b_top if what == "b" else a_top
        instant = sampling_instants(time, drive, vdd, schedule, index)
        return measure.sample(time, outp - outn, instant - READ_BEFORE)

    def common_mode(index):
        instant = sampling_instants(time, b_top, vdd, schedule, index)
        return (measure.sample(time, outp, instant) + measure.sample(time, outn, instant)) / 2

    return sample, common_mode


def gains(held):
    """Gain errors of each pair and decision from the sampled (x, r1, r2) of each
    conversion, two conversions a set in the order of SETS."""
    if len(held) != 2 * len(SETS):
        raise measure.MeasureError(f"{len(held)} held conversions for {len(SETS)} sets")
    if not np.all(np.isfinite(np.array(held, dtype=float))):
        raise measure.MeasureError("a held input or residue is not a number")
    figures = {}
    for index, (first, second) in enumerate(SETS):
        (x_low, r1_low, r2_low), (x_high, r1_high, r2_high) = held[2 * index:2 * index + 2]
        if x_high == x_low or r1_high == r1_low:
            raise measure.MeasureError(f"no step between the inputs of set {first}, {second}")
        gain_a = (r1_high - r1_low) / (x_high - x_low)
        gain_b = (r2_high - r2_low) / (r1_high - r1_low)
        figures[f"gain_err_a_{LABELS[first]}_pct"] = 100 * (gain_a / 2 - 1)
        figures[f"gain_err_b_{LABELS[second]}_pct"] = 100 * (gain_b / 2 - 1)

        # The summing nodes are reset to vcmi and never auto-zeroed, so with Cs = Cf the
        # op-amp's input offset reaches a residue with the same gain of 2 as the input.
        # The offset is the intercept of r = G (x + offset) with D = 0, and it also holds
        # the mismatch of the switches' charge injection.
        if (first, second) == (0, 0):
            figures["offset_mv"] = 1e3 * (r1_low / gain_a - x_low)
            figures["offset_b_mv"] = 1e3 * (r2_low / gain_b - r1_low)
    figures["residue_peak_mv"] = 1e3 * max(abs(value) for row in held for value in row[1:])
    return figures


def vcm_figures(time, vcm, schedule, zero, reference):
    """vcm against its settled level (the median at the ends of the halves from the
    first step on): the largest excursion anywhere, and the error at the end of the
    amplify halves with D = 0 and with D = +/-1, where the next pair samples. A deck
    with no half of one kind gives no figure for it."""
    first = min(zero + reference)
    ends = {index: measure.sample(time, vcm, schedule.start(index + 1) - 2e-9)
            for index in range(first, len(schedule.lengths))}
    settled = float(np.median(list(ends.values())))
    span = time >= schedule.start(first) - 2e-9
    if not np.any(span):
        raise measure.MeasureError("no vcm samples after the first step")
    figures = {"vcm_kick_mv": 1e3 * float(np.max(np.abs(vcm[span] - settled)))}
    for name, halves in (("vcm_err_zero_mv", zero), ("vcm_err_reference_mv", reference)):
        if halves:
            figures[name] = 1e3 * max(abs(ends[index] - settled) for index in halves)
    return figures


def gain_figures(folder, runs, schedules, vdd, name="gain"):
    """Gains, memory and vcm figures from the decks of every set, SETS in order."""
    held, memories, vcm = [], [], []
    for index in range(len(SETS)):
        deck_name = f"{name}_{index}"
        plan, schedule = runs[deck_name], schedules[deck_name]
        sample, _ = holder(folder, deck_name, schedule, vdd)
        held_deck = [(sample("input", step - 1), sample("b", step), sample("a", step + 1))
                     for step in plan.first_step[:-1]]
        static, memory = static_and_memory(held_deck)
        held += static
        memories.append(memory)

        data = measure.read_wrdata(Path(folder) / f"{deck_name}.txt", COLUMNS + 3)
        zero, reference = [], []
        for step in plan.first_step[1:-1]:
            # the decision of a step is shown in the half before it
            for half, decision in ((step, plan.decisions[step - 1]), (step + 1, plan.decisions[step])):
                (zero if decision == 0 else reference).append(half)
        vcm.append(vcm_figures(data[:, 0], data[:, COLUMNS + 1], schedule, zero, reference))
    figures = gains(held)
    figures["memory_a_uv"] = max(memories)
    for key in ("vcm_kick_mv", "vcm_err_zero_mv", "vcm_err_reference_mv"):
        values = [entry[key] for entry in vcm if key in entry]
        if not values:
            raise measure.MeasureError(f"no deck gives {key}")
        figures[key] = max(values)
    return figures


def clip_figures(folder, plan, schedule, vdd):
    sample, common_mode = holder(folder, "clip", schedule, vdd)
    first = plan.first_step
    after_range, after_clip = sample("b", first[1]), sample("b", first[3])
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
    runs, schedules = {}, {}
    for index in range(len(SETS)):
        plan = sequence.plan(gain_segments(vref, index))
        runs[f"gain_{index}"] = plan
        schedules[f"gain_{index}"] = bench.Schedule.uniform(plan.halves)
        if env["corner"] in STATIC_CORNERS:
            runs[f"static_{index}"] = plan
            schedules[f"static_{index}"] = bench.Schedule([STATIC_SLOWDOWN * bench.HALF_PERIOD] * plan.halves)
    if env["corner"] in CLIP_CORNERS:
        runs["clip"] = sequence.plan(clip_segments(vref))
        schedules["clip"] = bench.Schedule.uniform(runs["clip"].halves)
    decks = [(deck(env, plan, schedules[name], name), f"residue_{name}") for name, plan in runs.items()]
    _, total = bench.run_together(decks, folder)

    result = gain_figures(folder, runs, schedules, vdd)
    if "clip" in runs:
        result.update(clip_figures(folder, runs["clip"], schedules["clip"], vdd))
    if env["corner"] in STATIC_CORNERS:
        static = gain_figures(folder, runs, schedules, vdd, "static")
        result.update({f"static_{key}": value for key, value in static.items()
                       if key.startswith(("gain_err_", "offset", "memory"))})
    for line in lines(result):
        print(line)
    print(f"cpu_s = {total:.1f}")


def lines(result):
    """Every figure, then each gain error, at the clock rate and static, once more as
    gain_err_pct, which the row reads."""
    out = [f"{name} = {value:.6g}" for name, value in result.items()]
    out += [f"gain_err_pct = {value:.6g}" for name, value in result.items()
            if name.startswith(("gain_err_", "static_gain_err_"))]
    return out


if __name__ == "__main__":
    main()
