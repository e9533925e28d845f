# ----------------------------------------------------------------------------
# duty50_post.py  figures and table of the 33 % against 50 % LO
# ----------------------------------------------------------------------------
"""Prints the duty50 bench's figures from its record, or tabulates a whole run.

Usage: python3 -m upmixer.duty50_post [record]
       python3 -m upmixer.duty50_post --summary RUN_FOLDER CORNERS TABLE
"""

import os
import sys
from pathlib import Path

from upmixer import plan, run_logs, spectrum, tone_post

RECORD = "duty50.dat"
STEPS = 2
DUTIES = (33, 50)
FIGURES = ("cim3_dbc", "lo3_dbc", "gain_db", "out_low_dbm", "out_high_dbm")
SummaryError = run_logs.SummaryError


# ----------------------------------------------------------------------------
# One run
# ----------------------------------------------------------------------------

def figures(steps):
    """Figures of the two steps; a line that the steps do not bracket raises."""
    low, high = steps
    values = {}
    for name, line in (("cim3_dbc", "cim3"), ("lo3_dbc", "lo3")):
        value = spectrum.at_level(steps, line)
        if value is None:
            raise spectrum.RecordError(
                f"{name}: the steps give {spectrum.dbm(low['wanted']):.2f} and "
                f"{spectrum.dbm(high['wanted']):.2f} dBm, which do not bracket {plan.LEVEL_DBM} dBm")
        values[name] = value
    values["gain_db"] = spectrum.gain_db(low)
    values["out_low_dbm"] = spectrum.dbm(low["wanted"])
    values["out_high_dbm"] = spectrum.dbm(high["wanted"])
    return values


def run_figures(path):
    try:
        steps = tone_post.measure(path, STEPS)
        values = figures(steps)
    except spectrum.RecordError as error:
        print(f"duty50: {error}", file=sys.stderr)
        return 1
    spectrum.print_steps(steps)
    return spectrum.print_figures("duty50", values)


# ----------------------------------------------------------------------------
# Whole run
# ----------------------------------------------------------------------------

def read_log(path):
    return run_logs.read_log(path, FIGURES)


def run_folder(root, corner, duty):
    return run_logs.run_folder(root, "duty50", corner, "duty", duty)


def table(results, corners):
    lines = [
        "| Corner | LO | CIM3 at -6 dBm (dBc) | 3fLO - fBB at -6 dBm (dBc) | Gain at 80 mVpp (dB) "
        "| Step outputs (dBm) |",
        "|---|---|---|---|---|---|",
    ]
    for corner in corners:
        for duty in DUTIES:
            values = results[corner, duty]
            lines.append(f"| {corner} | {duty} % | {values['cim3_dbc']:.1f} | {values['lo3_dbc']:.1f} "
                         f"| {values['gain_db']:.2f} | {values['out_low_dbm']:.2f}, {values['out_high_dbm']:.2f} |")
    lines += ["", "Margin that the 33 % LO buys, 50 % minus 33 %.", "",
              "| Corner | CIM3 margin (dB) | 3fLO - fBB margin (dB) |", "|---|---|---|"]
    for corner in corners:
        three, two = results[corner, 33], results[corner, 50]
        lines.append(f"| {corner} | {two['cim3_dbc'] - three['cim3_dbc']:.1f} "
                     f"| {two['lo3_dbc'] - three['lo3_dbc']:.1f} |")
    return "\n".join(lines) + "\n"


def summary(root, corners, target):
    if not corners:
        raise SummaryError("no corner named")
    results = {(corner, duty): read_log(run_folder(root, corner, duty) / "post.log")
               for corner in corners for duty in DUTIES}
    text = table(results, corners)
    Path(target).write_text(f"# duty50, extracted core\n\n{text}")
    print(text, end="")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv and argv[0] == "--summary":
        if len(argv) != 4:
            print("usage: python3 -m upmixer.duty50_post --summary RUN_FOLDER CORNERS TABLE", file=sys.stderr)
            return 2
        try:
            summary(argv[1], [corner for corner in argv[2].split(",") if corner], argv[3])
        except SummaryError as error:
            print(f"duty50: {error}", file=sys.stderr)
            return 1
        return 0
    path = Path(argv[0]) if argv else Path(os.environ.get("SIGNOFF_DIR", "."), RECORD)
    return run_figures(path)


if __name__ == "__main__":
    sys.exit(main())
