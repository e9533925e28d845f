# ----------------------------------------------------------------------------
# pad_capacitance.py  bond pad capacitance from the kit's cell
# ----------------------------------------------------------------------------
"""Draws the kit's default bondpad cell and prints its capacitance to the substrate.

Usage: python3 -m upmixer.pad_capacitance
"""

import os
import re
import subprocess
import sys
import tempfile

import klayout.db as db

from upmixer import kit

FOLDER = kit.ROOT / "build" / "pad"
CAPACITOR = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+([\d.eE+-]+)([afpn]?)", re.M)
SCALE = {"a": 1e-3, "f": 1.0, "p": 1e3, "n": 1e6, "": 1e15}

EXTRACT = """gds read {gds}
load bondpad_top
flatten bondpad_flat
load bondpad_flat
extract all
ext2spice cthresh 0
ext2spice -o {spice}
quit -noprompt
"""


def draw(gds):
    """The kit's bondpad PCell with its default parameters (80 um octagon, stacked)."""
    python = kit.pdk_root() / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
    sys.path[:0] = [str(python), str(python / "pycell4klayout-api" / "source" / "python")]
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("bondpad_top")
    pad = layout.create_cell("bondpad", "SG13_dev", {})
    if pad is None:
        raise SystemExit("the kit's SG13_dev library has no bondpad cell")
    top.insert(db.CellInstArray(pad.cell_index(), db.Trans()))
    layout.write(str(gds))


def extract(gds, spice):
    """Magic's capacitance to the substrate in fF, with the kit's nominal rules."""
    rc = kit.pdk_root() / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    script = FOLDER / "bondpad_extract.tcl"
    script.write_text(EXTRACT.format(gds=gds, spice=spice))
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(script)],
                            cwd=FOLDER, capture_output=True, text=True, timeout=600)
    (FOLDER / "bondpad_extract.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not spice.exists():
        raise SystemExit(f"Magic failed, see {FOLDER / 'bondpad_extract.log'}")
    try:
        return substrate_ff(spice.read_text())
    except ValueError as error:
        raise SystemExit(f"{spice}: {error}") from None


def substrate_ff(text):
    """The one capacitor of an extracted pad, which must go to the substrate, in fF."""
    found = [(first, second, float(value) * SCALE[unit]) for first, second, value, unit in CAPACITOR.findall(text)]
    if len(found) != 1 or "sub" not in (found[0][0].lower(), found[0][1].lower()):
        raise ValueError(f"expected one capacitor to the substrate, found {found}")
    return found[0][2]


def main():
    FOLDER.mkdir(parents=True, exist_ok=True)
    gds, spice = FOLDER / "bondpad.gds", FOLDER / "bondpad_flat.spice"
    spice.unlink(missing_ok=True)
    # The kit's PCell code writes fixed names under the temporary folder.
    os.environ["TMPDIR"] = tempfile.tempdir = tempfile.mkdtemp(dir=FOLDER)
    draw(gds)
    print(f"pad_capacitance_ff = {extract(gds, spice):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
