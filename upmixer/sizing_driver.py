# ----------------------------------------------------------------------------
# sizing_driver.py  output driver sizes from gm/ID tables and the bench
# ----------------------------------------------------------------------------
"""Derives the output driver's sizes and runs the driver bench at every corner.

Usage: python3 -m upmixer.sizing_driver
"""

import sys

from upmixer import decks, gmid, kit
from upmixer.sizing_bias import device, microns

DRIVER = kit.ROOT / "circuits" / "out_driver.sp"
BENCH = kit.ROOT / "benches" / "driver.sp"

# targets
TAIL_A = 8e-3
INPUT_GM_ID, INPUT_LENGTH_UM = 10.0, 0.13
TAIL_GM_ID, TAIL_LENGTH_UM = 14.0, 0.25
CASCODE_GM_ID, CASCODE_LENGTH_UM = 13.1, 0.13
FINGERS = 160
GAIN_SLOW_HOT_DB = 15.0
INPUT_VDS_V, TAIL_VDS_V, CASCODE_VSB_V = 0.37, 0.29, 0.66


# ----------------------------------------------------------------------------
# Device widths
# ----------------------------------------------------------------------------

def width_um(gm_id, length_um, vds, vsb):
    table = gmid.sweep("tt", lengths_um=(length_um,), vds=vds, vsb=vsb)[length_um]
    return TAIL_A / gmid.at(table, "gm_id", gm_id, "id_w") * 1e6


def widths():
    rows = [
        ("XM1 input", width_um(INPUT_GM_ID, INPUT_LENGTH_UM, INPUT_VDS_V, TAIL_VDS_V), INPUT_LENGTH_UM, INPUT_GM_ID),
        ("XM3 tail", width_um(TAIL_GM_ID, TAIL_LENGTH_UM, TAIL_VDS_V, 0.0), TAIL_LENGTH_UM, TAIL_GM_ID),
        ("XM5 cascode", width_um(CASCODE_GM_ID, CASCODE_LENGTH_UM, 0.4, CASCODE_VSB_V), CASCODE_LENGTH_UM, CASCODE_GM_ID),
    ]
    for name, width, length, gm_id in rows:
        _, _, found = device(DRIVER, name.split()[0])
        print(f"{name:12s} W = {width:6.0f} um at L = {length} um, gm/ID {gm_id:g}; "
              f"out_driver.sp has {found['w']} in {found['ng']} fingers")


# ----------------------------------------------------------------------------
# Bench runs
# ----------------------------------------------------------------------------

def bench(corner):
    # The bench's includes are expanded here, since the run folder has no
    # copies of the files that they name.
    lines = []
    for line in BENCH.read_text().splitlines()[1:]:
        match = decks.INCLUDE.match(line)
        lines += decks.inline(BENCH.parent / match.group(1)) if match else [line]
    return kit.run("\n".join(lines), corner, kit.ROOT / "build" / "sizing" / f"driver_{corner}")


def main():
    widths()

    print(f"{'corner':14s} {'gain dB':>8s} {'coupling dB':>12s} {'Cin fF':>7s} {'tail mA':>8s} "
          f"{'input sat V':>12s} {'tail sat V':>11s}")
    for corner in kit.corners():
        figures = bench(corner)
        print(f"{corner:14s} {figures['gain_db']:8.2f} {figures['coupling_db']:12.2f} {figures['cin_ff']:7.0f} "
              f"{figures['tail_ma']:8.2f} {figures['in_sat_v']:12.3f} {figures['tail_sat_v']:11.3f}")
        if corner == "sf_85C_1v08" and figures["gain_db"] < GAIN_SLOW_HOT_DB:
            print(f"gain at {corner} is below {GAIN_SLOW_HOT_DB} dB")
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
