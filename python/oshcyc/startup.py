"""Command bench startup: the converter without the logic, from a supply ramp and from the
operating point. Prints the time from which the output common mode stays within 20 mV of its
final value, read at the end of every half-period."""

from pathlib import Path

from oshcyc import bench, measure

# the last half-end read is at 2.255 us, so a settling time up to the 2 us limit still
# falls in the first nine tenths of the samples, as the settling measure requires
STOP = 2.35e-6
RAMP = 200e-9
BAND = 0.02


def deck(env, ramp):
    vdd, vref = float(env["vdd"]), float(env["vref"])
    if ramp:
        supply = f"""vdd vdd 0 pwl(0 0 {RAMP} {vdd})
vrefp_src vrefp_s 0 pwl(0 0 {RAMP} {vdd / 2 + vref / 2})
rrefp vrefp_s vrefp 10
vrefn_src vrefn_s 0 pwl(0 0 {RAMP} {vdd / 2 - vref / 2})
rrefn vrefn_s vrefn 10
iref vdd iref pwl(0 0 {RAMP} 10u)"""
        options = "uic"
    else:
        supply = bench.supplies(vdd, vref)
        options = ""
    name = "ramp" if ramp else "op"
    return f"""startup from {'a supply ramp' if ramp else 'the operating point'} at {env['corner']}
.include {env['header']}
.include {env['netlist']}
{bench.levels()}
{bench.kit_cells(['sg13g2_buf_2'], env['netlist'])}

{supply}
vdd_logic vdd_logic 0 {vdd}
{bench.inputs(vdd, 0.0)}
{bench.clock(vdd)}
{bench.track_source(vdd, STOP)}
xadc vinp vinn vrefp vrefn iref vcm clk track dec_up dec_dn vdd 0 adc
cdec_up dec_up 0 10f
cdec_dn dec_dn 0 10f

{bench.DEFAULT_OPTIONS}
.save v(xadc.outp) v(xadc.outn) v(vcm)
.tran 2n {STOP} {options}
.control
run
wrdata {name}.txt v(xadc.outp) v(xadc.outn) v(vcm)
.endc
.end
"""


def settle_us(path):
    data = measure.read_wrdata(path, 3)
    time, outp, outn, vcm = data[:, 0], data[:, 1], data[:, 2], data[:, 3]
    last = int(STOP / bench.HALF_PERIOD) - 2
    times, cm = bench.half_end_samples(time, (outp + outn) / 2, 0, last)
    _, ref = bench.half_end_samples(time, vcm, 0, last)
    error = cm - ref
    settled = measure.settle_time(times, error, BAND, start=0.0)
    return 1e6 * settled, 1e3 * error[-1]


def main():
    env = bench.environment()
    folder = Path(env["dir"])
    names = {True: "ramp", False: "op"}
    _, total = bench.run_together([(deck(env, ramp), f"startup_{names[ramp]}") for ramp in names], folder)
    results = {name: settle_us(folder / f"{name}.txt") for name in names.values()}
    for name, (settle, final) in results.items():
        print(f"settle_{name}_us = {settle:.4g}")
        print(f"final_cm_err_{name}_mv = {final:.4g}")
    print(f"settle_us = {max(r[0] for r in results.values()):.4g}")
    print(f"cpu_s = {total:.1f}")


if __name__ == "__main__":
    main()
