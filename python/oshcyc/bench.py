"""Shared pieces of the whole-circuit benches: sources, the logic through d_cosim, runs."""

import os
import resource
import sys
from pathlib import Path

from oshcyc import kit

HALF_PERIOD = 1 / 6e6 / 2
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
    return "\n".join(f".include {kit.ROOT / 'spice' / name}.sp" for name in ("mdac_core", "mdac", "adc"))


def supplies(vdd, vref):
    """Supply, references through 10 ohm and the 10 uA bias current."""
    return f"""vdd vdd 0 {vdd}
vrefp_src vrefp_s 0 {vdd / 2 + vref / 2}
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
xbuf_up dec_up dec_up_l vdd 0 sg13g2_buf_1
xbuf_dn dec_dn dec_dn_l vdd 0 sg13g2_buf_1
xbuf_clk clk clk_l vdd 0 sg13g2_buf_1
adig_in [clk_l rst_s test_s dec_up_l dec_dn_l] [dclk drst dtest dup ddn] to_logic
.model to_logic adc_bridge(in_low={threshold} in_high={threshold} rise_delay=10p fall_delay=10p)
alogic [dclk drst dtest dup ddn] [dtrack {codes} {raws} dvalid] control
.model control d_cosim simulation="ivlng" sim_args=["{VVP}"]
adig_out [dtrack] [track_l] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
xbuf_track track_l track vdd 0 sg13g2_buf_2"""


def run_ngspice(deck_text, folder, name):
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = kit.ngspice(deck, folder, timeout=1800)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    (folder / f"{name}.log").write_text(log)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return log, cpu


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
