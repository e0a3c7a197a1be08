"""CPU time of every bench run of a sign-off run, read from its logs, as an RST table.

Command benches print cpu_s (ngspice's user and system time); plain decks end with
ngspice's own elapsed time, which for one thread on an unloaded core is its CPU time.
"""

import re
import sys
from pathlib import Path

from oshcyc.measure import MeasureError

CPU = re.compile(r"^cpu_s = ([0-9.eE+-]+)\s*$", re.MULTILINE)
ELAPSED = re.compile(r"^Total elapsed time \(seconds\) = ([0-9.eE+-]+)", re.MULTILINE)


def run_seconds(folder):
    folder = Path(folder)
    command = folder / "command.log"
    if command.is_file():
        found = CPU.findall(command.read_text())
        if found:
            return float(found[-1]), "cpu_s"
    deck = folder / "run.log"
    if deck.is_file():
        found = ELAPSED.findall(deck.read_text())
        if found:
            return float(found[-1]), "elapsed"
    raise MeasureError(f"{folder}: no CPU or elapsed time in its logs")


def collect(spec):
    rows = []
    for bench in sorted(p for p in Path(spec).iterdir() if p.is_dir()):
        for run in sorted(p for p in bench.iterdir() if p.is_dir()):
            try:
                seconds, kind = run_seconds(run)
            except MeasureError:
                seconds, kind = None, "none"
            rows.append((bench.name, run.name, seconds, kind))
    if not rows:
        raise MeasureError(f"{spec}: no bench runs")
    return rows


def table(rows):
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Bench", "     - Run", "     - Seconds",
             "     - From"]
    for bench, run, seconds, kind in rows:
        value = "no time in the log" if seconds is None else f"{seconds:.0f}"
        lines += [f"   * - {bench}", f"     - {run}", f"     - {value}", f"     - {kind}"]
    total = sum(r[2] for r in rows if r[2] is not None)
    lines += ["", f"Sum over the runs with a time: {total / 60:.0f} CPU minutes."]
    return "\n".join(lines)


if __name__ == "__main__":
    print(table(collect(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/oshcyc/spec")))
