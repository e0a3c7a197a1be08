"""Shared pieces of the whole-circuit benches: sources, the logic through d_cosim, runs."""

import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from oshcyc import kit

HALF_PERIOD = 1 / 6e6 / 2

# conversions run with loose absolute tolerances (0.1 nA, 10 uV, 0.1 fC), which halve
# their CPU time; the residue, settling and start-up figures need the default ones.
# a run that stops on its time step runs again once with each other option set, and
# last with gear at the loose tolerances, which comes after the others so that every
# run they carry through keeps its options.
# rshunt gives capacitor-only nodes a dc solution (verification record, Integration)
TRAN_OPTIONS = ".option rshunt=1e12 abstol=1e-10 vntol=1e-5 chgtol=1e-13"
DEFAULT_OPTIONS = ".option rshunt=1e12"
GEAR_OPTIONS = ".option rshunt=1e12 trtol=1 method=gear"
RETRY_OPTIONS = (DEFAULT_OPTIONS, GEAR_OPTIONS)
LAST_OPTIONS = ".option rshunt=1e12 trtol=1 method=gear abstol=1e-10 vntol=1e-5 chgtol=1e-13"
FIRST_RISE = 5e-9
VVP = kit.ROOT / "build" / "rtl" / "adc_control.vvp"


def half_start(index):
    """Start of half-period h<index> of the first conversion after reset."""
    return FIRST_RISE + index * HALF_PERIOD


def environment():
    """Corner and folder that the sign-off tool hands a command bench."""
    needed = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP",
              "SIGNOFF_CORNER", "SIGNOFF_VREF"]
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"not run by the sign-off tool: {', '.join(missing)} unset")
    return {name[len("SIGNOFF_"):].lower(): os.environ[name] for name in os.environ
            if name.startswith("SIGNOFF_")}


def levels():
    """The undrawn levels above the leaves; the netlist of the sign-off tool holds mdac_core."""
    return "\n".join(f".include {kit.ROOT / 'spice' / name}.sp" for name in ("mdac", "adc"))


def supplies(vdd, vref, supply=True):
    """Supply, references through 10 ohm and the 10 uA bias current."""
    return (f"vdd vdd 0 {vdd}\n" if supply else "") + f"""vrefp_src vrefp_s 0 {vdd / 2 + vref / 2}
rrefp vrefp_s vrefp 10
vrefn_src vrefn_s 0 {vdd / 2 - vref / 2}
rrefn vrefn_s vrefn 10
iref vdd iref 10u"""


def inputs(vdd, differential):
    """Converter input through 200 ohm a side, at the common mode of the reference ladder."""
    return f"""vinp_src vinp_s 0 {vdd / 2 + differential / 2}
rinp vinp_s vinp 200
vinn_src vinn_s 0 {vdd / 2 - differential / 2}
rinn vinn_s vinn 200"""


def clock(vdd):
    """6 MHz bench clock through 50 ohm with 1 ns edges, first rise at FIRST_RISE."""
    period = 2 * HALF_PERIOD
    high = HALF_PERIOD - 1e-9
    return f"""vclk_src clk_s 0 pulse(0 {vdd} {FIRST_RISE - 0.5e-9} 1n 1n {high} {period})
rclk clk_s clk 50"""


def whole_circuit(env, differential, title, saves, control, stop):
    """Deck of the adc level with the logic, bench sources and the given control lines.

    The logic's port cells run from their own supply, vdd_logic, so that the
    converter's supply current holds the converter alone.
    """
    vdd, vref = float(env["vdd"]), float(env["vref"])
    return f"""{title}
.include {env['header']}
.include {env['netlist']}
{levels()}
{kit_cells(['sg13g2_buf_1', 'sg13g2_buf_2'], env['netlist'])}

{supplies(vdd, vref)}
vdd_logic vdd_logic 0 {vdd}
{inputs(vdd, differential)}
{clock(vdd)}
{logic(vdd)}

xadc vinp vinn vrefp vrefn iref vcm clk track dec_up dec_dn vdd 0 adc

{TRAN_OPTIONS}
.save {' '.join(saves)}
.tran 2n {stop}
.control
run
{control}
.endc
.end
"""


