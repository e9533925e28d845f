# ----------------------------------------------------------------------------
# wiring_post.py  supply drops, source spread and LO tap skew
# ----------------------------------------------------------------------------
"""Wiring figures of the core extracted with resistance.

Usage: python3 -m upmixer.wiring_post [RUN_FOLDER]

Reads the flat netlist that the run simulated (cells.spice), the deck's core
instance (run.sp) and the two raw files that the deck writes. Magic gives each
gate strap one terminal node, so the fingers on one gate node are one
transconductor unit or one quad device, and that node is the LO tap.
"""

import os
import re
import sys
from collections import defaultdict
from pathlib import Path

import numpy as np

from upmixer import spectrum

NETLIST = "cells.spice"
DECK = "run.sp"
OP_RAW = "wiring_op.raw"
TRAN_RAW = "wiring_tran.raw"
CELL = "mixer_core"
INSTANCE = "xcore"
MOS_MODELS = ("sg13_lv_nmos",)
SUPPLIES = ("vdd", "vss")

# transconductor devices: gate net, source net
GM_DEVICES = {
    "xgmi.xm1": ("bbi_p", "xgmi_s_p"),
    "xgmi.xm2": ("bbi_n", "xgmi_s_n"),
    "xgmq.xm1": ("bbq_p", "xgmq_s_p"),
    "xgmq.xm2": ("bbq_n", "xgmq_s_n"),
}
PATHS = {"i": ("xgmi.xm1", "xgmi.xm2"), "q": ("xgmq.xm1", "xgmq.xm2")}

# handovers: phase line, gap line
HANDOVERS = (("lo_ip", "gap_i"), ("lo_in", "gap_i"), ("lo_qp", "gap_q"), ("lo_qn", "gap_q"))
LO_LINES = ("lo_ip", "lo_in", "lo_qp", "lo_qn", "gap_i", "gap_q")


class WiringError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def base(node):
    """The schematic net of one piece of an extracted net."""
    return node.split("__")[0]


