#!/usr/bin/env python3
"""Layout of bgr_opamp, the two-stage op-amp with its trim DAC, for SKY130 (gdstk)."""

import os
import sys

import gdstk

LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44), "rpm": (86, 20),
    "res": (66, 13), "boundary": (235, 4),
}

PORTS = "vdd vss va vb vref ibias_tail ibias_out idac cal trim5 trim4 trim3 trim2 trim1 trim0 cmp".split()

STRIP = 0.29          # source and drain strip between gates
GAP = 1.0             # between the diffusions of two devices
TRACK_PITCH = 0.5     # met2 tracks in a channel
SPINE_PITCH = 0.8     # met3 spines
RAIL_SPINE = 2.0      # width of the vss and vdd spines

# Rows are drawn in their own coordinates: diffusion bottom at y = 0, tap under it, the
# gate contacts above it, and a channel of met2 tracks above those.
TAP = (-1.21, -0.80)
RAIL = (-1.31, -0.70)


def snap(value):
    return round(value * 200) / 200


class Row:
    def __init__(self, kind, rail):
        self.kind = kind
        self.rail = rail
        self.boxes = []
        self.risers = []
        self.x = 0.0
        self.top = 0.0
        self.diff_top = 0.0
        self.devices = 0
        self.dummies = 0
        self.y = 0.0
        self.tracks = {}
        self.min_tracks = 0
        self.start = 0.0
        self.ceiling = 0.0

    def box(self, layer, x0, y0, x1, y1):
        self.boxes.append((layer, x0, y0, x1, y1))


def squares(row, layer, centre, low, high, size, pitch, vertical=True):
    """A centred column (or row) of contact squares between low and high; returns its span."""
    count = int((high - low - size) / pitch + 1e-6) + 1
    span = (count - 1) * pitch + size
    start = (low + high - span) / 2
    for index in range(count):
        a = start + index * pitch
        if vertical:
            row.box(layer, centre - size / 2, a, centre + size / 2, a + size)
        else:
            row.box(layer, a, centre - size / 2, a + size, centre + size / 2)
    return start, start + span


# devices

def mos(row, w, l, strips, gates, lvt=False, x=None, dummies=0):
    """Fingers of one width and length in one diffusion, strips and gates named by net.

    Gates longer than 0.6 um get a contact above each finger; shorter ones are joined by a
    poly bar with one contact at its left end.  A gate on the row's rail is contacted below
    the diffusion and tied to the tap there.
    """
    assert len(strips) == len(gates) + 1
    bar = l < 0.6
    if bar:
        assert len(set(gates)) == 1 and gates[0] != row.rail
    x0 = (row.x if x is None else x) + (0.6 if bar else 0.0)
    pitch = l + STRIP
    x1 = x0 + len(gates) * pitch + STRIP
    top = w

    row.box("diff", x0, 0, x1, w)
    row.box("nsdm" if row.kind == "n" else "psdm", x0 - 0.125, -0.125, x1 + 0.125, w + 0.125)
    if lvt:
        row.box("lvtn", x0 - 0.18, -0.18, x1 + 0.18, w + 0.18)

    for index, net in enumerate(strips):
        centre = x0 + index * pitch + STRIP / 2
        low, high = squares(row, "licon", centre, 0.06, w - 0.06, 0.17, 0.34)
        if net == row.rail:
            row.box("li1", centre - 0.085, TAP[1] - 0.2, centre + 0.085, high + 0.08)
        else:
            row.box("li1", centre - 0.085, low - 0.08, centre + 0.085, high + 0.08)
            metal_low, _ = squares(row, "mcon", centre, low - 0.08, high + 0.08, 0.17, 0.36)
            row.risers.append((net, centre, metal_low - 0.06))

    for index, net in enumerate(gates):
        left = x0 + STRIP + index * pitch
        centre = left + l / 2
        if bar:
            row.box("poly", left, -0.13, left + l, top + 0.46)
        elif net == row.rail:
            row.box("poly", left, -0.55, left + l, top + 0.13)
            row.box("licon", centre - 0.085, -0.47, centre + 0.085, -0.30)
            row.box("li1", centre - 0.085, TAP[1] - 0.2, centre + 0.085, -0.21)
            row.box("npc", centre - 0.185, -0.57, centre + 0.185, -0.20)
        else:
            row.box("poly", left, -0.13, left + l, top + 0.55)
            row.box("licon", centre - 0.085, top + 0.30, centre + 0.085, top + 0.47)
            row.box("mcon", centre - 0.085, top + 0.30, centre + 0.085, top + 0.47)
            row.box("li1", centre - 0.085, top + 0.21, centre + 0.085, top + 0.57)
            row.box("npc", centre - 0.185, top + 0.20, centre + 0.185, top + 0.57)
            row.risers.append((net, centre, top + 0.24))

    if bar:
        row.box("poly", x0 - 0.55, top + 0.13, x1 - STRIP, top + 0.46)
        row.box("licon", x0 - 0.47, top + 0.21, x0 - 0.30, top + 0.38)
        row.box("mcon", x0 - 0.47, top + 0.21, x0 - 0.30, top + 0.38)
        row.box("li1", x0 - 0.47, top + 0.11, x0 - 0.30, top + 0.48)
        row.box("npc", x0 - 0.57, top + 0.11, x0 - 0.20, top + 0.48)
        row.risers.append((gates[0], x0 - 0.385, top + 0.15))

    row.top = max(row.top, top + 0.57)
    row.diff_top = max(row.diff_top, w)
    row.x = max(row.x, x1 + GAP)
    row.devices += len(gates) - dummies
    row.dummies += dummies
    return x0, x1


