"""Command bench power: mean power from every supply over the first conversion after reset."""

from pathlib import Path

from oshcyc import bench, measure

STOP = bench.half_start(24) + 5e-9
SUPPLIES = ["vdd", "vrefp_src", "vrefn_src"]


def deck(env):
    vdd = float(env["vdd"])
    control = "wrdata supplies.txt v(vdd) i(vdd) v(vrefp_s) i(vrefp_src) v(vrefn_s) i(vrefn_src)"
    saves = ["v(vdd)", "i(vdd)", "v(vrefp_s)", "i(vrefp_src)", "v(vrefn_s)", "i(vrefn_src)"]
    # mid-scale input, code 523, as in the convert bench
    differential = measure.input_for_code(523, float(env["vref"]))
    return bench.whole_circuit(env, differential, f"power at {env['corner']}", saves, control, STOP)


def figures(folder):
    data = measure.read_wrdata(Path(folder) / "supplies.txt", 6)
    time = data[:, 0]
    pairs = [(data[:, 1 + 2 * k], data[:, 2 + 2 * k]) for k in range(3)]
    start, stop = bench.half_start(0), bench.half_start(24)
    total = measure.average_power(time, pairs, start, stop)
    result = {"power_mw": 1e3 * total}
    for name, pair in zip(SUPPLIES, pairs):
        result[f"{name}_mw"] = 1e3 * measure.average_power(time, [pair], start, stop)
    return result


def main():
    env = bench.environment()
    folder = env["dir"]
    _, cpu = bench.run_ngspice(deck(env), folder, "power")
    for name, value in figures(folder).items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    main()
