# ----------------------------------------------------------------------------
# lo_post.py  LO bench figures from the switch-gate waveforms
# ----------------------------------------------------------------------------
"""Widths, skew, crossings, slack and start of the LO generator bench."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from upmixer import plan

WAVES = "lo_waves_{run}.txt"

PERIOD_S = 1 / plan.F_LO
WINDOW_PERIODS = 2
HANDOVER_FLOOR = 0.25
BAND_V = 0.005
PATTERN_TOLERANCE = 0.5

# runs by start state of the counter; the first four on nominal clocks, the rest with duty error
RUNS = ("000", "111", "100", "010", "110", "011", "101", "001")
NOMINAL_RUNS = ("000", "111", "100", "010")
POWER_RUN = "000"

# An enable counts as settled, and as leaving its level, at SETTLE_FRACTION of
# its swing from the rail; a select clock takes or releases its input where its
# nMOS gate passes SELECT_FRACTION of vdd.
SETTLE_FRACTION = 0.1
SELECT_FRACTION = 0.5

PATHS = {
    "i": {"phases": ("lo_ip", "lo_in"), "gap": "gap_i"},
    "q": {"phases": ("lo_qp", "lo_qn"), "gap": "gap_q"},
}
QUADRATURE = {"lo_ip": "lo_qp", "lo_in": "lo_qn", "gap_i": "gap_q"}
NOMINAL_WIDTH_S = {"phase": PERIOD_S / 3, "gap": PERIOD_S / 6}

# line mux: (clock selecting x, enable x), (clock selecting y, enable y)
MUXES = {
    "lo_ip": (("cki_p", "en300_b"), ("cki_n", "en0_b")),
    "gap_i": (("cki_p", "en60_b"), ("cki_n", "en240_b")),
    "lo_in": (("cki_p", "en180_b"), ("cki_n", "en120_b")),
    "lo_qp": (("ckq_p", "en120_b"), ("ckq_n", "en60_b")),
    "gap_q": (("ckq_p", "en0_b"), ("ckq_n", "en180_b")),
    "lo_qn": (("ckq_p", "en240_b"), ("ckq_n", "en300_b")),
}


class WaveError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def read_waves(path):
    """Returns {name: array} from an ngspice wrdata file with vector names."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path} is missing")
    with open(path) as handle:
        names = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise WaveError(f"{path} holds a line that is not numbers: {error}") from None
    if not names or names[0] != "time":
        raise WaveError(f"{path} has no vector names in its first line")
    if data.shape[0] < 100 or data.shape[1] != len(names):
        raise WaveError(f"{path} holds {data.shape[0]} rows of {data.shape[1]} columns, "
                        f"expected {len(names)} columns")
    if not np.all(np.isfinite(data)):
        raise WaveError(f"{path} holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise WaveError(f"{path} has a time column that does not increase")
    return {name.lower(): data[:, column] for column, name in enumerate(names)}


def vector(waves, name):
    if name not in waves:
        raise WaveError(f"the waveform file has no vector {name}")
    return waves[name]


def line(waves, name):
    return vector(waves, f"v({name})")


def node(waves, name):
    return vector(waves, f"v(xlo.{name})")


# ----------------------------------------------------------------------------
# Edges and crossings
# ----------------------------------------------------------------------------

def level_crossings(time, values, level, rising):
    """Times at which values pass level in one direction, linearly interpolated."""
    above = values > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def handovers(time, first, second, floor):
    """Crossings of two gate waveforms at or above floor, as (time, voltage, sign).

    sign is -1 where first falls below second and +1 where it rises above it.
    Two gates can sit together on the rail through a handover, so a crossing
    is taken halfway between the difference leaving the band of +-BAND_V on
    the old side and reaching it on the new side. Crossings below floor are
    both gates off, not a handover.
    """
    difference = first - second
    side = np.where(difference > BAND_V, 1, np.where(difference < -BAND_V, -1, 0))
    outside = np.nonzero(side)[0]
    events = []
    for old, new in zip(outside, outside[1:]):
        if side[old] == side[new]:
            continue
        leave = band_edge(time, difference, old, old + 1, side[old] * BAND_V)
        reach = band_edge(time, difference, new - 1, new, side[new] * BAND_V)
        when = (leave + reach) / 2
        voltage = float(np.interp(when, time, first))
        if voltage >= floor:
            events.append((when, voltage, int(side[new])))
    return events


def band_edge(time, difference, before, after, level):
    fraction = (level - difference[before]) / (difference[after] - difference[before])
    return time[before] + fraction * (time[after] - time[before])


def path_events(waves, path, vdd):
    """Handovers of one path in time order, as (time, voltage, outgoing, incoming)."""
    time = vector(waves, "time")
    gap_name = PATHS[path]["gap"]
    gap = line(waves, gap_name)
    events = []
    for phase_name in PATHS[path]["phases"]:
        for when, voltage, sign in handovers(time, line(waves, phase_name), gap, HANDOVER_FLOOR * vdd):
            if sign < 0:
                events.append((when, voltage, phase_name, gap_name))
            else:
                events.append((when, voltage, gap_name, phase_name))
    events.sort()
    return events


def intervals(events):
    """Each line's time in charge between handovers, as (line, start, end, in_order).

    in_order is false where the next handover does not hand over from this line.
    """
    return [(before[3], before[0], after[0], after[2] == before[3])
            for before, after in zip(events, events[1:])]


def kind(line_name):
    return "gap" if line_name.startswith("gap") else "phase"


def width_error(interval):
    name, start, end, _ = interval
    return abs(end - start - NOMINAL_WIDTH_S[kind(name)])


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def window_start(waves):
    return vector(waves, "time")[-1] - WINDOW_PERIODS * PERIOD_S


def widths_and_crossings(waves, vdd):
    """Worst width error and crossing drops over the measured window.

    A line still in charge at either end of the window has been so for at
    least that long, which bounds its width from below; a path with no
    handover in the window bounds it by the window itself.
    """
    start = window_start(waves)
    end = vector(waves, "time")[-1]
    errors, drops = [], []
    for path in PATHS:
        events = [event for event in path_events(waves, path, vdd) if event[0] >= start]
        if not events:
            errors.append(end - start - NOMINAL_WIDTH_S["phase"])
            continue
        drops += [vdd - voltage for _, voltage, _, _ in events]
        errors += [width_error(item) for item in intervals(events)]
        for name, length in ((events[0][2], events[0][0] - start), (events[-1][3], end - events[-1][0])):
            errors.append(max(0.0, length - NOMINAL_WIDTH_S[kind(name)]))
    return max(errors), drops


def quadrature_errors(in_phase, quadrature, start):
    """|t(Q) - t(I) - T/4| of each I handover from start on with a Q partner of its kind."""
    last = max((event[0] for event in quadrature), default=start)
    errors = []
    for when, _, outgoing, incoming in in_phase:
        # the run can end before the Q partner of a late I handover
        if when < start or when + PERIOD_S / 4 > last + PERIOD_S / 8:
            continue
        partners = [other for other, _, out_q, in_q in quadrature
                    if out_q == QUADRATURE[outgoing] and in_q == QUADRATURE[incoming]]
        if partners:
            target = when + PERIOD_S / 4
            errors.append(min(abs(other - target) for other in partners))
    return errors


def skew(waves, vdd):
    return quadrature_errors(path_events(waves, "i", vdd), path_events(waves, "q", vdd),
                             window_start(waves))


def expected_after(path, name, previous):
    """The line that takes over from name, given the line before it."""
    phases = PATHS[path]["phases"]
    if kind(name) == "phase":
        return PATHS[path]["gap"]
    return phases[1] if previous == phases[0] else phases[0]


def settle_time(waves, vdd):
    """Start of the first interval from which both paths run right to the end, or None."""
    starts = []
    for path in PATHS:
        items = intervals(path_events(waves, path, vdd))
        good_from = None
        for index in range(len(items) - 1, 0, -1):
            name, _, _, in_order = items[index]
            right = in_order and width_error(items[index]) <= PATTERN_TOLERANCE * NOMINAL_WIDTH_S[kind(name)]
            if index + 1 < len(items):
                right = right and items[index + 1][0] == expected_after(path, name, items[index - 1][0])
            if not right:
                break
            good_from = index
        # What follows a gap depends on the phase before it, so a gap whose
        # predecessor is not known to be right cannot start the pattern.
        if good_from is not None and kind(items[good_from][0]) == "gap":
            good_from = good_from + 1 if good_from + 1 < len(items) else None
        if good_from is None:
            return None
        starts.append(items[good_from][1])
    start = max(starts)
    if start > window_start(waves):
        return None
    in_phase = path_events(waves, "i", vdd)
    errors = quadrature_errors(in_phase, path_events(waves, "q", vdd), start)
    if not errors or max(errors) > PATTERN_TOLERANCE * PERIOD_S / 4:
        return None
    return start


def start_cycles(waves, vdd, run):
    settled = settle_time(waves, vdd)
    if settled is None:
        # never right within the run: one cycle more than was simulated
        print(f"lo_post: run {run} shows no right LO pattern", file=sys.stderr)
        return math.floor(vector(waves, "time")[-1] / PERIOD_S) + 1
    return math.ceil(settled / PERIOD_S)


def enable_changes(time, values, vdd):
    """Each change of an enable as (leaving, settled): the times at which it has
    moved SETTLE_FRACTION of the swing from its old rail and come within
    SETTLE_FRACTION of its new one."""
    low, high = SETTLE_FRACTION * vdd, (1 - SETTLE_FRACTION) * vdd
    changes = []
    for rising, start_level, end_level in ((True, low, high), (False, high, low)):
        starts = level_crossings(time, values, start_level, rising)
        for end in level_crossings(time, values, end_level, rising):
            before = starts[starts <= end]
            if before.size:
                changes.append((before[-1], end))
    return sorted(changes)


def slack(waves, vdd, run):
    """Worst setup and hold slack of the twelve mux inputs in the window.

    Setup runs from an enable settling to the first rising edge of the clock
    that selects it after the enable began to move, and hold from the falling
    edge that ended the last selection before the move to the enable leaving
    its old level. Every input of every mux counts, so an enable shared by an
    I and a Q mux is judged against both clocks.
    """
    time = vector(waves, "time")
    start = window_start(waves)
    level = SELECT_FRACTION * vdd
    setups, holds = [], []
    for inputs in MUXES.values():
        for clock_name, enable_name in inputs:
            clock = node(waves, clock_name)
            takes = level_crossings(time, clock, level, True)
            releases = level_crossings(time, clock, level, False)
            for leaving, settled in enable_changes(time, node(waves, enable_name), vdd):
                if leaving < start:
                    continue
                later = takes[takes > leaving]
                earlier = takes[takes < leaving]
                if not (later.size and earlier.size):
                    continue
                ends = releases[releases > earlier[-1]]
                if ends.size:
                    setups.append(later[0] - settled)
                    holds.append(leaving - ends[0])
    if not setups:
        raise WaveError(f"run {run} shows no enable change between select edges in the measured window")
    return min(setups), min(holds)


def lo_power(waves):
    time = vector(waves, "time")
    keep = time >= window_start(waves)
    power = -vector(waves, "i(vlo)")[keep] * vector(waves, "v(vdd_lo)")[keep]
    return float(np.trapezoid(power, time[keep]) / (time[keep][-1] - time[keep][0]))


def supply(waves, run):
    time = vector(waves, "time")
    if time[-1] < (WINDOW_PERIODS + 1) * PERIOD_S:
        raise WaveError(f"run {run} ends at {time[-1] * 1e9:.2f} ns, too short for the window")
    return float(np.mean(vector(waves, "v(vdd_lo)")))


def figures(runs):
    """runs maps each name of RUNS to its waveforms.

    A figure that the waveforms cannot give (no handover to cross or to pair)
    is left out and said so, which fails its row.
    """
    missing = [run for run in RUNS if run not in runs]
    if missing:
        raise WaveError(f"no waveforms of run {', '.join(missing)}")
    widths, drops, skews, setups, holds, starts = [], [], [], [], [], []
    for run in RUNS:
        waves = runs[run]
        vdd = supply(waves, run)
        if run in NOMINAL_RUNS:
            width, crossing = widths_and_crossings(waves, vdd)
            widths.append(width)
            drops += crossing
            skews += skew(waves, vdd)
        setup, hold = slack(waves, vdd, run)
        setups.append(setup)
        holds.append(hold)
        starts.append(start_cycles(waves, vdd, run))
    results = {"width_err_ps": max(widths) * 1e12}
    if skews:
        results["skew_ps"] = max(skews) * 1e12
    else:
        print("lo_post: no I handover has a Q partner, skew_ps not measured", file=sys.stderr)
    if drops:
        results["crossing_drop_v"] = max(drops)
    else:
        print("lo_post: no handover in the window, crossing_drop_v not measured", file=sys.stderr)
    results.update({
        "setup_slack_ps": min(setups) * 1e12,
        "hold_slack_ps": min(holds) * 1e12,
        "start_cycles": max(starts),
        "lo_power_mw": lo_power(runs[POWER_RUN]) * 1e3,
    })
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    arguments = parser.parse_args(argv)
    try:
        runs = {run: read_waves(Path(arguments.folder) / WAVES.format(run=run)) for run in RUNS}
        results = figures(runs)
    except WaveError as error:
        print(f"lo_post: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
