# ----------------------------------------------------------------------------
# startup_post.py  settling time of the bias reference after power-up
# ----------------------------------------------------------------------------
"""Prints the settling times of the copies that the startup bench wrote.

settle_us is the worse of the 10 ns and 100 us ramps. Each other copy prints
its own figure: the 3, 10 and 30 us ramps from the end of their ramp, and the
zero-current copy, whose supply is up from the start, from the release at 0.

The startup_top bench (argument top) holds one copy, the whole upconverter,
ramped or released from the zero-current state, and prints its settle_us.

Usage: python3 -m upmixer.startup_post [top] [run folder]
"""

import math
import os
import sys
import tomllib
from pathlib import Path

import numpy as np

from upmixer import kit

RECORD = "startup.txt"
SPAN = "startup_span.txt"
TOP_RECORD = "startup_top.txt"
TOP_SPAN = "startup_top_span.txt"
REFERENCE = kit.ROOT / "upmixer" / "data" / "reference_current.toml"
SETTLED = 0.02
DEAD = 0.20
RAMP_DONE = 1e-4

# copy name, figure, ramped; in the record's column order
COPIES = (
    ("fast ramp", "settle_us", True),
    ("slow ramp", "settle_us", True),
    ("3 us ramp", "ramp3_settle_us", True),
    ("10 us ramp", "ramp10_settle_us", True),
    ("30 us ramp", "ramp30_settle_us", True),
    ("zero-current state", "zero_settle_us", False),
)


class RecordError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def read_span(path):
    try:
        words = Path(path).read_text().split()
        ramp_end, stop = (float(word) for word in words)
    except (OSError, ValueError) as error:
        raise RecordError(f"{path}: no ramp end and stop time ({error})") from None
    if not 0 <= ramp_end < stop:
        raise RecordError(f"{path}: ramp end {ramp_end} and stop {stop} are out of order")
    return ramp_end, stop


def read_record(path, stop, copies=len(COPIES)):
    """Returns time, the copies' supplies and their probe currents."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RecordError(f"{path}: {error}") from None
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise RecordError(f"{path}:{number}: not a row of numbers") from None
        if len(values) != 4 * copies or not all(map(math.isfinite, values)):
            raise RecordError(f"{path}:{number}: expected {4 * copies} finite numbers, found {len(values)}")
        rows.append(values)
    if len(rows) < 3:
        raise RecordError(f"{path}: {len(rows)} rows")
    data = np.array(rows)
    time = data[:, 0]
    if np.any(data[:, 0::2] != time[:, None]):
        raise RecordError(f"{path}: the columns do not share one time axis")
    if np.any(np.diff(time) <= 0):
        raise RecordError(f"{path}: time does not increase")
    if time[-1] < stop * (1 - 1e-9):
        raise RecordError(f"{path}: ends at {time[-1]:.6g} s, before the stop time {stop:.6g} s")
    values = data[:, 1::2].T
    return time, values[:copies], values[copies:]


def expected_current(corner, reference=REFERENCE):
    try:
        with open(reference, "rb") as handle:
            table = tomllib.load(handle)
        return table[corner]["probe_ua"] * 1e-6
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise RecordError(f"{reference}: no probe current for corner {corner} ({error!r})") from None


# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------

def ramp_end(time, supply):
    final = supply[-1]
    if final <= 0 or supply[0] > RAMP_DONE * final * 100:
        raise RecordError("a supply does not ramp up from 0")
    return time[np.argmax(supply >= final * (1 - RAMP_DONE))]


def settle_time(time, current, expected, start):
    """Time after start from which current stays within SETTLED of expected, or None."""
    error = np.abs(current / expected - 1)
    if error[-1] > SETTLED:
        return None
    outside = np.nonzero((error > SETTLED) & (time >= start))[0]
    if len(outside) == 0:
        return 0.0
    return time[outside[-1] + 1] - start


def copy_start(time, supply, ramped, ramp_stop):
    """Time from which a copy is judged: its ramp's end, or 0 for a supply that is up."""
    if not ramped:
        final = supply[-1]
        if final <= 0 or np.any(np.abs(supply / final - 1) > RAMP_DONE):
            raise RecordError("the zero-current copy's supply is not up from the start")
        return time[0]
    end = ramp_end(time, supply)
    if abs(end - ramp_stop) > 0.01 * ramp_stop:
        raise RecordError(f"a supply finishes ramping at {end:.6g} s, not at {ramp_stop:.6g} s")
    return ramp_stop


def settle_us(time, supplies, currents, expected, ramp_stop, copies=COPIES):
    """Worst settling time of each figure in microseconds, and one note a copy."""
    figures, notes = {}, []
    for (name, figure, ramped), supply, current in zip(copies, supplies, currents):
        start = copy_start(time, supply, ramped, ramp_stop)
        run_length = time[-1] - start
        final = current[-1] / expected - 1
        found = settle_time(time, current, expected, start)
        if abs(final) > DEAD or found is None:
            notes.append(f"{name}: ends {final:+.1%} from {expected * 1e6:.3f} uA, never settles; run length printed")
            found = run_length
        else:
            notes.append(f"{name}: settles {found * 1e6:.3f} us after its start, ends {final:+.2%} off")
        figures[figure] = max(figures.get(figure, 0.0), found * 1e6)
    return figures, notes


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    top = bool(argv) and argv[0] == "top"
    argv = argv[1:] if top else argv
    folder = Path(argv[0] if argv else os.environ.get("SIGNOFF_DIR", ""))
    corner = os.environ.get("SIGNOFF_CORNER")
    reference = Path(argv[1]) if len(argv) > 1 else REFERENCE
    try:
        if not folder.name or not corner:
            raise RecordError("SIGNOFF_DIR and SIGNOFF_CORNER must be set")
        expected = expected_current(corner, reference)
        record, span = (TOP_RECORD, TOP_SPAN) if top else (RECORD, SPAN)
        start, stop = read_span(folder / span)
        copies = (("upconverter", "settle_us", start > 0),) if top else COPIES
        time, supplies, currents = read_record(folder / record, stop, len(copies))
        figures, notes = settle_us(time, supplies, currents, expected, start, copies)
    except RecordError as error:
        print(f"startup_post failed: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(note)
    for figure, value in figures.items():
        print(f"{figure} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
