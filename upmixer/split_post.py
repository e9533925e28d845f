# ----------------------------------------------------------------------------
# split_post.py  3fLO - fBB split of generator and bench lines
# ----------------------------------------------------------------------------
"""Prints the lo3_split bench's figures from its records, or tabulates a whole run.

Usage: python3 -m upmixer.split_post [folder]
       python3 -m upmixer.split_post --summary RUN_FOLDER CORNERS TABLE
"""

import os
import sys
from pathlib import Path

import numpy as np

from upmixer import lo_post, plan, run_logs, spectrum

RECORD = "lo3_split.dat"
SHAPE = "lo3_split_shape.txt"
STEPS = 2
SOURCES = {1: "generator", 0: "bench lines"}
SHAPE_PERIODS = 4
EDGE_LOW = 0.1
EDGE_HIGH = 0.9
LINES = ("line_ip", "line_in", "line_qp", "line_qn", "line_gi", "line_gq")
PATHS = {"i": ("line_ip", "line_in", "line_gi"), "q": ("line_qp", "line_qn", "line_gq")}
DRAINS = {"i": ("drain_ip", "drain_in"), "q": ("drain_qp", "drain_qn")}
FIGURES = ("out_lo3_dbc", "core_lo3_dbc", "gain_db", "out_low_dbm", "out_high_dbm",
           "crossing_drop_v", "overshoot_v", "rise_ps", "fall_ps", "drain_step_mv")
SummaryError = run_logs.SummaryError


# ----------------------------------------------------------------------------
# Spectra
# ----------------------------------------------------------------------------

def measure(path):
    """Each step's lines at the balun output and at the core output."""
    time, (control, output, core, input_i, input_q) = spectrum.read_record(path, 5)
    starts = spectrum.plateaus(time, control, STEPS)
    steps = []
    for start, _ in starts:
        steps.append((spectrum.step_figures(time, output, input_i, input_q, start),
                      spectrum.step_figures(time, core, input_i, input_q, start)))
    return steps


def at_level(steps, level=plan.LEVEL_DBM):
    """3fLO - fBB at the balun output and at the core output, both at one balun output level.

    The core's ratio is interpolated on the balun output's level, so both
    figures belong to the same input. Steps that do not bracket the level raise.
    """
    points = sorted((spectrum.dbm(out["wanted"]), spectrum.relative(out, "lo3"),
                     spectrum.relative(core, "lo3")) for out, core in steps)
    below = [point for point in points if point[0] <= level]
    above = [point for point in points if point[0] >= level]
    if not below or not above:
        raise spectrum.RecordError(
            f"the steps give {points[0][0]:.2f} and {points[-1][0]:.2f} dBm, "
            f"which do not bracket {level} dBm")
    low, high = below[-1], above[0]
    share = 0.0 if high[0] == low[0] else (level - low[0]) / (high[0] - low[0])
    return (low[1] + share * (high[1] - low[1]), low[2] + share * (high[2] - low[2]))


# ----------------------------------------------------------------------------
# Line shape
# ----------------------------------------------------------------------------

def read_shape(path):
    waves = lo_post.read_waves(path)
    for name in ("supply",) + LINES + sum(DRAINS.values(), ()):
        lo_post.vector(waves, name)
    return waves


def last_periods(waves, periods=SHAPE_PERIODS):
    time = waves["time"]
    start = time[-1] - periods * lo_post.PERIOD_S
    if start < time[0]:
        raise lo_post.WaveError("the shape record is shorter than its window")
    return time >= start


def edge_times(time, values, vdd, rising):
    """10 to 90 % times of every full edge of one direction."""
    low, high = EDGE_LOW * vdd, EDGE_HIGH * vdd
    first, last = (low, high) if rising else (high, low)
    starts = lo_post.level_crossings(time, values, first, rising)
    ends = lo_post.level_crossings(time, values, last, rising)
    result = []
    for end in ends:
        before = starts[starts < end]
        if before.size:
            result.append(end - before[-1])
    return result


