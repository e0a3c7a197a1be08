"""Post script of the loop bench: margins of the differential and CM loops."""

import os
import sys
from pathlib import Path

import numpy as np

from oshcyc import measure, operating

BETA = 0.45


def loop_gain(path):
    data = measure.read_wrdata(path, 1)
    if data.shape[1] != 3:
        raise measure.MeasureError(f"{path}: expected frequency, real and imaginary columns")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def figures(folder):
    folder = Path(folder)
    values, devices = operating.read(folder / "op.txt")
    faults = operating.check(values, devices)
    if faults:
        raise measure.MeasureError("operating point: " + "; ".join(faults))
    frequency, dm = loop_gain(folder / "loop_dm.txt")
    margin, unity = measure.phase_margin(frequency, dm)
    cm_frequency, cm = loop_gain(folder / "loop_cm.txt")
    cm_margin, cm_unity = measure.phase_margin(cm_frequency, cm)
    step = measure.read_wrdata(folder / "step.txt", 1)
    shoot = measure.overshoot_pct(step[:, 0], step[:, 1], step[0, 0] + 0.1 * (step[-1, 0] - step[0, 0]))
    return {
        "pm_deg": margin,
        "unity_mhz": unity / 1e6,
        "gbw_mhz": unity / 1e6 / BETA,
        "dc_gain_db": 20 * np.log10(abs(dm[0]) / BETA),
        "cm_pm_deg": cm_margin,
        "cm_unity_mhz": cm_unity / 1e6,
        "overshoot_pct": shoot,
        "cm_err_mv": 1e3 * values["cm_err"],
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else None)
    if not folder:
        raise SystemExit("no run folder")
    for name, value in figures(folder).items():
        print(f"{name} = {value:.5g}")


if __name__ == "__main__":
    main()
