# ----------------------------------------------------------------------------
# mixer_core.py  common-centroid layout of the mixer core
# ----------------------------------------------------------------------------

import json
import math
import os
import subprocess
import sys

import gdstk

# ----------------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------------

# Transistors carry their total width and gate count as in the schematic.
# Each transconductor device is split into units of equal gates. Its
# degeneration is split alike into one resistor a unit, of the device's
# length and 1/units of its width, each drawn as an odd number of equal series
# segments. LVS merges the parallel resistors back into the schematic's one.
# A switch is drawn as two halves of a dump half's size, so every quad column
# holds two equal devices in each row and every LO line sees the same wiring.
#            w (um)  l (um)  ng   units
GM      = (1136.0, 0.5,    284, 4)
SWITCH  = (30.0,   1.0,    8,   2)
DUMP    = (15.0,   1.0,    4,   1)

#            w (um)  l (um)  segments
DEGEN   = (4.0,    100.8,  5)
LOAD    = (5.0,    94.4,   1)

DUMMY_GATES = 2

# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------

# Transconductor units in two rows, (gate, source, drain). Each device's four
# units share one centroid, and the lower row is drawn mirrored.
IP = ("bbi_p", "si_p", "di_p")
IN = ("bbi_n", "si_n", "di_n")
QP = ("bbq_p", "sq_p", "dq_p")
QN = ("bbq_n", "sq_n", "dq_n")
GM_UPPER = [IP, QP, IN, QN, QN, IN, QP, IP]
GM_LOWER = [QN, IN, QP, IP, IP, QP, IN, QN]

# Quad columns by position from the centre, in column pitches. Each LO line
# owns one column, one switch or two dump halves in each row, so its taps sit
# one above the other and the line is fed between them. The positions of each
# path's three lines sum to zero, so every drain and output net has its
# centroid at the array centre, and each drain net has half its gate in each
# row. The Q quad takes lo_qn as its p phase, as in the schematic.
#             position  lower row (mirrored)                                        upper row
QUAD_COLUMNS = [
    (-3, [("dump", "gap_i", "di_p", "out_n"), ("dump", "gap_i", "di_n", "out_n")],
         [("dump", "gap_i", "di_p", "out_p"), ("dump", "gap_i", "di_n", "out_p")]),
    (-2, [("switch", "lo_qp", "dq_p", "out_n")], [("switch", "lo_qp", "dq_n", "out_p")]),
    (-1, [("switch", "lo_qn", "dq_n", "out_n")], [("switch", "lo_qn", "dq_p", "out_p")]),
    (1,  [("switch", "lo_ip", "di_p", "out_p")], [("switch", "lo_ip", "di_n", "out_n")]),
    (2,  [("switch", "lo_in", "di_n", "out_p")], [("switch", "lo_in", "di_p", "out_n")]),
    (3,  [("dump", "gap_q", "dq_n", "out_p"), ("dump", "gap_q", "dq_p", "out_p")],
         [("dump", "gap_q", "dq_n", "out_n"), ("dump", "gap_q", "dq_p", "out_n")]),
]

# Track order of each channel, bottom up. In the middle and output channels a
# vss shield lies on each side of every track, so the four drains and the two
# outputs each see the same neighbours.
SHARED_TRACKS = ["si_p", "sq_p", "bbi_p", "bbq_p", "bbq_n", "bbi_n", "sq_n", "si_n"]
DRAIN_TRACKS = ["di_p", "dq_p", "dq_n", "di_n"]
LO_LINES = ["lo_ip", "lo_in", "lo_qp", "lo_qn", "gap_i", "gap_q"]
OUT_TRACKS = ["out_p", "out_n"]

PORTS = ["bbi_p", "bbi_n", "bbq_p", "bbq_n", "lo_ip", "lo_in", "lo_qp", "lo_qn",
         "gap_i", "gap_q", "out_p", "out_n", "vdd", "vss"]

# ----------------------------------------------------------------------------
# Rules and pitches (um)
# ----------------------------------------------------------------------------

ACTIV, GATPOLY, CONT, PSD = (1, 0), (5, 0), (6, 0), (14, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), "tm1": (126, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}
PIN = {1: (8, 2), 4: (50, 2), 5: (67, 2), "tm1": (126, 2)}

VIA_SIZE = 0.19
VIA_SPACE = 0.29
VIA_ENCLOSURE = 0.05
CONT_SIZE = 0.16
CONT_SPACE = 0.18
TOPVIA_SIZE = 0.42
TOPVIA_SPACE = 0.42
TOPVIA_ENCLOSURE = 0.1

