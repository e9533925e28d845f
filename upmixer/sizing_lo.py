# ----------------------------------------------------------------------------
# sizing_lo.py  LO generator sizes from the delay tables
# ----------------------------------------------------------------------------
"""Derives the LO generator's line load, overlap delays and width trim."""

import math
import re
import sys

import numpy as np

from upmixer import delay, kit, lo_post

CIRCUITS = kit.ROOT / "circuits"
BENCH = kit.ROOT / "benches" / "lo.sp"

TARGET_DROP_V = 0.15
DROP_MARGIN_V = 0.05
TRIM_CORNER = "tt"
TRIM_RANGE_UM = (0.6, 1.0)
TRIM_STEPS = 6
TRIM_GRID_UM = 0.01
NOR_PULL_DOWN = re.compile(r"^(XM[56] out [ab] vss vss sg13_lv_nmos w=)([\d.]+)u", re.M)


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
# Overlap
# ----------------------------------------------------------------------------

def required_overlap(corner):
    """Smallest 50 % overlap of two lines whose crossing stays within the drop."""
    table = delay.line_driver(corner)
    limit = TARGET_DROP_V - DROP_MARGIN_V
    good = np.nonzero(table["crossing_drop_v"] <= limit)[0]
    if good.size == 0:
        raise kit.SimulationError(f"no overlap up to {table['overlap_ps'][-1]} ps meets the drop at {corner}")
    return table, float(table["overlap_ps"][good[0]])


# ----------------------------------------------------------------------------
# Width trim
# ----------------------------------------------------------------------------

def trimmed_generator(width_um):
    text = (CIRCUITS / "lo_gen.sp").read_text()
    text = text.replace('.include "tspc_dff.sp"', f'.include "{CIRCUITS}/tspc_dff.sp"')
    text, count = NOR_PULL_DOWN.subn(lambda match: f"{match.group(1)}{width_um:.3f}u", text)
    if count != 2:
        raise kit.SimulationError("lo_gen.sp does not hold the two nor_gap pull-downs")
    return text


def first_run(generator_path):
    """The bench's first run alone (counter state 00, nominal clocks)."""
    text = BENCH.read_text().split("\n", 1)[1]
    text = text.replace('"../circuits/lo_gen.sp"', f'"{generator_path}"')
    text = text.replace('"../circuits/', f'"{CIRCUITS}/')
    head, found, _ = text.partition("alterparam start_a = 1")
    if not found:
        raise kit.SimulationError("lo.sp has no second run to cut off")
    return head + ".endc\n"


def phase_error(width_um, corner=TRIM_CORNER):
    """Mean phase width minus T/3 in the measured window, signed."""
    folder = kit.ROOT / "build" / "sizing" / f"lo_trim_{corner}_{width_um:.3f}"
    folder.mkdir(parents=True, exist_ok=True)
    generator = folder / "lo_gen.sp"
    generator.write_text(trimmed_generator(width_um))
    kit.run(first_run(generator), corner, folder)
    waves = lo_post.read_waves(folder / lo_post.WAVES.format(run="00"))
    vdd = lo_post.supply(waves, "00")
    start = lo_post.window_start(waves)
    errors = []
    for path in lo_post.PATHS:
        events = [event for event in lo_post.path_events(waves, path, vdd) if event[0] >= start]
        errors += [end - begin - lo_post.NOMINAL_WIDTH_S["phase"]
                   for name, begin, end, _ in lo_post.intervals(events) if lo_post.kind(name) == "phase"]
    if not errors:
        raise kit.SimulationError(f"no phase pulse in the trim run at {width_um} um")
    return float(np.mean(errors))


def trim_width():
    """Bisects the nor_gap pull-down width for zero phase width error.

    A wider pull-down ends each gap earlier, which widens the phases.
    """
    low, high = TRIM_RANGE_UM
    error_low, error_high = phase_error(low), phase_error(high)
    if not error_low < 0 < error_high:
        raise kit.SimulationError(f"trim range does not bracket zero: {error_low * 1e12:.1f} ps at {low} um, "
                                  f"{error_high * 1e12:.1f} ps at {high} um")
    for _ in range(TRIM_STEPS):
        middle = (low + high) / 2
        if phase_error(middle) < 0:
            low = middle
        else:
            high = middle
    return round((low + high) / 2 / TRIM_GRID_UM) * TRIM_GRID_UM


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    gates = switch_gates()
    print("Switch gate area per line (two switch widths each)")
    print(f"  lo_p {gates['lo_p']:.1f} um2, lo_n {gates['lo_n']:.1f} um2, gap {gates['gap']:.1f} um2")
    if len({round(value, 3) for value in gates.values()}) != 1:
        raise kit.SimulationError("the three quad inputs carry unequal gate area")

    print("\nStage and line delays")
    print(f"{'corner':<14}{'stage r/f ps':>14}{'line 10-90 r/f ps':>19}{'overlap ps':>12}")
    overlaps = {}
    for corner in ("tt", "ss_m40C_1v08"):
        stage = delay.inverter_stage(corner)
        table, overlap = required_overlap(corner)
        overlaps[corner] = (stage, overlap)
        print(f"{corner:<14}{stage['rise_ps']:7.1f}{stage['fall_ps']:7.1f}"
              f"{table['rise_10_90_ps']:10.1f}{table['fall_90_10_ps']:9.1f}{overlap:12.0f}")

    # each phase line falls one stage later than it rises through the
    # flip-flop, plus its own delay chain; the gap chain is two stages longer
    stage, overlap = overlaps["ss_m40C_1v08"]
    per_stage = (stage["rise_ps"] + stage["fall_ps"]) / 2
    phase_stages = max(2, 2 * math.ceil((overlap / per_stage - 1) / 2))
    print(f"\nOverlap delay: {phase_stages} inv_delay stages per phase line, "
          f"{phase_stages + 2} per gap line (needs {overlap:.0f} ps at ss_m40C_1v08, "
          f"{(phase_stages + 1) * per_stage:.0f} ps given)")

    if "--no-trim" not in argv:
        width = trim_width()
        print(f"\nnor_gap pull-down width for equal phase widths at {TRIM_CORNER}: {width:.2f} um")


if __name__ == "__main__":
    main()
