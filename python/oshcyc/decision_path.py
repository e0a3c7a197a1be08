"""Decisions that cross a mux change: comparators, their mux and the phase generator.

The converter input and the held residue sit on opposite sides of the thresholds,
so a mux that changes before the capture flips the decision (R4). The margin from
each capture to the comparators' reset is read as well (R5).
"""

import tempfile
from pathlib import Path

import numpy as np

from oshcyc import bench, kit, measure

TRACK = 5
STEPS = 9
HALVES = TRACK + STEPS + 1


def deck(corner, vin_d, held_d):
    vdd = corner.vdd
    bias = " ".join(bench.bias_nets())
    drives = " ".join(bench.DRIVES)
    schedule = bench.Schedule.uniform(HALVES)
    # a short track is enough here, because no op-amp has to settle: D1 is captured
    # before half TRACK and D10 before the tracking half after the nine steps
    tracking = [1] * TRACK + [0] * STEPS + [1]
    raw_track = tracking[1:] + [tracking[-1]]
    # held residue from stiff bench sources standing for the op-amp's closed-loop output
    return f"""decision path at {corner.name}
{corner.header()}
.include {kit.pdk_root()}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
{''.join(f'.include {kit.ROOT}/spice/{name}.sp' + chr(10) for name in ('bias', 'mdac_switches', 'clock_phases', 'comparator'))}
vdd vdd 0 {vdd}
vdd_logic vdd_logic 0 {vdd}
{bench.supplies(vdd, 0.5, supply=False)}
{bench.inputs(vdd, vin_d)}
vout_p outp_s 0 {vdd / 2 + held_d / 2}
rout_p outp_s outp 20
vout_n outn_s 0 {vdd / 2 - held_d / 2}
rout_n outn_s outn 20
{schedule.clock(vdd)}
{schedule.levels('track', 'track', raw_track, vdd, cell='sg13g2_buf_2')}
xbias iref vrefp vrefn vcm vcmi vth_hi vth_lo {bias} vdd 0 bias
xswitches vinp vinn vrefp vrefn vcmi vcm a_tp_p a_tp_n a_cs_p a_cs_n a_cf_p a_cf_n b_tp_p b_tp_n
+ b_cs_p b_cs_n sp sn outp outn cmp_p cmp_n {drives} vdd 0 mdac_switches
{capacitors()}
xphases clk track q_hi qb_hi q_lo qb_lo lclk ph1 ph1b ph2 ph2b {drives} dec_up dec_dn vdd 0 clock_phases
xcmp_hi cmp_p cmp_n vth_hi vth_lo lclk q_hi qb_hi vdd 0 comparator
xcmp_lo cmp_p cmp_n vth_lo vth_hi lclk q_lo qb_lo vdd 0 comparator
cdec_up dec_up 0 10f
cdec_dn dec_dn 0 10f
{bench.TRAN_OPTIONS}
.save v(dec_up) v(dec_dn) v(lclk) v(a_sum) v(b_sum) v(cmp_p) v(cmp_n)
.tran 1n {schedule.end()}
.control
run
wrdata path.txt v(dec_up) v(dec_dn) v(lclk) v(a_sum) v(b_sum)
.endc
.end
""", schedule


def capacitors():
    """Plate loads of the array on the switches, so the mux sees its real neighbours."""
    lines = []
    for node in ("a_tp_p", "a_tp_n", "b_tp_p", "b_tp_n"):
        lines.append(f"c_{node} {node} 0 1p")
    for node in ("a_cs_p", "a_cs_n", "a_cf_p", "a_cf_n", "b_cs_p", "b_cs_n", "sp", "sn"):
        lines.append(f"c_{node} {node} 0 0.5p")
    return "\n".join(lines)


def edge(time, signal, level, start, stop, rising):
    window = np.nonzero((time >= start) & (time <= stop))[0]
    for k in window[:-1]:
        a, b = signal[k], signal[k + 1]
        if (rising and a < level <= b) or (not rising and a > level >= b):
            return time[k] + (level - a) / (b - a) * (time[k + 1] - time[k])
    raise measure.MeasureError(f"no {'rise' if rising else 'fall'} between {start:.4g} and {stop:.4g} s")


def figures(path, schedule, vdd):
    data = measure.read_wrdata(path, 5)
    time, up, down, lclk, a_sum, b_sum = (data[:, k] for k in range(6))
    half = vdd / 2

    def decision(index):
        moment = schedule.start(index) + 40e-9
        u, d = measure.sample(time, up, moment) > half, measure.sample(time, down, moment) > half
        return (1 if u else 0) - (1 if d else 0)

    margins = []
    for index, drive in ((TRACK, a_sum), (TRACK + STEPS, b_sum)):
        capture = edge(time, drive, half, schedule.start(index) - 1e-9, schedule.start(index) + 5e-9, True)
        reset = edge(time, lclk, half, capture - 1e-9, capture + 5e-9, False)
        margins.append(reset - capture)
    return {"d1": decision(TRACK), "d10": decision(TRACK + STEPS),
            "capture_to_reset_ns": 1e9 * min(margins)}


def run(corner_name, vin_d, held_d, folder=None):
    corner = kit.corner(corner_name)
    with tempfile.TemporaryDirectory() as scratch:
        where = Path(folder or scratch)
        text, schedule = deck(corner, vin_d, held_d)
        # the bench's retry chain, as in the whole-circuit benches
        bench.run_ngspice(text, where, "path")
        return figures(where / "path.txt", schedule, corner.vdd)