UNIT_GAP = 2.0        # Activ to Activ between units, wide enough for a stub
STUB = 0.8            # Metal3 stub, at most a unit's 0.27 mA of drain current over about 2 ohm
TRACK = 0.8           # Metal4 track, no DC on gate and source tracks, up to 1.1 mA on a drain pair, felt through gds only
TRACK_PITCH = 1.6
TAP = 0.6             # guard ring Activ width
TAP_CLEAR = 1.2       # device to guard ring
CHANNEL_CLEAR = 1.0   # outermost track to the rows around it
JUMPER_PITCH = 1.6
SEGMENT_GAP = 1.5     # between resistor segments
LOAD_GAP = 6.0        # between the inner ends of the two loads
LOAD_REACH = 2.0      # load end to the far side of its pad
EDGE = 1.5            # guard ring to the first jumper

# Wiring that carries DC or drives the LO. Vias are 9 ohm a cut on Metal1 to
# Metal5 and 2.2 ohm on TopVia1, so every path counts its cuts.
SUPPLY_GAP = 2.0      # TopMetal1 between the vss strap below and the vdd strap above
STRAP_MAX = 28.0      # TopMetal1 strip, under the 30 um that needs slits
SPINE = 10.0          # TopMetal1 spine joining a strap's strips at each end, under the pin
LOAD_PAD = 20.0       # load supply end, about 300 cuts a level, 2.2 mA at ff_m40C_1v32 in under 0.5 mV
FOOT_PAD = 1.6        # degeneration foot to the vss strap, 9 cuts a level, 0.19 mA in under 1 mV
BRANCH = 2.0          # Metal3 unit source to its own degeneration, 0.19 mA, under 0.3 mV and equal for every unit
LANE = 0.8            # Metal3 quad source or drain lane, 0.75 mA over under 15 um, about 1 ohm
DRAIN_JUMPERS = (64.0, 122.0, 186.4)   # centre to each group of inner drain jumpers, clear of the stubs

GATE_STRAP = (-0.64, -0.18)       # poly, below the fingers
GATE_METAL1 = (-0.54, -0.28)
GATE_METAL2 = (-0.74, -0.22)


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

def pcell(folder, name, device, parameters):
    """Generate one PCell in the kit's own Python and read it back."""
    path = os.path.join(folder, f"{name}.gds")
    python = os.environ.get("PYTHON_EXE", "python3")
    helper = os.path.join(os.path.dirname(os.path.abspath(__file__)), "pcell.py")
    subprocess.run([python, helper, path, name, device, json.dumps(parameters)], check=True)
    cell = gdstk.read_gds(path).cells[0]
    cell.name = name
    return cell


def mos(folder, name, w, l, ng):
    if abs(w / ng * 100 - round(w / ng * 100)) > 1e-6:
        sys.exit(f"{name}: finger width {w / ng:g} um is no multiple of 10 nm")
    return pcell(folder, name, "nmos", {"w": f"{w:g}u", "l": f"{l:g}u", "ng": ng})


def boxes(cell, layer):
    found = [polygon.bounding_box() for polygon in cell.polygons if (polygon.layer, polygon.datatype) == layer]
    return sorted(((x0, y0, x1, y1) for (x0, y0), (x1, y1) in found), key=lambda b: (b[0], b[1]))


class Transistor:
    """A PCell nmos with its gate fingers and source and drain strips, read from the GDS."""

    def __init__(self, cell):
        self.cell = cell
        activ = boxes(cell, ACTIV)
        self.x0 = min(b[0] for b in activ)
        self.x1 = max(b[2] for b in activ)
        self.height = max(b[3] for b in activ)
        self.gates = boxes(cell, GATPOLY)
        self.strips = [b for b in boxes(cell, METAL[1]) if b[3] - b[1] > 0.5]
        self.width = self.x1 - self.x0


# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

top = gdstk.Cell("mixer_core")


def rect(layer, x0, y0, x1, y1):
    x0, y0, x1, y1 = (snap(value) for value in (x0, y0, x1, y1))
    top.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                            layer=layer[0], datatype=layer[1]))


def cut_array(layer, x0, y0, x1, y1, size, space, enclosure):
    """Fill a box with cuts of one size, centred, at least one."""
    x0, x1 = min(x0, x1), max(x0, x1)
    y0, y1 = min(y0, y1), max(y0, y1)
    pitch = size + space
    columns = max(1, int((x1 - x0 - 2 * enclosure - size) / pitch + 1e-6) + 1)
    rows = max(1, int((y1 - y0 - 2 * enclosure - size) / pitch + 1e-6) + 1)
    left = (x0 + x1 - (columns - 1) * pitch - size) / 2
    bottom = (y0 + y1 - (rows - 1) * pitch - size) / 2
    for i in range(columns):
        for j in range(rows):
            x, y = snap(left + i * pitch), snap(bottom + j * pitch)
            rect(layer, x, y, x + size, y + size)


def snap(value):
    return round(value / 0.005) * 0.005


def vias(lower, x0, y0, x1, y1):
    """Via array from Metal<lower> to Metal<lower + 1> over a box that both metals cover."""
    cut_array(VIA[lower], x0, y0, x1, y1, VIA_SIZE, VIA_SPACE, VIA_ENCLOSURE)


