# ----------------------------------------------------------------------------
# merge_fingers.py  extracted core with fingers merged per device
# ----------------------------------------------------------------------------
"""Merges the fingers of Magic's extraction back into the schematic's devices.

Usage: python3 layout/merge_fingers.py EXTRACTED SCHEMATIC OUTPUT

Magic writes every finger as a device of its own, 1,296 of them in the mixer
core, which makes a whole-circuit transient far too slow. Fingers with the
same gate, bulk, length and pair of channel nets are one schematic device, so
they are written as one instance with the summed width, ng and junction areas,
under the schematic's own hierarchical name (xgmi.xm1), which keeps the
benches' device probes valid. Dummies with every terminal on one net are
dropped.

Two reductions then take out nets that only slow the solver. A floating net
(a resistor body's own piece, joined to the rest by coupling capacitors and
its 1e15 ohm shunt alone) is folded into its neighbours by the star-to-mesh
transform, which is exact for capacitors. The series segments of one rsil
resistor are joined into one instance of the summed length, and each inner
node's capacitors are split equally between the two ends, which moves them
by at most half a segment. Every other line is copied as it is.
"""

import re
import sys
from collections import defaultdict
from pathlib import Path

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos"}
AREA = re.compile(r"^([-+\d.eE]+)([pnumf]?)$")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class NetlistError(ValueError):
    pass


def value(text):
    match = AREA.match(text)
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def logical_lines(text):
    """Lines with continuations joined and comments removed."""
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


def parameters(words):
    return dict(word.lower().split("=", 1) for word in words if "=" in word)


# ----------------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------------

