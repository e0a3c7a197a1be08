"""Tables of the verification record from the run folders of make crossings and make mismatch.

Run as ``python3 -m oshcyc.records [CROSSINGS] [MISMATCH]`` (default build/crossings and
build/mismatch). It prints reStructuredText for doc/verification.rst.
"""

import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

from oshcyc import kit, loop, noise, operating
from oshcyc.measure import MeasureError

CONFIG = kit.ROOT / "signoff" / "crossings" / "oshcyc_crossings.toml"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
LOGS = ("command.log", "post.log", "run.log")
RUN_FOLDER = re.compile(r"^(?P<corner>.+?)(_dc_code_(?P<code>\d+)(\.0)?)?(_sample_(?P<sample>\d+))?$")
RUN_LINE = re.compile(r"^(?P<bench>[a-z_]\w*) (?P<corner>[a-z_]\w*)( \w+=\d+)?: (?P<text>.*)$")
FIGURE_LIST = re.compile(r"^[A-Za-z_]\w*=")
ROW_LINE = re.compile(r"^row (?P<name>[A-Za-z_]\w*), (?P<verdict>[a-z]+)\b.*$")

# figures shown beside the rows, by bench
SHOWN = {
    "loop": ["pm_deg", "unity_mhz", "dc_gain_db", "cm_pm_deg", "cm_unity_mhz", "overshoot_pct",
             "cm_err_mv", "sat_margin_mv"],
    "noise": ["vin_uv", "opamp_out_uv", "ktc_uv", "out_core_extracted_uv", "out_pair_b_sampling_uv",
              "sat_margin_mv"],
    "comparator": ["offset_mv"],
    "phases": ["decode_errors", "glitch_count", "gap_min_ns", "bbm_a_sum_s_rst_ns", "bbm_b_sum_s_rst_ns",
               "bbm_mux_vin_mux_res_ns", "ref_delay_min_ns", "s_rst_margin_ns", "capture_to_reset_ns"],
    "cmstart": ["settle_operating_point_us", "settle_outputs_high_us", "settle_outputs_low_us",
                "settle_control_high_us", "settle_control_low_us", "settle_us"],
    "residue": ["gain_err_a_p1_pct", "gain_err_a_0_pct", "gain_err_a_m1_pct", "gain_err_b_p1_pct",
                "gain_err_b_0_pct", "gain_err_b_m1_pct", "offset_mv", "offset_b_mv", "memory_a_uv", "vcm_kick_mv",
                "cpu_s"],
    "convert": ["code", "code_err_lsb", "cm_err_mv", "cpu_s"],
}
MISMATCH = {
    "residue": ["gain_err_a_p1_pct", "gain_err_a_0_pct", "gain_err_a_m1_pct", "gain_err_b_p1_pct",
                "gain_err_b_0_pct", "gain_err_b_m1_pct", "offset_mv", "offset_b_mv"],
}


def read_figures(folder):
    """Every 'name = text' line of a run's logs, as {name: [text, ...]} in the order printed."""
    folder = Path(folder)
    found = {}
    for name in LOGS:
        path = folder / name
        if not path.is_file():
            continue
        for line in path.read_text(errors="replace").splitlines():
            match = FIGURE.match(line)
            if match:
                found.setdefault(match.group(1), []).append(match.group(2))
    return found


def numbers(figures, name):
    """The values printed under a name; a missing or garbled one raises."""
    if name not in figures:
        raise MeasureError(f"no {name}")
    try:
        values = [float(text) for text in figures[name]]
    except ValueError as error:
        raise MeasureError(f"{name} = {figures[name]} is not a number") from error
    if not all(math.isfinite(value) for value in values):
        raise MeasureError(f"{name} = {figures[name]} is not finite")
    return values


def worst(values):
    """The value of largest magnitude."""
    if not values:
        raise MeasureError("no values")
    return max(values, key=abs)


def spread(values):
    """Mean, sample standard deviation and the value of largest magnitude."""
    if len(values) < 2:
        raise MeasureError(f"{len(values)} samples give no spread")
    array = np.array(values, dtype=float)
    return float(array.mean()), float(array.std(ddof=1)), worst(values)


