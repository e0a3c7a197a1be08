"""Timing, glitch and decode figures of the phases bench, read from its waveform file.

Run as ``python3 -m oshcyc.phases [FILE]``. FILE defaults to phases.txt in
$SIGNOFF_DIR, written by ngspice's wrdata with wr_singlescale and wr_vecnames.
"""

import os
import sys
from pathlib import Path

import numpy as np

PAIRS = {
    "a_in": "a_in_b", "a_fb": "a_fb_b", "a_cso": "a_cso_b", "a_up": "a_up_b",
    "a_dn": "a_dn_b", "a_zero": "a_zero_b", "b_cso": "b_cso_b", "b_up": "b_up_b",
    "b_dn": "b_dn_b", "b_zero": "b_zero_b", "mux_vin": "mux_vin_b", "mux_res": "mux_res_b",
    "ph1": "ph1b", "ph2": "ph2b",
}
SINGLES = ("a_top", "a_sum", "b_top", "b_sum", "s_rst", "lclk")
DRIVES = tuple(PAIRS) + SINGLES
EARLY = ("a_top", "b_top")
INPUTS = ("clk", "track", "q_hi", "qb_lo")
OUTPUTS = ("dec_up", "dec_dn")

# drives whose switches share a node, so one must be off before the other turns on
SHARED = (
    ("a_top", "a_sum"), ("b_top", "b_sum"), ("a_sum", "b_sum"),
    ("a_in", "a_cso", "a_up", "a_dn", "a_zero"), ("a_in", "a_fb"),
    ("b_cso", "b_up", "b_dn", "b_zero"), ("ph1", "ph2"),
)
MUX = ("mux_vin", "mux_res")
REFERENCES = ("a_up", "a_dn", "a_zero", "b_up", "b_dn", "b_zero")

# switches by the signal node that they share; reference, vcm and vcmi nodes are left
# out, and so is the output, where every switch ends on the op-amp's own drive
NODES = {
    "a_tp": ("a_top", "a_sum"),
    "b_tp": ("b_top", "b_sum"),
    "sp": ("a_sum", "b_sum", "s_rst"),
    "a_cs": ("a_in", "a_cso", "a_up", "a_dn", "a_zero"),
    "a_cf": ("a_in", "a_fb"),
    "b_cs": ("b_cso", "b_up", "b_dn", "b_zero"),
    "cmp": MUX,
    "cmfb": ("ph1", "ph2"),
}

# bottom-plate sampling: the early drive opens first, then these
SAMPLING = {"a_top": ("a_in", "a_cso", "a_fb"), "b_top": ("b_cso",)}

WINDOW_BEFORE_NS = 1.0
WINDOW_SHARE = 0.25


def read(path):
    """Columns of a wrdata file as arrays keyed by net name (v(x) becomes x)."""
    path = Path(path)
    lines = path.read_text().split("\n")
    names = [name[2:-1] if name.startswith("v(") and name.endswith(")") else name
             for name in lines[0].split()]
    if not names or names[0] != "time":
        raise ValueError(f"{path}: first line is not a header starting with time")
    rows = [line.split() for line in lines[1:] if line.strip()]
    if len(rows) < 10:
        raise ValueError(f"{path}: only {len(rows)} rows")
    if any(len(row) != len(names) for row in rows):
        raise ValueError(f"{path}: rows do not match the {len(names)} columns of the header")
    data = np.array(rows, dtype=float)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: values that are not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise ValueError(f"{path}: time does not increase")
    return {name: data[:, i] for i, name in enumerate(names)}


def level_at(time, values, instant):
    return float(np.interp(instant, time, values))


def _crossing(time, values, start, stop, level):
    """Time where values cross level between sample indices start and stop (inclusive)."""
    segment = values[start:stop + 1] - level
    for i in range(len(segment) - 1):
        if segment[i] == 0:
            return time[start + i]
        if segment[i] * segment[i + 1] < 0:
            share = segment[i] / (segment[i] - segment[i + 1])
            return time[start + i] + share * (time[start + i + 1] - time[start + i])
    return time[stop]


