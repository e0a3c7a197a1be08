"""Post script of the loop bench: margins of the differential and CM loops.

The loop is cut at the op-amp outputs. A series voltage injection and a shunt
current injection at the cut give the loop gain by Middlebrook's general feedback
theorem, T = (Tv Ti - 1)/(Tv + Ti + 2), with Tv = -v(amplifier side)/v(network side)
and Ti = i(into the amplifier)/i(into the network).
"""

import os
import sys
from pathlib import Path

import numpy as np

from oshcyc import measure, operating

BETA = 0.45
PROBES = 6


def read_injection(path, mode):
    """Amplifier-side and network-side voltages and the probe current, in one mode.

    Columns are v(oa_outp) v(oa_outn) v(outp) v(outn) i(vprobep) i(vproben), each complex.
    """
    data = measure.read_wrdata(path, PROBES)
    if data.shape[1] != 1 + 2 * PROBES:
        raise measure.MeasureError(f"{path}: expected {PROBES} complex vectors")
    frequency = data[:, 0]
    value = [data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k] for k in range(PROBES)]
    if mode == "dm":
        combine = lambda p, n: (p - n) / 2
    elif mode == "cm":
        combine = lambda p, n: (p + n) / 2
    else:
        raise ValueError(mode)
    return frequency, combine(value[0], value[1]), combine(value[2], value[3]), combine(value[4], value[5])


def loop_gain(voltage_run, current_run, injected=0.5):
    """Loop gain from the voltage-injection and current-injection runs of one mode.

    Each run is (amplifier-side voltage, network-side voltage, probe current), the
    probe current flowing from the network side into the amplifier side; `injected`
    is the shunt current of the current run in that mode.
    """
    amplifier_v, network_v, _ = voltage_run
    _, _, into_amplifier = current_run
    tv = -amplifier_v / network_v
    ti = into_amplifier / (injected - into_amplifier)
    return (tv * ti - 1) / (tv + ti + 2)


def mode_gain(folder, mode):
    folder = Path(folder)
    frequency, *voltage = read_injection(folder / f"{mode}_voltage.txt", mode)
    other, *current = read_injection(folder / f"{mode}_current.txt", mode)
    if len(other) != len(frequency) or np.any(other != frequency):
        raise measure.MeasureError(f"{mode}: the two injections have different frequencies")
    return frequency, loop_gain(voltage, current)


def figures(folder, judged=True):
    """Figures of a run and the device with the least saturation margin; an operating
    point that fails its check raises unless `judged` is false, as in the records."""
    folder = Path(folder)
    values, devices = operating.read(folder / "op.txt")
    faults = operating.check(values, devices, margin=operating.SATURATION_MARGIN)
    if faults and judged:
        raise measure.MeasureError("operating point: " + "; ".join(faults))
    frequency, dm = mode_gain(folder, "dm")
    margin, unity = measure.phase_margin(frequency, dm)
    cm_frequency, cm = mode_gain(folder, "cm")
    cm_margin, cm_unity = measure.phase_margin(cm_frequency, cm)
    step = measure.read_wrdata(folder / "step.txt", 1)
    shoot = measure.overshoot_pct(step[:, 0], step[:, 1], step[0, 0] + 0.1 * (step[-1, 0] - step[0, 0]))
    least, device = operating.least_margin(devices)
    return {
        "pm_deg": margin,
        "unity_mhz": unity / 1e6,
        "gbw_mhz": unity / 1e6 / BETA,
        "dc_gain_db": 20 * np.log10(abs(dm[0]) / BETA),
        "cm_pm_deg": cm_margin,
        "cm_unity_mhz": cm_unity / 1e6,
        "overshoot_pct": shoot,
        "cm_err_mv": 1e3 * values["cm_err"],
        "sat_margin_mv": 1e3 * least,
    }, device


def main():
    folder = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else None)
    if not folder:
        raise SystemExit("no run folder")
    result, device = figures(folder)
    print(f"least saturation margin: {device}")
    for name, value in result.items():
        print(f"{name} = {value:.5g}")


if __name__ == "__main__":
    main()