def stack(lower, upper, x, y, size=0.8):
    """Square via stack centred at (x, y) with a landing on every metal between."""
    half = size / 2
    for metal in range(lower, upper + 1):
        rect(METAL[metal], x - half, y - half, x + half, y + half)
    for metal in range(lower, upper):
        vias(metal, x - half, y - half, x + half, y + half)


def label(metal, net, x, y, size=0.8):
    rect(PIN[metal], x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    top.add(gdstk.Label(net, (x, y), layer=PIN[metal][0], texttype=PIN[metal][1]))


# ----------------------------------------------------------------------------
# Transistor rows
# ----------------------------------------------------------------------------

class Row:
    """Units side by side with a dummy at each end. Mirrored rows put their
    gate strap on top. Terminal y spans are returned in top coordinates."""

    def __init__(self, units, dummy, y, mirrored):
        self.units, self.dummy, self.y, self.mirrored = units, dummy, y, mirrored
        self.height = max(device.height for device, _ in units)
        self.ties = []

    def ty(self, y):
        return self.y - y if self.mirrored else self.y + y

    def extent(self):
        low, high = GATE_METAL2[0], self.height + 0.18
        return sorted((self.ty(low), self.ty(high)))

    def length(self):
        widths = [self.dummy.width] * 2 + [device.width for device, _ in self.units]
        return sum(widths) + UNIT_GAP * (len(widths) - 1)

    def draw(self, x, lefts=None):
        """Side by side from x, or at the given left edges, dummies included."""
        self.places = []
        sequence = [(self.dummy, None)] + self.units + [(self.dummy, None)]
        for index, (device, nets) in enumerate(sequence):
            x = snap(lefts[index] if lefts else x)
            origin = snap(x - device.x0)
            top.add(gdstk.Reference(device.cell, (origin, self.y), x_reflection=self.mirrored))
            if nets is None:
                self.tie(device, origin)
            else:
                self.places.append(self.wire(device, origin, nets))
            x += device.width + UNIT_GAP
        return self.places

    def box(self, layer, x0, y0, x1, y1):
        rect(layer, x0, self.ty(y0), x1, self.ty(y1))

    def gate_strap(self, device, origin, with_metal2):
        gates = device.gates
        left, right = origin + gates[0][0], origin + gates[-1][2]
        self.box(GATPOLY, left, GATE_STRAP[0], right, GATE_STRAP[1])
        for gate in gates:
            centre = origin + (gate[0] + gate[2]) / 2
            middle = sum(GATE_METAL1) / 2
            self.box(CONT, centre - CONT_SIZE / 2, middle - CONT_SIZE / 2,
                     centre + CONT_SIZE / 2, middle + CONT_SIZE / 2)
        self.box(METAL[1], left, GATE_METAL1[0], right, GATE_METAL1[1])
        if with_metal2:
            self.box(METAL[2], left, GATE_METAL2[0], right, GATE_METAL2[1])
            low, high = sorted((self.ty(GATE_METAL1[0]), self.ty(GATE_METAL1[1])))
            vias(1, left, low, right, high)
        return left, right

    def strap_spans(self, device):
        """Source strap low, drain strap high, in device coordinates."""
        width = min(1.0, 0.3 * device.height)
        source = (0.1 * device.height, 0.1 * device.height + width)
        drain = (0.9 * device.height - width, 0.9 * device.height)
        return source, drain

    def wire(self, device, origin, nets):
        gate_net, source_net, drain_net = nets
        gate_left, gate_right = self.gate_strap(device, origin, True)
        source, drain = self.strap_spans(device)
        x0, x1 = origin + device.x0, origin + device.x1
        for index, strip in enumerate(device.strips):
            span = source if index % 2 == 0 else drain
            centre = origin + (strip[0] + strip[2]) / 2
            half = VIA_SIZE / 2 + VIA_ENCLOSURE
            self.box(METAL[1], centre - half, span[0], centre + half, span[1])
            low, high = sorted((self.ty(span[0]), self.ty(span[1])))
            vias(1, centre - half, low, centre + half, high)
        for span in (source, drain):
            self.box(METAL[2], x0, span[0], x1, span[1])
        gate_y = sorted((self.ty(GATE_METAL2[0]), self.ty(GATE_METAL2[1])))
        source_y = sorted((self.ty(source[0]), self.ty(source[1])))
        drain_y = sorted((self.ty(drain[0]), self.ty(drain[1])))
        return {"x0": x0, "x1": x1, "gate": (gate_net, gate_y), "source": (source_net, source_y),
                "drain": (drain_net, drain_y), "gate_x": (gate_left, gate_right)}

    def tie(self, device, origin):
        """Dummy: gate, source and drain all on the guard ring."""
        left, right = self.gate_strap(device, origin, False)
        self.box(METAL[1], origin + device.x0, device.height - 0.3, origin + device.x1, device.height + 0.1)
        self.ties.append((left, right, GATE_METAL1))
        self.ties.append((origin + device.x0, origin + device.x1, (device.height - 0.3, device.height + 0.1)))


def branch(x, width, from_y, to_y, middle=None):
    """Metal3 from one Metal2 span to another, with vias at both, optionally narrower between them."""
    half = width / 2
    if middle is None:
        rect(METAL[3], x - half, min(from_y[0], to_y[0]), x + half, max(from_y[1], to_y[1]))
    else:
        low, high = sorted((tuple(from_y), tuple(to_y)))
        rect(METAL[3], x - half, low[0], x + half, low[1])
        rect(METAL[3], x - middle / 2, low[1], x + middle / 2, high[0])
        rect(METAL[3], x - half, high[0], x + half, high[1])
    vias(2, x - half, from_y[0], x + half, from_y[1])
    vias(2, x - half, to_y[0], x + half, to_y[1])


def to_top(x0, y0, x1, y1):
    """Pads from Metal1 to Metal5 over a box, with full via arrays, and TopVia1 up to a TopMetal1 strap."""
    for metal in range(1, 6):
        rect(METAL[metal], x0, y0, x1, y1)
    for metal in range(1, 5):
        vias(metal, x0, y0, x1, y1)
    cut_array(VIA[5], x0, y0, x1, y1, TOPVIA_SIZE, TOPVIA_SPACE, TOPVIA_ENCLOSURE)


def stub(x, from_y, to_y):
    """Metal3 stub at x from a strap or pad on Metal2 to a track on Metal4."""
    half = STUB / 2
    rect(METAL[3], x - half, min(from_y[0], to_y[0]), x + half, max(from_y[1], to_y[1]))
    vias(2, x - half, from_y[0], x + half, from_y[1])
    vias(3, x - half, to_y[0], x + half, to_y[1])


# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------

def main(out):
    folder = os.path.join(os.path.dirname(os.path.abspath(out)), "pcells")
    os.makedirs(folder, exist_ok=True)

    # devices
    gm_w, gm_l, gm_ng, gm_units = GM
    if gm_ng % gm_units:
        sys.exit(f"{gm_ng} transconductor gates do not split into {gm_units} units")
    if len(GM_UPPER) + len(GM_LOWER) != 4 * gm_units:
        sys.exit("the transconductor rows do not hold every unit")
    gm_unit = Transistor(mos(folder, "gm_unit", gm_w / gm_units, gm_l, gm_ng // gm_units))
    gm_dummy = Transistor(mos(folder, "gm_dummy", gm_w / gm_ng * DUMMY_GATES, gm_l, DUMMY_GATES))
    switch = Transistor(mos(folder, "switch", SWITCH[0] / SWITCH[3], SWITCH[1], SWITCH[2] // SWITCH[3]))
    dump = Transistor(mos(folder, "dump", DUMP[0] / DUMP[3], DUMP[1], DUMP[2] // DUMP[3]))
    quad_dummy = Transistor(mos(folder, "quad_dummy", SWITCH[0] / SWITCH[2] * DUMMY_GATES, SWITCH[1], DUMMY_GATES))
    if abs(switch.width - dump.width) > 1e-6:
        sys.exit("a switch half and a dump half must be drawn alike")
    if DEGEN[2] % 2 == 0 or LOAD[2] != 1:
        sys.exit("a degeneration needs an odd number of segments, and a load one")
    degen_width = DEGEN[0] / gm_units
    degen_length = snap(DEGEN[1] / DEGEN[2])
    degen = pcell(folder, "degen", "rsil", {"w": f"{degen_width:g}u", "l": f"{degen_length:g}u"})
    load = pcell(folder, "load", "rsil", {"w": f"{LOAD[0]:g}u", "l": f"{LOAD[1]:g}u"})

    # rows
    kinds = {"switch": (switch, SWITCH[3]), "dump": (dump, DUMP[3])}
    quad_rows = []
    for side in (1, 2):
        devices = []
        for column in QUAD_COLUMNS:
            held = [(kinds[kind][0], (gate, source, drain))
                    for kind, gate, source, drain in column[side] for _ in range(kinds[kind][1])]
            if len(held) != 2:
                sys.exit(f"quad column {column[0]} holds {len(held)} devices in a row, not two")
            devices += held
        quad_rows.append(Row(devices, quad_dummy, 0, side == 1))
    quad_lower, quad_upper = quad_rows
    upper = Row([(gm_unit, nets) for nets in GM_UPPER], gm_dummy, 0, False)
    lower = Row([(gm_unit, nets) for nets in GM_LOWER], gm_dummy, 0, True)
    rows = [lower, upper, quad_lower, quad_upper]

    # vertical plan, bottom up
    load_width = LOAD[0]
    y = 0.0
    bars = [y]
    degen_y = snap(y + TAP + TAP_CLEAR + 0.6)
    head_top = degen_y + degen_length + 0.33
    degen_pad = head_top + 0.6
    y = degen_pad + 1.0
    bars.append(y)
    lower.y = y + TAP + TAP_CLEAR + lower.height + 0.18
    channel_bottom = lower.extent()[1] + CHANNEL_CLEAR
    shared = {net: channel_bottom + TRACK / 2 + i * TRACK_PITCH for i, net in enumerate(SHARED_TRACKS)}
    channel_top = channel_bottom + (len(SHARED_TRACKS) - 1) * TRACK_PITCH + TRACK
    bars.append((channel_bottom + channel_top) / 2 - TAP / 2)
    upper.y = channel_top + CHANNEL_CLEAR - GATE_METAL2[0]
    channel_bottom = upper.extent()[1] + CHANNEL_CLEAR
    middle_order = []
    for key in [(net, "gm") for net in DRAIN_TRACKS] + [(net, "quad") for net in DRAIN_TRACKS]:
        middle_order += [("vss", len(middle_order)), key]
    middle_order.append(("vss", len(middle_order)))
    middle = {key: channel_bottom + TRACK / 2 + i * TRACK_PITCH for i, key in enumerate(middle_order)}
    channel_top = channel_bottom + (len(middle_order) - 1) * TRACK_PITCH + TRACK
    bars.append((channel_bottom + channel_top) / 2 - TAP / 2)
    supply_split = channel_top + CHANNEL_CLEAR / 2
    quad_lower.y = channel_top + CHANNEL_CLEAR + quad_lower.height + 0.18
    bars.append(quad_lower.extent()[1] + TAP_CLEAR)
    root_y = bars[-1] + TAP / 2
    quad_upper.y = bars[-1] + TAP + TAP_CLEAR - GATE_METAL2[0]
    channel_bottom = quad_upper.extent()[1] + CHANNEL_CLEAR
    out_order = []
    for key in [(net, "quad") for net in OUT_TRACKS] + [(net, "load") for net in OUT_TRACKS]:
        out_order += [("vss", len(middle_order) + len(out_order)), key]
    out_order.append(("vss", len(middle_order) + len(out_order)))
    outs = {key: channel_bottom + TRACK / 2 + i * TRACK_PITCH for i, key in enumerate(out_order)}
    channel_top = channel_bottom + (len(out_order) - 1) * TRACK_PITCH + TRACK
    bars.append((channel_bottom + channel_top) / 2 - TAP / 2)
    load_y = snap(channel_top + TAP_CLEAR + 0.6)
    y = load_y + load_width + TAP_CLEAR
    bars.append(y)

    # horizontal plan
    span = max(row.length() for row in rows[:2])
    span = snap(max(span, 2 * (LOAD[1] + 2 * LOAD_REACH + LOAD_PAD) + LOAD_GAP))
    ring_x0 = 0.0
    inner_x0, inner_x1 = ring_x0 + TAP + TAP_CLEAR, ring_x0 + TAP + TAP_CLEAR + span
    ring_x1 = inner_x1 + TAP_CLEAR
    centre = snap((inner_x0 + inner_x1) / 2)
    places = {}
    for row in rows[:2]:
        row.y = snap(row.y)
        places[id(row)] = row.draw((inner_x0 + inner_x1 - row.length()) / 2)

    # quad columns, two halves each about a feed gap, around an empty centre column
    slot = 2 * dump.width + UNIT_GAP
    pitch = slot + UNIT_GAP
    middles = [snap(centre + position * pitch) for position, *_ in QUAD_COLUMNS]
    for row in (quad_lower, quad_upper):
        row.y = snap(row.y)
        lefts = [centre - 3 * pitch - slot / 2 - UNIT_GAP - quad_dummy.width]
        for middle_x in middles:
            lefts += [middle_x - UNIT_GAP / 2 - dump.width, middle_x + UNIT_GAP / 2]
        lefts.append(centre + 3 * pitch + slot / 2 + UNIT_GAP)
        places[id(row)] = row.draw(0, lefts)
    quad_x0 = centre - 3 * pitch - slot / 2 - UNIT_GAP - quad_dummy.width
    quad_x1 = centre + 3 * pitch + slot / 2 + UNIT_GAP + quad_dummy.width

    # guard ring ladder
    bars = [snap(bar) for bar in bars]
    ring_y1 = bars[-1] + TAP
    for bar in bars:
        tap(ring_x0, bar, ring_x1 + TAP, bar + TAP)
    for below, above in zip(bars, bars[1:]):
        for x in (ring_x0, ring_x1):
            tap(x, below + TAP, x + TAP, above, contacts=(below + TAP + 0.3, above - 0.3))
    for row in rows:
        for left, right, span_y in row.ties:
            low, high = sorted((row.ty(span_y[0]), row.ty(span_y[1])))
            if left < centre:
                rect(METAL[1], ring_x0, low, right, high)
            else:
                rect(METAL[1], left, low, ring_x1 + TAP, high)

    # transconductor stubs, lower row offset from the upper so no two meet
    # Units right of the centre take every stub mirrored, as their resistors,
    # so each unit's source track taps its strap at the same distance from its
    # branch. With the stubs unmirrored, current ran along the shared source
    # track from one unit to another.
    for row, fractions in ((upper, (0.12, 0.37, 0.62)), (lower, (0.25, 0.50, 0.87))):
        for place in places[id(row)]:
            width = place["x1"] - place["x0"]
            mirrored = (place["x0"] + place["x1"]) / 2 > centre
            gate_x, source_x, drain_x = (snap(place["x0"] + (1 - f if mirrored else f) * width) for f in fractions)
            for terminal, x in (("gate", gate_x), ("source", source_x)):
                net, span_y = place[terminal]
                stub(x, span_y, track_span(shared[net]))
            net, span_y = place["drain"]
            stub(drain_x, span_y, track_span(middle[(net, "gm")]))

    # degeneration, one resistor a unit in the band below the rows
    # Each unit's current goes down its own branch to its own resistor, so the
    # shared source tracks carry no DC. Every branch has the same vias, and
    # columns right of the centre are drawn mirrored. Both branches join their
    # source straps at the same distance from the unit's middle, so the fingers
    # of every unit sit at the same mean source voltage. The lower row's branch
    # is shorter, so its Metal3 is narrowed to the upper branch's resistance.
    pad_y = (degen_pad - 0.4, degen_pad + 0.4)
    lower_gap = places[id(lower)][0]["source"][1][0] - pad_y[1]
    upper_gap = places[id(upper)][0]["source"][1][0] - pad_y[1]
    for lower_place, upper_place in zip(places[id(lower)], places[id(upper)]):
        width = lower_place["x1"] - lower_place["x0"]
        mirrored = (lower_place["x0"] + lower_place["x1"]) / 2 > centre
        for place, fraction, away in ((lower_place, 0.70, -1), (upper_place, 0.30, 1)):
            if mirrored:
                fraction, away = 1 - fraction, -away
            x = snap(lower_place["x0"] + fraction * width)
            resistor(degen, degen_width, degen_length, degen_y, x, away, bars[0])
            rect(METAL[1], x - BRANCH / 2, pad_y[0], x + BRANCH / 2, pad_y[1])
            rect(METAL[2], x - BRANCH / 2, pad_y[0], x + BRANCH / 2, pad_y[1])
            vias(1, x - BRANCH / 2, pad_y[0], x + BRANCH / 2, pad_y[1])
            narrow = snap(BRANCH * lower_gap / upper_gap) if place is lower_place else None
            branch(x, BRANCH, pad_y, place["source"][1], narrow)
    vss_strap = (bars[0] - 4.0, supply_split - SUPPLY_GAP / 2)

    # quad straps joined across each column's feed gap
    for row in (quad_lower, quad_upper):
        row_places = places[id(row)]
        for left, right in zip(row_places[0::2], row_places[1::2]):
            if left["gate"][0] == right["gate"][0]:
                span_y = left["gate"][1]
                rect(METAL[2], left["gate_x"][1], span_y[0], right["gate_x"][0], span_y[1])
            for terminal in ("source", "drain"):
                if left[terminal][0] == right[terminal][0]:
                    span_y = left[terminal][1]
                    rect(METAL[2], left["x1"], span_y[0], right["x0"], span_y[1])

    # quad lanes: sources down to the drain tracks, drains up to the outputs
    # A net of one column gets one Metal3 lane from its track past every strap
    # of it. Lanes that stay on one side of the LO feed take the feed gap, the
    # others run over the halves: a net of one half over its outer edge, a net
    # of both halves over an inner edge.
    feed_y = {}
    for index, middle_x in enumerate(middles):
        low_place, high_place = places[id(quad_lower)][2 * index:2 * index + 2], places[id(quad_upper)][2 * index:2 * index + 2]
        feed = (low_place[0]["gate"][1][0], high_place[0]["gate"][1][1])
        feed_y[middle_x] = feed
        left, right = low_place[0], low_place[1]
        lanes = {"left outer": (left["x0"], left["x0"] + LANE), "left inner": (left["x1"] - LANE, left["x1"]),
                 "right inner": (right["x0"], right["x0"] + LANE), "right outer": (right["x1"] - LANE, right["x1"])}
        gap_lane = (left["x1"] + 0.3, right["x0"] - 0.3)
        straps = {}
        for half, (low, high) in enumerate(zip(low_place, high_place)):
            for place in (low, high):
                for terminal in ("source", "drain"):
                    net, span_y = place[terminal]
                    straps.setdefault((net, terminal), []).append((half, span_y))
        choices = {frozenset({0}): ["left outer", "left inner"],
                   frozenset({1}): ["right outer", "right inner"],
                   frozenset({0, 1}): ["left inner", "right inner"]}
        for (net, terminal), found in straps.items():
            track = track_span(middle[(net, "quad")] if terminal == "source" else outs[(net, "quad")])
            spans = [span_y for _, span_y in found] + [track]
            low_y, high_y = min(span[0] for span in spans), max(span[1] for span in spans)
            halves = frozenset(half for half, _ in found)
            if (high_y < feed[0] or low_y > feed[1]) and len(halves) == 2:
                x0, x1 = gap_lane
            else:
                free = [lane for lane in choices[halves] if lane in lanes]
                if not free:
                    sys.exit(f"quad column {QUAD_COLUMNS[index][0]}: no lane left for {net}")
                x0, x1 = lanes.pop(free[0])
            rect(METAL[3], x0, low_y, x1, high_y)
            for span_y in sorted({tuple(span_y) for _, span_y in found}):
                vias(2, x0, span_y[0], x1, span_y[1])
            vias(3, x0, track[0], x1, track[1])

    # LO feeds, one per column in its feed gap, pin at the middle
    # Metal2, Metal4 and Metal5 cover the column between its two gate straps,
    # sized for delay, so that both taps follow the pin within a fraction of a
    # picosecond. Metal3 is only in the feed gap, because the lanes cross there.
    for index, middle_x in enumerate(middles):
        net = QUAD_COLUMNS[index][1][0][1]
        y0, y1 = feed_y[middle_x]
        x0 = places[id(quad_lower)][2 * index]["gate_x"][0]
        x1 = places[id(quad_lower)][2 * index + 1]["gate_x"][1]
        gap_x0, gap_x1 = places[id(quad_lower)][2 * index]["x1"] + 0.3, places[id(quad_lower)][2 * index + 1]["x0"] - 0.3
        for metal in (2, 4, 5):
            rect(METAL[metal], x0, y0, x1, y1)
        rect(METAL[3], gap_x0, y0, gap_x1, y1)
        vias(2, gap_x0, y0, gap_x1, y1)
        vias(3, gap_x0, y0, gap_x1, y1)
        vias(4, x0, y0, x1, y1)
        label(5, net, middle_x, root_y)

    # loads, mirrored about the centre with their out ends inward
    # Each out end joins both tracks of its output right beside the load, and
    # each supply end climbs to the vdd strap.
    for side, net in zip((-1, 1), OUT_TRACKS):
        inner = snap(centre + side * LOAD_GAP / 2)
        outer = snap(inner + side * LOAD[1])
        left, right = min(inner, outer), max(inner, outer)
        top.add(gdstk.Reference(load, (right, load_y), rotation=math.pi / 2))
        x = snap(inner - side * (0.07 + LOAD_REACH - 0.4))
        rect(METAL[1], inner - side * 0.07, load_y + 0.02, x - side * 0.4, load_y + load_width - 0.02)
        middle_y = load_y + load_width / 2
        stack(1, 2, x, middle_y)
        stub(x, (middle_y - 0.4, middle_y + 0.4), track_span(outs[(net, "quad")]))
        vias(3, x - STUB / 2, outs[(net, "load")] - TRACK / 2, x + STUB / 2, outs[(net, "load")] + TRACK / 2)
        far = outer + side * (0.07 + LOAD_PAD)
        rect(METAL[1], outer + side * 0.07, load_y + 0.02, far, load_y + load_width - 0.02)
        to_top(min(outer + side * 0.27, far), load_y + 0.1, max(outer + side * 0.27, far), load_y + load_width - 0.1)
    vdd_strap = (supply_split + SUPPLY_GAP / 2, load_y + 9.0)

    # degeneration feet up to the vss strap
    for x_foot in FEET:
        to_top(x_foot - FOOT_PAD / 2, bars[0] + 0.05, x_foot + FOOT_PAD / 2, bars[0] + 0.05 + FOOT_PAD)

    # tracks, with jumpers at both ends joining the two groups of a net
    # The output tracks stop just past the quad rows to keep their capacitance down.
    track_x0 = ring_x0 - EDGE - 4 * JUMPER_PITCH
    track_x1 = ring_x1 + TAP + EDGE + 4 * JUMPER_PITCH
    out_x0 = quad_x0 - EDGE - len(OUT_TRACKS) * JUMPER_PITCH
    out_x1 = quad_x1 + EDGE + len(OUT_TRACKS) * JUMPER_PITCH
    short = set(OUT_TRACKS)
    everything = [(net, y, track_x0, track_x1) for net, y in shared.items()] \
        + [(key[0], y, out_x0, out_x1) if key[0] in short else (key[0], y, track_x0, track_x1)
           for key, y in list(middle.items()) + list(outs.items())]
    for net, y, x0, x1 in everything:
        rect(METAL[4], x0, y - TRACK / 2, x1, y + TRACK / 2)
        if net == "vss":
            for x in (ring_x0, ring_x1):
                stack(1, 4, x + TAP / 2, y)
    jumpers = [(middle, DRAIN_TRACKS, ring_x0 - EDGE, ring_x1 + TAP + EDGE),
               (outs, OUT_TRACKS, quad_x0 - EDGE, quad_x1 + EDGE)]
    for group, order, left, right in jumpers:
        for index, net in enumerate(order):
            far = [key for key in group if key[0] == net]
            low, high = group[far[0]], group[far[-1]]
            for x in (left - index * JUMPER_PITCH, right + index * JUMPER_PITCH):
                rect(METAL[3], x - STUB / 2, low - TRACK / 2, x + STUB / 2, high + TRACK / 2)
                vias(3, x - STUB / 2, low - TRACK / 2, x + STUB / 2, low + TRACK / 2)
                vias(3, x - STUB / 2, high - TRACK / 2, x + STUB / 2, high + TRACK / 2)

    # inner drain jumpers
    # The quad sources sit near the centre and the transconductor units out to
    # the row ends, so each drain pair of tracks is also joined just beside the
    # quad array and in the gaps between units. Without them the DC current
    # runs out to the end jumpers and back, and the inner units' drains sit
    # 4.5 mV lower than the outer ones.
    for index, net in enumerate(DRAIN_TRACKS):
        low, high = middle[(net, "gm")], middle[(net, "quad")]
        for side, offset in ((side, offset) for side in (-1, 1) for offset in DRAIN_JUMPERS):
            x = snap(centre + side * (offset + index * JUMPER_PITCH))
            rect(METAL[3], x - STUB / 2, low - TRACK / 2, x + STUB / 2, high + TRACK / 2)
            vias(3, x - STUB / 2, low - TRACK / 2, x + STUB / 2, low + TRACK / 2)
            vias(3, x - STUB / 2, high - TRACK / 2, x + STUB / 2, high + TRACK / 2)

    # supply straps on TopMetal1, pinned at both ends
    # Each strap covers its half of the core, because the extraction feeds it
    # from one pin only and the feet along the vss strap must sit within a
    # fraction of a millivolt of each other. TopMetal1 wider than 30 um needs
    # slits, so each strap is a comb of strips joined by a spine at each end.
    for net, (low, high) in (("vss", vss_strap), ("vdd", vdd_strap)):
        count = math.ceil((high - low + SUPPLY_GAP) / (STRAP_MAX + SUPPLY_GAP))
        width = (high - low - (count - 1) * SUPPLY_GAP) / count
        for index in range(count):
            bottom = low + index * (width + SUPPLY_GAP)
            rect(METAL["tm1"], track_x0, snap(bottom), track_x1, snap(bottom + width))
        for x in (track_x0, track_x1 - SPINE):
            rect(METAL["tm1"], x, low, x + SPINE, high)
        for x in (track_x0 + SPINE / 2, track_x1 - SPINE / 2):
            label("tm1", net, x, (low + high) / 2, size=SPINE - 1.0)

    # port labels at the left ends of the tracks
    labelled = {"vss", "vdd", *LO_LINES}
    for net, y, x0, _ in everything:
        if net in PORTS and net not in labelled:
            label(4, net, x0 + 0.5, y)
            labelled.add(net)

    library = gdstk.Library("mixer_core", unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    library.write_gds(out)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"{out}: {x1 - x0:.1f} um x {y1 - y0:.1f} um, {(x1 - x0) * (y1 - y0):.0f} um2")


FEET = []


def resistor(cell, width, length, y, x, away, foot_y):
    """Series segments from a head at x, stepping away from it; the last one's foot goes down to the guard bar."""
    first = snap(x - width / 2)
    segments = [snap(first + away * index * (width + SEGMENT_GAP)) for index in range(DEGEN[2])]
    for index, x_left in enumerate(segments):
        top.add(gdstk.Reference(cell, (x_left, y)))
        if index == 0:
            continue
        low, high = min(segments[index - 1], x_left), max(segments[index - 1], x_left)
        if index % 2 == 0:
            rect(METAL[1], low + 0.02, y + length + 0.07, high + width - 0.02, y + length + 0.73)
        else:
            rect(METAL[1], low + 0.02, y - 0.73, high + width - 0.02, y - 0.07)
    last = segments[-1]
    rect(METAL[1], last + 0.02, foot_y, last + width - 0.02, y - 0.07)
    rect(METAL[1], first + 0.02, y + length + 0.07, first + width - 0.02, y + length + 0.33 + 0.6 + 0.4)
    FEET.append(snap(last + width / 2))


def track_span(y):
    return (y - TRACK / 2, y + TRACK / 2)


def tap(x0, y0, x1, y1, contacts=None):
    rect(ACTIV, x0, y0, x1, y1)
    rect(PSD, x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)
    rect(METAL[1], x0, y0, x1, y1)
    low, high = contacts or (y0, y1)
    cut_array(CONT, x0, low, x1, high, CONT_SIZE, CONT_SPACE, 0.1)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/mixer_core.gds")
