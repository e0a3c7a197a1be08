"""Post script of the noise bench: input-referred noise, an estimate from .noise plus kT/C.

The .noise run reads the charge that pair B holds while pair A amplifies. Pair B's
own sampling switches appear in it, and their noise is its kT/C, which the estimate
counts once as the next sample's 2kT/C. They are therefore taken out of the .noise
total, and every other contributor is listed by group.
"""

import math
import os
import re
import sys
from pathlib import Path

from oshcyc import measure, operating

SAMPLE_CAP = 1.2e-12
FEEDBACK_CAP = 0.6e-12
# the summing-node capacitance must come out near the op-amp's input and switch loads
SUM_CAP_RANGE = (30e-15, 1e-12)

# contributor groups by instance path, first match wins; pair B's sampling switches
# are counted as kT/C instead
GROUPS = [
    ("pair_b_sampling", r"\.xswitches\.x(btop|bcso)_"),
    ("input_pair", r"\.xopamp\.xm1[pn]$"),
    ("sinks", r"\.xopamp\.xm3[pn]$"),
    ("sources", r"\.xopamp\.xm5c?[pn]$"),
    ("cascodes", r"\.xopamp\.xm[46][pn]$"),
    ("output_stage", r"\.xopamp\.xm[78][pn]$"),
    ("nulling_resistors", r"\.xopamp\.xrz[pn]$"),
    ("cmfb", r"\.xopamp\."),
    # the extracted core renumbers its devices, so its op-amp is one group
    ("core_extracted", r"\.xcore\.x\d+$"),
    ("sum_switches", r"\.xswitches\.xasum_"),
    ("reference_switches", r"\.xswitches\.xa(up|dn|zero|cm)"),
    ("feedback_switches", r"\.xswitches\.xafb_"),
    ("bias", r"\.xbias\."),
]
OTHER = "other"
EXCLUDED = "pair_b_sampling"


def read_contributions(path):
    """Integrated output noise of every device, in V rms, from ngspice's 'print all' of noise2.

    Device totals of OSDI models are not reliable in this listing, so an OSDI device's
    noise is the root sum of squares of its named parts (onoise_total_DEVICE_PART); a
    built-in element has a total line and parts (_thermal, _1overf), of which only the
    total is kept.
    """
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"{path} is missing")
    total, entries = None, {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.strip()
        if not line.startswith("onoise_total"):
            continue
        match = re.fullmatch(r"onoise_total(.*?) = (\S+)", line)
        if not match:
            raise measure.MeasureError(f"{path}:{number}: {line!r} not understood")
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError as error:
            raise measure.MeasureError(f"{path}:{number}: {text!r} is not a number") from error
        if not name:
            total = value
        else:
            entries[name.lstrip("_")] = entries.get(name.lstrip("_"), 0.0) + value ** 2
    if total is None:
        raise measure.MeasureError(f"{path}: no onoise_total")
    parts = {}
    for name, power in entries.items():
        device = re.match(r"(.*)\.(nsg13_lv_[np]mos|nr1)(_.*)?$", name)
        if device:
            if device.group(3) is not None:
                parts[device.group(1)] = parts.get(device.group(1), 0.0) + power
            continue
        stem = re.match(r"(.*)_(thermal|1overf)$", name)
        if stem and stem.group(1) in entries:
            continue
        parts[name] = parts.get(name, 0.0) + power
    if not parts:
        raise measure.MeasureError(f"{path}: no contributions")
    return total, parts


def read_sum_cap(path):
    """Summing-node capacitance from the bench's ac injection, the mean over its points."""
    data = measure.read_wrdata(path, 1)
    if data.shape[1] != 3:
        raise measure.MeasureError(f"{path}: expected frequency and a complex capacitance")
    value = float(data[:, 1].mean())
    if not SUM_CAP_RANGE[0] < value < SUM_CAP_RANGE[1]:
        raise measure.MeasureError(f"{path}: summing-node capacitance {1e15 * value:.1f} fF out of range")
    return value


def group_of(device):
    for group, pattern in GROUPS:
        if re.search(pattern, device):
            return group
    return OTHER


def grouped(parts):
    groups = {}
    for device, power in parts.items():
        group = group_of(device)
        groups[group] = groups.get(group, 0.0) + power
    return groups


def figures(folder, temp_c, judged=True):
    folder = Path(folder)
    values, devices = operating.read(folder / "op.txt")
    faults = operating.check(values, devices, margin=operating.SATURATION_MARGIN)
    if faults and judged:
        raise measure.MeasureError("operating point: " + "; ".join(faults))
    data = measure.read_wrdata(folder / "noise.txt", 1)
    spectrum_rms = measure.integrate_noise(data[:, 0], data[:, 1])
    total, parts = read_contributions(folder / "contributions.txt")
    if not math.isclose(sum(parts.values()), total ** 2, rel_tol=0.02):
        raise measure.MeasureError(f"contributions add to {1e6 * math.sqrt(sum(parts.values())):.1f} uV "
                                   f"against a total of {1e6 * total:.1f} uV")
    if not math.isclose(spectrum_rms, total, rel_tol=0.02):
        raise measure.MeasureError(f"spectrum gives {1e6 * spectrum_rms:.1f} uV against {1e6 * total:.1f} uV")
    sum_cap = read_sum_cap(folder / "csum.txt")
    groups = grouped(parts)
    step_v2 = total ** 2 - groups.get(EXCLUDED, 0.0)
    result = {f"out_{group}_uv": 1e6 * math.sqrt(power) for group, power in sorted(groups.items())}
    kelvin = temp_c + 273.15
    result.update({
        "out_total_uv": 1e6 * total,
        "opamp_out_uv": 1e6 * math.sqrt(step_v2),
        "ktc_uv": 1e6 * math.sqrt(2 * measure.ktc_v2(SAMPLE_CAP, temp_c)),
        "sum_cap_ff": 1e15 * sum_cap,
        "reset_uv": 1e6 * math.sqrt(2 * measure.BOLTZMANN * kelvin * sum_cap) / FEEDBACK_CAP,
        "vin_uv": measure.input_noise_uv(math.sqrt(step_v2), SAMPLE_CAP, temp_c, sum_cap, FEEDBACK_CAP),
    })
    least, device = operating.least_margin(devices)
    result["sat_margin_mv"] = 1e3 * least
    return result, device


def main():
    folder = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else None)
    temp = os.environ.get("SIGNOFF_TEMP")
    if not folder or temp is None:
        raise SystemExit("no run folder or temperature")
    print("estimate: .noise of the amplify connection plus kT/C, not a periodic noise analysis")
    result, device = figures(folder, float(temp))
    print(f"least saturation margin: {device}")
    for name, value in result.items():
        print(f"{name} = {value:.5g}")


if __name__ == "__main__":
    main()
