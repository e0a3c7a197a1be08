"""Command bench convert: one DC input through the whole circuit and the logic.

Prints the code, its error against the bin's code and the output common-mode
error at the start of step 1.
"""

import os
from pathlib import Path

from oshcyc import bench, measure

STOP = bench.half_start(25) + 15e-9


def deck(env, code):
    differential = measure.input_for_code(code, float(env["vref"]))
    codes = " ".join(f"dcode{bit}" for bit in range(9, -1, -1))
    control = f"""wrdata cm.txt v(xadc.outp) v(xadc.outn) v(vcm)
eprvcd {codes} dvalid dtrack > codes.vcd"""
    return bench.whole_circuit(env, differential, f"convert dc_code={code} at {env['corner']}",
                               ["v(xadc.outp)", "v(xadc.outn)", "v(vcm)"], control, STOP)


def figures(folder, code):
    changes = measure.read_vcd(Path(folder) / "codes.vcd")
    found, moment = measure.read_code(changes, prefix="dcode", valid="dvalid")
    data = measure.read_wrdata(Path(folder) / "cm.txt", 3)
    instant = bench.half_start(15)
    outp = measure.sample(data[:, 0], data[:, 1], instant)
    outn = measure.sample(data[:, 0], data[:, 2], instant)
    vcm = measure.sample(data[:, 0], data[:, 3], instant)
    return {
        "code": found,
        "code_err_lsb": measure.code_error(found, code),
        "cm_err_mv": 1e3 * ((outp + outn) / 2 - vcm),
        "valid_us": 1e6 * moment,
    }


def main():
    env = bench.environment()
    if "dc_code" not in env:
        bench.fail("convert needs dc_code")
    code = int(float(env["dc_code"]))
    folder = env["dir"]
    _, cpu = bench.run_ngspice(deck(env, code), folder, "convert")
    for name, value in figures(folder, code).items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    main()
