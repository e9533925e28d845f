# ----------------------------------------------------------------------------
# tone_post.py  figures of the tone and imbalance benches
# ----------------------------------------------------------------------------
"""Reads the record that a bench wrote into its run folder and prints its figures.

Usage: python3 -m upmixer.tone_post tone|imbalance [record]
"""

import os
import sys
from pathlib import Path

from upmixer import plan, spectrum

RECORD = {"tone": "tone.dat", "imbalance": "imbalance.dat"}
STEPS = {"tone": plan.STEPS, "imbalance": 1}


def measure(path, steps):
    time, (control, output, input_i, input_q) = spectrum.read_record(path, 4)
    starts = spectrum.plateaus(time, control, steps)
    return [spectrum.step_figures(time, output, input_i, input_q, start) for start, _ in starts]


def tone_figures(steps):
    reference = steps[0]
    figures = {
        "gain_db": spectrum.gain_db(reference),
        "sideband_db": -spectrum.relative(reference, "image"),
        "reference_dbm": spectrum.dbm(reference["wanted"]),
    }
    notes = []
    for name, line, sign in (("cim3_dbc", "cim3", 1), ("lo3_dbc", "lo3", 1),
                             ("irr_db", "image", -1), ("loft_dbc", "lo", 1)):
        value = spectrum.at_level(steps, line)
        if value is None:
            value = spectrum.FAIL_HIGH if sign > 0 else spectrum.FAIL_LOW
            notes.append(f"{name}: no two steps bracket {plan.LEVEL_DBM} dBm, printed as failing")
        else:
            value *= sign
        figures[name] = value
    level, bounded = spectrum.compression_point(steps, reference)
    if level is None:
        level = spectrum.FAIL_LOW
        notes.append("op1db_dbm: the first step above the reference is already compressed by 1 dB")
    elif bounded:
        notes.append("op1db_dbm: no step is compressed by 1 dB, the top step's output is printed as a bound")
    figures["op1db_dbm"] = level
    return figures, notes


def imbalance_figures(steps):
    step = steps[0]
    wanted = spectrum.dbm(step["wanted"])
    figures = {
        "irr_db": -spectrum.relative(step, "image"),
        "loft_dbc": spectrum.dbm(step["lo"]) - plan.LEVEL_DBM,
        "wanted_dbm": wanted,
    }
    notes = [f"loft_dbc: LO line of {spectrum.dbm(step['lo']):.2f} dBm referred to {plan.LEVEL_DBM} dBm"]
    return figures, notes


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] not in RECORD:
        print("usage: python3 -m upmixer.tone_post tone|imbalance [record]", file=sys.stderr)
        return 2
    bench = argv[0]
    path = Path(argv[1]) if len(argv) > 1 else Path(os.environ.get("SIGNOFF_DIR", "."), RECORD[bench])
    try:
        steps = measure(path, STEPS[bench])
    except spectrum.RecordError as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    figures, notes = (tone_figures if bench == "tone" else imbalance_figures)(steps)
    spectrum.print_steps(steps)
    for note in notes:
        print(f"* {note}")
    return spectrum.print_figures(bench, figures)


if __name__ == "__main__":
    sys.exit(main())