def runs(spec, bench):
    """Run folders of a bench as {(corner, sample, code): folder}."""
    found = {}
    folder = Path(spec) / bench
    if not folder.is_dir():
        return found
    for run in sorted(p for p in folder.iterdir() if p.is_dir()):
        match = RUN_FOLDER.match(run.name)
        sample = int(match.group("sample")) if match.group("sample") else 0
        code = int(match.group("code")) if match.group("code") else None
        found[(match.group("corner"), sample, code)] = run
    return found


def fmt(value):
    if isinstance(value, str):
        return value
    if value == int(value) and abs(value) < 1e6:
        return f"{int(value)}"
    return f"{value:.4g}"


def list_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines)


def run_line(out):
    """Commit and command of an out folder from its .run file."""
    path = Path(f"{out}.run")
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    commit, command = (path.read_text().splitlines() + ["", ""])[:2]
    if not commit or not command:
        raise MeasureError(f"{path}: no commit or command")
    return commit, command


def netlists(out):
    """signoff's line that names the blocks simulated from their schematics."""
    path = Path(f"{out}.log")
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.startswith("Not a sign-off.")]
    if not lines:
        raise MeasureError(f"{path}: no closing line")
    return lines[-1].split(";")[0].replace("Not a sign-off. ", "")


def crossing_rows(config=CONFIG):
    with open(config, "rb") as handle:
        table = tomllib.load(handle)
    corners = [entry["name"] for entry in table["corner"]]
    return corners, table["spec"]


def row_lines(out):
    """signoff's row lines in the log of an out folder, as {row: line}, in the order printed."""
    path = Path(f"{out}.log")
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        if not line.startswith("row "):
            continue
        match = ROW_LINE.match(line.strip())
        if not match:
            raise MeasureError(f"{path}: unread row line {line!r}")
        found[match.group("name")] = line.strip()
    return found


def missed(line):
    """True unless signoff's own line says the row was met."""
    return ROW_LINE.match(line).group("verdict") != "met"


def benches_of(command):
    """Bench names of a 'signoff sim CONFIG BENCH ... --option' command."""
    words = command.split()
    if words[:2] != ["signoff", "sim"] or len(words) < 4:
        raise MeasureError(f"not a signoff sim command: {command}")
    benches = []
    for word in words[3:]:
        if word.startswith("-"):
            break
        benches.append(word)
    return benches


def failed_runs(out):
    """(bench, corner, text) of every run that signoff's log gives without figures."""
    path = Path(f"{out}.log")
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    found = []
    for line in path.read_text(errors="replace").splitlines():
        match = RUN_LINE.match(line.strip())
        if match and not FIGURE_LIST.match(match.group("text")):
            found.append((match.group("bench"), match.group("corner"), match.group("text")))
    return found


def verdicts(out, rows):
    """(table rows, misses) of the rows whose benches an out folder ran, from its log.
    A row that the log does not name is listed as such."""
    _, command = run_line(out)
    ran = set(benches_of(command))
    lines = row_lines(out)
    table, misses = [], []
    for row in rows:
        if row["figure"].split(".", 1)[0] not in ran:
            continue
        line = lines.get(row["name"])
        if line is None:
            line = f"no row line for {row['name']} in {Path(out).name}.log"
            misses.append(line)
        elif missed(line):
            misses.append(line)
        table.append([Path(out).name, f"``{line}``"])
    return table, misses


def crossing_folders(root, bench):
    """Every run of a bench at the crossings, from whichever out folder ran it."""
    for out in ("blocks", "cmstart"):
        found = runs(Path(root) / out / "spec", bench)
        if found:
            return {corner: folder for (corner, _, _), folder in found.items()}
    return {}


