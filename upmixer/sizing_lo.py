# ----------------------------------------------------------------------------
# sizing_lo.py  LO generator line drivers and enable window
# ----------------------------------------------------------------------------
"""Derives the line driver's last stage and checks the enable window."""

import re
import sys

from upmixer import delay, kit, plan

CIRCUITS = kit.ROOT / "circuits"

# The last stage is sized for its rise into two 30 um x 1 um switch gates at
# the slow corner, and its pull-down for the same drive as its pull-up at tt.
# The middle stage's edge limits that rise, which moves by only 6 ps from 14
# to 17 fingers, so a wider last stage buys little edge for its power.
EDGE_CORNER = "ss_m40C_1v08"
RISE_TARGET_PS = 62.0
PULL_DOWN_RATIO = 2.4
FINGER_RANGE = (8, 48)

# The middle stage's pull-down is wider than its pull-up, so each line rises
# before its neighbour falls. These shares put the deepest crossing, at
# ff_85C_1v32, 0.105 V below vdd in the lo bench (schematic).
MIDDLE_PULL_UP_SHARE = 5 / 24
MIDDLE_PULL_DOWN_SHARE = 3 / 5
WINDOW_CORNERS = ("tt", "ss_m40C_1v08", "ff_m40C_1v32")


# ----------------------------------------------------------------------------
# Line load
# ----------------------------------------------------------------------------

def switch_gates():
    """Gate width times length on each quad input, from quad.sp."""
    text = (CIRCUITS / "quad.sp").read_text()
    area = {"lo_p": 0.0, "lo_n": 0.0, "gap": 0.0}
    for match in re.finditer(r"^XM\d+\s+\S+\s+(\S+)\s+\S+\s+\S+\s+sg13_lv_nmos\s+w=([\d.]+)u\s+l=([\d.]+)u",
                             text, re.M):
        gate, width, length = match.group(1), float(match.group(2)), float(match.group(3))
        if gate in area:
            area[gate] += width * length
    if not all(area.values()):
        raise kit.SimulationError("quad.sp does not drive lo_p, lo_n and gap with sg13_lv_nmos gates")
    return area


# ----------------------------------------------------------------------------
# Last stage
# ----------------------------------------------------------------------------

def pull_down_for(pull_up_um):
    finger = delay.FINGER_UM["nmos"]
    return max(1, round(pull_up_um / PULL_DOWN_RATIO / finger)) * finger


def last_stage():
    """Smallest pull-up, in whole fingers, whose line rises within the target
    at the slow corner, and the pull-down of equal drive at tt."""
    finger = delay.FINGER_UM["pmos"]
    rise = {}

    def rise_ps(fingers):
        if fingers not in rise:
            width = fingers * finger
            rise[fingers] = delay.line_edges(EDGE_CORNER, width, pull_down_for(width))["rise_ps"]
        return rise[fingers]

    low, high = FINGER_RANGE
    if rise_ps(high) > RISE_TARGET_PS:
        raise kit.SimulationError(f"{high} fingers rise in {rise_ps(high):.1f} ps, over {RISE_TARGET_PS} ps")
    while high - low > 1:
        middle = (low + high) // 2
        if rise_ps(middle) > RISE_TARGET_PS:
            low = middle
        else:
            high = middle
    width = high * finger
    return width, pull_down_for(width), rise_ps(high)


def middle_stage(pull_up_um, pull_down_um):
    """Middle stage in whole microns, as shares of the last stage."""
    return round(pull_up_um * MIDDLE_PULL_UP_SHARE), round(pull_down_um * MIDDLE_PULL_DOWN_SHARE)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    gates = switch_gates()
    print("Switch gate area per line (two switch widths each)")
    print(f"  lo_p {gates['lo_p']:.1f} um2, lo_n {gates['lo_n']:.1f} um2, gap {gates['gap']:.1f} um2")
    if len({round(value, 3) for value in gates.values()}) != 1:
        raise kit.SimulationError("the three quad inputs carry unequal gate area")

    pull_up, pull_down, rise = last_stage()
    print(f"\nLine driver last stage at {EDGE_CORNER}: pull-up {pull_up:g} um, pull-down {pull_down:g} um, "
          f"rise {rise:.1f} ps (target {RISE_TARGET_PS:g} ps)")
    middle_up, middle_down = middle_stage(pull_up, pull_down)
    print(f"Line driver middle stage: pull-up {middle_up:g} um, pull-down {middle_down:g} um")
    text = (CIRCUITS / "lo_gen.sp").read_text()
    held = delay.final_stage(text)
    held_middle = delay.stage_widths(text, "b", "a")
    print(f"lo_gen.sp holds last stage {held['pmos']:g} um and {held['nmos']:g} um, "
          f"middle stage {held_middle['pmos']:g} um and {held_middle['nmos']:g} um")
    agree = (held["pmos"] == pull_up and held["nmos"] == pull_down
             and held_middle["pmos"] == middle_up and held_middle["nmos"] == middle_down)

    window_ps = 1e12 / plan.F_LO / 12
    print(f"\nEnable changes after the I select edge, against the {window_ps:.0f} ps to the next Q select edge")
    print(f"{'corner':<14}{'delay ps':>16}{'10-90 ps':>10}{'setup ps':>10}{'hold ps':>9}")
    for corner in WINDOW_CORNERS:
        timing = delay.enable_timing(corner)
        print(f"{corner:<14}{timing['delay_min_ps']:7.1f} to {timing['delay_max_ps']:5.1f}"
              f"{timing['edge_max_ps']:10.1f}{timing['setup_ps']:10.1f}{timing['hold_ps']:9.1f}")

    if not agree:
        print("\nlo_gen.sp differs from the derived last stage", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
