"""Post script of the noise bench: input-referred noise, an estimate from .noise plus kT/C."""

import os
import sys
from pathlib import Path

from oshcyc import measure, operating

SAMPLE_CAP = 1e-12
# the plan's bound on the summing-node capacitance, taken until the node is measured
SUM_CAP = 0.11e-12
FEEDBACK_CAP = 0.5e-12


def figures(folder, temp_c):
    folder = Path(folder)
    values, devices = operating.read(folder / "op.txt")
    faults = operating.check(values, devices)
    if faults:
        raise measure.MeasureError("operating point: " + "; ".join(faults))
    data = measure.read_wrdata(folder / "noise.txt", 1)
    out_rms = measure.integrate_noise(data[:, 0], data[:, 1])
    return {
        "opamp_out_uv": 1e6 * out_rms,
        "ktc_uv": 1e6 * (2 * measure.ktc_v2(SAMPLE_CAP, temp_c)) ** 0.5,
        "reset_uv": 1e6 * (2 * measure.BOLTZMANN * (temp_c + 273.15) * SUM_CAP) ** 0.5 / FEEDBACK_CAP,
        "vin_uv": measure.input_noise_uv(out_rms, SAMPLE_CAP, temp_c, SUM_CAP, FEEDBACK_CAP),
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else None)
    temp = os.environ.get("SIGNOFF_TEMP")
    if not folder or temp is None:
        raise SystemExit("no run folder or temperature")
    print("estimate: .noise of the amplify connection plus kT/C, not a periodic noise analysis")
    for name, value in figures(folder, float(temp)).items():
        print(f"{name} = {value:.5g}")


if __name__ == "__main__":
    main()