def events(time, values, vdd):
    """Full transitions and glitches of one net.

    A transition goes from below 10% of vdd to above 90% or back, and is timed at 50%.
    A glitch leaves a 10% band around a rail and returns to the same rail.
    """
    low, high = 0.1 * vdd, 0.9 * vdd
    band = np.where(values < low, -1, np.where(values > high, 1, 0))
    starts = np.concatenate(([0], np.flatnonzero(np.diff(band)) + 1))
    ends = np.concatenate((starts[1:] - 1, [len(band) - 1]))
    rails = [(band[s], s, e) for s, e in zip(starts, ends) if band[s] != 0]
    transitions, glitches = [], []
    for (side, _, end), (next_side, begin, _) in zip(rails, rails[1:]):
        if side == next_side:
            glitches.append(time[end])
            continue
        rising = next_side > side
        t50 = _crossing(time, values, end, begin, 0.5 * vdd)
        t10 = _crossing(time, values, end, begin, low)
        t90 = _crossing(time, values, end, begin, high)
        transitions.append((t50, rising, abs(t90 - t10)))
    return transitions, glitches


def expected(phase, track, decision):
    """Level of every drive in the middle of a half-period.

    phase is 1 or 2, track the tracking state of the half, decision +1, 0 or -1.
    """
    amplify = not track
    levels = {"a_in": track, "a_fb": amplify, "mux_vin": track, "mux_res": amplify,
              "lclk": False, "s_rst": False}
    if phase == 1:
        levels.update(ph1=True, ph2=False, a_top=True, b_top=False, a_cso=amplify,
                      a_sum=False, b_cso=False, b_sum=True)
        a_on, b_on = False, True
    else:
        levels.update(ph1=False, ph2=True, a_top=track, b_top=amplify, a_cso=False,
                      a_sum=amplify, b_cso=amplify, b_sum=track)
        a_on, b_on = amplify, track
    for side, on in (("a", a_on), ("b", b_on)):
        levels[f"{side}_up"] = on and decision == 1
        levels[f"{side}_dn"] = on and decision == -1
        levels[f"{side}_zero"] = on and decision == 0
    return levels


def gap_level(name, before, track_before, track_after):
    """Level of a drive in the gap between two halves."""
    if name == "lclk":
        return True
    if name == "s_rst":
        return True
    if name == "b_sum":
        # pair B stays on the summing nodes in the gaps inside the track, so the reset
        # there returns its top plates to vcmi too
        return track_before and track_after
    if name in MUX:
        return before[name]
    return False


class Halves:
    """Clock edges, tracking state and held decision of every half-period."""

    def __init__(self, waves, vdd):
        time = waves["time"]
        edges, _ = events(time, waves["clk"], vdd)
        if len(edges) < 4:
            raise ValueError(f"only {len(edges)} clock edges")
        self.start = [t for t, _, _ in edges]
        self.phase = [1 if rising else 2 for _, rising, _ in edges]
        self.track = [level_at(time, waves["track"], t) > 0.5 * vdd for t in self.start]
        spans = np.diff(self.start)
        self.half = float(np.median(spans))
        if np.any(np.abs(spans - self.half) > 0.02 * self.half):
            raise ValueError("clock halves are not even")
        self.end = time[-1]


def _window(halves, index):
    begin = halves.start[index] - WINDOW_BEFORE_NS * 1e-9
    return begin, halves.start[index] + WINDOW_SHARE * halves.half


def _in(items, window, rising=None):
    return [item for item in items if window[0] <= item[0] <= window[1]
            and (rising is None or item[1] == rising)]


def _edge(found, name, window, rising):
    hits = _in(found[name][0], window, rising)
    return hits[0][0] if len(hits) == 1 else None


def _off(found, name, window, latest=True):
    """Time a switch is off: its nmos drive falls and its pmos drive rises."""
    times = [_edge(found, name, window, False)]
    if name in PAIRS:
        times.append(_edge(found, PAIRS[name], window, True))
    if None in times:
        return None
    return max(times) if latest else min(times)


