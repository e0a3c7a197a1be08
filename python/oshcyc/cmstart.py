"""Command bench cmstart: recovery of the op-amp's common mode from forced states.

Bias and mdac, with both comparators as the load, run the two pairs in turn with
D = 0 from bench drives, starting from the operating point with chosen nodes forced
there: both outputs at each rail and the cmfb control node at each rail. Prints,
for each state, the time from which the output common mode stays within 20 mV of
its final value, read at the end of every half-period.
"""

import sys
from pathlib import Path

from oshcyc import bench, measure

HALVES = 28
BAND = 0.02
EDGE = 0.2e-9
GAP = 1.5e-9
EARLY = 0.4e-9
RESET = (0.2e-9, 1.0e-9)

# forced node values at the operating point, as multiples of vdd
STATES = {
    "outputs_high": {"outp": 1.0, "outn": 1.0},
    "outputs_low": {"outp": 0.0, "outn": 0.0},
    "control_high": {"xmdac.vctrl": 1.0},
    "control_low": {"xmdac.vctrl": 0.0},
}


def on_intervals(drive, halves):
    """(start, stop) times of a drive, from the half-period schedule of the two pairs.

    Even halves are phi1 (pair B amplifies, pair A samples), odd halves phi2 (pair A
    amplifies, pair B samples); D = 0 in every amplify phase.
    """
    intervals = []
    for k in range(halves):
        start = bench.half_start(k) + GAP / 2
        stop = bench.half_start(k + 1) - GAP / 2
        phase1 = k % 2 == 0
        if drive == "s_rst":
            intervals.append((stop + RESET[0] - GAP / 2 + GAP / 2, stop + RESET[1]))
            continue
        on = {
            "ph1": phase1, "ph2": not phase1,
            "a_top": phase1, "a_cso": phase1, "b_sum": phase1, "b_zero": phase1,
            "b_top": not phase1, "b_cso": not phase1, "a_sum": not phase1, "a_fb": not phase1,
            "a_zero": not phase1, "mux_res": True,
        }.get(drive, False)
        if on:
            early = EARLY if drive in ("a_top", "b_top") else 0.0
            intervals.append((start, stop - early))
    return intervals


def drive_source(name, intervals, vdd, inverted):
    """PWL bench drive through 50 ohm with 0.2 ns edges."""
    low, high = (vdd, 0.0) if inverted else (0.0, vdd)
    points = [(0.0, low)]
    for start, stop in intervals:
        points += [(start, low), (start + EDGE, high), (stop, high), (stop + EDGE, low)]
    return f"vd_{name} d_{name} 0 pwl({bench.pwl(points)})\nrd_{name} d_{name} {name} 50"


def drives(vdd, halves):
    lines = []
    for name in bench.DRIVES + ["ph1", "ph1b", "ph2", "ph2b"]:
        base = name[:-2] if name.endswith("_b") else name[:-1] if name in ("ph1b", "ph2b") else name
        inverted = base != name
        lines.append(drive_source(name, on_intervals(base, halves), vdd, inverted))
    return "\n".join(lines)


def deck(env, state):
    vdd, vref = float(env["vdd"]), float(env["vref"])
    stop = bench.half_start(HALVES) + 2e-9
    forced = " ".join(f"v({node})={value * vdd:.4g}" for node, value in STATES.get(state, {}).items())
    bias = " ".join(bench.bias_nets())
    switches = " ".join(bench.DRIVES)
    return f"""cmstart ({state}) at {env['corner']}
.include {env['header']}
.include {env['netlist']}
{bench.levels()}

{bench.supplies(vdd, vref)}
{bench.inputs(vdd, 0.0)}
{drives(vdd, HALVES)}

xbias iref vrefp vrefn vcm vcmi vth_hi vth_lo {bias} vdd 0 bias
xmdac vinp vinn vrefp vrefn vcmi vcm outp outn cmp_p cmp_n {switches} ph1 ph1b ph2 ph2b {bias} vdd 0 mdac
xcmp_hi cmp_p cmp_n vth_hi vth_lo lclk q_hi qb_hi vdd 0 comparator
xcmp_lo cmp_p cmp_n vth_lo vth_hi lclk q_lo qb_lo vdd 0 comparator
vlclk lclk_s 0 0
rlclk lclk_s lclk 50
cq_hi q_hi 0 20f
cqb_hi qb_hi 0 20f
cq_lo q_lo 0 20f
cqb_lo qb_lo 0 20f
{f'.ic {forced}' if forced else ''}

.option method=gear rshunt=1e12
.save v(outp) v(outn) v(vcm)
.tran 1n {stop}
.control
run
wrdata {state}.txt v(outp) v(outn) v(vcm)
.endc
.end
"""


def settle_us(path):
    data = measure.read_wrdata(path, 3)
    time, outp, outn, vcm = data[:, 0], data[:, 1], data[:, 2], data[:, 3]
    times, cm = bench.half_end_samples(time, (outp + outn) / 2, 0, HALVES - 1)
    _, ref = bench.half_end_samples(time, vcm, 0, HALVES - 1)
    error = cm - ref
    return 1e6 * measure.settle_time(times, error, BAND, start=0.0), 1e3 * error[-1]


def main():
    env = bench.environment()
    folder = Path(env["dir"])
    names = ["operating_point"] + list(STATES)
    _, total = bench.run_together([(deck(env, name), f"cmstart_{name}") for name in names[:2]], folder)
    _, more = bench.run_together([(deck(env, name), f"cmstart_{name}") for name in names[2:4]], folder)
    _, last = bench.run_together([(deck(env, name), f"cmstart_{name}") for name in names[4:]], folder)
    worst = 0.0
    for name in names:
        settle, final = settle_us(folder / f"{name}.txt")
        print(f"settle_{name}_us = {settle:.4g}")
        print(f"final_cm_err_{name}_mv = {final:.4g}")
        worst = max(worst, settle)
    print(f"settle_us = {worst:.4g}")
    print(f"cpu_s = {total + more + last:.1f}")


if __name__ == "__main__":
    sys.exit(main())
