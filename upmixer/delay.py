# ----------------------------------------------------------------------------
# delay.py  delay tables of the LO generator's cells
# ----------------------------------------------------------------------------
"""Inverter, line driver and TSPC flip-flop timing from the kit's models."""

import hashlib
import sys

import numpy as np

from upmixer import kit

CIRCUITS = kit.ROOT / "circuits"
TIMING = kit.ROOT / "upmixer" / "tspc_timing.toml"
FLIP_FLOP = CIRCUITS / "tspc_dff.sp"

CLOCK_PERIOD_S = 1 / (3 * 782e6)
CLOCK_EDGE_S = 25e-12
CAPTURE_S = 100e-12 + CLOCK_PERIOD_S
SETUP_OFFSETS_PS = np.arange(-40, 121, 5)
HOLD_OFFSETS_PS = np.arange(-40, 201, 5)
PUSH_OUT = 1.1


def header_lines(extra=()):
    # dynamic flip-flop nodes float at DC; the operating point needs a path to ground
    lines = [f'.include "{CIRCUITS}/lo_gen.sp"', ".option rshunt=1e12"]
    lines += list(extra)
    return lines


def crossings(time, values, level, rising):
    above = values > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def read_columns(path, count):
    raw = np.loadtxt(path, ndmin=2)
    if raw.shape[1] != 2 * count:
        raise kit.SimulationError(f"{path} holds {raw.shape[1]} columns, expected {2 * count}")
    return raw[:, 0], [raw[:, 2 * k + 1] for k in range(count)]


# ----------------------------------------------------------------------------
# Inverter chain
# ----------------------------------------------------------------------------

def inverter_stage(corner):
    """Rise and fall delay of one inv_delay stage inside a chain of them."""
    vdd = kit.corners()[corner]["vdd"]
    body = "\n".join(header_lines() + [
        "Vdd vdd 0 {vdd}",
        "Vin in 0 pulse(0 {vdd} 100p 25p 25p 600p 1.2n)",
        "x1 in n1 vdd 0 inv_delay",
        "x2 n1 n2 vdd 0 inv_delay",
        "x3 n2 n3 vdd 0 inv_delay",
        "x4 n3 n4 vdd 0 inv_delay",
        "x5 n4 n5 vdd 0 inv_delay",
        ".control",
        "tran 0.5p 1.4n",
        "wrdata stage.txt v(n2) v(n3)",
        ".endc",
    ])
    folder = kit.ROOT / "build" / "sizing" / f"stage_{corner}"
    kit.run(body, corner, folder)
    time, (before, after) = read_columns(folder / "stage.txt", 2)
    # n2 rises with the input, so n3 falls on the first edge
    fall = crossings(time, after, vdd / 2, False)[0] - crossings(time, before, vdd / 2, True)[0]
    rise = crossings(time, after, vdd / 2, True)[0] - crossings(time, before, vdd / 2, False)[0]
    return {"rise_ps": rise * 1e12, "fall_ps": fall * 1e12}


# ----------------------------------------------------------------------------
# Line driver into the mixer core
# ----------------------------------------------------------------------------