def _on(found, name, window):
    times = [_edge(found, name, window, True)]
    if name in PAIRS:
        times.append(_edge(found, PAIRS[name], window, False))
    return None if None in times else min(times)


def on_intervals(waves, found, name, vdd):
    """Spans in which a switch conducts: its nmos drive is high or its pmos drive low.

    Edges are the drives' 50% crossings. A span open at either end of the record
    starts or stops at that end."""
    time = waves["time"]
    spans = []
    for net, on_high in [(name, True)] + ([(PAIRS[name], False)] if name in PAIRS else []):
        transitions, _ = found[net]
        start = time[0] if (waves[net][0] > 0.5 * vdd) == on_high else None
        for moment, rising, _ in transitions:
            if rising == on_high:
                start = moment if start is None else start
            elif start is not None:
                spans.append((start, moment))
                start = None
        if start is not None:
            spans.append((start, time[-1]))
    spans.sort()
    merged = []
    for begin, end in spans:
        if merged and begin <= merged[-1][1]:
            merged[-1] = (merged[-1][0], max(end, merged[-1][1]))
        else:
            merged.append((begin, end))
    return merged


def separation(first, second, span):
    """Least time from one switch opening to the other closing, within span.

    Negative when the two conduct together, by the length of that overlap. None when
    no edge of the two lies in the span."""
    low, high = span
    found = []
    for a_begin, a_end in first:
        for b_begin, b_end in second:
            overlap = min(a_end, b_end) - max(a_begin, b_begin)
            if overlap > 0:
                if min(a_end, b_end) >= low and max(a_begin, b_begin) <= high:
                    found.append(-overlap)
                continue
            for off, on in ((a_end, b_begin), (b_end, a_begin)):
                if on >= off and low <= off <= high and low <= on <= high:
                    found.append(on - off)
    return min(found) if found else None


def break_before_make(waves, found, span, vdd, track_gaps=()):
    """Margin of every pair of switches that share a node, keyed by figure name.

    The reset pulses in track_gaps, (start, stop) spans of the gaps inside the track,
    meet b_sum on purpose and are left out of its margin against s_rst."""
    margins = {}
    for switches in NODES.values():
        for index, first in enumerate(switches):
            for second in switches[index + 1:]:
                name = f"bbm_{first}_{second}_ns"
                if name in margins:
                    continue
                intervals = {switch: on_intervals(waves, found, switch, vdd) for switch in (first, second)}
                if {first, second} == {"b_sum", "s_rst"}:
                    intervals["s_rst"] = [(begin, end) for begin, end in intervals["s_rst"]
                                          if not any(low <= (begin + end) / 2 <= high for low, high in track_gaps)]
                value = separation(intervals[first], intervals[second], span)
                if value is None:
                    raise ValueError(f"no edge of {first} against {second}")
                margins[name] = value * 1e9
    return margins


