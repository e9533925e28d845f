# ----------------------------------------------------------------------------
# sizing_core.py  mixer core sizes from gm/ID tables
# ----------------------------------------------------------------------------
"""Transconductor, quad and load sizes of the mixer core at the typical corner."""

import math

from upmixer import gmid, kit

CORNER = "tt"
VDD = 1.2
SIDE_A = 0.75e-3
FINGER_UM = 4.0

# transconductor
# gm*R of 3 makes Gm follow 1/R of rsil. The bias loop holds the replica's
# degeneration drop at vdd/9 and so sets the core current.
GM_ID = 23.0
GM_LENGTH_UM = 0.5
GM_VDS, GM_VSB = 0.2, 0.15
DEGENERATION_V = VDD / 9

# switches and dump halves
# W/L of 30 holds the switch margin at ff_85C_1v32 and the transconductor's
# headroom at sf_85C_1v08. The gate area is the least that keeps LO
# feedthrough in every mismatch sample with margin, because the line load
# sets the LO generator's edges and 3fLO - fBB. The dump halves' rout falls
# below its floor.
SWITCH_DENSITY = 25.0
SWITCH_LENGTH_UM = 1.0
SWITCH_FINGER_UM = 3.75
SWITCH_VDS, SWITCH_VSB = 0.55, 0.45
DUMP_ROUT_MIN_OHM = 25e3

# loads
LOAD_DROP_V = VDD / 6
LOAD_A = 2 * SIDE_A
RSIL_WIDTH_UM = {"degeneration": 4.0, "load": 3.0}
FUNDAMENTAL = 4 / math.pi * math.cos(math.pi / 6)


def fingers(width_um, multiple=2, finger_um=FINGER_UM):
    """Rounds a width to whole fingers, an even count by default."""
    count = max(multiple, multiple * round(width_um / finger_um / multiple))
    return count * finger_um, count


def rsil_fit(width_um, corner=CORNER):
    """Returns (ohm at zero length, ohm per um) of rsil at a width, from two lengths."""
    lengths = (20.0, 80.0)
    lines = []
    for k, length in enumerate(lengths):
        lines += [f"I{k} 0 n{k} dc 1m", f"XR{k} n{k} 0 0 rsil w={width_um}u l={length}u"]
    lines += [".control", "op"]
    for k in range(len(lengths)):
        lines += [f"let ohm{k} = v(n{k})/1m", f"print ohm{k}"]
    lines.append(".endc")
    folder = kit.ROOT / "build" / "sizing" / f"rsil_{corner}_w{width_um:g}"
    figures = kit.run("\n".join(lines), corner=corner, folder=folder)
    missing = [k for k in range(len(lengths)) if f"ohm{k}" not in figures]
    if missing:
        raise kit.SimulationError(f"rsil run in {folder} printed no resistance")
    ohms = [figures[f"ohm{k}"] for k in range(len(lengths))]
    slope = (ohms[1] - ohms[0]) / (lengths[1] - lengths[0])
    return ohms[0] - slope * lengths[0], slope


def rsil_length(ohm, width_um):
    offset, slope = rsil_fit(width_um)
    return round((ohm - offset) / slope, 1)


def main():
    # transconductor device
    table = gmid.sweep(CORNER, (GM_LENGTH_UM,), GM_VDS, GM_VSB)[GM_LENGTH_UM]
    density = gmid.at(table, "gm_id", GM_ID, "id_w")
    gm_width, gm_fingers = fingers(SIDE_A / density * 1e6)
    gm_vgs = gmid.at(table, "gm_id", GM_ID, "vgs")
    gm_vdsat = gmid.at(table, "gm_id", GM_ID, "vdsat")
    gm = GM_ID * SIDE_A

    # degeneration and loads
    degeneration = DEGENERATION_V / SIDE_A
    load = LOAD_DROP_V / LOAD_A
    degeneration_length = rsil_length(degeneration, RSIL_WIDTH_UM["degeneration"])
    load_length = rsil_length(load, RSIL_WIDTH_UM["load"])

    # switches at equal density with the dump halves
    table = gmid.sweep(CORNER, (SWITCH_LENGTH_UM,), SWITCH_VDS, SWITCH_VSB)[SWITCH_LENGTH_UM]
    switch_width, switch_fingers = fingers(SIDE_A / SWITCH_DENSITY * 1e6, multiple=4, finger_um=SWITCH_FINGER_UM)
    switch_gm_id = gmid.at(table, "id_w", SWITCH_DENSITY, "gm_id")
    switch_vgs = gmid.at(table, "id_w", SWITCH_DENSITY, "vgs")
    switch_vdsat = gmid.at(table, "id_w", SWITCH_DENSITY, "vdsat")
    dump_rout = 1 / (gmid.at(table, "id_w", SWITCH_DENSITY, "gds_id") * SIDE_A / 2)
    line_cap = 2 * switch_width * 1e-6 * gmid.at(table, "id_w", SWITCH_DENSITY, "cgg_w")
    line_area = 2 * switch_width * SWITCH_LENGTH_UM

    # conversion gain before the output pole
    transconductance = gm / (1 + gm * degeneration)
    gain_db = 20 * math.log10(transconductance * load * FUNDAMENTAL)

    print(f"mixer core sizes at {CORNER}, {SIDE_A * 1e3:g} mA a transconductor side")
    print(f"{'device':<24} {'W um':>7} {'L um':>6} {'ng':>4}  note")
    print(f"{'transconductor':<24} {gm_width:7.1f} {GM_LENGTH_UM:6.2f} {gm_fingers:4d}  "
          f"VGS {gm_vgs:.3f} V, VDSAT {gm_vdsat:.3f} V")
    print(f"{'degeneration rsil':<24} {RSIL_WIDTH_UM['degeneration']:7.1f} {degeneration_length:6.1f} {'':>4}  "
          f"{degeneration:.0f} ohm, gm*R {gm * degeneration:.2f}")
    print(f"{'switch':<24} {switch_width:7.1f} {SWITCH_LENGTH_UM:6.2f} {switch_fingers:4d}  "
          f"gm/ID {switch_gm_id:.1f}, VGS {switch_vgs:.3f} V, VDSAT {switch_vdsat:.3f} V at VSB {SWITCH_VSB} V")
    print(f"{'dump half':<24} {switch_width / 2:7.1f} {SWITCH_LENGTH_UM:6.2f} {switch_fingers // 2:4d}  "
          f"rout {dump_rout / 1e3:.1f} kohm at VDS {SWITCH_VDS} V (floor {DUMP_ROUT_MIN_OHM / 1e3:.0f} kohm)")
    print(f"{'load rsil':<24} {RSIL_WIDTH_UM['load']:7.1f} {load_length:6.1f} {'':>4}  "
          f"{load:.0f} ohm, {LOAD_DROP_V:.3f} V at {LOAD_A * 1e3:g} mA")
    print(f"LO line load, two switch gates: {line_area:.0f} um2, {line_cap * 1e15:.0f} fF")
    print(f"gain before the output pole: {gain_db:.2f} dB (Gm {transconductance * 1e3:.2f} mS)")
    print("quarter replica for vcm: transconductor W/4 with four degeneration resistors in series,"
          f" {SIDE_A / 4 * 1e6:.0f} uA")
    if dump_rout < DUMP_ROUT_MIN_OHM:
        print(f"dump half rout {dump_rout / 1e3:.1f} kohm is below {DUMP_ROUT_MIN_OHM / 1e3:.0f} kohm")


if __name__ == "__main__":
    main()