def taps(row, start, end):
    """Contacted tap along the row, under li1 and a met1 rail."""
    row.box("tap", start, TAP[0], end, TAP[1])
    row.box("li1", start, TAP[0], end, TAP[1])
    row.box("psdm" if row.kind == "n" else "nsdm", start - 0.125, TAP[0] - 0.125, end + 0.125, TAP[1] + 0.125)
    middle = (TAP[0] + TAP[1]) / 2
    squares(row, "licon", middle, start + 0.12, end - 0.12, 0.17, 0.34, vertical=False)
    squares(row, "mcon", middle, start + 0.12, end - 0.12, 0.17, 0.36, vertical=False)


def mim(row, x, y):
    """Cc, 27.4 by 27.4: bottom plate (vref) on met3, top plate (cctop) on met4 to the right."""
    side = 27.4
    row.box("met3", x, y, x + side + 0.4, y + side + 1.6)
    row.box("capm", x + 0.2, y + 0.2, x + side + 0.2, y + side + 0.2)
    row.box("met4", x + 0.395, y + 0.395, x + side + 0.005, y + side + 0.005)
    squares_2d(row, "via3", x + 0.6, x + side - 0.2, y + 0.6, y + side - 0.2)

    # bottom plate up to the vref track, clear of the capm edge
    contact = (x + 1.0, y + side + 1.1)
    via_stack(row, contact, "met3", "met1")
    row.risers.append(("vref", contact[0], contact[1] - 0.25))
    row.top = max(row.top, y + side + 1.6)
    return x + side + 0.4


def squares_2d(row, layer, x0, x1, y0, y1, size=0.2, pitch=0.4):
    y = y0
    while y + size <= y1 + 1e-6:
        x = x0
        while x + size <= x1 + 1e-6:
            row.box(layer, x, y, x + size, y + size)
            x += pitch
        y += pitch