def line_driver(corner):
    """Edges of one line driver into two switch widths of gate, and the
    crossing voltage of its rising edge against its own falling edge shifted
    by each overlap."""
    vdd = kit.corners()[corner]["vdd"]
    body = "\n".join(header_lines([f'.include "{CIRCUITS}/mixer_core.sp"']) + [
        "Vdd vdd 0 {vdd}",
        "Vbb bb 0 0.46",
        "Vin in 0 pulse(0 {vdd} 200p 30p 30p 600p 1.2788n)",
        "xinv1 in ia vdd 0 inv_delay",
        "xinv2 ia p vdd 0 inv_delay",
        "xdl p late vdd 0 delay_phase",
        "xld p late line vdd 0 line_driver",
        "* the driven line stands for lo_ip; the other lines are held off",
        "xmc bb bb bb bb line 0 0 0 0 0 out_p out_n vdd 0 mixer_core",
        "Cw line 0 30f",
        ".control",
        "tran 0.5p 2.6n",
        "wrdata line.txt v(p) v(line)",
        ".endc",
    ])
    folder = kit.ROOT / "build" / "sizing" / f"line_{corner}"
    kit.run(body, corner, folder)
    time, (source, gate) = read_columns(folder / "line.txt", 2)
    rise_start = crossings(time, gate, 0.1 * vdd, True)[0]
    rise_end = crossings(time, gate, 0.9 * vdd, True)[0]
    fall_start = crossings(time, gate, 0.9 * vdd, False)[0]
    fall_end = crossings(time, gate, 0.1 * vdd, False)[0]
    rise_delay = crossings(time, gate, vdd / 2, True)[0] - crossings(time, source, vdd / 2, True)[0]
    fall_delay = crossings(time, gate, vdd / 2, False)[0] - crossings(time, source, vdd / 2, False)[0]

    # rising edge against the falling edge moved so that the 50 % points are
    # apart by each overlap
    grid = np.arange(time[0], time[-1], 0.25e-12)
    wave = np.interp(grid, time, gate)
    rise_mid = crossings(time, gate, vdd / 2, True)[0]
    fall_mid = crossings(time, gate, vdd / 2, False)[0]
    overlaps_ps = np.arange(0, 201, 5)
    drops = []
    for overlap in overlaps_ps:
        shift = fall_mid - (rise_mid + overlap * 1e-12)
        falling = np.interp(grid + shift, time, gate)
        window = (grid > rise_mid - 100e-12) & (grid < rise_mid + overlap * 1e-12 + 150e-12)
        difference = (wave - falling)[window]
        sign = np.nonzero(np.diff(np.sign(difference)) > 0)[0]
        if sign.size == 0:
            drops.append(np.nan)
            continue
        drops.append(vdd - wave[window][sign[0]])
    return {
        "rise_10_90_ps": (rise_end - rise_start) * 1e12,
        "fall_90_10_ps": (fall_end - fall_start) * 1e12,
        "rise_delay_ps": rise_delay * 1e12,
        "fall_delay_ps": fall_delay * 1e12,
        "overlap_ps": overlaps_ps,
        "crossing_drop_v": np.array(drops),
    }


# ----------------------------------------------------------------------------
# TSPC flip-flop
# ----------------------------------------------------------------------------

def flip_flop_deck(offsets_ps, test):
    """One flip-flop per offset, clocked at CAPTURE_S.

    setup: data moves to the new value offset before the capture edge.
    hold: data holds the new value from one period before and leaves it offset
    after the capture edge.
    """
    lines = header_lines() + [
        "Vdd vdd 0 {vdd}",
        f"Vck ck 0 pulse(0 {{vdd}} 100p {CLOCK_EDGE_S} {CLOCK_EDGE_S} "
        f"{CLOCK_PERIOD_S / 2 - CLOCK_EDGE_S} {CLOCK_PERIOD_S})",
    ]
    saves = []
    for k, offset in enumerate(offsets_ps):
        # sources are inverted by the data buffer, so they run opposite to d
        for polarity, new in (("r", 1), ("f", 0)):
            name = f"{polarity}{k}"
            old_source = "{vdd}" if new == 1 else "0"
            new_source = "0" if new == 1 else "{vdd}"
            if test == "setup":
                change = CAPTURE_S - offset * 1e-12
                lines.append(f"Vd{name} s{name} 0 pwl(0 {old_source} {change - 15e-12} {old_source} "
                             f"{change + 15e-12} {new_source})")
            else:
                arrive = CAPTURE_S - CLOCK_PERIOD_S / 2
                leave = CAPTURE_S + offset * 1e-12
                lines.append(f"Vd{name} s{name} 0 pwl(0 {old_source} {arrive - 15e-12} {old_source} "
                             f"{arrive + 15e-12} {new_source} {leave - 15e-12} {new_source} "
                             f"{leave + 15e-12} {old_source})")
            lines += [
                f"xca{name} ck cb{name} vdd 0 inv_clock",
                f"xcb{name} cb{name} c{name} vdd 0 inv_clock",
                f"xb{name} s{name} d{name} vdd 0 inv_delay",
                f"xff{name} d{name} c{name} q{name} qb{name} vdd 0 tspc_dff",
                f"xl{name} q{name} vdd 0 tspc_data_load",
                f"xn{name} q{name} 0 nq{name} vdd 0 nor_gap",
                f"xi{name} q{name} iq{name} vdd 0 inv_delay",
            ]
            saves += [f"v(c{name})", f"v(d{name})", f"v(q{name})"]
    lines += [
        ".control",
        f"tran 0.5p {CAPTURE_S + CLOCK_PERIOD_S / 2 + 200e-12}",
        "wrdata ff.txt " + " ".join(saves),
        ".endc",
    ]
    return "\n".join(lines), len(saves)


