"""Command bench convert: one DC input through the whole circuit and the logic.

Prints the code, its error against the bin's code and the output common-mode
error at the start of step 1. Run with --corner and --code outside the sign-off
tool, it converts one input on the configuration's cells, the drawn core extracted
where make extracted has built it, and exits 0 when the code is right.
"""

import argparse
import os
import sys
import tomllib
from pathlib import Path

from oshcyc import bench, kit, measure

CONFIG = kit.ROOT / "signoff" / "oshcyc.toml"
TOLERANCE_LSB = 2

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


def cell_files(config=CONFIG):
    """The netlist files of the configuration's cells, and the names of the drawn cells
    taken extracted: a drawn cell's extracted netlist where it is built and its
    schematic otherwise, and spice/CELL.sp for the rest."""
    settings = tomllib.loads(Path(config).read_text())
    drawn = {cell["name"]: cell for cell in settings.get("cell", [])}
    files, extracted = [], []
    for name in settings["library"]["cells"]:
        cell = drawn.get(name)
        if cell is None:
            files.append(kit.ROOT / "spice" / f"{name}.sp")
        elif (kit.ROOT / cell["extracted"]).is_file():
            files.append(kit.ROOT / cell["extracted"])
            extracted.append(name)
        else:
            files += [kit.ROOT / path for path in cell["schematic"]]
    return files, extracted


def standalone(corner_name, code):
    """One conversion at a corner of the locked limits, in build/convert."""
    corner = kit.corner(corner_name)
    folder = kit.ROOT / "build" / "convert" / f"{corner.name}_{code}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(corner.header() + "\n.param vref=0.5\n")
    files, extracted = cell_files()
    (folder / "cells.spice").write_text("".join(path.read_text() + "\n" for path in files))
    core = "extracted core" if "mdac_core" in extracted else "schematic core"
    env = {"dir": str(folder), "header": str(folder / "header.spice"), "netlist": str(folder / "cells.spice"),
           "vdd": str(corner.vdd), "vref": "0.5", "corner": corner.name}
    _, cpu = bench.run_ngspice(deck(env, code), folder, "convert")
    result = figures(folder, code)
    differential = measure.input_for_code(code, 0.5)
    print(f"corner {corner.name} ({core}, other blocks schematic), input {1e3 * differential:.3f} mV differential, "
          f"expected code {code}")
    print(f"code {result['code']}, error {result['code_err_lsb']} LSB, "
          f"output CM {result['cm_err_mv']:.2f} mV from vcm at step 1, {cpu:.0f} CPU s")
    return 0 if abs(result["code_err_lsb"]) <= TOLERANCE_LSB else 1


def main():
    if len(sys.argv) > 1:
        parser = argparse.ArgumentParser(description="convert one DC input on the schematic")
        parser.add_argument("--corner", default="typical")
        parser.add_argument("--code", type=int, default=523)
        arguments = parser.parse_args()
        return standalone(arguments.corner, arguments.code)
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
    sys.exit(main())