def logic(vdd, test_mode=True):
    """adc_control as RTL in Icarus through d_cosim, with kit buffers as its port cells.

    The reset is a pulse before the first clock rise: a reset held from time zero
    gives the RTL no edge, and its registers would stay unknown.
    """
    if not VVP.is_file():
        raise FileNotFoundError(f"{VVP} is not built (make rtl)")
    mode = vdd if test_mode else 0
    codes = " ".join(f"dcode{bit}" for bit in range(9, -1, -1))
    raws = " ".join(f"draw{bit}" for bit in range(19, -1, -1))
    threshold = vdd / 2
    return f"""vrst rst_s 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0 3n 0 3.1n {vdd})
vtest test_s 0 {mode}
xbuf_up dec_up_l dec_up vdd_logic 0 sg13g2_buf_1
xbuf_dn dec_dn_l dec_dn vdd_logic 0 sg13g2_buf_1
xbuf_clk clk_l clk vdd_logic 0 sg13g2_buf_1
adig_in [clk_l rst_s test_s dec_up_l dec_dn_l] [dclk drst dtest dup ddn] to_logic
.model to_logic adc_bridge(in_low={threshold} in_high={threshold} rise_delay=10p fall_delay=10p)
alogic [dclk drst dtest dup ddn] [dtrack {codes} {raws} dvalid] control
.model control d_cosim simulation="ivlng" sim_args=["{VVP}"]
adig_out [dtrack] [track_l] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd} t_rise=100p t_fall=100p)
xbuf_track track track_l vdd_logic 0 sg13g2_buf_2"""


def run_ngspice(deck_text, folder, name):
    """Run a deck and return its log and CPU seconds. A deck whose option line is one
    of the chain's is run again with each other one in turn, from the next, and then
    with LAST_OPTIONS, while it stops on its time step."""
    folder = Path(folder)
    chain = (TRAN_OPTIONS,) + RETRY_OPTIONS
    lines = deck_text.splitlines()
    start = next((index for index, options in enumerate(chain) if options in lines), None)
    # every other option set once, from the next one round the chain
    order = [] if start is None else [chain[(start + step) % len(chain)] for step in range(1, len(chain))]
    if order:
        order.append(LAST_OPTIONS)
    attempts = [deck_text] + [deck_text.replace(chain[start] + "\n", options + "\n") for options in order]
    before = _children_cpu()
    for number, text in enumerate(attempts):
        try:
            log = _run(text, folder, name if number == 0 else f"{name}_retry{number}")
            break
        except RuntimeError as error:
            last = number == len(attempts) - 1
            if last or "timestep too small" not in str(error).lower():
                raise
            print(f"{name}: time step too small, run again with {order[number]}", file=sys.stderr)
    return log, _children_cpu() - before


def run_together(decks, folder):
    """Run (deck text, name) pairs at once, one ngspice thread each; logs and total CPU seconds.

    The CPU time is taken around the whole set, because the children's times of
    concurrent runs can't be told apart.
    """
    before = _children_cpu()
    with ThreadPoolExecutor(len(decks)) as pool:
        logs = list(pool.map(lambda job: run_ngspice(job[0], folder, job[1])[0], decks))
    return logs, _children_cpu() - before


def _children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def _run(deck_text, folder, name):
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    try:
        log = kit.ngspice(deck, folder, timeout=1800)
    except RuntimeError as error:
        (folder / f"{name}.log").write_text(str(error))
        raise
    (folder / f"{name}.log").write_text(log)
    return log


def fail(message):
    print(message, file=sys.stderr)
    raise SystemExit(1)


