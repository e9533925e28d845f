# ----------------------------------------------------------------------------
# startup_post.py  settling time of the bias reference after power-up
# ----------------------------------------------------------------------------
"""Prints settle_us from the record that the startup bench wrote.

Usage: python3 -m upmixer.startup_post [run folder]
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
REFERENCE = kit.ROOT / "upmixer" / "data" / "reference_current.toml"
COLUMNS = 4
SETTLED = 0.02
DEAD = 0.20
RAMP_DONE = 1e-4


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
    if not 0 < ramp_end < stop:
        raise RecordError(f"{path}: ramp end {ramp_end} and stop {stop} are out of order")
    return ramp_end, stop


def read_record(path, stop):
    """Returns time, the two supplies and the two probe currents."""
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
        if len(values) != 2 * COLUMNS or not all(map(math.isfinite, values)):
            raise RecordError(f"{path}:{number}: expected {2 * COLUMNS} finite numbers, found {len(values)}")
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
    return time, data[:, 1::2][:, :2].T, data[:, 1::2][:, 2:].T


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


def settle_us(time, supplies, currents, expected, start):
    """Worst settling time of the copies in microseconds, and one note a copy."""
    slowest = max(ramp_end(time, supply) for supply in supplies)
    if abs(slowest - start) > 0.01 * start:
        raise RecordError(f"the supplies finish ramping at {slowest:.6g} s, not at {start:.6g} s")
    run_length = time[-1] - start
    worst, notes = 0.0, []
    for name, current in zip(("fast ramp", "slow ramp"), currents):
        final = current[-1] / expected - 1
        found = settle_time(time, current, expected, start)
        if abs(final) > DEAD or found is None:
            notes.append(f"{name}: ends {final:+.1%} from {expected * 1e6:.3f} uA, never settles; run length printed")
            found = run_length
        else:
            notes.append(f"{name}: settles {found * 1e6:.3f} us after the ramps, ends {final:+.2%} off")
        worst = max(worst, found)
    return worst * 1e6, notes


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0] if argv else os.environ.get("SIGNOFF_DIR", ""))
    corner = os.environ.get("SIGNOFF_CORNER")
    reference = Path(argv[1]) if len(argv) > 1 else REFERENCE
    try:
        if not folder.name or not corner:
            raise RecordError("SIGNOFF_DIR and SIGNOFF_CORNER must be set")
        expected = expected_current(corner, reference)
        start, stop = read_span(folder / SPAN)
        time, supplies, currents = read_record(folder / RECORD, stop)
        value, notes = settle_us(time, supplies, currents, expected, start)
    except RecordError as error:
        print(f"startup_post failed: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(note)
    print(f"settle_us = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
