#!/usr/bin/env python3
"""Layout of dac_core: the MIM array with its shields, the S, flip and T switches in rows below
it, and the switches on A, X, B and the U plates in one row above it."""

import re
import sys
from pathlib import Path

import gdstk

SCHEMATIC = Path(__file__).resolve().parent.parent / "spice" / "dac_core.spice"

NWELL, DIFF, TAP, POLY, LICON, NPC = (64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (95, 20)
LI, MCON, MET1, VIA1, MET2, VIA2 = (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44)
MET3, VIA3, MET4, CAPM = (70, 20), (70, 44), (71, 20), (89, 44)
NSDM, PSDM, LVTN = (93, 44), (94, 20), (125, 44)
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}
PIN = {MET1: (68, 16), MET2: (69, 16), MET3: (70, 16), MET4: (71, 16)}

GRID = 0.005
CAP = 6.92          # MIM unit side
PITCH = 11.4        # array pitch, so 4.48 um between plates
SHIELD = 0.85       # half width of the met3 shield in a lane
TRACK = 0.4         # met2 track width
TRACK_PITCH = 0.8
SPARSE_PITCH = 1.2  # buses and risers of the plate nets, for less wire capacitance
STUB = 0.32         # met1 stub width
DEVICE_GAP = 0.6

cell = gdstk.Cell("dac_core")
DRAW = [True]


def snap(value):
    return round(value / GRID) * GRID


def box(layer, x0, y0, x1, y1):
    if not DRAW[0]:
        return
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def square(layer, x, y, half):
    box(layer, x - half, y - half, x + half, y + half)


def label(layer, net, x, y):
    square(PIN[layer], x, y, 0.07)
    if not DRAW[0]:
        return
    text_layer, text_type = LABEL[layer]
    cell.add(gdstk.Label(net, (snap(x), snap(y)), layer=text_layer, texttype=text_type))


# vias with their landing pads

def via1(x, y):
    square(VIA1, x, y, 0.075)
    square(MET1, x, y, 0.16)
    square(MET2, x, y, 0.16)


def via2(x, y):
    square(VIA2, x, y, 0.1)
    square(MET2, x, y, 0.2)
    square(MET3, x, y, 0.25)


def via3(x, y):
    square(VIA3, x, y, 0.1)
    square(MET3, x, y, 0.25)
    square(MET4, x, y, 0.25)


def via23(x, y):
    """met2 to met4, via3 set above via2."""
    via2(x, y)
    box(MET3, x - 0.25, y - 0.25, x + 0.25, y + 0.85)
    via3(x, y + 0.6)


# schematic

def read_schematic(path):
    devices = {}
    lines = path.read_text().splitlines()
    for line in lines:
        words = line.split()
        if not words or not words[0].upper().startswith("X") or "=" not in line:
            continue
        params = dict(re.findall(r"(\w+)=([\d.]+)", line))
        nets = [word for word in words[1:] if "=" not in word]
        model = nets.pop()
        devices[words[0]] = {"nets": nets, "model": model,
                             "w": float(params["w"]), "l": float(params["l"])}
    ports = next(line.split()[2:] for line in lines if line.lower().startswith(".subckt"))
    return devices, ports


DEVICES, PORTS = read_schematic(SCHEMATIC)


# MOS device

# The share gates join the two plates of a pair, so their contacts sit further from the gate.
SPREAD_CONTACTS = {"Xshare12n": 0.6, "Xshare12p": 0.6, "Xshare34n": 0.6, "Xshare34p": 0.6}


def contact_offset(name):
    # room for three met1 stubs side by side over the gate
    length = DEVICES[name]["l"]
    return max(0.14, SPREAD_CONTACTS.get(name, 0.0), snap(STUB + 0.14 - length / 2 + 0.0049))


def device_length(name):
    return 2 * (contact_offset(name) + 0.145) + DEVICES[name]["l"]


