# ----------------------------------------------------------------------------
# datasheet_plots.py  datasheet plots from one sign-off run
# ----------------------------------------------------------------------------
"""Draws the datasheet's plots from the run folders of one sign-off run.

Usage: python3 -m upmixer.datasheet_plots [run_folder] [out_folder]
"""

import csv
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

from upmixer import lo_post, lte, plan, spectrum, tone_post

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "upconverter.limits.toml"
DEFAULT_RUN = Path("build/signoff/upconverter")
DEFAULT_OUT = Path("doc/plots")

TYPICAL = "tt"
LO_CORNERS = ("tt", "ss_m40C_1v08")
LO_LINES = ("lo_ip", "lo_in", "lo_qp", "lo_qn", "gap_i", "gap_q")
SWEEP_COLUMNS = ("output_dbm", "gain_db", "cim3_dbc", "lo3_dbc")
LTE_COLUMNS = ("frequency_hz", "power_v2")

# figure size and axes
FIGURE_IN       = (6.4, 4.2)
DPI             = 100
SPAN_HARMONICS  = 5
LINE_FLOOR_DBM  = -130.0
LTE_SPAN_HZ     = 50e6
LTE_FLOOR_DB    = -90.0

NAMED_LINES = {
    plan.BIN_WANTED: "wanted",
    plan.BIN_IMAGE: "image",
    plan.BIN_LO: "LO",
    plan.BIN_CIM3: "CIM3",
    plan.BIN_LO3: "3fLO - fBB",
}


class PlotError(RuntimeError):
    pass


@dataclass(frozen=True)
class Limits:
    corners: tuple
    cim3_max_dbc: float
    gain_min_db: float


@dataclass(frozen=True)
class RunData:
    steps: dict
    chosen: int
    lines: dict
    sweeps: dict
    waves: dict
    lte: tuple


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def read_limits(path=LIMITS):
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise PlotError(f"cannot read the limits {path}: {error}") from None
    corners = tuple(corner.get("name") for corner in table.get("corner", []))
    rows = {row.get("name"): row for row in table.get("spec", [])}
    try:
        cim3 = float(rows["cim3"]["max"])
        gain = float(rows["gain"]["min"])
    except (KeyError, TypeError, ValueError):
        raise PlotError(f"{path} gives no cim3 maximum or gain minimum") from None
    for corner in (TYPICAL,) + LO_CORNERS:
        if corner not in corners:
            raise PlotError(f"{path} has no corner {corner}")
    return Limits(corners, cim3, gain)


def input_paths(run, corners):
    spec = Path(run) / "spec"
    return {
        "tone": {corner: spec / "tone" / corner / "tone.dat" for corner in corners},
        "sweep": {corner: spec / "model" / corner / "model_sweep.csv" for corner in corners},
        "lo": {corner: spec / "lo" / corner / "lo_waves_000.txt" for corner in LO_CORNERS},
        "lte": spec / "model" / TYPICAL / "model_lte_16qam.csv",
    }


def missing_inputs(paths):
    listed = [path for group in paths.values()
              for path in (group.values() if isinstance(group, dict) else [group])]
    return [path for path in listed if not path.is_file()]