def shape_figures(waves):
    """Worst crossing drop, overshoot, edge times and drain step of the last LO periods."""
    keep = last_periods(waves)
    time = waves["time"][keep]
    vdd = float(np.mean(waves["supply"][keep]))
    drops, rises, falls = [], [], []
    for lines in PATHS.values():
        gap = waves[lines[2]][keep]
        for phase in lines[:2]:
            for _, voltage, _ in lo_post.handovers(time, waves[phase][keep], gap, lo_post.HANDOVER_FLOOR * vdd):
                drops.append(vdd - voltage)
    for name in LINES:
        values = waves[name][keep]
        rises += edge_times(time, values, vdd, True)
        falls += edge_times(time, values, vdd, False)
    if not drops or not rises or not falls:
        raise lo_post.WaveError("the shape record holds no handover or no full edge")
    overshoot = max(float(np.max(waves[name][keep])) for name in LINES) - vdd
    # the drain pair's common mode, whose movement at each handover is a current
    steps = []
    for first, second in DRAINS.values():
        common = (waves[first][keep] + waves[second][keep]) / 2
        steps.append(float(np.max(common) - np.min(common)))
    return {
        "crossing_drop_v": max(drops),
        "overshoot_v": overshoot,
        "rise_ps": max(rises) * 1e12,
        "fall_ps": max(falls) * 1e12,
        "drain_step_mv": max(steps) * 1e3,
    }


# ----------------------------------------------------------------------------
# One run
# ----------------------------------------------------------------------------

def figures(folder):
    steps = measure(Path(folder) / RECORD)
    out_lo3, core_lo3 = at_level(steps)
    low, high = sorted((out for out, _ in steps), key=lambda step: step["wanted"])
    values = {
        "out_lo3_dbc": out_lo3,
        "core_lo3_dbc": core_lo3,
        "gain_db": spectrum.gain_db(low),
        "out_low_dbm": spectrum.dbm(low["wanted"]),
        "out_high_dbm": spectrum.dbm(high["wanted"]),
    }
    values.update(shape_figures(read_shape(Path(folder) / SHAPE)))
    return values, [out for out, _ in steps]


def run_figures(folder):
    try:
        values, steps = figures(folder)
    except (spectrum.RecordError, lo_post.WaveError) as error:
        print(f"lo3_split: {error}", file=sys.stderr)
        return 1
    spectrum.print_steps(steps)
    return spectrum.print_figures("lo3_split", values)


# ----------------------------------------------------------------------------
# Whole run
# ----------------------------------------------------------------------------

def read_log(path):
    return run_logs.read_log(path, FIGURES)


def run_folder(root, corner, source):
    return run_logs.run_folder(root, "lo3_split", corner, "generator", source)


def table(results, corners):
    lines = [
        "| Corner | LO lines | Balun output (dBc) | Core output (dBc) | Crossing below vdd (V) "
        "| Overshoot (V) | Rise (ps) | Fall (ps) | Drain step (mV) |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for corner in corners:
        for source, label in SOURCES.items():
            values = results[corner, source]
            lines.append(f"| {corner} | {label} | {values['out_lo3_dbc']:.1f} | {values['core_lo3_dbc']:.1f} "
                         f"| {values['crossing_drop_v']:.3f} | {values['overshoot_v']:.3f} "
                         f"| {values['rise_ps']:.0f} | {values['fall_ps']:.0f} | {values['drain_step_mv']:.0f} |")
    lines += ["", "Cost of the generator against bench lines, at the balun output.", "",
              "| Corner | Generator (dBc) | Bench lines (dBc) | Cost (dB) |", "|---|---|---|---|"]
    for corner in corners:
        product, bench = results[corner, 1], results[corner, 0]
        lines.append(f"| {corner} | {product['out_lo3_dbc']:.1f} | {bench['out_lo3_dbc']:.1f} "
                     f"| {product['out_lo3_dbc'] - bench['out_lo3_dbc']:.1f} |")
    return "\n".join(lines) + "\n"


def summary(root, corners, target):
    if not corners:
        raise SummaryError("no corner named")
    results = {(corner, source): read_log(run_folder(root, corner, source) / "post.log")
               for corner in corners for source in SOURCES}
    text = table(results, corners)
    Path(target).write_text(f"# lo3_split, extracted core\n\n{text}")
    print(text, end="")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv and argv[0] == "--summary":
        if len(argv) != 4:
            print("usage: python3 -m upmixer.split_post --summary RUN_FOLDER CORNERS TABLE", file=sys.stderr)
            return 2
        try:
            summary(argv[1], [corner for corner in argv[2].split(",") if corner], argv[3])
        except SummaryError as error:
            print(f"lo3_split: {error}", file=sys.stderr)
            return 1
        return 0
    return run_figures(argv[0] if argv else os.environ.get("SIGNOFF_DIR", "."))


if __name__ == "__main__":
    sys.exit(main())