def measure(waves, vdd=None):
    """Figures of one run, as a dict of name to value."""
    missing = [name for name in ("time",) + INPUTS + OUTPUTS + DRIVES + tuple(PAIRS.values())
               if name not in waves]
    if missing:
        raise ValueError(f"missing nets: {' '.join(missing)}")
    time = waves["time"]
    if vdd is None:
        vdd = float(np.median(waves["vdd_block"])) if "vdd_block" in waves else None
    if vdd is None or not 0.5 < vdd < 2.0:
        raise ValueError(f"supply {vdd} out of range")
    halves = Halves(waves, vdd)
    found = {name: events(time, waves[name], vdd)
             for name in DRIVES + tuple(PAIRS.values()) + OUTPUTS}

    # decision held in each half
    decision, bits, valid = [], [], []
    held = None
    for k in range(len(halves.start)):
        mid = halves.start[k] + halves.half / 2
        if k > 0 and not (halves.track[k - 1] and halves.track[k]):
            window = _window(halves, k)
            rise = _edge(found, "ph1" if halves.phase[k] == 1 else "ph2", window, True)
            if rise is None:
                held = None
            else:
                up = level_at(time, waves["q_hi"], rise) > 0.5 * vdd
                dn = level_at(time, waves["qb_lo"], rise) > 0.5 * vdd
                held = (up, dn)
        bits.append(held)
        decision.append(None if held is None else (held[0] and not held[1]) - (held[1] and not held[0]))
        valid.append(k > 0 and held is not None and mid < halves.end)

    figures = {"decode_errors": 0, "glitch_count": 0}
    levels = []
    for k in range(len(halves.start)):
        if not valid[k]:
            levels.append(None)
            continue
        lv = expected(halves.phase[k], halves.track[k], decision[k])
        levels.append(lv)
        mid = halves.start[k] + halves.half / 2
        for name in DRIVES + OUTPUTS:
            if name in OUTPUTS:
                want = bits[k][0] if name == "dec_up" else bits[k][1]
            else:
                want = lv[name]
            checks = [(name, want)] + ([(PAIRS[name], not want)] if name in PAIRS else [])
            for net, level in checks:
                value = level_at(time, waves[net], mid)
                if not (value > 0.9 * vdd if level else value < 0.1 * vdd):
                    figures["decode_errors"] += 1

    checked = [k for k in range(1, len(levels)) if levels[k] and levels[k - 1]]
    if not checked:
        raise ValueError("no gap between two checked halves")
    first = halves.start[checked[0] - 1] + halves.half / 2
    last = halves.start[checked[-1]] + halves.half / 2
    windows = {k: _window(halves, k) for k in checked}

    # every transition inside the checked span must be one the table asks for
    for name in DRIVES + tuple(PAIRS.values()):
        base = next((n for n, b in PAIRS.items() if b == name), name)
        transitions, glitches = found[name]
        figures["glitch_count"] += int(sum(first <= t <= last for t in glitches))
        counted = 0
        for k in checked:
            before, after = levels[k - 1], levels[k]
            middle = gap_level(base, before, halves.track[k - 1], halves.track[k])
            want = int(before[base] != middle) + int(middle != after[base])
            got = len(_in(transitions, windows[k]))
            counted += got
            figures["glitch_count"] += max(0, got - want)
            figures["decode_errors"] += max(0, want - got)
        inside = int(sum(first <= t <= last for t, _, _ in transitions))
        figures["glitch_count"] += inside - counted

    # gaps between switches that share a node
    gaps, gaps_main, mux_gaps = [], [], []
    for k in checked:
        before, after, window = levels[k - 1], levels[k], windows[k]
        for group, into in [(g, gaps) for g in SHARED] + [(MUX, mux_gaps)]:
            for off in group:
                for on in group:
                    if off == on or not before[off] or not after[on]:
                        continue
                    t_off, t_on = _off(found, off, window), _on(found, on, window)
                    if t_off is None or t_on is None:
                        figures["decode_errors"] += 1
                        continue
                    into.append(t_on - t_off)
                    if into is gaps and off not in EARLY and on not in REFERENCES:
                        gaps_main.append(t_on - t_off)

    # early lead at each bottom-plate opening
    leads = []
    for k in checked:
        before, window = levels[k - 1], windows[k]
        for early, mains in SAMPLING.items():
            if not before[early]:
                continue
            t_early = _edge(found, early, window, False)
            for main in mains:
                if not before[main] or t_early is None:
                    continue
                first_off = _off(found, main, window, latest=False)
                last_off = _off(found, main, window, latest=True)
                if first_off is None:
                    figures["decode_errors"] += 1
                    continue
                leads += [first_off - t_early, last_off - t_early]

    # latch clock against the capture, and the summing-node reset
    margins, reset_start, reset_end = [], [], []
    for k in checked:
        window = windows[k]
        rise = _edge(found, "ph1" if halves.phase[k] == 1 else "ph2", window, True)
        if not (halves.track[k - 1] and halves.track[k]):
            fall = [t for t, rising, _ in _in(found["lclk"][0], window, False) if rise and t > rise]
            if rise is None or not fall:
                figures["decode_errors"] += 1
            else:
                margins.append(fall[0] - rise)
        start = _edge(found, "s_rst", window, True)
        stop = _edge(found, "s_rst", window, False)
        phase_fall = _edge(found, "ph1" if halves.phase[k] == 2 else "ph2", window, False)
        if None in (start, stop, phase_fall, rise):
            figures["decode_errors"] += 1
        else:
            reset_start.append(start - phase_fall)
            reset_end.append(rise - stop)

    # reference drives wait after the phase rise and open with its fall
    ref_delays, ref_lags = [], []
    for k in checked:
        after, window = levels[k], windows[k]
        phase = "ph1" if halves.phase[k] == 1 else "ph2"
        ending = "ph2" if halves.phase[k] == 1 else "ph1"
        for name in REFERENCES:
            if after[name] and not levels[k - 1][name]:
                t_ref, t_phase = _on(found, name, window), _on(found, phase, window)
                if None in (t_ref, t_phase):
                    figures["decode_errors"] += 1
                else:
                    ref_delays.append(t_ref - t_phase)
            if levels[k - 1][name]:
                t_ref, t_phase = _off(found, name, window), _off(found, ending, window)
                if None in (t_ref, t_phase):
                    figures["decode_errors"] += 1
                else:
                    ref_lags.append(t_ref - t_phase)

    edge_times = {}
    for name in DRIVES + tuple(PAIRS.values()):
        times = [edge for t, _, edge in found[name][0] if first <= t <= last]
        if times:
            edge_times[name] = max(times)

    for label, items in (("gap", gaps), ("gap_main", gaps_main), ("lead", leads),
                         ("capture margin", margins), ("reset", reset_start), ("mux gap", mux_gaps),
                         ("reference delay", ref_delays), ("reference opening", ref_lags),
                         ("edge", edge_times)):
        if not items:
            raise ValueError(f"no {label} found")
    figures.update({
        "gap_min_ns": float(min(gaps)) * 1e9,
        "gap_max_ns": max(gaps_main) * 1e9,
        "early_lead_min_ns": min(leads) * 1e9,
        "early_lead_max_ns": max(leads) * 1e9,
        "capture_to_reset_ns": min(margins) * 1e9,
        "s_rst_start_ns": min(reset_start) * 1e9,
        "s_rst_margin_ns": min(reset_end) * 1e9,
        "mux_gap_ns": min(mux_gaps) * 1e9,
        "ref_delay_min_ns": min(ref_delays) * 1e9,
        "ref_delay_max_ns": max(ref_delays) * 1e9,
        "ref_off_lag_max_ns": max(ref_lags) * 1e9,
        "edge_max_ns": max(edge_times.values()) * 1e9,
        "halves_checked": len(checked) + 1,
    })
    track_gaps = [(halves.start[k] - halves.half / 2, halves.start[k] + halves.half / 2)
                  for k in range(1, len(halves.start)) if halves.track[k - 1] and halves.track[k]]
    figures.update(break_before_make(waves, found, (first, last), vdd, track_gaps))
    figures["edges"] = edge_times
    return figures


def failures(figures):
    """Reasons to fail the run: an overlap of two switches, a decode error or a glitch."""
    found = [f"{name} = {value:.4f}" for name, value in figures.items()
             if name.startswith("bbm_") and value < 0]
    for name in ("decode_errors", "glitch_count"):
        if figures[name]:
            found.append(f"{name} = {figures[name]}")
    return found


def report(figures, out=None):
    out = out or sys.stdout
    for name, value in figures.items():
        if name == "edges":
            continue
        if isinstance(value, int):
            print(f"{name} = {value}", file=out)
        else:
            print(f"{name} = {value:.4f}", file=out)
    for name, value in sorted(figures["edges"].items()):
        print(f"edge time of {name}: {value * 1e12:.0f} ps", file=out)


def main(argv):
    if len(argv) > 1:
        path = Path(argv[1])
    else:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise SystemExit("phases: no file given and SIGNOFF_DIR is not set")
        path = Path(folder) / "phases.txt"
    figures = measure(read(path))
    report(figures)
    wrong = failures(figures)
    if wrong:
        print("phases: " + ", ".join(wrong), file=sys.stderr)
        raise SystemExit(1)


if __name__ == "__main__":
    main(sys.argv)