def read_cell(path, cell=CELL):
    """Ports, devices (name, nodes, model) and resistors (a, b, ohms) of one subcircuit."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise WiringError(f"no netlist: {error}") from None
    ports, devices, resistors = None, [], []
    inside = False
    for line in logical_lines(text):
        words = line.lower().split()
        if words[0] == ".subckt" and words[1] == cell:
            ports, inside = [word for word in words[2:] if "=" not in word], True
        elif words[0] == ".ends" and inside:
            inside = False
        elif inside and words[0].startswith("x"):
            pins = [word for word in words[1:] if "=" not in word]
            devices.append((words[0], pins[:-1], pins[-1]))
        elif inside and words[0].startswith("r"):
            try:
                resistors.append((words[1], words[2], float(words[3])))
            except (IndexError, ValueError):
                raise WiringError(f"cannot read the resistor '{line[:80]}'") from None
    if ports is None:
        raise WiringError(f"{path} holds no .subckt {cell}")
    if not devices or not resistors:
        raise WiringError(f"{path}: {cell} has no devices or no resistors; is it the extraction with resistance?")
    return ports, devices, resistors


def read_instance(path, ports, instance=INSTANCE):
    """{port of the cell: node of the deck} for the core instance."""
    try:
        lines = logical_lines(Path(path).read_text())
    except OSError as error:
        raise WiringError(f"no deck: {error}") from None
    for line in lines:
        words = line.lower().split()
        if words[0] == instance:
            nodes = words[1:-1]
            if words[-1] != CELL or len(nodes) != len(ports):
                raise WiringError(f"{instance} in {path} is not a {CELL} with {len(ports)} ports")
            return dict(zip(ports, nodes))
    raise WiringError(f"{path} has no instance {instance}")


def read_raw(path):
    """{vector name: values} of a binary or ASCII ngspice raw file of real data."""
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise WiringError(f"no raw file: {error}") from None
    for marker, binary in ((b"Binary:\n", True), (b"Values:\n", False)):
        at = data.find(marker)
        if at >= 0:
            break
    else:
        raise WiringError(f"{path} is no ngspice raw file")
    header = data[:at].decode(errors="replace").splitlines()
    fields = {line.split(":", 1)[0]: line.split(":", 1)[1].strip() for line in header if ":" in line and not line.startswith("\t")}
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise WiringError(f"{path} has no variable or point count") from None
    if "complex" in fields.get("Flags", ""):
        raise WiringError(f"{path} holds complex data")
    names = [line.split("\t")[2].lower() for line in header if line.startswith("\t") and len(line.split("\t")) > 3]
    if len(names) != count:
        raise WiringError(f"{path} names {len(names)} of {count} variables")
    body = data[at + len(marker):]
    if binary:
        if len(body) < 8 * count * points:
            raise WiringError(f"{path} is cut short")
        values = np.frombuffer(body[:8 * count * points], dtype="<f8").reshape(points, count)
    else:
        words = body.decode(errors="replace").split()
        try:
            numbers = [float(word) for index, word in enumerate(words) if index % (count + 1)]
        except ValueError:
            raise WiringError(f"{path} holds a value that is no number") from None
        if len(numbers) < count * points:
            raise WiringError(f"{path} is cut short")
        values = np.array(numbers[:count * points]).reshape(points, count)
    return {name: values[:, index] for index, name in enumerate(names)}


def voltage(vectors, node, ports):
    """Voltage of a cell node in a raw file, ground being zero."""
    outer = ports.get(node)
    name = outer if outer is not None else f"{INSTANCE}.{node}"
    if name in ("0", "gnd"):
        return 0.0 * next(iter(vectors.values()))
    try:
        return vectors[f"v({name})"]
    except KeyError:
        raise WiringError(f"the raw file has no v({name})") from None


# ----------------------------------------------------------------------------
# Operating point
# ----------------------------------------------------------------------------

def supply_drops(devices, op, ports):
    """Worst drop in volts against the port, on vdd and on vss, over every device terminal."""
    drops = {}
    for supply in SUPPLIES:
        if supply not in ports:
            raise WiringError(f"{CELL} has no port {supply}")
        port = float(voltage(op, supply, ports)[0])
        nodes = {node for _, pins, _ in devices for node in pins if base(node) == supply}
        if not nodes:
            raise WiringError(f"no device terminal is on {supply}")
        sign = 1 if supply == "vdd" else -1
        drops[supply] = max(sign * (port - float(voltage(op, node, ports)[0])) for node in nodes)
    return drops


def units(devices, gate, source):
    """{gate node: [(finger, source node)]} of the fingers of one transconductor device."""
    found = defaultdict(list)
    for name, pins, model in devices:
        if model not in MOS_MODELS or len(pins) != 4 or base(pins[1]) != gate:
            continue
        channel = [pin for pin in (pins[0], pins[2]) if base(pin) == source]
        if len(channel) != 1:
            raise WiringError(f"{name} on {gate} has {len(channel)} terminals on {source}")
        found[pins[1]].append((name, channel[0]))
    if len(found) < 2:
        raise WiringError(f"{gate}: {len(found)} gate nodes, so its units can't be told apart")
    sizes = {len(fingers) for fingers in found.values()}
    if len(sizes) != 1:
        raise WiringError(f"{gate}: units of {sorted(sizes)} fingers")
    return dict(found)


def node_currents(resistors, op, ports, nodes):
    """Current in amperes that leaves each node into the resistors."""
    wanted = set(nodes)
    current = defaultdict(float)
    for a, b, ohms in resistors:
        if a in wanted or b in wanted:
            flow = float(voltage(op, a, ports)[0] - voltage(op, b, ports)[0]) / ohms
            if a in wanted:
                current[a] += flow
            if b in wanted:
                current[b] -= flow
    return current


def transconductors(devices, resistors, op, ports):
    """Source spread in volts and unit currents in amperes of each transconductor device.

    The spread is taken over every device terminal on the source net, the
    degeneration's included, so track resistance in series with it counts."""
    result = {}
    for device, (gate, source) in GM_DEVICES.items():
        found = units(devices, gate, source)
        sources = {node for fingers in found.values() for _, node in fingers}
        owners = defaultdict(set)
        for unit, fingers in found.items():
            for _, node in fingers:
                owners[node].add(unit)
        for name, pins, _ in devices:
            for node in set(pins) & sources:
                if base(pins[1]) != gate:
                    raise WiringError(f"{name} shares the source node {node} of {device}")
        if any(len(unit_set) > 1 for unit_set in owners.values()):
            raise WiringError(f"{device}: two units share a source node")
        terminals = {node for _, pins, _ in devices for node in pins if base(node) == source}
        levels = [float(voltage(op, node, ports)[0]) for node in terminals]
        current = node_currents(resistors, op, ports, sources)
        unit_currents = [sum(current[node] for node in {node for _, node in fingers}) for fingers in found.values()]
        if min(unit_currents) <= 0:
            raise WiringError(f"{device}: a unit carries no current")
        result[device] = {"spread": max(levels) - min(levels), "units": unit_currents}
    return result


def spread_pct(values):
    values = list(values)
    return 100 * (max(values) - min(values)) / (sum(values) / len(values))


# ----------------------------------------------------------------------------
# LO edge
# ----------------------------------------------------------------------------

def taps(devices):
    """{line: {gate node: set of transconductor drain nets}} of the quad devices."""
    found = defaultdict(lambda: defaultdict(set))
    for _, pins, model in devices:
        if model in MOS_MODELS and len(pins) == 4 and base(pins[1]) in LO_LINES:
            drains = {base(pin) for pin in (pins[0], pins[2]) if re.fullmatch(r"d[iq]_[pn]", base(pin))}
            if len(drains) != 1:
                raise WiringError(f"a device on {pins[1]} reaches no single transconductor drain")
            found[base(pins[1])][pins[1]] |= drains
    missing = [line for line in LO_LINES if line not in found]
    if missing:
        raise WiringError(f"no tap on {', '.join(missing)}")
    return found