def subcircuits(path):
    """{name: (ports, [instance words])} of a file and the files it includes."""
    found = {}
    current = None
    for line in logical_lines(Path(path).read_text()):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".include":
            found.update(subcircuits(Path(path).parent / words[1].strip("\"'")))
        elif keyword == ".subckt":
            current = words[1].lower()
            found[current] = ([word.lower() for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends":
            current = None
        elif current and keyword.startswith("x"):
            found[current][1].append([word.lower() for word in words])
    return found


def flat_devices(library, cell, prefix="", nets=None):
    """Schematic MOS devices of a cell as (name, d, g, s, b, model, l)."""
    ports, body = library[cell]
    nets = nets or {port: port for port in ports}
    devices = []
    for words in body:
        name = words[0]
        pins = [word for word in words[1:] if "=" not in word]
        model = pins[-1]
        connected = [nets.get(pin, f"{prefix.replace('.', '_')}{pin}") for pin in pins[:-1]]
        if model in library:
            inner = dict(zip(library[model][0], connected))
            devices += flat_devices(library, model, f"{prefix}{name}.", inner)
        elif model in MOS_MODELS:
            length = value(parameters(words)["l"])
            devices.append((f"{prefix}{name}", *connected, model, length))
    return devices


# ----------------------------------------------------------------------------
# Merge
# ----------------------------------------------------------------------------

def key(gate, drain, source, bulk, model, length):
    return (frozenset((drain, source)), gate, bulk, model, round(length * 1e9))


def merge(extracted_text, devices):
    schematic = {}
    for name, drain, gate, source, bulk, model, length in devices:
        entry = key(gate, drain, source, bulk, model, length)
        if entry in schematic:
            raise NetlistError(f"{name} and {schematic[entry][0]} share every net; they can't be told apart")
        schematic[entry] = (name, drain, source)

    fingers = defaultdict(list)
    kept = []
    for line in logical_lines(extracted_text):
        words = line.split()
        pins = [word for word in words[1:] if "=" not in word]
        if words[0][0] in "xX" and pins and pins[-1].lower() in MOS_MODELS:
            drain, gate, source, bulk, model = [pin.lower() for pin in pins]
            found = parameters(words)
            if len({drain, gate, source, bulk}) == 1:
                continue
            entry = key(gate, drain, source, bulk, model, value(found["l"]))
            if entry not in schematic:
                raise NetlistError(f"{words[0]} ({drain} {gate} {source}) matches no schematic device")
            fingers[entry].append((drain, source, found))
        else:
            kept.append(line)

    missing = sorted(name for entry, (name, _, _) in schematic.items() if entry not in fingers)
    if missing:
        raise NetlistError(f"no fingers for {', '.join(missing)}")

    merged = []
    for entry, parts in fingers.items():
        name, drain, source = schematic[entry]
        _, gate, bulk, model, _ = entry
        sums = defaultdict(float)
        for finger_drain, _, found in parts:
            same = finger_drain == drain
            sums["w"] += value(found["w"])
            sums["ad"] += value(found["ad" if same else "as"])
            sums["as"] += value(found["as" if same else "ad"])
            sums["pd"] += value(found["pd" if same else "ps"])
            sums["ps"] += value(found["ps" if same else "pd"])
        length = value(parts[0][2]["l"])
        merged.append(f"{name} {drain} {gate} {source} {bulk} {model} w={sums['w']:.6g} l={length:.6g} "
                      f"ng={len(parts)} ad={sums['ad']:.6g} as={sums['as']:.6g} pd={sums['pd']:.6g} "
                      f"ps={sums['ps']:.6g} pre_layout=0")
    return kept, sorted(merged)


# ----------------------------------------------------------------------------
# Reductions
# ----------------------------------------------------------------------------

RESISTOR_MODELS = {"rsil", "rppd", "rhigh"}


def capacitor(words):
    return words[0][0] in "cC" and len(words) >= 4 and "=" not in words[3]


def resistor(words):
    pins = [word for word in words[1:] if "=" not in word]
    return words[0][0] in "xX" and len(pins) == 4 and pins[-1].lower() in RESISTOR_MODELS


def shunt(words):
    return words[0].lower().startswith("rfloat")


def fold_floating(lines, keep):
    """Star-to-mesh transform of every net that has only capacitors and its shunt."""
    shunts = {words[1] for words in map(str.split, lines) if shunt(words)}
    others = [words for words in map(str.split, lines) if not shunt(words)]
    touched = defaultdict(list)
    for words in others:
        nets = words[1:3] if capacitor(words) else [word for word in words[1:] if "=" not in word]
        for net in nets:
            touched[net].append(words)
    floating = sorted(net for net in shunts
                      if net not in keep and touched[net] and all(capacitor(words) for words in touched[net]))
    caps = defaultdict(float)
    other_lines = []
    for words in others:
        if capacitor(words):
            a, b = words[1], words[2]
            if a != b:
                caps[frozenset((a, b))] += value(words[3])
        else:
            other_lines.append(" ".join(words))
    for net in floating:
        star = {next(iter(pair - {net})): c for pair, c in caps.items() if net in pair and len(pair) == 2}
        for neighbour in star:
            del caps[frozenset((net, neighbour))]
        total = sum(star.values())
        names = sorted(star)
        for i, a in enumerate(names):
            for b in names[i + 1:]:
                caps[frozenset((a, b))] += star[a] * star[b] / total
    kept_shunts = [f"Rfloat_{net} {net} 0 1e15" for net in sorted(shunts - set(floating))]
    return other_lines, caps, kept_shunts, len(floating)


def join_series(resistors, caps, keep):
    """Joins rsil segments in series through nets that hold nothing else but capacitors."""
    joined = 0
    while True:
        ends = defaultdict(list)
        for index, (name, a, b, bulk, model, length, width) in enumerate(resistors):
            ends[a].append(index)
            ends[b].append(index)
        for net, found in sorted(ends.items()):
            if net in keep or len(found) != 2:
                continue
            first, second = (resistors[index] for index in found)
            if first[3:5] != second[3:5] or abs(first[6] - second[6]) > 1e-12:
                continue
            far = [first[1] if first[2] == net else first[2], second[1] if second[2] == net else second[2]]
            if far[0] == far[1] or net in far:
                continue
            resistors[:] = [r for index, r in enumerate(resistors) if index not in found]
            resistors.append((first[0], far[0], far[1], first[3], first[4], first[5] + second[5], first[6]))
            for pair in [pair for pair in caps if net in pair]:
                c = caps.pop(pair)
                other = next(iter(pair - {net}), net)
                for end in far:
                    if end != other:
                        caps[frozenset((end, other))] += c / 2
            joined += 1
            break
        else:
            return joined


def reduce(body, keep):
    """Body lines with floating nets folded and series resistor segments joined."""
    other_lines, caps, kept_shunts, folded = fold_floating(body, keep)
    resistors, rest = [], []
    for line in other_lines:
        words = line.split()
        if resistor(words):
            found = parameters(words)
            pins = [word for word in words[1:] if "=" not in word]
            resistors.append((words[0], *pins, value(found["l"]), value(found["w"])))
        else:
            rest.append(line)
    joined = join_series(resistors, caps, keep | {entry[3] for entry in resistors})
    out = [f"{name} {a} {b} {bulk} {model} l={length * 1e6:.6g}u w={width * 1e6:.6g}u"
           for name, a, b, bulk, model, length, width in sorted(resistors)]
    out += rest
    for number, (pair, c) in enumerate(sorted(caps.items(), key=lambda item: sorted(item[0]))):
        a, b = sorted(pair)
        out.append(f"Cr{number} {a} {b} {c:.6g}")
    return out + kept_shunts, folded, joined


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    extracted, schematic, output = (Path(arg) for arg in argv)
    try:
        text = extracted.read_text()
        library = subcircuits(schematic)
        cell = schematic.stem
        if cell not in library:
            raise NetlistError(f"{schematic} defines no subcircuit {cell}")
        kept, merged = merge(text, flat_devices(library, cell))
    except (OSError, NetlistError, KeyError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    header = [line for line in kept if line.lower().startswith(".subckt")]
    if len(header) != 1:
        print(f"merge_fingers: {extracted} holds {len(header)} .subckt lines, expected 1", file=sys.stderr)
        return 1
    body = [line for line in kept if not line.lower().startswith((".subckt", ".ends", ".end"))]
    keep = {word for word in header[0].split()[2:]}
    for line in merged:
        keep.update(line.split()[1:5])
    try:
        body, folded, joined = reduce(body, keep)
    except (NetlistError, KeyError, ValueError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    lines = [f"* {cell}, extracted by Magic, fingers merged by layout/merge_fingers.py", header[0],
             *merged, *body, f".ends {cell}"]
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text("\n".join(lines) + "\n")
    print(f"merge_fingers: {len(merged)} devices from the fingers, {folded} floating nets folded, "
          f"{joined} resistor segments joined, {len(body)} other lines")
    return 0


if __name__ == "__main__":
    sys.exit(main())