def kit_cells(names, netlist):
    """Definitions of kit standard cells that the netlist lacks, for the bench's own port cells."""
    present = Path(netlist).read_text().lower()
    library = kit.pdk_root() / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    text = library.read_text().splitlines()
    wanted = []
    for name in names:
        if f".subckt {name.lower()} " in present:
            continue
        start = next((i for i, line in enumerate(text) if line.lower().startswith(f".subckt {name.lower()} ")), None)
        if start is None:
            raise KeyError(f"{name} is not a kit cell")
        end = next(i for i in range(start, len(text)) if text[i].lower().startswith(".ends"))
        wanted += text[start:end + 1]
    return "\n".join(wanted)


def track_source(vdd, stop, delay=1e-9):
    """The logic's track as a bench source: low from the rise that starts h14 to the fall
    that starts h23 of each conversion, changing `delay` after those edges, through a kit buffer."""
    points = [(0.0, vdd)]
    conversion = 0
    while True:
        base = 24 * conversion
        fall = half_start(base + 14) + delay
        rise = half_start(base + 23) + delay
        if fall > stop:
            break
        points += [(fall, vdd), (fall + 0.1e-9, 0.0), (rise, 0.0), (rise + 0.1e-9, vdd)]
        conversion += 1
    pwl = " ".join(f"{t:.6g} {v:.6g}" for t, v in points)
    return f"""vtrack_src track_s 0 pwl({pwl})
xbuf_track track track_s vdd_logic 0 sg13g2_buf_2"""


def half_end_samples(time, signal, first, last, before=5e-9):
    """Signal at the end of each half-period first..last, `before` ahead of the next clock edge."""
    import numpy as np
    from oshcyc import measure
    times = [half_start(k + 1) - before for k in range(first, last + 1)]
    return np.array(times), np.array([measure.sample(time, signal, t) for t in times])


class Schedule:
    """Half-period start times of a bench clock whose halves may differ in length."""

    def __init__(self, lengths):
        self.lengths = list(lengths)
        self.starts = [FIRST_RISE]
        for length in self.lengths:
            self.starts.append(self.starts[-1] + length)

    @classmethod
    def uniform(cls, count):
        return cls([HALF_PERIOD] * count)

    def start(self, index):
        return self.starts[index]

    def end(self):
        return self.starts[-1]

    def clock(self, vdd, edge=1e-9):
        """PWL bench clock through 50 ohm: even halves high, edges centred on the starts."""
        points = [(0.0, 0.0)]
        for index, start in enumerate(self.starts[:-1]):
            level = vdd if index % 2 == 0 else 0.0
            other = 0.0 if index % 2 == 0 else vdd
            points += [(start - edge / 2, other), (start + edge / 2, level)]
        return f"vclk_src clk_s 0 pwl({pwl(points)})\nrclk clk_s clk 50"

    def levels(self, name, node, values, vdd, delay=1e-9, supply="vdd_logic", cell="sg13g2_buf_1"):
        """A digital bench signal set per half-period, changing `delay` after each start,
        driven through a kit buffer."""
        points = [(0.0, vdd * values[0])]
        for index, value in enumerate(values[1:], 1):
            moment = self.starts[index] + delay
            points += [(moment, vdd * values[index - 1]), (moment + 0.1e-9, vdd * value)]
        return f"v{name}_src {node}_s 0 pwl({pwl(points)})\nx{name}_buf {node} {node}_s {supply} 0 {cell}"

    def analog(self, name, node, values, delay=0.0, edge=1e-9):
        """An analog bench level set per half-period, with 1 ns ramps."""
        points = [(0.0, values[0])]
        for index, value in enumerate(values[1:], 1):
            if value == values[index - 1]:
                continue
            moment = self.starts[index] + delay
            points += [(moment, values[index - 1]), (moment + edge, value)]
        return f"v{name}_src {node} 0 pwl({pwl(points)})"


def pwl(points):
    return " ".join(f"{t:.9g} {v:.6g}" for t, v in points)


