# ----------------------------------------------------------------------------
# run_logs.py  figures and run folders of a swept bench
# ----------------------------------------------------------------------------

import math
import re
from pathlib import Path

FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")


class SummaryError(RuntimeError):
    pass


def read_log(path, names):
    """The figures printed in one post log; every expected figure must be there once."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SummaryError(f"no post log {path}: {error}") from None
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match and match[1] in names:
            if match[1] in found:
                raise SummaryError(f"{path}: {match[1]} is printed twice")
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                raise SummaryError(f"{path}: {match[1]} is not a number: {match[2]!r}") from None
    missing = [name for name in names if name not in found or not math.isfinite(found[name])]
    if missing:
        raise SummaryError(f"{path}: no {', '.join(missing)}")
    return found


def run_folder(root, bench_name, corner, parameter, setting):
    """The one run folder of a corner and parameter setting under the bench's spec folder."""
    bench = Path(root) / "spec" / bench_name
    if not bench.is_dir():
        raise SummaryError(f"no bench folder {bench}")
    names = {f"{corner}_{parameter}_{setting}", f"{corner}_{parameter}_{setting}.0"}
    matches = [folder for folder in sorted(bench.iterdir()) if folder.is_dir() and folder.name in names]
    if len(matches) != 1:
        raise SummaryError(f"{len(matches)} run folders for {corner} with {parameter} = {setting} in {bench}")
    return matches[0]
