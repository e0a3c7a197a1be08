"""Operating-point checks that the .ac and .noise benches must pass before their figures count."""

from pathlib import Path

from oshcyc.measure import MeasureError

CM_LIMIT = 5e-3
SUM_LIMIT = 10e-3
# least vds above vdsat of every op-amp and bias device, at every corner and crossing
SATURATION_MARGIN = 50e-3


def read(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    values, devices = {}, {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            if fields[0] == "dev" and len(fields) == 4:
                devices[fields[1]] = (float(fields[2]), float(fields[3]))
            elif len(fields) == 2:
                values[fields[0]] = float(fields[1])
            else:
                raise ValueError
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {line!r} not understood") from error
    for name in ("cm_err", "sp_err", "sn_err"):
        if name not in values:
            raise MeasureError(f"{path}: no {name}")
    if not devices:
        raise MeasureError(f"{path}: no op-amp devices listed")
    return values, devices


def check(values, devices, margin=0.0):
    """List of faults: output CM off vcm, summing nodes off vcmi, devices out of saturation."""
    faults = []
    if abs(values["cm_err"]) > CM_LIMIT:
        faults.append(f"output CM {1e3 * values['cm_err']:.2f} mV from vcm")
    for name in ("sp_err", "sn_err"):
        if abs(values[name]) > SUM_LIMIT:
            faults.append(f"{name} {1e3 * values[name]:.2f} mV from vcmi")
    for name, (vds, vdsat) in sorted(devices.items()):
        if abs(vds) < abs(vdsat) + margin:
            faults.append(f"{name} under {1e3 * margin:.0f} mV above saturation: vds {abs(vds):.3f} V, "
                          f"vdsat {abs(vdsat):.3f} V")
    return faults


def least_margin(devices):
    """The smallest vds - vdsat over the devices, and the device that has it."""
    if not devices:
        raise MeasureError("no devices")
    name = min(devices, key=lambda n: abs(devices[n][0]) - abs(devices[n][1]))
    vds, vdsat = devices[name]
    return abs(vds) - abs(vdsat), name