def unjudged(folder, bench, temp):
    """Figures of a loop or noise run whose operating point failed its check, and the
    devices under the saturation margin."""
    values, devices = operating.read(Path(folder) / "op.txt")
    if bench == "loop":
        result, device = loop.figures(folder, judged=False)
    else:
        result, device = noise.figures(folder, temp, judged=False)
    under = sorted((abs(vds) - abs(vdsat), name) for name, (vds, vdsat) in devices.items()
                   if abs(vds) < abs(vdsat) + operating.SATURATION_MARGIN)
    return result, under


def crossings(root):
    root = Path(root)
    corners, rows = crossing_rows()
    temps = {}
    with open(CONFIG, "rb") as handle:
        for entry in tomllib.load(handle)["corner"]:
            temps[entry["name"]] = float(entry["temp"])
    out = []

    header = ["Run", "Command", "Commit", "Netlists"]
    table = []
    for name in ("blocks", "cmstart", "schematic"):
        base = root / name
        if not Path(f"{base}.run").is_file():
            continue
        commit, command = run_line(base)
        table.append([name, f"``{command}``", commit, netlists(base)])
    out.append(list_table(header, table))

    table, misses = [], []
    for name in ("blocks", "cmstart", "schematic"):
        base = root / name
        if not Path(f"{base}.run").is_file():
            continue
        found, missing = verdicts(base, rows)
        table += found
        misses += missing
    out.append(list_table(["Run", "signoff's row line"], table))

    table = []
    for bench, names in SHOWN.items():
        folders = crossing_folders(root, bench)
        for name in names:
            cells = [f"{bench}.{name}"]
            for corner in corners:
                folder = folders.get(corner)
                try:
                    cells.append(fmt(worst(numbers(read_figures(folder), name))) if folder else "not run")
                except MeasureError:
                    cells.append("none")
            table.append(cells)
    out.append(list_table(["Figure"] + corners, table))

    failed = []
    for name in ("blocks", "cmstart", "schematic"):
        base = root / name
        if Path(f"{base}.run").is_file():
            failed += [[name, bench, corner, text.replace("*", "\\*")[:300]]
                       for bench, corner, text in failed_runs(base)]
    if failed:
        out.append(list_table(["Run", "Bench", "Crossing", "signoff's line"], failed))

    table = []
    for out_name in ("blocks", "schematic"):
        for bench in ("loop", "noise"):
            for (corner, _, _), folder in sorted(runs(root / out_name / "spec", bench).items()):
                try:
                    result, under = unjudged(folder, bench, temps[corner])
                except MeasureError as error:
                    table.append([out_name, bench, corner, "unreadable", str(error), "", ""])
                    continue
                if not under:
                    continue
                least, device = under[0]
                main = f"pm {fmt(result['pm_deg'])} deg, cm pm {fmt(result['cm_pm_deg'])} deg" \
                    if bench == "loop" else f"vin {fmt(result['vin_uv'])} uV"
                table.append([out_name, bench, corner, str(len(under)), f"``{device}``",
                              f"{1e3 * least:.1f}", main])
    if table:
        out.append(list_table(["Run", "Bench", "Crossing", "Devices under 50 mV", "Least",
                               "Least margin (mV)", "Figures read past the operating-point check"], table))

    # the extracted core's devices are renumbered fingers, so only the schematic names them
    table = []
    if (root / "schematic" / "spec" / "loop").is_dir():
        for corner in corners:
            try:
                under = devices_under(root, corner)
            except MeasureError as error:
                table.append([corner, "unreadable", str(error)])
                continue
            table += [[corner, f"``{name}``", f"{margin:.1f}"] for margin, name in under]
    if table:
        out.append(list_table(["Crossing", "Device (schematic loop run)", "vds above vdsat (mV)"], table))
    return "\n\n".join(out), misses


def devices_under(root, corner, bench="loop", out_name="schematic"):
    """Devices under the saturation margin in one run, least first, as (margin_mv, name)."""
    found = runs(Path(root) / out_name / "spec", bench)
    folder = next((f for (c, _, _), f in found.items() if c == corner), None)
    if folder is None:
        raise MeasureError(f"no {bench} run at {corner} in {out_name}")
    _, devices = operating.read(folder / "op.txt")
    return sorted((1e3 * (abs(vds) - abs(vdsat)), name) for name, (vds, vdsat) in devices.items()
                  if abs(vds) < abs(vdsat) + operating.SATURATION_MARGIN)


