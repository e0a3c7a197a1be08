"""Operating-point checks that the .ac and .noise benches must pass before their figures count."""

from pathlib import Path

from oshcyc.measure import MeasureError

CM_LIMIT = 5e-3
SUM_LIMIT = 10e-3
# least vds above vdsat of every op-amp and bias device, at every corner and crossing
SATURATION_MARGIN = 50e-3
# devices of the op-amp (inside the core, schematic or extracted) and of the bias block
CHECKED = ("n.xcore.", "n.xbias.")
# a device that carries less is a switch, on with no current or off
SWITCH_CURRENT = 1e-6
VALUES = ("vds", "vdss", "ids")


def read(path, devices_path=None, prefixes=CHECKED):
    """Node errors from op.txt, and (vds, vdsat) of every checked device that carries current."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            if len(fields) != 2:
                raise ValueError
            values[fields[0]] = float(fields[1])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {line!r} not understood") from error
    for name in ("cm_err", "sp_err", "sn_err"):
        if name not in values:
            raise MeasureError(f"{path}: no {name}")
    listing = read_show(devices_path or path.with_name("devices.txt"))
    devices = {name: (vds, vdsat) for name, (vds, vdsat, current) in listing.items()
               if name.startswith(prefixes) and abs(current) > SWITCH_CURRENT}
    if not devices:
        raise MeasureError(f"no devices under {', '.join(prefixes)} carry current")
    return values, devices


def read_show(path):
    """vds, vdss and ids of every MOS device from ngspice's 'show all : vds vdss ids'.

    The listing comes in blocks of columns: a 'device' row of names, a 'model' row and
    one row for each value; blocks of other device kinds show question marks instead.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    found, names, rows = {}, None, {}

    def close():
        if names is None:
            return
        if set(rows) != set(VALUES):
            raise MeasureError(f"{path}: a block lacks {sorted(set(VALUES) - set(rows))}")
        if all(value.startswith("?") for value in rows["vds"]):
            return
        for k, name in enumerate(names):
            try:
                found[name] = tuple(float(rows[value][k]) for value in VALUES)
            except (ValueError, IndexError) as error:
                raise MeasureError(f"{path}: values of {name} not understood") from error

    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "device":
            close()
            names, rows = fields[1:], {}
        elif fields[0] in VALUES and names is not None:
            if len(fields) != len(names) + 1:
                raise MeasureError(f"{path}: {fields[0]} row has {len(fields) - 1} values for {len(names)} devices")
            rows[fields[0]] = fields[1:]
    close()
    if not found:
        raise MeasureError(f"{path}: no MOS devices listed")
    return found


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