def read_table(path, columns):
    """Named float columns of a CSV file with a header row."""
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            absent = [name for name in columns if name not in (reader.fieldnames or [])]
            if absent:
                raise PlotError(f"{path} has no column {', '.join(absent)}")
            rows = []
            for row in reader:
                try:
                    rows.append([float(row[name]) for name in columns])
                except (TypeError, ValueError):
                    raise PlotError(f"{path}:{reader.line_num}: not a number row") from None
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error}") from None
    if len(rows) < 2:
        raise PlotError(f"{path} holds fewer than two rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise PlotError(f"{path} holds a value that is not finite")
    return {name: table[:, index] for index, name in enumerate(columns)}


def nearest_step(steps, level=plan.LEVEL_DBM):
    """Index of the step whose wanted line lies nearest the level in dBm."""
    if not steps:
        raise PlotError("the tone record holds no step")
    return min(range(len(steps)), key=lambda index: abs(spectrum.dbm(steps[index]["wanted"]) - level))


def spectrum_bins():
    low = range(plan.BIN_LO - SPAN_HARMONICS, plan.BIN_LO + SPAN_HARMONICS + 1)
    high = range(3 * plan.BIN_LO - SPAN_HARMONICS, 3 * plan.BIN_LO + SPAN_HARMONICS + 1)
    return list(low), list(high)


def step_lines(path, index, bins):
    """Output line amplitudes of one tone step over its own whole baseband period."""
    time, (control, output, _, _) = spectrum.read_record(path, 4)
    start, _ = spectrum.plateaus(time, control, plan.STEPS)[index]
    return spectrum.lines(spectrum.window(time, output, start), bins)


def lo_window(path):
    """The last two LO periods of the LO bench, as the bench measures them."""
    waves = lo_post.read_waves(path)
    time = lo_post.vector(waves, "time")
    start = lo_post.window_start(waves)
    if start < time[0]:
        raise PlotError(f"{path} is shorter than {lo_post.WINDOW_PERIODS} LO periods")
    inside = time >= start
    return time[inside] - start, {name: lo_post.line(waves, name)[inside] for name in LO_LINES}


def lte_density(path):
    """Offset from the carrier and power relative to the channel's mean density."""
    table = read_table(path, LTE_COLUMNS)
    offset = table["frequency_hz"] - plan.F_LO
    power = table["power_v2"]
    reach = lte.ADJACENT_OFFSET_HZ + lte.CHANNEL_HZ / 2
    if offset.min() > -reach or offset.max() < reach:
        raise PlotError(f"{path} does not cover both adjacent channels")
    channel = np.abs(offset) <= lte.CHANNEL_HZ / 2
    density = np.mean(power[channel])
    if density <= 0:
        raise PlotError(f"{path} holds no power in the channel")
    relative = 10 * np.log10(np.maximum(power / density, 10 ** (LTE_FLOOR_DB / 10)))
    return offset, relative


def load(run, limits):
    paths = input_paths(run, limits.corners)
    missing = missing_inputs(paths)
    if missing:
        raise PlotError("missing input file:\n  " + "\n  ".join(str(path) for path in missing))

    sweeps = {corner: read_table(path, SWEEP_COLUMNS) for corner, path in paths["sweep"].items()}
    density = lte_density(paths["lte"])
    waves = {corner: lo_window(path) for corner, path in paths["lo"].items()}

    steps = {corner: tone_post.measure(path, plan.STEPS) for corner, path in paths["tone"].items()}
    chosen = nearest_step(steps[TYPICAL])
    low, high = spectrum_bins()
    lines = step_lines(paths["tone"][TYPICAL], chosen, low + high)
    return RunData(steps, chosen, lines, sweeps, waves, density)


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------

def new_figure(rows=1, columns=1, **options):
    figure = Figure(figsize=FIGURE_IN, dpi=DPI, layout="constrained")
    FigureCanvasAgg(figure)
    return figure, figure.subplots(rows, columns, **options)


def above(axis, columns):
    axis.legend(fontsize=8, ncol=columns, loc="lower center", bbox_to_anchor=(0.5, 1.0), frameon=False,
                handlelength=1.5, columnspacing=1.0)


def save(figure, folder, name):
    path = Path(folder) / f"{name}.png"
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    return path


def draw_output_spectrum(data, folder):
    figure, axes = new_figure(1, 2, sharey=True)
    step = data.steps[TYPICAL][data.chosen]
    for axis, bins in zip(axes, spectrum_bins()):
        frequency = np.array(bins) * plan.F_BB / 1e6
        level = np.array([max(spectrum.dbm(data.lines[k]), LINE_FLOOR_DBM) for k in bins])
        axis.vlines(frequency, LINE_FLOOR_DBM, level, color="tab:blue", linewidth=1.2)
        axis.plot(frequency, level, "o", color="tab:blue", markersize=4)
        for k, value, where in zip(bins, level, frequency):
            if k in NAMED_LINES:
                axis.annotate(NAMED_LINES[k], (where, value), xytext=(0, 5), textcoords="offset points",
                              ha="center", va="bottom", fontsize=8)
        axis.set_xlim(frequency[0] - plan.F_BB / 1e6, frequency[-1] + plan.F_BB / 1e6)
        axis.grid(True, alpha=0.3)
    axes[0].set_ylim(LINE_FLOOR_DBM, 10)
    axes[0].set_ylabel(f"Line power into {plan.LOAD_OHM:g} Ω (dBm)")
    axes[0].text(0.03, 0.97, f"{TYPICAL}, step at {spectrum.dbm(step['wanted']):.1f} dBm",
                 transform=axes[0].transAxes, ha="left", va="top", fontsize=8)
    axes[0].spines["right"].set_visible(False)
    axes[1].spines["left"].set_visible(False)
    axes[1].tick_params(left=False)
    figure.supxlabel("Frequency (MHz)", fontsize=10)
    return save(figure, folder, "output_spectrum")


def draw_cim3_sweep(data, limits, folder):
    figure, axis = new_figure()
    sweep = data.sweeps[TYPICAL]
    steps = data.steps[TYPICAL]
    output = [spectrum.dbm(step["wanted"]) for step in steps]
    for column, line, name, colour in (("cim3_dbc", "cim3", "CIM3", "tab:blue"),
                                       ("lo3_dbc", "lo3", "3fLO - fBB", "tab:orange")):
        axis.plot(sweep["output_dbm"], sweep[column], color=colour, label=f"{name}, model")
        axis.plot(output, [spectrum.relative(step, line) for step in steps], "o", color=colour,
                  label=f"{name}, transistors")
    axis.axhline(limits.cim3_max_dbc, color="black", linestyle="--", linewidth=1, label="CIM3 limit")
    axis.set_xlabel("Output power (dBm)")
    axis.set_ylabel("Level relative to the wanted line (dBc)")
    axis.grid(True, alpha=0.3)
    above(axis, columns=3)
    return save(figure, folder, "cim3_sweep")


def draw_gain_corners(data, limits, folder):
    figure, axis = new_figure()
    for index, corner in enumerate(limits.corners):
        colour = f"C{index}"
        sweep = data.sweeps[corner]
        reference = data.steps[corner][0]
        axis.plot(sweep["output_dbm"], sweep["gain_db"], color=colour, label=corner)
        axis.plot(spectrum.dbm(reference["wanted"]), spectrum.gain_db(reference), "o", color=colour)
    axis.plot([], [], "-", color="grey", label="model sweep")
    axis.plot([], [], "o", color="grey", label="transistors, 100 mVpp")
    axis.axhline(limits.gain_min_db, color="black", linestyle="--", linewidth=1, label="gain limit")
    axis.set_xlabel("Output power (dBm)")
    axis.set_ylabel("SSB gain (dB)")
    axis.grid(True, alpha=0.3)
    above(axis, columns=4)
    return save(figure, folder, "gain_corners")


def draw_lo_lines(data, folder):
    figure, axes = new_figure(len(LO_CORNERS), 1, sharex=True, sharey=True)
    for axis, corner in zip(axes, LO_CORNERS):
        time, lines = data.waves[corner]
        for name in LO_LINES:
            axis.plot(time * 1e9, lines[name], linewidth=1.2, label=name)
        axis.set_ylabel(f"Gate at {corner} (V)")
        axis.grid(True, alpha=0.3)
    above(axes[0], columns=len(LO_LINES))
    axes[-1].set_xlabel("Time in the last two LO periods (ns)")
    return save(figure, folder, "lo_lines")


def draw_lte_spectrum(data, folder):
    figure, axis = new_figure()
    offset, relative = data.lte
    shown = np.abs(offset) <= LTE_SPAN_HZ
    half = lte.CHANNEL_HZ / 2 / 1e6
    centre = lte.ADJACENT_OFFSET_HZ / 1e6
    for side in (-1, 1):
        axis.axvspan(side * centre - half, side * centre + half, color="grey", alpha=0.2,
                     label="adjacent channels" if side > 0 else None)
    axis.plot(offset[shown] / 1e6, relative[shown], color="tab:blue", linewidth=1, label="16QAM, model")
    axis.set_xlim(-LTE_SPAN_HZ / 1e6, LTE_SPAN_HZ / 1e6)
    axis.set_ylim(LTE_FLOOR_DB, 10)
    axis.set_xlabel("Offset from the carrier (MHz)")
    axis.set_ylabel("Power density relative to the channel (dB)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8, loc="lower center")
    return save(figure, folder, "lte_spectrum")


def draw_all(run, folder, limits_path=LIMITS):
    limits = read_limits(limits_path)
    data = load(run, limits)
    Path(folder).mkdir(parents=True, exist_ok=True)
    return [
        draw_output_spectrum(data, folder),
        draw_cim3_sweep(data, limits, folder),
        draw_gain_corners(data, limits, folder),
        draw_lo_lines(data, folder),
        draw_lte_spectrum(data, folder),
    ]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) > 2 or any(word.startswith("-") for word in argv):
        print("usage: python3 -m upmixer.datasheet_plots [run_folder] [out_folder]", file=sys.stderr)
        return 2
    run = Path(argv[0]) if argv else DEFAULT_RUN
    folder = Path(argv[1]) if len(argv) > 1 else DEFAULT_OUT
    try:
        written = draw_all(run, folder)
    except (PlotError, spectrum.RecordError, lo_post.WaveError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