def mismatch(root):
    root = Path(root)
    out = []
    header = ["Run", "Command", "Commit", "Netlists"]
    table = []
    for name in ("residue", "convert"):
        base = root / name
        if Path(f"{base}.run").is_file():
            commit, command = run_line(base)
            table.append([name, f"``{command}``", commit, netlists(base)])
    out.append(list_table(header, table))

    table = []
    for name in ("residue", "convert"):
        base = root / name
        if Path(f"{base}.run").is_file():
            table += [[name, f"``{line}``"] for line in row_lines(base).values()]
    if table:
        out.append(list_table(["Run", "signoff's row line"], table))

    found = runs(root / "residue" / "spec", "residue")
    if found:
        samples = sorted(sample for (_, sample, _) in found if sample)
        table = []
        for name in MISMATCH["residue"]:
            nominal = [f for (_, sample, _), f in found.items() if sample == 0]
            cells = [name]
            try:
                cells.append(fmt(numbers(read_figures(nominal[0]), name)[0]) if nominal else "not run")
            except MeasureError:
                cells.append("none")
            values, missing = [], 0
            for sample in samples:
                folder = next(f for (_, s, _), f in found.items() if s == sample)
                try:
                    values.append(numbers(read_figures(folder), name)[0])
                except MeasureError:
                    missing += 1
            try:
                mean, sigma, far = spread(values)
                cells += [fmt(mean), fmt(sigma), fmt(far)]
            except MeasureError:
                cells += ["none"] * 3
            cells.append(f"{len(values)} of {len(samples)}")
            table.append(cells)
        out.append(list_table(["Figure", "Without mismatch", "Mean", "Sigma", "Worst", "Samples"], table))

    found = runs(root / "convert" / "spec", "convert")
    if found:
        samples = sorted({sample for (_, sample, _) in found})
        codes = sorted({code for (_, _, code) in found if code is not None})
        table, pooled = [], []
        for code in codes:
            cells, values = [str(code)], []
            for sample in samples:
                folder = found.get(("typical", sample, code))
                if folder is None:
                    cells.append("not run")
                    continue
                # code_err_lsb is a magnitude, so the signed error comes from the code
                try:
                    value = numbers(read_figures(folder), "code")[0] - code
                except MeasureError:
                    cells.append("run failed")
                    continue
                cells.append(fmt(value))
                if sample:
                    values.append(value)
            try:
                mean, sigma, far = spread(values)
                cells += [fmt(mean), fmt(sigma), fmt(far)]
            except MeasureError:
                cells += ["none"] * 3
            pooled += values
            table.append(cells)
        names = ["without mismatch" if sample == 0 else f"seed {sample}" for sample in samples]
        out.append(list_table(["dc_code"] + names + ["Mean", "Sigma", "Worst"], table))
        if len(pooled) > 1:
            mean, sigma, far = spread(pooled)
            out.append(f"Over all {len(pooled)} conversions with mismatch the code error (code less "
                       f"dc_code) has a mean of {mean:.2f} LSB, a sigma of {sigma:.2f} LSB and a worst "
                       f"of {fmt(far)} LSB.")
    return "\n\n".join(out)


def main(argv):
    crossing_root = Path(argv[1]) if len(argv) > 1 else kit.ROOT / "build" / "crossings"
    mismatch_root = Path(argv[2]) if len(argv) > 2 else kit.ROOT / "build" / "mismatch"
    if crossing_root.is_dir():
        text, misses = crossings(crossing_root)
        print(text)
        print()
        print("Rows that signoff's lines give as not met:")
        print()
        print("\n".join(f"* ``{line}``" for line in misses) or "none")
        print()
    if mismatch_root.is_dir():
        print(mismatch(mismatch_root))
    if not crossing_root.is_dir() and not mismatch_root.is_dir():
        raise SystemExit(f"neither {crossing_root} nor {mismatch_root} exists")


if __name__ == "__main__":
    main(sys.argv)
