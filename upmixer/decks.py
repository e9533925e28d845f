# ----------------------------------------------------------------------------
# decks.py  bench decks run under a command bench's header and cells
# ----------------------------------------------------------------------------
"""Assembles a bench deck for signoff's header and netlist, and runs ngspice on it."""

import re
import subprocess
from pathlib import Path

INCLUDE = re.compile(r'^\s*\.include\s+"?([^"\s]+)"?\s*$', re.IGNORECASE)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
ENDS = re.compile(r"^\s*\.ends\b", re.IGNORECASE)
END = re.compile(r"^\s*\.end\s*$", re.IGNORECASE)
ERROR = re.compile(r"^\s*error\b|simulation\(s\) aborted|no convergence|timestep too small", re.IGNORECASE)


class DeckError(RuntimeError):
    pass


def inline(path, seen=()):
    """The deck's lines after its title, with every .include expanded in place."""
    path = Path(path).resolve()
    if path in seen:
        raise DeckError(f"{path} includes itself")
    try:
        text = path.read_text()
    except OSError as error:
        raise DeckError(f"cannot read {path}: {error}") from None
    lines = []
    for line in text.splitlines():
        match = INCLUDE.match(line)
        if match:
            lines += inline(path.parent / match.group(1), seen + (path,))
        else:
            lines.append(line)
    return lines


def defined_subcircuits(netlist):
    names = set()
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise DeckError(f"cannot read {netlist}: {error}") from None
    for line in text.splitlines():
        match = SUBCKT.match(line)
        if match:
            names.add(match.group(1).lower())
    if not names:
        raise DeckError(f"{netlist} defines no subcircuit")
    return names


def without(lines, names):
    """Drops the subcircuits that the netlist already defines."""
    kept, skipping = [], False
    for line in lines:
        match = SUBCKT.match(line)
        if match and match.group(1).lower() in names:
            skipping = True
        if not skipping:
            kept.append(line)
        elif ENDS.match(line):
            skipping = False
    return kept


def assemble(deck, header, netlist, folder, parameters=None):
    """Writes the deck into folder for this corner's header and cells; returns its path."""
    deck = Path(deck)
    try:
        title, *body = deck.read_text().splitlines()
    except OSError as error:
        raise DeckError(f"cannot read {deck}: {error}") from None
    lines = []
    for line in body:
        match = INCLUDE.match(line)
        lines += inline(deck.parent / match.group(1)) if match else [line]
    lines = without(lines, defined_subcircuits(netlist))
    ends = [index for index, line in enumerate(lines) if END.match(line)]
    if len(ends) != 1:
        raise DeckError(f"{deck} has {len(ends)} .end lines, expected one")
    overrides = [f".param {name} = {value}" for name, value in (parameters or {}).items()]
    lines[ends[0]:ends[0]] = overrides
    out = Path(folder) / deck.name
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    out.write_text("\n".join([title, f".include {header}", f".include {netlist}", *lines]) + "\n")
    return out


def run(deck, folder):
    """Runs ngspice in batch on one thread; raises DeckError on any failure."""
    deck = Path(deck)
    log = Path(folder) / (deck.stem + ".log")
    try:
        with open(log, "w") as handle:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                    stderr=subprocess.STDOUT, env=None)
    except OSError as error:
        raise DeckError(f"cannot run ngspice on {deck.name}: {error}") from None
    text = log.read_text(errors="replace")
    failed = [line for line in text.splitlines() if ERROR.search(line)]
    if result.returncode != 0 or failed:
        detail = failed[0] if failed else f"exit status {result.returncode}"
        raise DeckError(f"{deck.name} failed ({detail}); see {log}")
    return text