def via_stack(row, centre, upper, lower):
    """Vias from upper metal down to lower metal at one point, with pads on each level."""
    order = ["met1", "met2", "met3", "met4"]
    cuts = {"met1": ("via", 0.15), "met2": ("via2", 0.2), "met3": ("via3", 0.2)}
    x, y = centre
    first, last = order.index(lower), order.index(upper)
    for level in range(first, last + 1):
        row.box(order[level], x - 0.3, y - 0.3, x + 0.3, y + 0.3)
    for level in range(first, last):
        cut, size = cuts[order[level]]
        row.box(cut, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def resistor(row, x, y, length):
    """res_high_po 0.69 wide along x, heads on met1; returns the two head centres."""
    width = 0.69
    head = 2.08
    end = x + 2 * head + length
    row.box("poly", x, y - width / 2, end, y + width / 2)
    row.box("res", x + head, y - width / 2, x + head + length, y + width / 2)
    row.box("rpm", x - 0.2, y - 0.635, end + 0.2, y + 0.635)
    row.box("psdm", x - 0.11, y - width / 2 - 0.11, end + 0.11, y + width / 2 + 0.11)
    row.box("npc", x - 0.095, y - width / 2 - 0.095, end + 0.095, y + width / 2 + 0.095)
    heads = []
    for start, inner in ((x, x + head), (end - head, end - head)):
        slot = (inner - 2.0, inner) if inner > start else (inner, inner + 2.0)
        row.box("licon", slot[0], y - 0.095, slot[1], y + 0.095)
        if inner > start:
            row.box("li1", start, y - width / 2, inner + 0.08, y + width / 2)
        else:
            row.box("li1", inner - 0.08, y - width / 2, start + head, y + width / 2)
        low, high = squares(row, "mcon", y, slot[0], slot[1], 0.17, 0.36, vertical=False)
        row.box("met1", low - 0.06, y - 0.145, high + 0.06, y + 0.145)
        heads.append(((low + high) / 2, y))
    row.top = max(row.top, y + 0.635)
    return heads


# block

def unit_map():
    """Net of each slot (row, column) of the 8 x 12 unit array.

    Each group of four slots mirrored about both axes goes to one net, so bits 5 to 2 and
    the reference sit exactly on the centre.  Groups are dealt out from the centre outwards
    to the net furthest behind its share, so every net spans near and far slots.  The
    centre holds the half-unit (two slots), bit 1 as a point-symmetric pair, the lone
    bit-0 unit and three dummies.
    """
    slots = {(3, 4): "half", (3, 5): "half", (4, 6): "bit0", (4, 5): "bit1", (3, 6): "bit1",
             (4, 4): "dummy", (3, 7): "dummy", (4, 7): "dummy"}
    quads = []
    for row in range(4):
        for column in range(6):
            quad = [(row, column), (7 - row, column), (row, 11 - column), (7 - row, 11 - column)]
            if not any(slot in slots for slot in quad):
                quads.append(quad)
    quads.sort(key=lambda quad: ((quad[0][0] - 3.5) ** 2 + (quad[0][1] - 5.5) ** 2, quad[0]))
    shares = {"bit5": 8, "bit4": 4, "bit3": 2, "bit2": 1, "ref": 7}
    dealt = dict.fromkeys(shares, 0)
    for quad in quads:
        net = max(shares, key=lambda name: ((shares[name] - dealt[name]) / shares[name], shares[name]))
        dealt[net] += 1
        for slot in quad:
            slots[slot] = net
    return slots


def dac_rows():
    """Ten rows: a dummy row, the eight unit rows, a dummy row; dummy fingers at both ends."""
    slots = unit_map()
    island = 2 * 8 + 3 * STRIP + GAP
    first = 8 + 2 * STRIP + GAP
    rows = []
    positions = {}
    for array_row in range(-1, 9):
        row = Row("n", "vss")
        mos(row, 2, 8, ["vss", "vss"], ["vss"], x=0, dummies=1)
        for column in range(0, 12, 2):
            x = first + column // 2 * island
            if 0 <= array_row < 8:
                left, right = slots[(array_row, column)], slots[(array_row, column + 1)]
            else:
                left = right = "dummy"
            if 0 <= array_row < 8:
                for net, centre in ((left, x + STRIP + 4), (right, x + 2 * STRIP + 12)):
                    positions.setdefault(net, []).append((centre, len(rows)))
            if left == "half":
                mos(row, 2, 16.6, ["half", "vss"], ["idac"], x=x)
                continue
            drains = ["vss" if net == "dummy" else "idac" if net == "ref" else net for net in (left, right)]
            gates = ["vss" if net == "dummy" else "idac" for net in (left, right)]
            mos(row, 2, 8, [drains[0], "vss", drains[1]], gates, x=x, dummies=gates.count("vss"))
        mos(row, 2, 8, ["vss", "vss"], ["vss"], x=first + 6 * island, dummies=1)
        row.min_tracks = 8 if 0 <= array_row < 8 else 0
        rows.append(row)
    return rows, positions


def opamp_rows():
    inverters = [("cal", "cal_n"), ("decide", "decide_n"), ("decide_n", "cmp"), ("cal", "dac_cal_n")]
    inverters += [("trim%d" % bit, "trim%d_n" % bit) for bit in range(5, -1, -1)]

    # switches by the array, the DAC's inverters
    switches = Row("n", "vss")
    for bit in range(5, -1, -1):
        mos(switches, 0.42, 0.15, ["out1", "bit%d" % bit], ["trim%d" % bit])
        mos(switches, 0.42, 0.15, ["bit%d" % bit, "diode"], ["trim%d_n" % bit])
    mos(switches, 0.42, 0.15, ["out1", "half"], ["dac_cal_n"])
    mos(switches, 0.42, 0.15, ["half", "diode"], ["cal"])
    for net_in, net_out in inverters:
        mos(switches, 0.65, 0.15, ["vss", net_out], [net_in])

    # output sink, replica, cal switches, comparator
    sinks = Row("n", "vss")
    mos(sinks, 2, 4, ["vss", "out"] * 7 + ["vss"], ["ibias_out"] * 14)
    mos(sinks, 2, 4, ["vss", "replica"] * 2 + ["vss"], ["ibias_out"] * 4)
    mos(sinks, 1, 0.15, ["replica", "out"], ["cal"])
    mos(sinks, 2, 0.15, ["out1", "ccsw"], ["cal_n"])
    mos(sinks, 2, 0.15, ["ccsw", "diode"], ["cal"])
    mos(sinks, 1, 4, ["dout", "ctail", "dref"], ["out", "vref"])
    mos(sinks, 2, 4, ["ctail", "csource"], ["ibias_out"])
    mos(sinks, 1, 0.15, ["csource", "vss"], ["cal"])
    mos(sinks, 2, 4, ["decide", "dsource"], ["ibias_out"])
    mos(sinks, 1, 0.15, ["dsource", "vss"], ["cal"])
    mos(sinks, 0.42, 0.15, ["decide", "vss"], ["cal_n"])

    # input pair A A B B B B A A with a dummy at each end, tail, bias diodes
    pair = Row("n", "vss")
    mos(pair, 5, 2, ["tail", "tail", "diode", "tail", "out1", "tail", "out1", "tail", "diode", "tail", "tail"],
        ["tail", "inm", "inm", "va", "va", "va", "va", "inm", "inm", "tail"], lvt=True, dummies=2)
    mos(pair, 1, 0.15, ["vb", "inm"], ["cal_n"], lvt=True)
    mos(pair, 1, 0.15, ["inm", "va"], ["cal"], lvt=True)
    mos(pair, 4, 2, ["vss", "tail"] * 2 + ["vss"], ["ibias_tail"] * 4)
    mos(pair, 4, 2, ["vss", "ibias_tail"], ["ibias_tail"])
    mos(pair, 2, 4, ["vss", "ibias_out"], ["ibias_out"])

    # mirror loads A A B B B B A A with dummies, second stage, output switch
    loads = Row("p", "vdd")
    mos(loads, 5, 2, ["vdd", "vdd", "diode", "vdd", "out1", "vdd", "out1", "vdd", "diode", "vdd", "vdd"],
        ["vdd"] + ["diode"] * 8 + ["vdd"], dummies=2)
    mos(loads, 8.5, 1, ["vdd", "out"] * 4 + ["vdd"], ["out1"] * 8)
    mos(loads, 5, 0.25, ["vref", "out"] * 4 + ["vref"], ["cal"] * 8)

    # comparator loads and gain stage, cal switches, inverters
    logic = Row("p", "vdd")
    mos(logic, 2, 2, ["dref", "vdd", "dout"], ["dref", "dref"])
    mos(logic, 4, 2, ["decide", "vdd", "decide"], ["dout", "dout"])
    mos(logic, 0.42, 0.15, ["vdd", "dout"], ["cal"])
    mos(logic, 2, 0.15, ["out1", "ccsw"], ["cal"])
    mos(logic, 2, 0.15, ["ccsw", "diode"], ["cal_n"])
    for net_in, net_out in inverters:
        mos(logic, 1, 0.15, ["vdd", net_out], [net_in])

    return [switches, sinks, pair, loads, logic]


def compensation(row, y):
    """Cc and Rz at the left end of a row, hanging down beside the rows below it."""
    right = mim(row, 0, y)
    contact = (right + 2.0, y + 14.0)
    row.box("met4", right - 1.0, contact[1] - 0.5, contact[0] + 0.3, contact[1] + 0.5)
    via_stack(row, contact, "met4", "met1")
    heads = resistor(row, contact[0] - 1.0, contact[1], 14)
    row.risers.append(("ccsw", heads[1][0], heads[1][1] - 0.145))
    row.devices += 2
    return heads[1][0] + 2.0


def shift(row, dx):
    row.boxes = [(layer, x0 + dx, y0, x1 + dx, y1) for layer, x0, y0, x1, y1 in row.boxes]
    row.risers = [(net, x + dx, start) for net, x, start in row.risers]
    row.start += dx
    row.x += dx


def channels(rows):
    """Tracks for every net a row connects, stacked above the row's contacts."""
    y = 0.0
    for row in rows:
        nets = sorted({net for net, _, _ in row.risers})
        row.y = y - (TAP[0] - 0.3) if row.rail else y
        base = row.top + 0.65
        row.tracks = {net: base + index * TRACK_PITCH for index, net in enumerate(nets)}
        count = max(len(nets), row.min_tracks)
        top = base + (count - 1) * TRACK_PITCH + 0.16 if count else row.top
        row.ceiling = top
        y = row.y + top + 0.3


def build():
    lower, positions = dac_rows()
    upper = opamp_rows()

    # op-amp rows flush right against the spines, Cc and Rz in the corner this leaves
    edge = max(row.x for row in lower)
    for row in upper:
        shift(row, edge - row.x)
    hang = 5.0 - 29.0
    clear = compensation(upper[-1], hang)

    rows = lower + upper
    for row in rows:
        taps(row, row.start - 0.3, row.x - GAP + 0.3)
    channels(rows)
    for row in rows[:-1]:
        beside = row.y + row.ceiling > upper[-1].y + hang - 0.5
        assert not (beside and row.start < clear), "Cc and Rz overlap a row"

    # spines: ports and nets that span rows
    seen = {}
    for index, row in enumerate(rows):
        for net in row.tracks:
            seen.setdefault(net, set()).add(index)
    nets = sorted(net for net in seen if (len(seen[net]) > 1 or net in PORTS) and net not in ("vss", "vdd"))
    right = max(row.x for row in rows) + 2.0
    spine = {"vss": right + RAIL_SPINE / 2, "vdd": right + 1.5 * RAIL_SPINE + 0.5}
    for index, net in enumerate(nets):
        spine[net] = right + 2 * RAIL_SPINE + 1.3 + index * SPINE_PITCH

    library = gdstk.Library("bgr_opamp", unit=1e-6, precision=1e-9)
    cell = library.new_cell("bgr_opamp")

    def add(layer, x0, y0, x1, y1):
        number, kind = LAYER[layer]
        cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=number, datatype=kind))

    spans = {}
    for row in rows:
        for layer, x0, y0, x1, y1 in row.boxes:
            add(layer, x0, row.y + y0, x1, row.y + y1)

        # rail into its spine
        if row.rail:
            centre = spine[row.rail]
            add("met1", row.start - 0.3, row.y + RAIL[0], centre + RAIL_SPINE / 2, row.y + RAIL[1])
            add("met2", centre - RAIL_SPINE / 2, row.y + RAIL[0], centre + RAIL_SPINE / 2, row.y + RAIL[1])
            for index in range(5):
                x = centre - 0.8 + index * 0.4
                add("via", x - 0.075, row.y - 1.08, x + 0.075, row.y - 0.93)
                add("via2", x - 0.1, row.y - 1.105, x + 0.1, row.y - 0.905)
            spans.setdefault(row.rail, []).append(row.y + (RAIL[0] + RAIL[1]) / 2)

        # risers up to their tracks, tracks out to the spines
        for net, x, start in row.risers:
            track = row.y + row.tracks[net]
            add("met1", x - 0.13, row.y + start, x + 0.13, track + 0.16)
            add("via", x - 0.075, track - 0.075, x + 0.075, track + 0.075)
        for net, offset in row.tracks.items():
            track = row.y + offset
            xs = [x for name, x, _ in row.risers if name == net]
            low, high = min(xs) - 0.25, max(xs) + 0.25
            if net in spine:
                high = max(high, spine[net] + 0.3)
                add("via2", spine[net] - 0.1, track - 0.1, spine[net] + 0.1, track + 0.1)
                spans.setdefault(net, []).append(track)
            add("met2", low, track - 0.15, high, track + 0.15)

    # spines, port labels on them
    for net, ys in spans.items():
        half = RAIL_SPINE / 2 if net in ("vss", "vdd") else 0.2
        low, high = min(ys) - 0.4, max(ys) + 0.4
        add("met3", spine[net] - half, low, spine[net] + half, high)
        if net in PORTS:
            middle = (low + high) / 2
            number, _ = LAYER["met3"]
            cell.add(gdstk.rectangle((snap(spine[net] - 0.2), snap(middle - 0.2)),
                                     (snap(spine[net] + 0.2), snap(middle + 0.2)), layer=number, datatype=16))
            cell.add(gdstk.Label(net, (snap(spine[net]), snap(middle)), layer=number, texttype=5))
    missing = [net for net in PORTS if net not in spans]
    assert not missing, missing

    # wells and boundary
    wells = [row for row in rows if row.kind == "p"]
    low = wells[0].y + TAP[0] - 0.18
    high = wells[-1].y + wells[-1].diff_top + 0.8
    add("nwell", min(row.start for row in wells) - 0.6, low, max(row.x for row in wells) - GAP + 0.6, high)
    box = cell.bounding_box()
    (x0, y0), (x1, y1) = box
    add("boundary", x0 - 0.5, y0 - 0.5, x1 + 0.5, y1 + 0.5)
    return library, cell, rows, positions


