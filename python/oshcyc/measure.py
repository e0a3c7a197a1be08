"""Measurements on ngspice output: codes, power, settling, noise and loop margins."""

import math
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
FULL_SCALE = 1.0
LSB_COUNT = 1024


class MeasureError(ValueError):
    """An input that a measurement cannot use."""


def read_wrdata(path, columns):
    """Read an ngspice wrdata file of `columns` vectors into an array of x and y columns.

    wrdata repeats the scale before every vector, and a complex vector takes two
    columns (real, imaginary) after its scale.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(x) for x in fields]
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: not a number row") from error
        if len(values) % columns:
            raise MeasureError(f"{path}:{number}: {len(values)} fields for {columns} vectors")
        width = len(values) // columns
        scale = values[0]
        if any(values[k * width] != scale for k in range(columns)):
            raise MeasureError(f"{path}:{number}: scale columns disagree")
        row = [scale]
        for k in range(columns):
            row += values[k * width + 1:(k + 1) * width]
        rows.append(row)
    if len(rows) < 2:
        raise MeasureError(f"{path} holds {len(rows)} rows")
    if len({len(r) for r in rows}) != 1:
        raise MeasureError(f"{path}: rows of unequal length")
    return np.array(rows)


def read_vcd(path):
    """Read a one-bit-per-signal VCD (as ngspice's eprvcd writes) into {name: [(time_s, bit)]}."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    scale = None
    codes = {}
    changes = {}
    time = 0.0
    units = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
    text = path.read_text()
    header, _, body = text.partition("$enddefinitions")
    words = header.split()
    for index, word in enumerate(words):
        if word == "$timescale":
            token = words[index + 1]
            digits = "".join(ch for ch in token if ch.isdigit()) or "1"
            unit = token[len(digits):] or words[index + 2]
            if unit not in units:
                raise MeasureError(f"{path}: timescale {token!r}")
            scale = int(digits) * units[unit]
        if word == "$var":
            code, name = words[index + 3], words[index + 4]
            codes[code] = name
            changes[name] = []
    if scale is None or not codes:
        raise MeasureError(f"{path}: no timescale or no signals")
    for token in body.split():
        if token.startswith("#"):
            if not token[1:].isdigit():
                raise MeasureError(f"{path}: time stamp {token!r}")
            time = int(token[1:]) * scale
        elif token[0] in "01xXzZ" and token[1:] in codes:
            bit = {"0": 0, "1": 1}.get(token[0])
            changes[codes[token[1:]]].append((time, bit))
        elif token.startswith("$") or token in ("$end",):
            continue
        else:
            raise MeasureError(f"{path}: token {token!r} not understood")
    return changes


def value_at(changes, name, time):
    """Bit of one VCD signal at a time; an unknown bit raises."""
    if name not in changes:
        raise MeasureError(f"no signal {name}")
    bit = None
    for stamp, value in changes[name]:
        if stamp > time:
            break
        bit = value
    if bit is None:
        raise MeasureError(f"{name} is unknown at {time:.4g} s")
    return bit


def first_rise(changes, name, after=0.0):
    """Time of the first 0-to-1 change of a signal after a given time."""
    if name not in changes:
        raise MeasureError(f"no signal {name}")
    previous = None
    for stamp, value in changes[name]:
        if stamp > after and previous == 0 and value == 1:
            return stamp
        previous = value
    raise MeasureError(f"{name} never rises after {after:.4g} s")


def read_code(changes, prefix="code", width=10, valid="valid", delay=1e-9):
    """Output word at the first rise of valid, MSB first in signals prefix9..prefix0."""
    moment = first_rise(changes, valid) + delay
    word = 0
    for bit in range(width - 1, -1, -1):
        word = (word << 1) | value_at(changes, f"{prefix}{bit}", moment)
    return word, moment


def code_error(code, expected):
    return abs(int(code) - int(expected))


def input_for_code(code, vref=0.5):
    """Differential input at the centre of a code's bin."""
    return ((code + 0.75) / 512 - 1) * vref


def average_power(time, supplies, start, stop):
    """Mean power over [start, stop] from (voltage, current) waveform pairs.

    Current is the branch current into the supply source's positive node, as ngspice
    reports it, so a supply that delivers power has negative current.
    """
    time = np.asarray(time, dtype=float)
    if stop <= start:
        raise MeasureError("empty window")
    if time[0] > start or time[-1] < stop:
        raise MeasureError(f"window {start:.3g}..{stop:.3g} s outside {time[0]:.3g}..{time[-1]:.3g} s")
    grid = np.union1d(time[(time > start) & (time < stop)], [start, stop])
    total = np.zeros_like(grid)
    for voltage, current in supplies:
        volts = np.interp(grid, time, np.asarray(voltage, dtype=float))
        amps = np.interp(grid, time, np.asarray(current, dtype=float))
        total += -volts * amps
    return float(np.trapezoid(total, grid) / (stop - start))


def sample(time, signal, instant):
    time = np.asarray(time, dtype=float)
    if not time[0] <= instant <= time[-1]:
        raise MeasureError(f"{instant:.4g} s outside the waveform")
    return float(np.interp(instant, time, np.asarray(signal, dtype=float)))


def settle_error_pct(value, ideal, full_scale=FULL_SCALE):
    """Settling error as a share of full scale, in percent, with its sign."""
    return 100.0 * (value - ideal) / full_scale


def worst(values):
    """The value of largest magnitude, keeping its sign."""
    values = list(values)
    if not values:
        raise MeasureError("nothing to compare")
    return max(values, key=abs)


def ktc_v2(capacitance, temp_c):
    return BOLTZMANN * (temp_c + 273.15) / capacitance


def integrate_noise(frequency, density, start=1e3):
    """RMS over frequency of an output noise density in V/rtHz, from `start` up."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency is not increasing")
    if frequency[0] > start * 1.001:
        raise MeasureError(f"noise starts at {frequency[0]:.3g} Hz, above {start:.3g} Hz")
    if np.any(~np.isfinite(density)) or np.any(density < 0):
        raise MeasureError("noise density is negative or not finite")
    keep = frequency >= start * 0.999
    return math.sqrt(float(np.trapezoid(density[keep] ** 2, frequency[keep])))


def input_noise_uv(opamp_out_rms, sample_cap, temp_c, sum_cap=0.0, feedback_cap=0.5e-12):
    """Input-referred noise of the cyclic converter, an estimate.

    The input sample adds 2kT/C differentially. Each step adds the op-amp's output
    noise in the amplify connection, the next sample's 2kT/C, and the kT/C charge
    that the summing-node reset leaves on sum_cap, which reaches the output through
    the feedback capacitor as 2kT*Csum/Cf^2. Step k is divided by 2^k on its way to
    the input, so the steps add a third of one step.
    """
    sample_v2 = 2 * ktc_v2(sample_cap, temp_c)
    reset_v2 = 2 * BOLTZMANN * (temp_c + 273.15) * sum_cap / feedback_cap ** 2
    step_v2 = opamp_out_rms ** 2 + sample_v2 + reset_v2
    return 1e6 * math.sqrt(sample_v2 + step_v2 / 3)


def crossing(frequency, magnitude, level=1.0):
    """First frequency where a magnitude falls through `level`, interpolated in log-log."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    above = magnitude >= level
    if not above[0]:
        raise MeasureError("magnitude starts below the level")
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    if not len(falls):
        raise MeasureError("magnitude never falls through the level")
    k = falls[0]
    x0, x1 = math.log(frequency[k]), math.log(frequency[k + 1])
    y0, y1 = math.log(magnitude[k]), math.log(magnitude[k + 1])
    return math.exp(x0 + (math.log(level) - y0) * (x1 - x0) / (y1 - y0)), k


def phase_margin(frequency, loop_gain):
    """Phase margin in degrees and unity-gain frequency of a loop gain T (positive at DC)."""
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if np.real(loop_gain[0]) <= 0:
        raise MeasureError("loop gain is not positive at the lowest frequency")
    unity, k = crossing(frequency, np.abs(loop_gain))
    phase = np.unwrap(np.angle(loop_gain))
    share = (math.log(unity) - math.log(frequency[k])) / (math.log(frequency[k + 1]) - math.log(frequency[k]))
    at_unity = phase[k] + share * (phase[k + 1] - phase[k])
    return 180.0 + math.degrees(at_unity), unity


def overshoot_pct(time, signal, start):
    """Overshoot of a step response beyond its final value, in percent of the step."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    before = signal[time <= start]
    after = signal[time > start]
    if len(before) == 0 or len(after) < 10:
        raise MeasureError("step window too short")
    initial, final = before[-1], after[-1]
    step = final - initial
    if abs(step) < 1e-6:
        raise MeasureError("no step in the response")
    peak = after.max() if step > 0 else after.min()
    return max(0.0, 100.0 * (peak - final) / step)


def settle_time(time, signal, band, start=0.0):
    """Time after `start` from which a signal stays within `band` of its last value."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time[-1] <= start:
        raise MeasureError("waveform ends before the start")
    final = signal[-1]
    outside = np.nonzero((np.abs(signal - final) > band) & (time >= start))[0]
    if not len(outside):
        return 0.0
    last = outside[-1]
    if last == len(time) - 1 or time[last + 1] > start + 0.9 * (time[-1] - start):
        raise MeasureError("signal has not settled before the last tenth of the waveform")
    return float(time[last + 1] - start)
