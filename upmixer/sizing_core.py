# ----------------------------------------------------------------------------
# sizing_core.py  mixer core sizes from gm/ID tables
# ----------------------------------------------------------------------------
"""Transconductor, quad and load sizes of the mixer core at the typical corner."""

import math

from upmixer import gmid, kit

CORNER = "tt"
SIDE_A = 1e-3
FINGER_UM = 4.0

# transconductor
GM_ID = 14.0
GM_LENGTH_UM = 0.5
GM_VDS, GM_VSB = 0.35, 0.09
DEGENERATION_V = 0.09

# switches and dump halves
SWITCH_GM_ID = 7.0
SWITCH_LENGTH_UM = 0.5
SWITCH_VDS, SWITCH_VSB = 0.3, 0.55
DUMP_ROUT_MIN_OHM = 25e3

# loads
LOAD_DROP_V = 0.3
LOAD_A = 2 * SIDE_A
RSIL_WIDTH_UM = {"degeneration": 4.0, "load": 6.0}
FUNDAMENTAL = 4 / math.pi * math.cos(math.pi / 6)


def fingers(width_um, multiple=2):
    """Rounds a width to whole fingers, an even count by default."""
    count = max(multiple, multiple * round(width_um / FINGER_UM / multiple))
    return count * FINGER_UM, count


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
    density = gmid.at(table, "gm_id", SWITCH_GM_ID, "id_w")
    switch_width, switch_fingers = fingers(SIDE_A / density * 1e6, multiple=4)
    switch_vgs = gmid.at(table, "gm_id", SWITCH_GM_ID, "vgs")
    switch_vdsat = gmid.at(table, "gm_id", SWITCH_GM_ID, "vdsat")
    dump_rout = 1 / (gmid.at(table, "gm_id", SWITCH_GM_ID, "gds_id") * SIDE_A / 2)
    line_cap = 2 * switch_width * 1e-6 * gmid.at(table, "gm_id", SWITCH_GM_ID, "cgg_w")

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
          f"VGS {switch_vgs:.3f} V, VDSAT {switch_vdsat:.3f} V at VSB {SWITCH_VSB} V")
    print(f"{'dump half':<24} {switch_width / 2:7.1f} {SWITCH_LENGTH_UM:6.2f} {switch_fingers // 2:4d}  "
          f"rout {dump_rout / 1e3:.1f} kohm at VDS {SWITCH_VDS} V (floor {DUMP_ROUT_MIN_OHM / 1e3:.0f} kohm)")
    print(f"{'load rsil':<24} {RSIL_WIDTH_UM['load']:7.1f} {load_length:6.1f} {'':>4}  "
          f"{load:.0f} ohm, {LOAD_DROP_V} V at {LOAD_A * 1e3:g} mA")
    print(f"LO line load, two switch gates: {line_cap * 1e15:.0f} fF")
    print(f"gain before the output pole: {gain_db:.2f} dB (Gm {transconductance * 1e3:.2f} mS)")
    print("quarter replica for vcm: transconductor W/4 with four degeneration resistors in series,"
          f" {SIDE_A / 4 * 1e6:.0f} uA")
    if dump_rout < DUMP_ROUT_MIN_OHM:
        print(f"dump half rout {dump_rout / 1e3:.1f} kohm is below {DUMP_ROUT_MIN_OHM / 1e3:.0f} kohm")


if __name__ == "__main__":
    main()