def centroids(rows, positions):
    """Offset of each net's unit centroid from the centre of the 96 slots, in um."""
    slots = [(x, rows[index].y + 1.0) for points in positions.values() for x, index in points]
    centre_x = sum(x for x, _ in slots) / len(slots)
    centre_y = sum(y for _, y in slots) / len(slots)
    result = {}
    for net, points in sorted(positions.items()):
        if net != "dummy":
            x = sum(x for x, _ in points) / len(points)
            y = sum(rows[index].y + 1.0 for _, index in points) / len(points)
            result[net] = (x - centre_x, y - centre_y, len(points))
    return result


def main():
    path = sys.argv[1] if len(sys.argv) > 1 else "build/layout/bgr_opamp.gds"
    library, cell, rows, positions = build()
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    library.write_gds(path)
    (x0, y0), (x1, y1) = cell.bounding_box()
    devices = sum(row.devices for row in rows)
    dummies = sum(row.dummies for row in rows)
    print("%s: %.1f x %.1f um, %d devices (fingers) and %d dummies" % (path, x1 - x0, y1 - y0, devices, dummies))
    for net, (dx, dy, count) in centroids(rows, positions).items():
        print("centroid %-5s %2d slots  dx %6.2f um  dy %6.2f um" % (net, count, dx, dy))


if __name__ == "__main__":
    main()
