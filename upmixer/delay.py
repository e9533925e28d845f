# ----------------------------------------------------------------------------
# delay.py  timing of the LO generator's cells
# ----------------------------------------------------------------------------
"""Line driver edges and enable timing from the kit's models."""

import re

import numpy as np

from upmixer import kit, lo_post, plan

CIRCUITS = kit.ROOT / "circuits"
BENCH = kit.ROOT / "benches" / "lo.sp"

CLOCK_PERIOD_S = 1 / (3 * plan.F_LO)
CLOCK_EDGE_S = 25e-12
FINGER_UM = {"pmos": 6.0, "nmos": 4.0}
FINAL_STAGE = re.compile(r"^(XM\d+ +out +b +\S+ +\S+ +sg13_lv_(pmos|nmos) +w=)([\d.]+)u( +l=\S+ +ng=)(\d+)",
                         re.M)


class SizingError(kit.SimulationError):
    pass


def crossings(time, values, level, rising):
    return lo_post.level_crossings(time, values, level, rising)


def read_columns(path, count):
    raw = np.loadtxt(path, ndmin=2)
    if raw.shape[1] != 2 * count:
        raise SizingError(f"{path} holds {raw.shape[1]} columns, expected {2 * count}")
    return raw[:, 0], [raw[:, 2 * k + 1] for k in range(count)]


# ----------------------------------------------------------------------------
# Line driver
# ----------------------------------------------------------------------------

def line_mux_block(text):
    """Start and end of the line_mux subcircuit in lo_gen.sp text."""
    start = text.find(".subckt line_mux")
    end = text.find(".ends line_mux", start)
    if start < 0 or end < 0:
        raise SizingError("lo_gen.sp has no line_mux subcircuit")
    return start, end


def stage_widths(text, drain, gate):
    """Pull-up and pull-down widths in um of the line mux's inverter from gate to drain."""
    start, end = line_mux_block(text)
    pattern = re.compile(rf"^XM\d+ +{drain} +{gate} +\S+ +\S+ +sg13_lv_(pmos|nmos) +w=([\d.]+)u", re.M)
    widths = {kind: float(width) for kind, width in pattern.findall(text[start:end])}
    if set(widths) != {"pmos", "nmos"}:
        raise SizingError(f"lo_gen.sp has no line_mux stage from {gate} to {drain} with one pull-up and one pull-down")
    return widths


def final_stage(text):
    """Pull-up and pull-down widths in um of the line mux's last stage."""
    return stage_widths(text, "out", "b")


def with_final_stage(text, pull_up_um, pull_down_um):
    """lo_gen.sp text with the last stage of the line mux resized."""
    widths = {"pmos": pull_up_um, "nmos": pull_down_um}

    def resize(match):
        kind = match.group(2)
        fingers = max(1, round(widths[kind] / FINGER_UM[kind]))
        return f"{match.group(1)}{widths[kind]:g}u{match.group(4)}{fingers}"

    start, end = line_mux_block(text)
    block, count = FINAL_STAGE.subn(resize, text[start:end])
    if count != 2:
        raise SizingError("lo_gen.sp does not hold exactly two last-stage devices")
    return text[:start] + block + text[end:]