def subckt_ports(name):
    """Port list of one of the project's subcircuits, read from spice/NAME.sp."""
    text = (kit.ROOT / "spice" / f"{name}.sp").read_text().splitlines()
    for index, line in enumerate(text):
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == name:
            ports = fields[2:]
            for more in text[index + 1:]:
                if not more.startswith("+"):
                    break
                ports += more[1:].split()
            return [p for p in ports if "=" not in p]
    raise KeyError(f"no .subckt {name} in spice/{name}.sp")


def bias_nets():
    """The op-amp bias nets, as the bias block lists them between vth_lo and vdd."""
    ports = subckt_ports("bias")
    fixed = ["iref", "vrefp", "vrefn", "vcm", "vcmi", "vth_hi", "vth_lo"]
    if ports[:7] != fixed or ports[-2:] != ["vdd", "vss"]:
        raise ValueError(f"bias ports {ports} do not follow the block's interface")
    return ports[7:-2]


DRIVES = ("a_in a_in_b a_top a_sum a_fb a_fb_b a_cso a_cso_b a_up a_up_b a_dn a_dn_b a_zero a_zero_b "
          "b_top b_sum b_cso b_cso_b b_up b_up_b b_dn b_dn_b b_zero b_zero_b s_rst "
          "mux_vin mux_vin_b mux_res mux_res_b").split()


def forced_core(schedule, decisions, vdd):
    """Bias, mdac, clock_phases and both comparators, with the comparators' outputs left on
    a load and the captured decisions forced per half-period from bench sources instead.

    decisions[n] is the decision that the comparators show during half-period n; the
    phase generator captures it in the gap at the end of n where it captures at all.
    """
    bias = " ".join(bias_nets())
    drives = " ".join(DRIVES)
    up = [1 if d > 0 else 0 for d in decisions]
    down = [1 if d < 0 else 0 for d in decisions]
    above_lo = [1 if d >= 0 else 0 for d in decisions]
    below_hi = [1 if d <= 0 else 0 for d in decisions]
    return f"""xbias iref vrefp vrefn vcm vcmi vth_hi vth_lo {bias} vdd 0 bias
xmdac vinp vinn vrefp vrefn vcmi vcm outp outn cmp_p cmp_n {drives} ph1 ph1b ph2 ph2b {bias} vdd 0 mdac
xphases clk track q_hi qb_hi q_lo qb_lo lclk ph1 ph1b ph2 ph2b {drives} dec_up dec_dn vdd 0 clock_phases
xcmp_hi cmp_p cmp_n vth_hi vth_lo lclk cmp_hi_q cmp_hi_qb vdd 0 comparator
xcmp_lo cmp_p cmp_n vth_lo vth_hi lclk cmp_lo_q cmp_lo_qb vdd 0 comparator
ccmp_hi_q cmp_hi_q 0 20f
ccmp_hi_qb cmp_hi_qb 0 20f
ccmp_lo_q cmp_lo_q 0 20f
ccmp_lo_qb cmp_lo_qb 0 20f
cdec_up dec_up 0 10f
cdec_dn dec_dn 0 10f
{schedule.levels('force_up', 'q_hi', up, vdd, delay=20e-9)}
{schedule.levels('force_dn', 'qb_lo', down, vdd, delay=20e-9)}
{schedule.levels('force_alo', 'q_lo', above_lo, vdd, delay=20e-9)}
{schedule.levels('force_bhi', 'qb_hi', below_hi, vdd, delay=20e-9)}"""


def held(data, columns, instant):
    """Differential sample held by a pair: the charge on its top plates over Cs + Cf.

    With Cs = Cf the held voltage of a side is the mean of its two capacitor voltages,
    which stays put once the top plate floats, whatever the bottom plates do.
    """
    from oshcyc import measure
    time = data[:, 0]
    value = {name: measure.sample(time, data[:, column], instant) for name, column in columns.items()}
    sides = []
    for side in ("p", "n"):
        top = value[f"top_{side}"]
        sides.append((value[f"cs_{side}"] - top + value[f"cf_{side}"] - top) / 2)
    return sides[0] - sides[1]
