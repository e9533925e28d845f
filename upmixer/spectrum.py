# ----------------------------------------------------------------------------
# spectrum.py  whole-period spectra and sideband figures
# ----------------------------------------------------------------------------
"""Line amplitudes over whole baseband periods, and the figures the benches print."""

import math
import sys

import numpy as np

from upmixer import plan

SAMPLES = 4096
MIN_POINTS_PER_PERIOD = 512
PLATEAU_TOLERANCE = 1e-6
FAIL_HIGH = 999.0
FAIL_LOW = -999.0


class RecordError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

def read_record(path, columns):
    """Reads an ngspice wrdata file: time and value pairs, one pair a column."""
    try:
        text = open(path).read()
    except OSError as error:
        raise RecordError(f"no record {path}: {error}") from None
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise RecordError(f"{path}:{number}: not a number row: {line[:60]!r}") from None
        if len(values) != 2 * columns:
            raise RecordError(f"{path}:{number}: {len(values)} columns, expected {2 * columns}")
        rows.append(values)
    if len(rows) < 2:
        raise RecordError(f"{path}: empty record")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise RecordError(f"{path}: holds a value that is not finite")
    time = table[:, 0]
    if np.any(np.diff(time) <= 0):
        raise RecordError(f"{path}: time does not increase")
    return time, [table[:, 2 * index + 1] for index in range(columns)]


def window(time, value, start, period=plan.T_BB, samples=SAMPLES):
    """Resamples one whole period of a record from start."""
    stop = start + period
    slack = 1e-3 * period / samples
    if start < time[0] - slack or stop > time[-1] + slack:
        raise RecordError(f"window {start * 1e9:.3f} to {stop * 1e9:.3f} ns lies outside the record")
    inside = np.count_nonzero((time >= start) & (time <= stop))
    if inside < MIN_POINTS_PER_PERIOD:
        raise RecordError(f"only {inside} points in the window, too sparse for an FFT")
    grid = start + period * np.arange(samples) / samples
    return np.interp(grid, time, value)


def lines(samples, bins):
    """Peak amplitude of each harmonic of the window's period."""
    spectrum = np.fft.rfft(samples) / len(samples)
    if max(bins) >= len(spectrum):
        raise RecordError("a bin lies above the resampled Nyquist frequency")
    return {k: 2 * abs(spectrum[k]) for k in bins}


def plateaus(time, control, count, period=plan.T_BB, guard=plan.GUARD_S):
    """Start of the last whole period of each flat stretch of the step control."""
    level = np.round(control / PLATEAU_TOLERANCE) * PLATEAU_TOLERANCE
    edges = np.flatnonzero(np.abs(np.diff(control)) > PLATEAU_TOLERANCE)
    bounds, begin = [], 0
    for edge in edges:
        if edge + 1 - begin > 1:
            bounds.append((begin, edge))
        begin = edge + 1
    bounds.append((begin, len(time) - 1))
    stretches = [(time[first], time[last], level[first]) for first, last in bounds
                 if time[last] - time[first] >= period + 0.5 * guard]
    if len(stretches) != count:
        raise RecordError(f"{len(stretches)} whole steps in the record, expected {count}")
    return [(stop - period, value) for _, stop, value in stretches]


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def dbm(amplitude, load=plan.LOAD_OHM):
    if amplitude <= 0:
        return -math.inf
    return 10 * math.log10(amplitude ** 2 / (2 * load) / 1e-3)


def db(ratio):
    return 20 * math.log10(ratio) if ratio > 0 else -math.inf


def step_figures(time, output, input_i, input_q, start):
    """Output lines of one step, in amplitude, and the I input amplitude."""
    out = lines(window(time, output, start),
                [plan.BIN_CIM3, plan.BIN_IMAGE, plan.BIN_LO, plan.BIN_WANTED, plan.BIN_LO3])
    inputs = [lines(window(time, value, start), [plan.BIN_BASEBAND])[plan.BIN_BASEBAND]
              for value in (input_i, input_q)]
    return {
        "input": inputs[0],
        "input_q": inputs[1],
        "wanted": out[plan.BIN_WANTED],
        "image": out[plan.BIN_IMAGE],
        "lo": out[plan.BIN_LO],
        "cim3": out[plan.BIN_CIM3],
        "lo3": out[plan.BIN_LO3],
    }


def relative(step, name):
    return db(step[name] / step["wanted"]) if step["wanted"] > 0 else math.inf


def at_level(steps, name, level=plan.LEVEL_DBM):
    """A ratio to the wanted line interpolated at an output level; None when no two steps bracket it."""
    points = sorted((dbm(step["wanted"]), relative(step, name)) for step in steps)
    below = [point for point in points if point[0] <= level]
    above = [point for point in points if point[0] >= level]
    if not below or not above:
        return None
    (low_level, low_value), (high_level, high_value) = below[-1], above[0]
    if high_level == low_level:
        return low_value
    share = (level - low_level) / (high_level - low_level)
    return low_value + share * (high_value - low_value)


def gain_db(step):
    return db(step["wanted"] / step["input"])


def compression_point(steps, reference, limit=plan.COMPRESSION_DB):
    """Output 1 dB compression, interpolated between steps.

    Returns (level, bounded): bounded is True when no step is compressed by the limit,
    and the level is then the top step's output, a lower bound.
    """
    linear = gain_db(reference)
    points = sorted((dbm(step["wanted"]), linear - gain_db(step)) for step in steps)
    for (low_level, low_drop), (high_level, high_drop) in zip(points, points[1:]):
        if low_drop < limit <= high_drop:
            share = (limit - low_drop) / (high_drop - low_drop)
            return low_level + share * (high_level - low_level), False
    if points[0][1] >= limit:
        return None, False
    return points[-1][0], True


# ----------------------------------------------------------------------------
# Printing
# ----------------------------------------------------------------------------

def print_steps(steps):
    for index, step in enumerate(steps):
        print(f"* step {index}: input {step['input'] * 1e3:7.2f} mV, output "
              f"{dbm(step['wanted']):7.2f} dBm, gain {gain_db(step):6.2f} dB")


def print_figures(tool, figures):
    """Print each figure as 'name = value'; 1 and nothing more at the first that is not finite."""
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"{tool}: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.4f}")
    return 0