def line_edges(corner, pull_up_um, pull_down_um):
    """10-90 % edges and 50 % delays of one line into two switch widths.

    The mux selects a grounded x and a y at vdd, so its line follows ck.
    The other five lines of the core are held low.
    """
    vdd = kit.corners()[corner]["vdd"]
    folder = kit.ROOT / "build" / "sizing" / f"line_{corner}_{pull_up_um:g}"
    folder.mkdir(parents=True, exist_ok=True)
    generator = folder / "lo_gen.sp"
    generator.write_text(with_final_stage((CIRCUITS / "lo_gen.sp").read_text(), pull_up_um, pull_down_um))
    # a 120-degree line pulse per LO period, as a phase line gives
    period = 3 * CLOCK_PERIOD_S
    high = CLOCK_PERIOD_S - CLOCK_EDGE_S
    body = "\n".join([
        f'.include "{generator}"',
        f'.include "{CIRCUITS}/mixer_core.sp"',
        f'.include "{CIRCUITS}/bias.sp"',
        ".option rshunt=1e12",
        "Vdd vdd 0 {vdd}",
        "xbias vcm vgate nbias vdd 0 bias",
        f"Vck ck 0 pulse(0 {{vdd}} 200p {CLOCK_EDGE_S} {CLOCK_EDGE_S} {high} {period})",
        f"Vckb ckb 0 pulse({{vdd}} 0 200p {CLOCK_EDGE_S} {CLOCK_EDGE_S} {high} {period})",
        "xmux 0 vdd ck ckb line vdd 0 line_mux",
        "xmc vcm vcm vcm vcm line 0 0 0 0 0 out_p out_n vdd 0 mixer_core",
        "Cw line 0 30f",
        ".control",
        f"tran 1p {200e-12 + 2 * period}",
        "wrdata line.txt v(ck) v(line)",
        ".endc",
    ])
    kit.run(body, corner, folder)
    time, (clock, line) = read_columns(folder / "line.txt", 2)
    keep = time > 100e-12 + period
    time, clock, line = time[keep], clock[keep], line[keep]

    def first(values, level, rising):
        found = crossings(time, values, level * vdd, rising)
        if not found.size:
            raise SizingError(f"the line at {corner} never passes {level:.0%} of vdd")
        return found[0]

    clock_rise, clock_fall = first(clock, 0.5, True), first(clock, 0.5, False)
    return {
        "rise_ps": (first(line, 0.9, True) - first(line, 0.1, True)) * 1e12,
        "fall_ps": (first(line, 0.1, False) - first(line, 0.9, False)) * 1e12,
        "rise_delay_ps": (first(line, 0.5, True) - clock_rise) * 1e12,
        "fall_delay_ps": (first(line, 0.5, False) - clock_fall) * 1e12,
    }


# ----------------------------------------------------------------------------
# Enable timing
# ----------------------------------------------------------------------------

def bench_first_run():
    """The lo bench's first run alone (ring state 000, nominal clocks)."""
    text = BENCH.read_text().split("\n", 1)[1]
    text = text.replace('"../circuits/', f'"{CIRCUITS}/')
    text = text.replace('.include "lo.inc"', f'.include "{BENCH.parent}/lo.inc"')
    head, found, _ = text.partition("alterparam start0 = 1")
    if not found:
        raise SizingError("lo.sp has no second run to cut off")
    return head + ".endc\n"


def enable_timing(corner):
    """Delay of each enable change after the I select edge that launched it,
    its 10-90 % edge, and the bench's setup and hold slack, at nominal duty."""
    folder = kit.ROOT / "build" / "sizing" / f"enables_{corner}"
    kit.run(bench_first_run(), corner, folder)
    run = lo_post.RUNS[0]
    waves = lo_post.read_waves(folder / lo_post.WAVES.format(run=run))
    vdd = lo_post.supply(waves, run)
    time = lo_post.vector(waves, "time")
    start = lo_post.window_start(waves)
    edges = np.sort(np.concatenate([crossings(time, lo_post.node(waves, name), vdd / 2, True)
                                    for name in ("cki_p", "cki_n")]))
    delays, transitions = [], []
    names = sorted({enable for inputs in lo_post.MUXES.values() for _, enable in inputs})
    for name in names:
        values = lo_post.node(waves, name)
        for rising in (True, False):
            for middle in crossings(time, values, vdd / 2, rising):
                launched = edges[edges < middle]
                if middle > start and launched.size:
                    delays.append(middle - launched[-1])
        transitions += [settled - leaving for leaving, settled in lo_post.enable_changes(time, values, vdd)
                        if leaving > start]
    if not delays:
        raise SizingError(f"no enable changes in the window at {corner}")
    setup, hold = lo_post.slack(waves, vdd, run)
    return {
        "delay_min_ps": min(delays) * 1e12,
        "delay_max_ps": max(delays) * 1e12,
        "edge_max_ps": max(transitions) * 1e12,
        "setup_ps": setup * 1e12,
        "hold_ps": hold * 1e12,
    }