def edges(time, wave, level):
    """(time, rising) of every crossing of a level, in order."""
    above = wave >= level
    found = []
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        t0, t1, v0, v1 = time[index], time[index + 1], wave[index], wave[index + 1]
        found.append((t0 + (level - v0) * (t1 - t0) / (v1 - v0), bool(above[index + 1])))
    return found


def tap_delays(devices, tran, ports):
    """{line: [(port crossing, rising, {gate node: (delay, drain nets)})]}, one entry for each edge at the port.

    A tap's crossing is taken in the edge's direction between the port's
    crossings before and after it, at the middle of the port's swing."""
    try:
        time = tran["time"]
    except KeyError:
        raise WiringError("the transient has no time vector") from None
    delays = {}
    for line, nodes in taps(devices).items():
        port = voltage(tran, line, ports)
        low, high = float(np.min(port)), float(np.max(port))
        if high - low < 0.5:
            raise WiringError(f"{line} does not step at its port")
        middle = (low + high) / 2
        at_port = edges(time, port, middle)
        if not at_port:
            raise WiringError(f"{line} does not cross the middle of its swing at the port")
        bounds = [time[0]] + [t for t, _ in at_port] + [time[-1]]
        delays[line] = []
        for index, (reference, rising) in enumerate(at_port):
            found = {}
            for node, drains in nodes.items():
                inside = [t for t, direction in edges(time, voltage(tran, node, ports), middle)
                          if direction == rising and bounds[index] < t < bounds[index + 2]]
                if not inside:
                    raise WiringError(f"{node} does not follow the edge of {line} at {reference * 1e12:.1f} ps")
                found[node] = (inside[0] - reference, drains)
            delays[line].append((reference, rising, found))
    return delays


def handover_skews(delays, together=1e-12):
    """{(phase line, gap line): worst tap-to-tap skew in seconds on a shared drain, over the edges they share}.

    Two lines hand over where their ports cross within `together` of each
    other in opposite directions."""
    skews = {}
    for phase, gap in HANDOVERS:
        worst = None
        for phase_at, phase_rising, phase_taps in delays[phase]:
            for gap_at, gap_rising, gap_taps in delays[gap]:
                if abs(phase_at - gap_at) > together or phase_rising == gap_rising:
                    continue
                for phase_delay, phase_drains in phase_taps.values():
                    for gap_delay, gap_drains in gap_taps.values():
                        if phase_drains & gap_drains:
                            skew = abs(phase_delay - gap_delay)
                            worst = skew if worst is None else max(worst, skew)
        if worst is None:
            raise WiringError(f"{phase} and {gap} never hand over on a shared transconductor drain")
        skews[(phase, gap)] = worst
    return skews


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def figures(folder):
    folder = Path(folder)
    cell_ports, devices, resistors = read_cell(folder / NETLIST)
    ports = read_instance(folder / DECK, cell_ports)
    op, tran = read_raw(folder / OP_RAW), read_raw(folder / TRAN_RAW)

    drops = supply_drops(devices, op, ports)
    gm = transconductors(devices, resistors, op, ports)
    delays = tap_delays(devices, tran, ports)
    handovers = handover_skews(delays)

    values = {
        "vdd_drop_mv": 1e3 * drops["vdd"],
        "vss_drop_mv": 1e3 * drops["vss"],
        "supply_drop_mv": 1e3 * max(drops.values()),
    }
    for path, pair in PATHS.items():
        values[f"source_spread_{path}_mv"] = 1e3 * max(gm[device]["spread"] for device in pair)
        values[f"unit_spread_{path}_pct"] = spread_pct(current for device in pair for current in gm[device]["units"])
    values["source_spread_mv"] = max(values["source_spread_i_mv"], values["source_spread_q_mv"])
    values["unit_spread_pct"] = max(values["unit_spread_i_pct"], values["unit_spread_q_pct"])
    means = {path: np.mean([current for device in pair for current in gm[device]["units"]]) for path, pair in PATHS.items()}
    values["iq_current_pct"] = 100 * abs(means["i"] - means["q"]) / ((means["i"] + means["q"]) / 2)
    for line in LO_LINES:
        every = [[delay for delay, _ in found.values()] for _, _, found in delays[line]]
        values[f"{line}_delay_ps"] = 1e12 * max(max(edge) for edge in every)
        values[f"{line}_skew_ps"] = 1e12 * max(max(edge) - min(edge) for edge in every)
    values["tap_skew_ps"] = max(values[f"{line}_skew_ps"] for line in LO_LINES)
    values["handover_skew_ps"] = 1e12 * max(handovers.values())
    return values


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR", ".")
    try:
        values = figures(folder)
    except WiringError as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 1
    return spectrum.print_figures("wiring", values)


if __name__ == "__main__":
    sys.exit(main())