def flip_flop(corner):
    """Clock-to-output delays and the setup and hold the flip-flop needs.

    The need is the smallest data-to-clock (setup) or clock-to-data (hold)
    time, measured at the pins, for which the output takes the right value
    with at most 10 % more clock-to-output delay than with relaxed data.
    """
    vdd = kit.corners()[corner]["vdd"]
    result = {}
    for test, offsets in (("setup", SETUP_OFFSETS_PS), ("hold", HOLD_OFFSETS_PS)):
        body, count = flip_flop_deck(offsets, test)
        folder = kit.ROOT / "build" / "sizing" / f"tspc_{test}_{corner}"
        kit.run(body, corner, folder)
        time, columns = read_columns(folder / "ff.txt", count)
        for polarity, rising in (("r", True), ("f", False)):
            margins, delays = [], []
            for k in range(len(offsets)):
                index = 3 * (2 * k + (0 if polarity == "r" else 1))
                clock, data, output = columns[index:index + 3]
                edge = crossings(time, clock, vdd / 2, True)
                capture = edge[np.argmin(abs(edge - CAPTURE_S - 20e-12))]
                data_edges = crossings(time, data, vdd / 2, rising if test == "setup" else not rising)
                data_edges = data_edges[data_edges > 150e-12]
                if test == "setup":
                    margin = capture - data_edges[0]
                else:
                    margin = data_edges[-1] - capture
                out_edges = crossings(time, output, vdd / 2, rising)
                out_edges = out_edges[out_edges > capture]
                final = output[-1] > vdd / 2
                delay = out_edges[0] - capture if out_edges.size and final == rising else np.inf
                margins.append(margin)
                delays.append(delay)
            margins, delays = np.array(margins), np.array(delays)
            order = np.argsort(margins)
            margins, delays = margins[order], delays[order]
            relaxed = delays[-1]
            if not np.isfinite(relaxed):
                raise kit.SimulationError(f"flip-flop fails with relaxed data at {corner} ({test})")
            # smallest margin from which every larger one is good
            bad = np.nonzero(delays > PUSH_OUT * relaxed)[0]
            need = margins[bad[-1] + 1] if bad.size else margins[0]
            if test == "setup":
                result[f"tcq_{'rise' if rising else 'fall'}_ps"] = relaxed * 1e12
            key = f"{test}_{'rise' if rising else 'fall'}_ps"
            result[key] = need * 1e12
    result["setup_ps"] = max(result["setup_rise_ps"], result["setup_fall_ps"])
    result["hold_ps"] = max(result["hold_rise_ps"], result["hold_fall_ps"])
    return result


def netlist_digest(path):
    """SHA-256 of a SPICE file's device lines, comments and spacing left out."""
    lines = []
    for line in path.read_text().splitlines():
        line = line.split("$", 1)[0].split()
        if line and not line[0].startswith("*"):
            lines.append(" ".join(line))
    return hashlib.sha256("\n".join(lines).encode()).hexdigest()


def write_timing(tables):
    digest = netlist_digest(FLIP_FLOP)
    lines = [
        "# Generated by python3 -m upmixer.delay from circuits/tspc_dff.sp; do not edit.",
        "# Setup and hold of the TSPC flip-flop, 10 % clock-to-output push-out, at the pins.",
        "",
        f'flip_flop_sha256 = "{digest}"',
    ]
    for corner, table in tables.items():
        lines += ["", f"[corner.{corner}]"]
        for key in ("setup_ps", "hold_ps", "setup_rise_ps", "setup_fall_ps", "hold_rise_ps",
                    "hold_fall_ps", "tcq_rise_ps", "tcq_fall_ps"):
            lines.append(f"{key:<13} = {table[key]:.1f}")
    TIMING.write_text("\n".join(lines) + "\n")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    names = argv or list(kit.corners())
    tables = {}
    print(f"{'corner':<14}{'stage r/f ps':>14}{'tcq r/f ps':>14}{'setup ps':>10}{'hold ps':>9}")
    for corner in names:
        stage = inverter_stage(corner)
        timing = flip_flop(corner)
        tables[corner] = timing
        print(f"{corner:<14}{stage['rise_ps']:7.1f}{stage['fall_ps']:7.1f}"
              f"{timing['tcq_rise_ps']:7.1f}{timing['tcq_fall_ps']:7.1f}"
              f"{timing['setup_ps']:10.1f}{timing['hold_ps']:9.1f}")
    if not argv:
        write_timing(tables)
        print(f"wrote {TIMING.relative_to(kit.ROOT)}")


if __name__ == "__main__":
    main()