def mos(name, x0, base, side, left_net, down=()):
    """Draw one device from x0; side +1 puts the channel above, -1 below. Returns its stubs.
    Nets in down leave from the far end of their contact column, away from the gate stub."""
    device = DEVICES[name]
    drain, gate, source, _ = device["nets"]
    width, length = device["w"], device["l"]
    model = device["model"]
    offset = contact_offset(name)
    extension = offset + 0.145
    gate_x = x0 + extension + length / 2
    if side > 0:
        low, high = base - width, base
        near = high
    else:
        low, high = base, base + width
        near = low
    box(DIFF, x0, low, x0 + 2 * extension + length, high)
    if "lvt" in model:
        box(LVTN, x0, low - 0.18, x0 + 2 * extension + length, high + 0.18)

    # gate and its contact head on the channel side
    head = near + side * 0.35
    far = low - 0.13 if side > 0 else high + 0.13
    box(POLY, gate_x - length / 2, far, gate_x + length / 2, head + side * 0.165)
    half = max(0.135, length / 2)
    box(POLY, gate_x - half, head - 0.165, gate_x + half, head + 0.165)
    square(LICON, gate_x, head, 0.085)
    square(NPC, gate_x, head, 0.185)
    box(LI, gate_x - 0.085, head - 0.185, gate_x + 0.085, head + 0.185)
    square(MCON, gate_x, head, 0.085)

    # source and drain contact columns
    count = max(1, int((width - 0.12 - 0.17) / 0.34 + 1e-6) + 1)
    span = (count - 1) * 0.34 + 0.17
    first = low + (width - span) / 2 + 0.085
    centres = [snap(first + 0.34 * index) for index in range(count)]
    ends = [gate_x - length / 2 - offset, gate_x + length / 2 + offset]
    stubs = []
    nets = [drain, source] if drain == left_net else [source, drain]
    # A dummy's two ends meet behind the gate, so only one stub runs beside the gate's, as for
    # the switch it balances. Two stubs would double its coupling to the phase line.
    dummy = drain == source
    kept = 1 if gate_x < 0 else 0
    drops = []
    far_contact = centres[0] if side > 0 else centres[-1]
    for index, (x, net) in enumerate(zip(ends, nets)):
        for y in centres:
            square(LICON, x, y, 0.085)
        box(LI, x - 0.085, centres[0] - 0.185, x + 0.085, centres[-1] + 0.185)
        if net in down:
            # A dropped dummy gets a drop at each end and no strap, because a strap over the
            # poly end would couple its plate to the dummy's phase more than the switch's own.
            square(MCON, x, far_contact, 0.085)
            drops.append((x, far_contact + side * 0.145, net))
            continue
        if dummy and index != kept:
            continue
        contact = centres[-1] if side > 0 else centres[0]
        if dummy and count == 2:
            # two contacts sit too close for two mcons, so the stub starts from the strap's
            contact = far_contact
        else:
            square(MCON, x, contact, 0.085)
        stubs.append((x, contact - side * 0.145, net))
    if dummy and drain not in down:
        strap = far_contact
        for x in ends:
            square(MCON, x, strap, 0.085)
        box(MET1, ends[0] - 0.16, strap - 0.145, ends[1] + 0.16, strap + 0.145)
    stubs.insert(1 if len(stubs) > 1 else len(stubs), (gate_x, head - side * 0.145, gate))
    return stubs, drops, (x0, low, x0 + 2 * extension + length, high)


def widest(*entry_lists):
    return max(DEVICES[name]["w"] for entries in entry_lists for name, _ in entries)


class Row:
    """Devices in a line, diffusions aligned on the channel side, so that every stub is short."""

    def __init__(self, base, side, kind, down=()):
        self.base, self.side, self.kind, self.down = base, side, kind, down
        self.stubs, self.drops, self.boxes, self.names = [], [], [], []

    def place(self, name, x0, left_net):
        stubs, drops, extent = mos(name, x0, self.base, self.side, left_net, self.down)
        self.stubs += stubs
        self.drops += drops
        self.boxes.append(extent)
        self.names.append(name)

    def run(self, entries, start, direction):
        """Place devices one after another from start, to the right (+1) or left (-1)."""
        x = start
        for name, left_net in entries:
            size = device_length(name)
            x0 = x if direction > 0 else x - size
            self.place(name, x0, left_net)
            x = x0 + size + DEVICE_GAP if direction > 0 else x0 - DEVICE_GAP
        return x

    def mirrored(self, centre, middle, left, right):
        """Centre device on centre, then the left list outwards to the left and the right list to
        the right at mirrored positions. Returns the outer edges."""
        size = device_length(middle[0])
        self.place(middle[0], centre - size / 2, middle[1])
        west = self.run(left, centre - size / 2 - DEVICE_GAP, -1)
        east = self.run(right, centre + size / 2 + DEVICE_GAP, +1)
        return west, east

    def extent(self):
        return (min(b[0] for b in self.boxes), min(b[1] for b in self.boxes),
                max(b[2] for b in self.boxes), max(b[3] for b in self.boxes))

    def width_max(self):
        return max(DEVICES[name]["w"] for name in self.names)


