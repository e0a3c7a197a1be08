"""Coupling from the summing nodes and top plates to the outputs in the extracted MDAC core."""

import os
import sys
from pathlib import Path

from oshcyc.fold import joined
from oshcyc.measure import MeasureError

CELL = "mdac_core"
SUMMING = ["sp", "sn", "a_tp_p", "a_tp_n", "b_tp_p", "b_tp_n"]
OUTPUTS = ["outp", "outn", "amp_outp", "amp_outn"]

# Pair B's Cf sits between its summing node and an output, and every unit's top plate
# couples to its own bottom-plate rim. Cs has the same units, so only the excess over Cs
# is coupling from the wiring.
REFERENCE = {("b_tp_p", "outp"): "b_cs_p", ("b_tp_n", "outn"): "b_cs_n"}

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
          "a": 1e-18}


def number(text):
    text = text.lower()
    for suffix in sorted(SUFFIX, key=len, reverse=True):
        if text.endswith(suffix):
            return float(text[:-len(suffix)]) * SUFFIX[suffix]
    return float(text)


def read(path, cell=CELL):
    """Ports, parasitic capacitors {(a, b): F} and devices [(nets, model, parameters)] of one subcircuit."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    ports, capacitors, devices = None, {}, []
    for line in joined(path.read_text()):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1 and fields[1] == cell:
            ports = fields[2:]
        elif ports is not None and keyword == ".ends":
            break
        elif ports is not None and keyword.startswith("c"):
            if len(fields) < 4:
                raise MeasureError(f"{path}: garbled capacitor line {line!r}")
            try:
                value = number(fields[3])
            except ValueError as error:
                raise MeasureError(f"{path}: garbled capacitor line {line!r}") from error
            key = tuple(sorted(fields[1:3]))
            capacitors[key] = capacitors.get(key, 0.0) + value
        elif ports is not None and keyword.startswith("x"):
            nets = [field for field in fields[1:] if "=" not in field]
            parameters = tuple(sorted(field for field in fields[1:] if "=" in field))
            devices.append((tuple(nets[:-1]), nets[-1], parameters))
    if ports is None:
        raise MeasureError(f"{path}: no subcircuit {cell}")
    if not capacitors:
        raise MeasureError(f"{path}: {cell} holds no parasitic capacitor")
    missing = [net for net in SUMMING + OUTPUTS if net not in ports]
    if missing:
        raise MeasureError(f"{path}: {cell} lacks the ports {' '.join(missing)}")
    return ports, capacitors, devices


def between(capacitors, a, b):
    return capacitors.get(tuple(sorted((a, b))), 0.0)


def units(devices, a, b):
    return sorted((model, parameters) for nets, model, parameters in devices if nets == (a, b))


def figures(path):
    """Coupling of every summing node to every output, fF, and the worst of them."""
    _, capacitors, devices = read(path)
    result = {}
    for node in SUMMING:
        for output in OUTPUTS:
            value = between(capacitors, node, output)
            reference = REFERENCE.get((node, output))
            if reference:
                if not units(devices, node, output) or units(devices, node, output) != units(devices, node, reference):
                    raise MeasureError(f"{path}: {node} to {output} and to {reference} are not the same units")
                value -= between(capacitors, node, reference)
            result[f"{node}_{output}_ff"] = 1e15 * value
    result["coupling_ff"] = max(result.values())
    return result


def main():
    path = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_NETLIST")
    if not path:
        raise SystemExit("no extracted netlist")
    try:
        values = figures(path)
    except MeasureError as error:
        raise SystemExit(str(error))
    for name, value in values.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
