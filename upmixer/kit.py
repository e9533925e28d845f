# ----------------------------------------------------------------------------
# kit.py  ngspice runs on the SG13G2 models at one corner
# ----------------------------------------------------------------------------
"""Runs a deck body on the kit's models at a corner of the specification."""

import os
import re
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "upconverter.limits.toml"
CROSSINGS = ROOT / "benches" / "crossings.toml"
MODELS = "ihp-sg13g2/libs.tech/ngspice/models"
OSDI = "ihp-sg13g2/libs.tech/ngspice/osdi"

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?[\d.]+(?:[eE][-+]?\d+)?)\s*$")


class SimulationError(RuntimeError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, MODELS).is_dir():
        raise SimulationError("PDK_ROOT does not hold the ihp-sg13g2 models")
    return Path(root)


def corners():
    """The specification's corners, then the crossings that make crossings runs."""
    found = {}
    for path in (LIMITS, CROSSINGS):
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
        found.update({corner["name"]: corner for corner in table["corner"]})
    return found


def header(corner_name, mismatch=False):
    corner = corners()[corner_name]
    models = pdk_root() / MODELS
    suffix = "_mismatch" if mismatch else ""
    res = {"typ": "typ", "bcs": "bcs", "wcs": "wcs"}[corner.get("res", "typ")]
    cap = corner.get("cap", "typ")
    diodes = corner["process"] if corner["process"] in ("ss", "ff") else "tt"
    return "\n".join([
        f".lib {models}/cornerMOSlv.lib mos_{corner['process']}{suffix}",
        f".lib {models}/cornerRES.lib res_{res}{suffix}",
        f".lib {models}/cornerCAP.lib cap_{cap}{suffix}",
        f".lib {models}/cornerDIO.lib dio_{diodes}",
        f".param vdd={corner['vdd']}",
        f".temp {corner['temp']}",
        ".option method=gear reltol=1e-4",
    ])


def spiceinit():
    osdi = pdk_root() / OSDI
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {osdi}/{name}" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")]
    return "\n".join(lines) + "\n"


def run(body, corner="tt", folder=None, timeout_s=1800, mismatch=False):
    """Runs a deck body (no .lib, .temp or .end) and returns its printed figures."""
    folder = Path(folder or ROOT / "build" / "sizing" / corner)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    deck = folder / "deck.sp"
    deck.write_text(f"* sizing run at {corner}\n{header(corner, mismatch)}\n{body}\n.end\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                            text=True, timeout=timeout_s)
    log = result.stdout + result.stderr
    (folder / "deck.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*Error", log, re.M | re.I):
        raise SimulationError(f"ngspice failed in {folder}: see deck.log")
    return parse_figures(log)


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
    return figures