def implants_and_taps(row, west, east, tap_y):
    """Implant over the row, and a tap strip with its own implant at tap_y (bottom edge)."""
    x0, y0, x1, y1 = row.extent()
    pmos = row.kind == "p"
    box(PSDM if pmos else NSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    box(TAP, west, tap_y, east, tap_y + 0.45)
    box(NSDM if pmos else PSDM, west - 0.125, tap_y - 0.125, east + 0.125, tap_y + 0.575)
    count = int((east - west - 0.4) / 0.5)
    for index in range(count + 1):
        square(LICON, west + 0.2 + index * 0.5, tap_y + 0.225, 0.085)
    box(LI, west + 0.03, tap_y + 0.06, east - 0.03, tap_y + 0.39)
    for index in range(count):
        square(MCON, west + 0.45 + index * 0.5, tap_y + 0.225, 0.085)
    box(MET1, west + 0.03, tap_y + 0.05, east - 0.03, tap_y + 0.4)
    if pmos:
        box(NWELL, min(x0, west) - 0.18, min(y0, tap_y) - 0.18,
            max(x1, east) + 0.18, max(y1, tap_y + 0.45) + 0.18)


QUIET = ("VSS", "VDDA", "VCM", "VSUM", "VREFP", "VREFN")
SIGNALS = ("A", "X", "B", "T", "F", "U2", "U4", "OUT", "VIN")


def grouped(nets, half):
    """Phases nearest the devices, so gate stubs stay short, each beside its complement; then
    supplies and references, and every signal between VSS guard tracks. The top half runs from
    its S row inwards and the bottom half mirrors it."""
    quiet = [net for net in nets if net in QUIET]
    signals = [net for net in nets if net in SIGNALS]
    phases = [net for net in nets if net not in QUIET and net not in SIGNALS]
    order = phases + ["VSS_guard"] + quiet
    for index, net in enumerate(signals):
        order += [net, f"VSS_guard{index}"]
    return order if half == "top" else order[::-1]


class Channel:
    """Horizontal met2 tracks. Each row's stubs reach only its own half, so no stub crosses the S
    row in the middle, and a net used by both rows gets a track in each half."""

    def __init__(self, top, pair, upper, lower):
        """pair: the two S nets, whose collinear segments take the outermost track of each half,
        beside the devices, behind a VSS shield track."""
        self.y = {}
        self.order = [(pair, "top"), ("VSS_shield", "top")] \
            + [(net, "top") for net in grouped(upper, "top")] \
            + [(net, "bottom") for net in grouped(lower, "bottom")] \
            + [("VSS_shield", "bottom"), (pair, "bottom")]
        for index, (net, half) in enumerate(self.order):
            y = top - 0.4 - index * TRACK_PITCH
            for name in (net if isinstance(net, tuple) else (net,)):
                self.y[(name, half)] = y
        self.bottom = top - 0.4 - (len(self.order) - 1) * TRACK_PITCH - 0.4
        self.reach = {}
        self.vias = {}

    def key(self, net, half):
        if (net, half) in self.y:
            return (net, half)
        other = "bottom" if half == "top" else "top"
        return (net, other)

    def touch(self, key, x):
        low, high = self.reach.get(key, (x, x))
        self.reach[key] = (min(low, x), max(high, x))

    def stub(self, x, y, net, half):
        key = self.key(net, half)
        y_track = self.y[key]
        up = y_track > y
        box(MET1, x - STUB / 2, y, x + STUB / 2, y_track + (0.16 if up else -0.16))
        self.touch(key, x)
        near = [other for other in self.vias.get(key, []) if abs(other - x) < 0.6]
        if near:
            # stubs of the same net from both rows meet here: join them on met1, one via
            box(MET1, min(near[0], x) - 0.16, y_track - 0.16, max(near[0], x) + 0.16, y_track + 0.16)
            return
        via1(x, y_track)
        self.vias.setdefault(key, []).append(x)

    def draw(self):
        # a guard track runs as far as the signal beside it
        for index, (net, half) in enumerate(self.order):
            if isinstance(net, str) and net.startswith("VSS_guard"):
                for neighbour in self.order[index - 1], self.order[index + 1]:
                    if isinstance(neighbour[0], str) and neighbour in self.reach:
                        for x in self.reach[neighbour]:
                            self.touch((net, half), x)
        for key, (low, high) in self.reach.items():
            y = self.y[key]
            box(MET2, low - 0.2, y - TRACK / 2, high + 0.2, y + TRACK / 2)


class Tracks:
    """Horizontal met2 tracks at fixed heights, for the switch row above the array. A VSS guard
    runs as far as the tracks beside it."""

    def __init__(self, heights):
        self.y = dict(heights)
        self.reach = {}

    def touch(self, net, x):
        low, high = self.reach.get(net, (x, x))
        self.reach[net] = (min(low, x), max(high, x))

    def stub(self, x, y, net):
        y_track = self.y[net]
        up = y_track > y
        box(MET1, x - STUB / 2, y, x + STUB / 2, y_track + (0.16 if up else -0.16))
        via1(x, y_track)
        self.touch(net, x)

    def draw(self):
        order = sorted(self.y, key=self.y.get)
        for index, net in enumerate(order):
            if net.startswith("VSS_guard"):
                for neighbour in order[max(index - 1, 0)], order[min(index + 1, len(order) - 1)]:
                    for x in self.reach.get(neighbour, ()):
                        self.touch(net, x)
        for net, (low, high) in self.reach.items():
            y = self.y[net]
            box(MET2, low - 0.2, y - TRACK / 2, high + 0.2, y + TRACK / 2)


def halves(top_stubs, bottom_stubs, extra_top=(), extra_bottom=(), skip=()):
    upper = sorted({s[2] for s in top_stubs} | set(extra_top))
    lower = sorted({s[2] for s in bottom_stubs} | set(extra_bottom))
    upper = [net for net in upper if net not in skip]
    lower = [net for net in lower if net not in skip]
    return upper, lower


# placement of the switches

MAIN_P_WEST = [("Xflipdp", "F"), ("Xflipp", "OUT"), ("Xinputdp", "F"), ("Xinputp", "VIN")]
MAIN_P_CENTRE = ("Xshare12p", "S1")
MAIN_P_LEFT = [("Xshare1dp", "S1"), ("Xmatch1dp", "S1"), ("Xmatch1p", "VCM"),
               ("Xcharge1d", "S1"), ("Xcharge1", "VREFP")]
MAIN_P_RIGHT = [("Xshare2dp", "S2"), ("Xreset2dp", "S2"), ("Xreset2p", "S2"),
                ("Xcharge2d", "S2"), ("Xcharge2", "S2")]
MAIN_P_EAST = [("Xzerotop", "T"), ("Xzerotdp", "T"), ("Xrefreshtp", "T"), ("Xrefreshtdp", "T")]

MAIN_N_WEST = [("Xflipdn", "F"), ("Xflipn", "OUT"), ("Xinputdn", "F"), ("Xinputn", "VIN")]
MAIN_N_CENTRE = ("Xshare12n", "S1")
MAIN_N_LEFT = [("Xshare1dn", "S1"), ("Xmatch1dn", "S1"), ("Xmatch1n", "VCM")]
MAIN_N_RIGHT = [("Xshare2dn", "S2"), ("Xreset2dn", "S2"), ("Xreset2n", "S2")]
MAIN_N_EAST = [("Xzeroton", "T"), ("Xzerotdn", "T"), ("Xrefreshtn", "T"), ("Xrefreshtdn", "T")]

# The switches on A, X, B and the U plates sit in one NMOS row above the array, next to Caz and
# Cls. Their A, X, B and U ends drop to short guarded buses below the row and never meet a phase.
# The U4 group starts at the west end and the U2 group ends at the east end, each beside the
# riser of its U plate.
NORTH_WEST = [("Xselect4v", "VSUM"), ("Xselect4vd", "U4"), ("Xselect4ud", "U4"),
              ("Xselect4a", "U4"), ("Xselect4ad", "A"), ("Xzeroad", "A"), ("Xzeroa", "A"),
              ("Xzerox", "X"), ("Xrefreshb", "B"), ("Xrefreshbd", "B")]
NORTH_EAST = [("Xselect2v", "U2"), ("Xselect2vd", "U2"), ("Xselect2ud", "U2"), ("Xselect2a", "A"),
              ("Xselect2ad", "A")]
NORTH_DOWN = ("A", "X", "B", "U2", "U4")
# buses from the array upwards. X is the lowest, so its Caz risers cross no other bus and only
# the one X drop crosses the others.
NORTH_BUSES = ["VSS_guard0", "X", "VSS_guard1", "A", "VSS_guard2", "B", "VSS_guard3", "U2",
               "VSS_guard4", "U4", "VSS_guard5"]

LOW_N_CENTRE = ("Xshare34n", "S4")
LOW_N_LEFT = [("Xshare4dn", "S4"), ("Xreset4dn", "S4"), ("Xreset4n", "VCM"),
              ("Xcharge4d", "S4"), ("Xcharge4", "VREFN")]
LOW_N_RIGHT = [("Xshare3dn", "S3"), ("Xmatch3dn", "S3"), ("Xmatch3n", "S3"),
               ("Xcharge3d", "S3"), ("Xcharge3", "S3")]
LOW_P_CENTRE = ("Xshare34p", "S4")
LOW_P_LEFT = [("Xshare4dp", "S4"), ("Xreset4dp", "S4"), ("Xreset4p", "VCM")]
LOW_P_RIGHT = [("Xshare3dp", "S3"), ("Xmatch3dp", "S3"), ("Xmatch3p", "S3")]

# MIM array, rows from the top and columns from the left. Caz takes the top row and Cls the
# east column, so X, A and B reach the switch row above the array directly, and the two
# transfer units sit in the upper row, so their U plates rise the least.
ARRAY = [
    ["Xstore1", "Xstore2", "Xstore3", "Xstore4", "Xshift1"],
    ["Xspare1", "Xunit4", "Xint1", "Xunit2", "Xshift2"],
    ["Xspare2", "Xunit1", "Xint2", "Xunit3", "Xshift3"],
    ["Xspare3", "Xspare4", "Xspare5", "Xspare6", "Xshift4"],
]
# side of each bottom plate that carries its via2 (n, s, w, e)
BOTTOM_SIDE = [
    ["n", "n", "n", "n", "e"],
    ["s", "n", "s", "n", "e"],
    ["n", "w", "n", "s", "e"],
    ["s", "s", "s", "s", "e"],
]
# S lanes (west to east): S4, S1, S2, S3
S_LANE = {"S4": -1.5, "S1": -0.5, "S2": 0.5, "S3": 1.5}


# The other switches start beyond the S3 and S4 lanes, clear of the S rows of the main channel.
OTHERS_START = 1.5 * PITCH + 1.6


def placed(rows_spec):
    """Rows as (row, centre entry, left, right, west, east) placed; returns nothing."""
    for row, middle, left, right, west_list, east_list in rows_spec:
        west, east = row.mirrored(0.0, middle, left, right)
        if west_list:
            row.run(west_list, min(west - 1.4, -OTHERS_START), -1)
        if east_list:
            row.run(east_list, max(east + 1.4, OTHERS_START), +1)


def probe(kind, side, middle, left, right, west_list=(), east_list=()):
    """Stubs of a row without drawing it."""
    DRAW[0] = False
    row = Row(0.0, side, kind)
    placed([(row, middle, left, right, west_list, east_list)])
    DRAW[0] = True
    return row


def main(out):
    lane_x = {net: k * PITCH for net, k in S_LANE.items()}

    # main block: ntap strip, PMOS row, channel, NMOS row, shared ptap strip
    tap_top = 0.0
    p_base = tap_top - 0.45 - 0.5 - widest(MAIN_P_WEST, MAIN_P_LEFT, MAIN_P_RIGHT, MAIN_P_EAST)
    main_p = Row(p_base, -1, "p")
    placed([(main_p, MAIN_P_CENTRE, MAIN_P_LEFT, MAIN_P_RIGHT, MAIN_P_WEST, MAIN_P_EAST)])
    main_n_probe = probe("n", +1, MAIN_N_CENTRE, MAIN_N_LEFT, MAIN_N_RIGHT, MAIN_N_WEST, MAIN_N_EAST)
    upper, lower = halves(main_p.stubs, main_n_probe.stubs, extra_top=["VDDA"],
                          extra_bottom=["VSS", "T", "F", "VREFN"],
                          skip=("S1", "S2"))
    main_channel = Channel(p_base - 0.35 - 0.185 - 0.3, ("S1", "S2"), upper, lower)
    n_base = main_channel.bottom - 0.3 - 0.185 - 0.35
    main_n = Row(n_base, +1, "n")
    placed([(main_n, MAIN_N_CENTRE, MAIN_N_LEFT, MAIN_N_RIGHT, MAIN_N_WEST, MAIN_N_EAST)])

    # lower block: the S3 and S4 pair, mirrored below the shared ptap strip
    ptap_y = n_base - main_n.width_max() - 0.5 - 0.45
    low_n = Row(ptap_y - 0.5 - widest(LOW_N_LEFT, LOW_N_RIGHT, [LOW_N_CENTRE]), -1, "n")
    placed([(low_n, LOW_N_CENTRE, LOW_N_LEFT, LOW_N_RIGHT, (), ())])
    low_p_probe = probe("p", +1, LOW_P_CENTRE, LOW_P_LEFT, LOW_P_RIGHT)
    upper, lower = halves(low_n.stubs, low_p_probe.stubs, extra_top=["VSS"], extra_bottom=["VDDA"],
                          skip=("S3", "S4"))
    low_channel = Channel(low_n.base - 0.35 - 0.185 - 0.3, ("S4", "S3"), upper, lower)
    low_p = Row(low_channel.bottom - 0.3 - 0.185 - 0.35, +1, "p")
    placed([(low_p, LOW_P_CENTRE, LOW_P_LEFT, LOW_P_RIGHT, (), ())])
    ntap_y = low_p.base - low_p.width_max() - 0.5 - 0.45

    # taps and implants
    rows = [main_p, main_n, low_n, low_p]
    west = min(row.extent()[0] for row in rows) - 2.0
    east = max(row.extent()[2] for row in rows) + 1.0
    implants_and_taps(main_p, west, east, tap_top - 0.45)
    implants_and_taps(main_n, west, east, ptap_y)
    x0, y0, x1, y1 = low_n.extent()
    box(NSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    implants_and_taps(low_p, west, east, ntap_y)

    # stubs
    for row, channel, half in ((main_p, main_channel, "top"), (main_n, main_channel, "bottom"),
                               (low_n, low_channel, "top"), (low_p, low_channel, "bottom")):
        for x, y, net in row.stubs:
            channel.stub(x, y, net, half)
    main_channel.stub(west + 0.6, tap_top - 0.25, "VDDA", "top")
    main_channel.stub(west + 0.6, ptap_y + 0.25, "VSS", "bottom")
    low_channel.stub(west + 0.6, ptap_y + 0.2, "VSS", "top")
    low_channel.stub(west + 0.6, ntap_y + 0.25, "VDDA", "bottom")

    # S segments reach their lanes and mirror about the centre
    for channel, west_net, east_net in ((main_channel, "S1", "S2"), (low_channel, "S4", "S3")):
        for half_name in ("top", "bottom"):
            west_key, east_key = (west_net, half_name), (east_net, half_name)
            channel.touch(west_key, lane_x[west_net])
            channel.touch(east_key, lane_x[east_net])
            # the segments of both pairs reach as far out as the outer lanes
            channel.touch(west_key, lane_x["S4"])
            channel.touch(east_key, lane_x["S3"])
            outer = max(-channel.reach[west_key][0], channel.reach[east_key][1])
            inner = max(channel.reach[west_key][1], -channel.reach[east_key][0])
            channel.reach[west_key] = (-outer, inner)
            channel.reach[east_key] = (-inner, outer)
            channel.touch(("VSS_shield", half_name), -1.5 * PITCH - 1.0)
            channel.touch(("VSS_shield", half_name), 1.5 * PITCH + 1.0)

    # array geometry
    columns = [(k - 2) * PITCH for k in range(5)]
    bottom_lane = tap_top + 6.0
    rows_y = [bottom_lane + PITCH / 2 + (3 - r) * PITCH for r in range(4)]
    lanes_x = [(k - 2.5) * PITCH for k in range(6)]
    lanes_y = [bottom_lane + k * PITCH for k in range(5)]
    half = CAP / 2
    array_west, array_east = lanes_x[0] - SHIELD, lanes_x[-1] + SHIELD

    # met3 shield grid
    for x in lanes_x:
        box(MET3, x - SHIELD, lanes_y[0] - SHIELD, x + SHIELD, lanes_y[-1] + SHIELD)
    for y in lanes_y:
        box(MET3, lanes_x[0] - SHIELD, y - SHIELD, lanes_x[-1] + SHIELD, y + SHIELD)

    # met4 lines in the row lanes, joined to the S lane flanks and to the met3 grid. The Cint
    # riser and the Cls riser cross them through gaps.
    cint_x = columns[2] + 2.0
    cls_x = columns[4] + 2.0
    crossings = {2: [cint_x, cls_x], 3: [cint_x, cls_x], 1: [cls_x]}
    stops = lanes_x
    for k in (1, 2, 3):
        y = lanes_y[k]
        for index in range(5):
            a = stops[index] + (0.5 if index > 0 else 0.0)
            b = stops[index + 1] - (0.5 if index < 4 else 0.0)
            pieces = [(a, b)]
            for crossing in crossings.get(k, []):
                pieces = [piece for start, stop in pieces for piece in
                          ([(start, crossing - 0.5), (crossing + 0.5, stop)]
                           if start < crossing < stop else [(start, stop)])]
            for start, stop in pieces:
                box(MET4, start, y - 0.2, stop, y + 0.2)
            via3(columns[index], y)
        via3(lanes_x[0], lanes_y[k])
        via3(lanes_x[-1], lanes_y[k])

    # bundles of met3 verticals beside the array, down to the channel
    west_nets = ["F", "VSS"]
    east_nets = ["T", "VSS"]
    bundles = {"w": {net: array_west - 1.2 - i * TRACK_PITCH for i, net in enumerate(west_nets)},
               "e": {net: array_east + 1.2 + i * TRACK_PITCH for i, net in enumerate(east_nets)}}
    shields = {side: [array_west - 1.2 - i * TRACK_PITCH if side == "w" else
                      array_east + 1.2 + i * TRACK_PITCH
                      for i, net in enumerate(nets) if net == "VSS"]
               for side, nets in (("w", west_nets), ("e", east_nets))}
    for side in bundles:
        bundles[side].pop("VSS")
    bundle_top = {}

    def to_bundle(side, net, y):
        bundle_top[(side, net)] = max(bundle_top.get((side, net), y), y)
        return bundles[side][net]

    # risers beyond the bundles: U plates and VSUM up to the switch row, and the phases and VSS
    # that the switch row shares with the channel below
    west_up = ["U4", "VSS", "VSUM", "VSS", "AZ", "AZ_B", "RF", "RF_B", "VSS"]
    east_up = ["U2", "VSS", "VSUM"]
    risers = {"w": [(net, array_west - 1.2 - len(west_nets) * TRACK_PITCH - i * SPARSE_PITCH)
                    for i, net in enumerate(west_up)],
              "e": [(net, array_east + 1.2 + len(east_nets) * TRACK_PITCH + i * SPARSE_PITCH)
                    for i, net in enumerate(east_up)]}
    riser_x = {(side, net): x for side in risers for net, x in risers[side] if net != "VSS"}
    riser_low = {}

    def to_riser(side, net, y):
        riser_low[(side, net)] = min(riser_low.get((side, net), y), y)
        return riser_x[(side, net)]

    flank_cuts = {}
    units = {}
    for r, names in enumerate(ARRAY):
        for c, name in enumerate(names):
            x, y = columns[c], rows_y[r]
            top, bottom = DEVICES[name]["nets"][:2]
            units[(r, c)] = (top, bottom)
            box(CAPM, x - half, y - half, x + half, y + half)
            box(MET3, x - half - 0.14, y - half - 0.14, x + half + 0.14, y + half + 0.14)
            for dx in (-0.2, 0.2):
                for dy in (-0.2, 0.2):
                    square(VIA3, x + dx, y + dy, 0.1)
            square(MET4, x, y, 0.5)
            side = BOTTOM_SIDE[r][c]
            sign = 1 if side in "ne" else -1
            # a grounded bottom plate simply joins the shield grid
            reach = PITCH / 2 if bottom == "VSS" else half + 0.7
            if side in "ns":
                box(MET3, x - half - 0.14, y, x + half + 0.14, y + sign * reach)
            else:
                box(MET3, x, y - half - 0.14, x + sign * reach, y + half + 0.14)

    def bottom_via(r, c):
        x, y = columns[c], rows_y[r]
        side = BOTTOM_SIDE[r][c]
        sign = 1 if side in "ne" else -1
        if side in "ns":
            return x, y + sign * (half + 0.42)
        return x + sign * (half + 0.42), y

    # switch row above the array: guarded buses, the ptap strip, the NMOS row and its channel
    bus_y = {net: lanes_y[-1] + SHIELD + 1.2 + i * SPARSE_PITCH
             for i, net in enumerate(NORTH_BUSES)}
    buses = Tracks(bus_y)
    # The ptap strip lies between the buses and the row, within reach of every device, and
    # carries no met1 except at its west end, so the drops pass over it.
    north_tap = bus_y[NORTH_BUSES[-1]] + 0.5
    north_base = north_tap + 0.45 + 0.7 + widest(NORTH_WEST, NORTH_EAST)
    north = Row(north_base, +1, "n", down=NORTH_DOWN)
    north.run(NORTH_WEST, riser_x[("w", "U4")] + 1.0, +1)
    north.run(NORTH_EAST, riser_x[("e", "U2")] - 1.0, -1)
    phases = sorted({net for _, _, net in north.stubs} - {"VSUM"})
    # a guard under the phases keeps the lowest phase track off the A and U contacts
    channel_nets = ["VSS_guard"] + phases + ["VSUM", "VSS"]
    first = north_base + 0.35 + 0.185 + 0.3
    north_channel = Tracks({net: first + i * TRACK_PITCH for i, net in enumerate(channel_nets)})
    x0, y0, x1, y1 = north.extent()
    box(NSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    west, east = x0 - 1.0, x1 + 1.0
    box(TAP, west, north_tap, east, north_tap + 0.45)
    box(PSDM, west - 0.125, north_tap - 0.125, east + 0.125, north_tap + 0.575)
    for index in range(int((east - west - 0.4) / 0.5) + 1):
        square(LICON, west + 0.2 + index * 0.5, north_tap + 0.225, 0.085)
    box(LI, west + 0.03, north_tap + 0.06, east - 0.03, north_tap + 0.39)
    square(MCON, x0 - 0.4, north_tap + 0.225, 0.085)
    box(MET1, x0 - 0.56, north_tap + 0.05, x0 - 0.24, north_tap + 0.4)
    for net in channel_nets:
        if net.startswith("VSS"):
            north_channel.stub(x0 - 0.4, north_tap + 0.2, net)
    north_channel.touch("VSS_guard", x1 + 0.4)
    for x, y, net in north.stubs:
        north_channel.stub(x, y, net)
    for x, y, net in north.drops:
        buses.stub(x, y, net)

    # bus guards join the met3 grid through straps over the S lanes
    for strap in (lane_x["S1"], lane_x["S2"]):
        guards = [net for net in NORTH_BUSES if net.startswith("VSS")]
        box(MET3, strap - 0.25, lanes_y[-1], strap + 0.25, bus_y[guards[-1]] + 0.25)
        for net in guards:
            via2(strap, bus_y[net])
            buses.touch(net, strap)

    # top plates
    for (r, c), (top, bottom) in units.items():
        x, y = columns[c], rows_y[r]
        if top in S_LANE:
            lane = lane_x[top]
            box(MET4, min(lane, x) - 0.2, y - 0.2, max(lane, x) + 0.2, y + 0.2)
            flank_cuts.setdefault((lane, 0.7 if x > lane else -0.7), []).append(y)
        elif top == "VSS":
            target = {1: lanes_y[3], 2: lanes_y[1], 3: lanes_y[1]}[r]
            box(MET4, x - 0.2, min(y, target), x + 0.2, max(y, target))
        elif top == "X":
            box(MET4, x - 0.2, y, x + 0.2, bus_y["X"] + 0.6)
            via23(x, bus_y["X"])
            buses.touch("X", x)
        elif top == "B":
            box(MET4, min(cls_x, x) - 0.2, y - 0.2, max(cls_x, x) + 0.2, y + 0.2)
            if r == 0:
                box(MET4, cls_x - 0.2, rows_y[3], cls_x + 0.2, bus_y["B"] + 0.6)
                via23(cls_x, bus_y["B"])
                buses.touch("B", cls_x)
        elif top == "A":
            # each Cint half rises over its own plates to the Caz bottom plate above
            box(MET4, min(cint_x, x) - 0.2, y - 0.2, max(cint_x, x) + 0.2, y + 0.2)
            if r == 1:
                box(MET4, cint_x - 0.2, rows_y[2], cint_x + 0.2, rows_y[0] + half + 0.42)

    # bottom plates
    for (r, c), (top, bottom) in units.items():
        ex, ey = bottom_via(r, c)
        side = BOTTOM_SIDE[r][c]
        if bottom == "VSS":
            continue
        if bottom == "A":
            # Caz: a met4 riser beside the X riser
            ax = ex + 2.0
            via3(ax, ey)
            box(MET4, ax - 0.2, ey, ax + 0.2, bus_y["A"] + 0.6)
            via23(ax, bus_y["A"])
            buses.touch("A", ax)
            continue
        bundle_side = "w" if c < 2 or (c == 2 and bottom == "F") else "e"
        if bottom == "T":
            bx = to_bundle("e", "T", ey)
            via2(ex, ey)
            box(MET2, min(bx, ex) - 0.2, ey - 0.2, max(bx, ex) + 0.2, ey + 0.2)
            via2(bx, ey)
            continue
        if side in "we":
            yy = ey
            vx = ex
        else:
            lane_y = lanes_y[3 - r + (1 if side == "n" else 0)]
            yy = lane_y + (0.4 if bottom in ("VSUM", "U2", "U4") else -0.4)
            vx = ex
        if bottom == "F":
            bx = to_bundle(bundle_side, "F", yy)
        else:
            bx = to_riser(bundle_side, bottom, yy)
        via2(vx, ey)
        box(MET2, vx - 0.2, min(ey, yy), vx + 0.2, max(ey, yy))
        box(MET2, min(bx, vx) - 0.2, yy - 0.2, max(bx, vx) + 0.2, yy + 0.2)
        via2(bx, yy)

    # S lanes: wire, flanks and met3 shield. All four run from the top of the array to the
    # lowest S row, so they are alike in length, and each lands on the two S rows of its pair.
    lane_top = lanes_y[-1]
    lane_bottom = low_channel.y[("S4", "bottom")]
    for net, lane in lane_x.items():
        channel = main_channel if net in ("S1", "S2") else low_channel
        lands = [channel.y[(net, "top")], channel.y[(net, "bottom")]]
        box(MET4, lane - 0.2, lane_bottom, lane + 0.2, lane_top)
        for land in lands:
            via23(lane, land)
        # pieces of lane between the landings: (top, bottom) of met4 flank and of met3 strip
        flank_pieces = [(lane_top, lands[0] + 1.45), (lands[0] + 0.05, lands[1] + 1.45)]
        strip_pieces = [(lanes_y[0], lands[0] + 1.15), (lands[0] - 0.55, lands[1] + 1.15)]
        if lands[1] > lane_bottom:
            flank_pieces.append((lands[1] + 0.05, lane_bottom - 0.2))
            strip_pieces.append((lands[1] - 0.55, lane_bottom - 0.5))
        for dx in (-0.7, 0.7):
            for index, (high, low) in enumerate(flank_pieces):
                start = high
                cuts = flank_cuts.get((lane, dx), []) if index == 0 else []
                for cut in sorted(cuts, reverse=True):
                    box(MET4, lane + dx - 0.2, cut + 0.5, lane + dx + 0.2, start)
                    start = cut - 0.5
                box(MET4, lane + dx - 0.2, low, lane + dx + 0.2, start)
                if index > 0:
                    middle = (high + low) / 2
                    square(VIA3, lane + dx, middle, 0.1)
                    box(MET3, lane + dx - 0.25, middle - 0.25, lane + dx + 0.25, middle + 0.25)
        for high, low in strip_pieces:
            box(MET3, lane - SHIELD, low, lane + SHIELD, high)
            for ch in (main_channel, low_channel):
                for key, y in ch.y.items():
                    if key[0].startswith("VSS") and low + 0.3 < y < high - 0.3:
                        via2(lane, y)
                        ch.touch(key, lane)

    # bundles land in the main channel, with VSS lines between them
    for (side, net), top_y in bundle_top.items():
        bx = bundles[side][net]
        keys = [key for key in ((net, "top"), (net, "bottom")) if key in main_channel.y]
        # F continues to its bottom track, which joins the halves beside the F switches
        keys = keys if net == "F" else keys[:1]
        y_track = min(main_channel.y[key] for key in keys)
        box(MET3, bx - 0.2, y_track - 0.25, bx + 0.2, top_y + 0.25)
        for key in keys:
            via2(bx, main_channel.y[key])
            main_channel.touch(key, bx)
    ground = main_channel.key("VSS", "top")
    for side, xs in shields.items():
        for x in xs:
            y_track = main_channel.y[ground]
            box(MET3, x - 0.2, y_track - 0.25, x + 0.2, max(bundle_top.values()) + 0.25)
            via2(x, y_track)
            main_channel.touch(ground, x)

    # risers to the switch row above the array
    for side, column in risers.items():
        for net, x in column:
            if net == "VSS" or net in north_channel.y and net != "VSUM":
                key = ground if net == "VSS" else main_channel.key(net, "top")
                low = main_channel.y[key]
                via2(x, low)
                main_channel.touch(key, x)
            else:
                low = riser_low[(side, net)]
            high = bus_y[net] if net in bus_y else north_channel.y[net]
            box(MET3, x - 0.2, low - 0.25, x + 0.2, high + 0.25)
            via2(x, high)
            (buses if net in bus_y else north_channel).touch(net, x)

    # T joins its halves just east of its own switches, so that its tracks stay short
    t_link = max(x for row in (main_p, main_n) for x, _, net in row.stubs if net == "T") + 1.0
    y_top, y_low = main_channel.y[("T", "top")], main_channel.y[("T", "bottom")]
    box(MET3, t_link - 0.2, y_low - 0.25, t_link + 0.2, y_top + 0.25)
    for y, half_name in ((y_top, "top"), (y_low, "bottom")):
        via2(t_link, y)
        main_channel.touch(("T", half_name), t_link)

    # The share and reset phases serve the S switches alone, so their halves join just west of
    # the S4 lane and the two channels just east of the S3 lane, over the outer switches on met3.
    # Run the full width, the SH lines carried 77 fF, and their slower edges added about 0.4 mV
    # to every integration in the summing testbench on the extracted core.
    local = {net: lane_x["S3"] + SHIELD + 0.65 + index * TRACK_PITCH
             for index, net in enumerate(("SH", "SH_B", "RS", "RS_B"))}
    # east of the S3 lane the links keep clear of the S3 switches, which SH coupled to S3 alone
    local_east = {net: x + 1.85 for net, x in local.items()}

    # the other nets join the halves of a channel west of the rows
    link = min(west, min(x for _, x in risers["w"])) - 1.0
    for channel in (main_channel, low_channel):
        for (net, half_name), y in list(channel.y.items()):
            if net in ("T", "F") and channel is main_channel:
                continue
            if half_name == "top" and (net, "bottom") in channel.y and net not in S_LANE:
                x = -local[net] if net in local else link
                y_low = channel.y[(net, "bottom")]
                box(MET3, x - 0.2, y_low - 0.25, x + 0.2, y + 0.25)
                via2(x, y)
                via2(x, y_low)
                channel.touch((net, "top"), x)
                channel.touch((net, "bottom"), x)
                if net not in local:
                    link -= TRACK_PITCH

    # the lower channel joins the main one east of everything
    x_link = max(max(high for _, high in main_channel.reach.values()),
                 max(x for _, x in risers["e"]), east) + 1.2
    for key, y in low_channel.y.items():
        net = key[0]
        if net in ("S3", "S4") or key not in low_channel.reach and not net.startswith("VSS_"):
            continue
        if key[1] == "bottom" and (net, "top") in low_channel.y:
            continue
        target = main_channel.key("VSS" if net.startswith("VSS") else net, "bottom")
        y_main = main_channel.y[target]
        x = local_east.get(net, x_link)
        box(MET3, x - 0.2, y - 0.25, x + 0.2, y_main + 0.25)
        via2(x, y)
        via2(x, y_main)
        low_channel.touch(key, x)
        main_channel.touch(target, x)
        if net not in local:
            x_link += TRACK_PITCH

    main_channel.draw()
    low_channel.draw()
    buses.draw()
    north_channel.draw()

    # ports
    for net in PORTS:
        if net in bus_y or net in north_channel.y and net != "VSS":
            tracks = buses if net in bus_y else north_channel
            low, _ = tracks.reach[net]
            label(MET2, net, low + 0.1, tracks.y[net])
            continue
        channel = low_channel if net in ("S3", "S4") else main_channel
        key = channel.key(net, "top")
        low, _ = channel.reach[key]
        label(MET2, net, low + 0.1, channel.y[key])

    library = gdstk.Library("dac_core", unit=1e-6, precision=1e-9)
    library.add(cell)
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(out)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: dac_core.py OUT.gds")
    main(sys.argv[1])
