"""Draws the receiver's core cells, cw_gain1 and cw_detpair, on the sky130A layers with gdstk."""

import pathlib
import sys

import gdstk

# supply filter of the gate bias
FILTER_SEGMENTS = 2      # K, res_high_po segments of 29 kohm from vdd to gate_supply
FILTER_UNITS = 12        # N, l=20 MOS capacitor fingers on gate_supply
FILTER_WIDTH = 28.0      # finger width, LU.2 fails at 28.3 in the middle of the finger

# rf_bias and rep_gate decoupling, one square MIM each, 5.3 pF at tt
DECOUPLING_SIDE = 51.315

GRID = 0.005

LAYERS = {
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "li": (67, 20),
    "mcon": (67, 44), "m1": (68, 20), "via": (68, 44), "m2": (69, 20), "via2": (69, 44),
    "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "npc": (95, 20), "lvtn": (125, 44), "rpm": (86, 20), "res": (66, 13), "capm": (89, 44),
}
LABELS = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}

# contact, via and pad sizes: cut, cut spacing, lower pad, upper pad
CUTS = {
    ("li", "m1"): ("mcon", 0.17, 0.19, 0.25, 0.29),
    ("m1", "m2"): ("via", 0.15, 0.17, 0.32, 0.32),
    ("m2", "m3"): ("via2", 0.2, 0.2, 0.37, 0.5),
    ("m3", "m4"): ("via3", 0.2, 0.2, 0.5, 0.5),
}
METALS = ["li", "m1", "m2", "m3", "m4"]

SD = 0.29                # source/drain strip: licon 0.17 with 0.06 to the gate on each side
BAR_GAP = 0.34           # diff edge to a poly contact bar
BAR = 0.33


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Sheet:
    """One GDS cell and the rectangles drawn into it."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        number, datatype = LAYERS[layer]
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
        return x0, y0, x1, y1

    def label(self, metal, text, x, y):
        number, datatype = LABELS[metal]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=datatype))

    def cuts(self, layer, x0, y0, x1, y1, size, space):
        """Fill a box with as many square cuts as fit, centred. Returns the cut boxes."""
        columns = max(1, int((x1 - x0 + space + 1e-6) // (size + space)))
        rows = max(1, int((y1 - y0 + space + 1e-6) // (size + space)))
        # Snap the first cut, so that a centre on the half grid does not round into
        # cuts 0.005 apart from the spacing.
        left = snap((x0 + x1 - columns * size - (columns - 1) * space) / 2)
        bottom = snap((y0 + y1 - rows * size - (rows - 1) * space) / 2)
        boxes = []
        for column in range(columns):
            for row in range(rows):
                cx = snap(left + column * (size + space))
                cy = snap(bottom + row * (size + space))
                boxes.append(self.box(layer, cx, cy, cx + size, cy + size))
        return boxes

    def hline(self, metal, y, x0, x1, width):
        return self.box(metal, min(x0, x1) - width / 2, y - width / 2, max(x0, x1) + width / 2, y + width / 2)

    def vline(self, metal, x, y0, y1, width):
        return self.box(metal, x - width / 2, min(y0, y1) - width / 2, x + width / 2, max(y0, y1) + width / 2)

    def via(self, x, y, bottom, top):
        """A stack of single cuts from one metal to another, with a pad on every metal."""
        for lower, upper in zip(METALS[METALS.index(bottom):], METALS[METALS.index(bottom) + 1:METALS.index(top) + 1]):
            cut, size, _, low_pad, high_pad = CUTS[(lower, upper)]
            self.box(cut, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
            self.box(lower, x - low_pad / 2, y - low_pad / 2, x + low_pad / 2, y + low_pad / 2)
            self.box(upper, x - high_pad / 2, y - high_pad / 2, x + high_pad / 2, y + high_pad / 2)


# transistors

def mos_row(sheet, x, y, width, length, gates, nets, lvt=False, metal=True):
    """A row of gates across one diffusion, drain and source strips shared.

    gates holds (net, side) for each gate, with side "top" or "bottom" for its
    contact bar. Gates of one net on one side share a bar. A gate on net "tie"
    is a dummy whose poly is joined by li to its outer neighbour strip.
    """
    count = len(gates)
    assert len(nets) == count + 1
    x1 = x + count * length + (count + 1) * SD
    y1 = y + width
    sheet.box("diff", x, y, x1, y1)
    sheet.box("nsdm", x - 0.125, y - 0.125, x1 + 0.125, y1 + 0.125)
    if lvt:
        sheet.box("lvtn", x + SD - 0.18, y - 0.18, x1 - SD + 0.18, y1 + 0.18)

    strips = []
    for index in range(count + 1):
        left = x + index * (length + SD)
        strips.append((left, left + SD))
    gate_x = [(strips[index][1], strips[index][1] + length) for index in range(count)]

    # source and drain strips
    row = {"strips": [], "diff": (x, y, x1, y1), "bars": {}}
    for left, right in strips:
        licons = sheet.cuts("licon", left + 0.06, y + 0.06, right - 0.06, y1 - 0.06, 0.17, 0.17)
        li_box = sheet.box("li", left + 0.06, licons[0][1] - 0.08, right - 0.06, licons[-1][3] + 0.08)
        strip = {"x": (left + right) / 2, "li": li_box}
        if metal:
            mcons = sheet.cuts("mcon", left + 0.06, li_box[1], right - 0.06, li_box[3], 0.17, 0.19)
            strip["m1"] = sheet.box("m1", left + 0.03, mcons[0][1] - 0.06, right - 0.03, mcons[-1][3] + 0.06)
        row["strips"].append(strip)

    # gates and their contact bars
    groups = {}
    for index, (net, side) in enumerate(gates):
        key = (f"tie{index}" if net == "tie" else net, side)
        groups.setdefault(key, []).append(index)
    for side in ("top", "bottom"):
        spans = sorted((gate_x[min(members)][0], gate_x[max(members)][1], key)
                       for key, members in groups.items() if key[1] == side)
        for (_, end, _), (start, _, _) in zip(spans, spans[1:]):
            assert start - end >= 0.21 - 1e-9, f"contact bars overlap on the {side}"
        if not spans:
            continue
        if side == "top":
            bar_y0, bar_y1 = y1 + BAR_GAP, y1 + BAR_GAP + BAR
        else:
            bar_y0, bar_y1 = y - BAR_GAP - BAR, y - BAR_GAP
        sheet.box("npc", spans[0][0] - 0.02, bar_y0 - 0.02, spans[-1][1] + 0.02, bar_y1 + 0.02)
        for start, end, key in spans:
            sheet.box("poly", start, bar_y0, end, bar_y1)
            inset = 0.3 if end - start >= 1.2 else 0.08
            licons = sheet.cuts("licon", start + inset, bar_y0 + 0.08, end - inset, bar_y1 - 0.08, 0.17, 0.17)
            li_box = sheet.box("li", licons[0][0] - 0.08, licons[0][1], licons[-1][2] + 0.08, licons[0][3])
            if key[0].startswith("tie"):
                index = int(key[0][3:])
                strip = row["strips"][0 if index == 0 else index + 1]["li"]
                sheet.box("li", min(li_box[0], strip[0]), li_box[1], max(li_box[2], strip[2]), li_box[3])
                if side == "top":
                    sheet.box("li", strip[0], strip[3], strip[2], li_box[3])
                else:
                    sheet.box("li", strip[0], li_box[1], strip[2], strip[1])
                continue
            mcons = sheet.cuts("mcon", li_box[0], li_box[1], li_box[2], li_box[3], 0.17, 0.19)
            m1_box = sheet.box("m1", mcons[0][0] - 0.06, mcons[0][1] - 0.03, mcons[-1][2] + 0.06, mcons[0][3] + 0.03)
            row["bars"][key] = m1_box
    for index, (net, side) in enumerate(gates):
        start, end = gate_x[index]
        top = y1 + BAR_GAP + BAR if side == "top" else y1 + 0.13
        bottom = y - BAR_GAP - BAR if side == "bottom" else y - 0.13
        sheet.box("poly", start, bottom, end, top)
    row["top"] = y1 + BAR_GAP + BAR
    row["bottom"] = y - BAR_GAP - BAR
    return row


def strip_via(sheet, row, index, y):
    """Lift one source/drain strip of a row to met2 at height y."""
    x = row["strips"][index]["x"]
    sheet.via(x, y, "m1", "m2")
    return x


# substrate taps

def tap_box(sheet, x0, y0, x1, y1):
    """A p-tap strip on vss with licons, li, mcons and met1 over it.

    Cuts stay 0.3 from the ends, so a strip may butt against the ring or another tap.
    """
    sheet.box("tap", x0, y0, x1, y1)
    sheet.box("psdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    sheet.box("li", x0, y0, x1, y1)
    if x1 - x0 >= y1 - y0:
        licon_box, mcon_box = (x0 + 0.3, y0 + 0.12, x1 - 0.3, y1 - 0.12), (x0 + 0.3, y0 + 0.06, x1 - 0.3, y1 - 0.06)
    else:
        licon_box, mcon_box = (x0 + 0.12, y0 + 0.3, x1 - 0.12, y1 - 0.3), (x0 + 0.06, y0 + 0.3, x1 - 0.06, y1 - 0.3)
    sheet.cuts("licon", *licon_box, 0.17, 0.17)
    sheet.cuts("mcon", *mcon_box, 0.17, 0.19)
    sheet.box("m1", x0, y0, x1, y1)


def tap_ring(sheet, x0, y0, x1, y1, width=0.41):
    """A p-tap ring whose outer edge is the box given. Licon rows start 0.7 from each corner."""
    sides = [(x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1),
             (x0, y0, x0 + width, y1), (x1 - width, y0, x1, y1)]
    for index, (a, b, c, d) in enumerate(sides):
        sheet.box("tap", a, b, c, d)
        sheet.box("li", a, b, c, d)
        if index < 2:
            sheet.cuts("licon", a + 0.7, b + 0.12, c - 0.7, d - 0.12, 0.17, 0.17)
            sheet.cuts("mcon", a + 0.5, b + 0.06, c - 0.5, d - 0.06, 0.17, 0.19)
        else:
            sheet.cuts("licon", a + 0.12, b + 0.7, c - 0.12, d - 0.7, 0.17, 0.17)
            sheet.cuts("mcon", a + 0.06, b + 0.5, c - 0.06, d - 0.5, 0.17, 0.19)
        sheet.box("m1", a, b, c, d)
    sheet.box("psdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y0 + width + 0.125)
    sheet.box("psdm", x0 - 0.125, y1 - width - 0.125, x1 + 0.125, y1 + 0.125)
    sheet.box("psdm", x0 - 0.125, y0 - 0.125, x0 + width + 0.125, y1 + 0.125)
    sheet.box("psdm", x1 - width - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)


# poly resistors

def resistor(sheet, s0, t0, width, length, axis):
    """One straight res_high_po segment with a contact head at each end.

    s runs along the segment and t across it, and axis names the layout axis of s.
    Returns the met1 box of each head, first the one at s0. rpm, psdm and npc are
    drawn by the caller over the whole group.
    """

    def box(layer, a0, b0, a1, b1):
        if axis == "x":
            return sheet.box(layer, a0, b0, a1, b1)
        return sheet.box(layer, b0, a0, b1, a1)

    head = 2.08
    s_end = s0 + 2 * head + length
    box("poly", s0, t0, s_end, t0 + width)
    box("res", s0 + head, t0, s0 + head + length, t0 + width)
    heads = []
    for start, inward in ((s0, 1), (s_end, -1)):
        middle = t0 + width / 2
        near, far = start + inward * 0.08, start + inward * head
        box("licon", near, middle - 0.095, far, middle + 0.095)
        box("li", start, t0, far + inward * 0.08, t0 + width)
        count = int((1.88 + 0.19) // 0.36)
        first = start + inward * 0.12
        for index in range(count):
            a = first + inward * index * 0.36
            box("mcon", a, middle - 0.085, a + inward * 0.17, middle + 0.085)
        last = first + inward * ((count - 1) * 0.36 + 0.17)
        heads.append(box("m1", first - inward * 0.06, t0 + 0.05, last + inward * 0.06, t0 + width - 0.05))
    return heads


def resistor_group(sheet, s0, t0, width, length, pitch, count, axis):
    """count parallel segments at a pitch across, with one rpm, psdm and npc over all of them."""
    heads = [resistor(sheet, s0, t0 + index * pitch, width, length, axis) for index in range(count)]
    s_end = s0 + 4.16 + length
    t_end = t0 + (count - 1) * pitch + width
    side = (1.27 - width) / 2
    for layer, s_margin, t_margin in (("rpm", 0.2, side), ("psdm", 0.11, 0.11), ("npc", 0.095, 0.095)):
        if axis == "x":
            sheet.box(layer, s0 - s_margin, t0 - t_margin, s_end + s_margin, t_end + t_margin)
        else:
            sheet.box(layer, t0 - t_margin, s0 - s_margin, t_end + t_margin, s_end + s_margin)
    return heads


def centre(box):
    return (box[0] + box[2]) / 2, (box[1] + box[3]) / 2


# cw_gain1

def gain1(port_heights):
    """Input pair as a common-centroid row, cascoded tail below it, loads interdigitated above."""
    sheet = Sheet("cw_gain1")
    sig_y, rep_y = port_heights
    segments = 6
    load_length = 50.0
    pitch = 1.0

    # input pair: dummy, A A B B B B A A, dummy
    order = ["A", "A", "B", "B", "B", "B", "A", "A"]
    gates = [("tie", "top")] + [("inp", "top") if half == "A" else ("inn", "bottom") for half in order] + [("tie", "top")]
    nets = ["tail", "tail", "outn", "tail", "outp", "tail", "outp", "tail", "outn", "tail", "tail"]
    pair = mos_row(sheet, 3.0, (sig_y + rep_y) / 2 - 5.0, 10.0, 1.5, gates, nets, lvt=True)
    px0, py0, px1, py1 = pair["diff"]
    buses = {"tail": py0 + 1.0, "outp": py0 + 4.5, "outn": py0 + 8.0}
    for net, bus_y in buses.items():
        xs = [strip_via(sheet, pair, index, bus_y) for index, name in enumerate(nets) if name == net]
        sheet.hline("m2", bus_y, min(xs), max(xs), 0.5)

    # inputs from the left edge
    for net, side, port_y in (("inp", "top", sig_y), ("inn", "bottom", rep_y)):
        bar = pair["bars"][(net, side)]
        bar_y = (bar[1] + bar[3]) / 2
        sheet.hline("m2", port_y, 0.0, 1.6, 0.4)
        sheet.via(1.6, port_y, "m1", "m2")
        sheet.vline("m1", 1.6, port_y, bar_y, 0.3)
        sheet.hline("m1", bar_y, 1.6, bar[0] + 0.2, 0.23)
        sheet.label("m2", net, 0.2, port_y)

    # cascode and sinks
    cascode_x = (px0 + px1) / 2 - 0.79
    cascode = mos_row(sheet, cascode_x, pair["bottom"] - 1.2 - 4.0, 4.0, 1.0, [("vbnc", "bottom")], ["tail", "sink"])
    sinks = mos_row(sheet, cascode_x - 3.0, cascode["bottom"] - 1.0 - 2.0, 2.0, 4.0,
                    [("vbn", "bottom"), ("vbn", "bottom")], ["vss", "sink", "vss"])
    sheet.label("m1", "vbnc", *centre(cascode["bars"][("vbnc", "bottom")]))
    sheet.label("m1", "vbn", *centre(sinks["bars"][("vbn", "bottom")]))

    # tail strap, pair sources straight down to the cascode drain
    strap_x = cascode["strips"][0]["x"]
    strap_y = cascode["diff"][1] + 2.0
    sheet.via(strap_x, strap_y, "m1", "m2")
    sheet.via(strap_x, buses["tail"], "m1", "m2")
    sheet.vline("m2", strap_x, buses["tail"], strap_y, 0.5)

    # cascode source to the sink drains
    link_x = cascode["strips"][1]["x"]
    link_top, link_bottom = cascode["diff"][1] + 1.0, sinks["diff"][1] + 1.0
    sheet.via(link_x, link_top, "m1", "m2")
    sheet.via(link_x, link_bottom, "m1", "m2")
    sheet.vline("m2", link_x, link_top, link_bottom, 0.32)

    # sink sources to a tap strip under the tail
    tail_tap = sinks["bottom"] - 1.0
    for index in (0, 2):
        strip = sinks["strips"][index]["m1"]
        sheet.box("m1", strip[0], tail_tap, strip[2], strip[3])

    # loads: dummy, A B B A A B B A A B B A, dummy, along x above the pair
    tap_y = pair["top"] + 0.7
    load_t0 = tap_y + 0.41 + 1.5
    load_s0 = 3.4
    count = 2 * segments + 2
    heads = resistor_group(sheet, load_s0, load_t0, 0.35, load_length, pitch, count, "x")
    right = load_s0 + 4.16 + load_length + 1.6
    top = load_t0 + (count - 1) * pitch + 0.35 + 1.6

    # ring, and tap strips under the tail and between the pair and the loads
    tap_ring(sheet, 0.0, 0.0, right, top)
    tap_box(sheet, 0.41, tap_y, right - 0.41, tap_y + 0.41)
    tap_box(sheet, 0.41, tail_tap - 0.41, right - 0.41, tail_tap)
    sheet.label("m1", "vss", right - 0.2, top / 2)

    # dummy loads on vss
    for head in heads[0]:
        sheet.box("m1", head[0], tap_y, head[2], head[3])
    for head in heads[-1]:
        sheet.box("m1", head[0], head[1], head[2], top)

    loads = heads[1:-1]
    pattern = ["A", "B", "B", "A"] * (segments // 2)
    members = {half: [i for i, p in enumerate(pattern) if p == half] for half in "AB"}

    # series joins, both ends of each load on the left
    for half in "AB":
        for step, (first, second) in enumerate(zip(members[half], members[half][1:])):
            end = 1 if step % 2 == 0 else 0
            box_a, box_b = loads[first][end], loads[second][end]
            if second - first == 1:
                sheet.box("m1", box_a[0], box_a[1], box_a[2], box_b[3])
            else:
                (ax, ay), (bx, by) = centre(box_a), centre(box_b)
                sheet.via(ax, ay, "m1", "m2")
                sheet.via(bx, by, "m1", "m2")
                sheet.vline("m2", ax, ay, by, 0.32)
    first_a, first_b = loads[members["A"][0]][0], loads[members["B"][0]][0]
    vdd = sheet.box("m1", first_a[0], first_a[1], first_b[2], first_b[3])
    sheet.label("m1", "vdd", *centre(vdd))

    # outputs down to the pair buses on met3
    for half, net in (("A", "outn"), ("B", "outp")):
        hx, hy = centre(loads[members[half][-1]][0])
        column = pair["strips"][nets.index(net)]["x"]
        sheet.via(hx, hy, "m1", "m2")
        sheet.hline("m2", hy, hx, column, 0.32)
        sheet.via(column, hy, "m2", "m3")
        sheet.via(column, buses[net], "m2", "m3")
        sheet.vline("m3", column, hy, buses[net], 0.3)
        sheet.label("m3", net, column, (hy + buses[net]) / 2)

    return sheet


# MOS capacitors and MIM capacitors

def cap_rows(sheet, x, y, width, length, units, per_row, net, tap_x0, tap_x1):
    """MOS capacitor fingers in rows, gates on net, sources, drains and taps on vss.

    The bottom tap of the first row is the strip or ring that ends at y. Every row
    gets a tap strip above its gate bar, and its strips reach the tap below on li.
    Returns the gate bar of each row and the top of the last tap strip.
    """
    bars = []
    tap_top = y
    for first in range(0, units, per_row):
        count = min(per_row, units - first)
        row = mos_row(sheet, x, tap_top + 0.4, width, length, [(net, "top")] * count, ["vss"] * (count + 1), metal=False)
        for strip in row["strips"]:
            box = strip["li"]
            sheet.box("li", box[0], tap_top - 0.1, box[2], box[3])
        bars.append(row["bars"][(net, "top")])
        strip_y = row["diff"][3] + 0.9
        tap_box(sheet, tap_x0, strip_y, tap_x1, strip_y + 0.41)
        tap_top = strip_y + 0.41
    return bars, tap_top


def mim_top(sheet, x, y, size):
    """capm with via3 over all of it and a met4 top plate. Returns the met4 box."""
    sheet.box("capm", x, y, x + size, y + size)
    sheet.cuts("via3", x + 0.4, y + 0.4, x + size - 0.4, y + size - 0.4, 0.2, 0.2)
    return sheet.box("m4", x + 0.2, y + 0.2, x + size - 0.2, y + size - 0.2)


def mim_pair(sheet, x, y, size):
    """Two MIM capacitors stacked in y on one vss bottom plate. Returns the met4 top plates."""
    plate = sheet.box("m3", x, y, x + size + 0.4, y + 2 * size + 1.4)
    plates = [mim_top(sheet, x + 0.2, y + 0.2 + index * (size + 1.0), size) for index in range(2)]
    return plate, plates


# cw_detpair

def detpair():
    """Followers and sinks by the right edge, supply filter on the left with the decoupling MIMs over it, gate bias on top."""
    sheet = Sheet("cw_detpair")
    column = 106.0
    right = column + 19.6

    # sinks: dummy, A B B A, dummy, one w=2 l=16 device each, stacked in y
    sink_nets = ["vss", "det_sig", "det_rep", "det_rep", "det_sig", "vss"]
    islands = []
    for index, net in enumerate(sink_nets):
        gate = "vss" if net == "vss" else "vbn"
        islands.append(mos_row(sheet, column + 0.2, 1.2 + index * 3.1, 2.0, 16.0, [(gate, "top")], ["vss", net]))
    rep_riser, sig_riser = islands[1]["strips"][1]["x"] + 0.8, islands[1]["strips"][1]["x"] + 1.6
    for island, net in zip(islands, sink_nets):
        source, drain = island["strips"][0]["m1"], island["strips"][1]["m1"]
        middle = (source[1] + source[3]) / 2
        sheet.hline("m1", middle, column - 0.8, source[0], 0.3)
        bar = island["bars"][("vss" if net == "vss" else "vbn", "top")]
        if net == "vss":
            sheet.box("m1", column - 0.8, bar[1], drain[2], bar[3])
            sheet.box("m1", drain[0], drain[1], drain[2], bar[3])
            continue
        riser = rep_riser if net == "det_rep" else sig_riser
        sheet.hline("m1", middle, drain[0], riser, 0.3)
        sheet.via(riser, middle, "m1", "m2" if net == "det_rep" else "m3")
    vbn_x = column + 8.5
    vbn_bars = [island["bars"][("vbn", "top")] for island in islands[1:-1]]
    for bar in vbn_bars:
        sheet.via(vbn_x, (bar[1] + bar[3]) / 2, "m1", "m2")
    sheet.vline("m2", vbn_x, (vbn_bars[0][1] + vbn_bars[0][3]) / 2, (vbn_bars[-1][1] + vbn_bars[-1][3]) / 2, 0.32)
    sheet.label("m2", "vbn", vbn_x, (vbn_bars[0][3] + vbn_bars[1][1]) / 2)

    # followers: dummy, A, B B, A, dummy, fingers of w=30
    # With the dummies on vdd, an A finger and a B finger would have to share a
    # source, so the row is cut into three diffusions with one nsdm over all. The
    # B pair shares its drain, so each output has two source strips that face the
    # other output across a cut, and both see the same capacitance.
    pieces = [
        ([("tie", "top"), ("rf_in", "top")], ["vdd", "vdd", "det_sig"]),
        ([("rep_gate", "bottom"), ("rep_gate", "bottom")], ["det_rep", "vdd", "det_rep"]),
        ([("rf_in", "top"), ("tie", "top")], ["det_sig", "vdd", "vdd"]),
    ]
    follower_y = islands[-1]["top"] + 1.0 + BAR_GAP + BAR
    followers = []
    x = column + 0.5
    for gates, nets in pieces:
        followers.append(mos_row(sheet, x, follower_y, 30.0, 1.0, gates, nets, lvt=True))
        x = followers[-1]["diff"][2] + 1.0
    first, last = followers[0]["diff"], followers[-1]["diff"]
    sheet.box("nsdm", first[0] - 0.125, first[1] - 0.125, last[2] + 0.125, last[3] + 0.125)
    buses = {"det_rep": follower_y + 3.5, "vdd": follower_y + 7.5, "det_sig": follower_y + 11.5}
    for net, bus_y in buses.items():
        xs = [strip_via(sheet, row, index, bus_y)
              for row, (_, nets) in zip(followers, pieces) for index, name in enumerate(nets) if name == net]
        end = right if net != "vdd" else max(xs)
        sheet.hline("m2", bus_y, min(xs), end, 0.4)
    for net in ("det_sig", "det_rep"):
        sheet.label("m2", net, right - 0.2, buses[net])
    left_bar, right_bar = followers[0]["bars"][("rf_in", "top")], followers[-1]["bars"][("rf_in", "top")]
    rf_in = sheet.box("m1", left_bar[0], left_bar[1], right_bar[2], right_bar[3])
    sheet.label("m1", "rf_in", *centre(rf_in))

    # sink drains up to the follower sources
    low = (islands[1]["strips"][1]["m1"][1] + islands[1]["strips"][1]["m1"][3]) / 2
    sheet.vline("m2", rep_riser, low, buses["det_rep"], 0.32)
    sheet.via(sig_riser, buses["det_sig"], "m2", "m3")
    sheet.vline("m3", sig_riser, low, buses["det_sig"], 0.3)

    # output capacitors above the followers
    plate, tops = mim_pair(sheet, column + 0.3, followers[0]["top"] + 1.5, 14.7)
    rep_top, sig_top = tops
    drop = column + 14.0
    sheet.box("m4", drop - 0.25, buses["det_rep"] - 0.25, drop + 0.25, rep_top[1] + 0.5)
    sheet.via(drop, buses["det_rep"], "m2", "m4")
    side = column + 16.3
    sheet.box("m4", sig_top[2] - 0.5, sig_top[3] - 2.0, side + 0.25, sig_top[3])
    sheet.box("m4", side - 0.25, buses["det_sig"] - 0.25, side + 0.25, sig_top[3])
    sheet.via(side, buses["det_sig"], "m2", "m4")
    tab_y = plate[1] + 1.0
    sheet.box("m3", plate[2], tab_y - 0.25, right, tab_y + 0.25)
    sheet.via(right - 0.25, tab_y, "m1", "m3")

    # supply filter rows, four fingers each, from the bottom of the ring
    filter_bars, filter_top = cap_rows(sheet, 1.5, 0.41, FILTER_WIDTH, 20.0, FILTER_UNITS, 4, "gate_supply", 0.41, column - 1.0)

    # gate bias and supply filter segments: dummy, R1, R2, dummy, filter, dummy
    segments = ["dummy", "rf_bias", "rep_gate", "dummy"] + [f"filter{k}" for k in range(1, FILTER_SEGMENTS + 1)] + ["dummy"]
    block_bottom = filter_top + 1.5
    heads = resistor_group(sheet, 1.5, block_bottom, 0.69, 62.0, 1.2, len(segments), "x")
    s_end = 1.5 + 4.16 + 62.0
    block_top = block_bottom + (len(segments) - 1) * 1.2 + 0.69
    top = block_top + 1.5 + 0.41
    risers = {"vss": s_end + 0.55, "rf_bias": s_end + 1.3, "rep_gate": s_end + 2.1, "vdd": s_end + 2.9, "gate_supply": s_end + 3.7}
    tap_ring(sheet, 0.0, 0.0, right, top)
    tap_box(sheet, column - 1.0, 0.41, column - 0.59, top - 0.41)
    sheet.label("m1", "vss", 0.2, top / 2)

    # dummy segments on vss
    sheet.vline("m1", risers["vss"], filter_top - 0.2, top - 0.2, 0.3)
    for name, (left, right_head) in zip(segments, heads):
        if name == "dummy":
            sheet.box("m1", 0.0, left[1], left[2], left[3])
            sheet.box("m1", right_head[0], right_head[1], risers["vss"], right_head[3])

    # filter chain from vdd on the right to gate_supply
    chain = [heads[segments.index(f"filter{k}")] for k in range(1, FILTER_SEGMENTS + 1)]
    for step, (lower, upper) in enumerate(zip(chain, chain[1:])):
        end = 0 if step % 2 == 0 else 1
        sheet.box("m1", lower[end][0], lower[end][1], lower[end][2], upper[end][3])
    supply_end = 1 if FILTER_SEGMENTS % 2 == 0 else 0

    def exit_right(head, net):
        hx, hy = centre(head)
        sheet.via(hx, hy, "m1", "m2")
        sheet.hline("m2", hy, hx, risers[net], 0.32)
        return hy

    # gate_supply on the left, and on the right when K is even
    supply_x = 3.0
    ends = [heads[1][0], heads[2][0]] + ([chain[-1][0]] if supply_end == 0 else [])
    joins = [centre(head)[1] for head in ends] + [(bar[1] + bar[3]) / 2 for bar in filter_bars]
    for join_y in joins:
        sheet.via(supply_x, join_y, "m1", "m2")
    sheet.vline("m2", supply_x, min(joins), max(joins), 0.32)
    sheet.label("m2", "gate_supply", supply_x, filter_top)
    if supply_end == 1:
        hy = exit_right(chain[-1][1], "gate_supply")
        bar_y = (filter_bars[-1][1] + filter_bars[-1][3]) / 2
        sheet.via(risers["gate_supply"], bar_y, "m1", "m2")
        sheet.vline("m2", risers["gate_supply"], hy, bar_y, 0.32)

    # decoupling MIMs over the filter rows on one vss plate, rf_bias left, rep_gate right
    # Magic wants 1.34 um from capm to any other met3, so the top plates are reached
    # from stacks just above the rows and the plate is tied down on the left ring,
    # away from the output capacitors.
    rep_link = filter_top + 0.5
    bias_link = filter_top + 1.3
    mim_y = rep_link - 0.25 - 1.34 - 0.2 - DECOUPLING_SIDE
    bias_x = 0.6
    rep_x = bias_x + DECOUPLING_SIDE + 1.0
    decoupling = sheet.box("m3", 0.05, mim_y - 0.2, rep_x + DECOUPLING_SIDE + 0.2, mim_y + DECOUPLING_SIDE + 0.2)
    bias_plate = mim_top(sheet, bias_x, mim_y, DECOUPLING_SIDE)
    rep_plate = mim_top(sheet, rep_x, mim_y, DECOUPLING_SIDE)
    plate_y = decoupling[1] + 0.5
    while plate_y < decoupling[3] - 0.5:
        sheet.via(0.3, plate_y, "m1", "m3")
        plate_y += 4.0

    # rf_bias to its MIM
    hy = exit_right(heads[1][1], "rf_bias")
    sheet.vline("m2", risers["rf_bias"], hy, bias_link, 0.32)
    sheet.via(risers["rf_bias"], bias_link, "m2", "m4")
    bias_middle = centre(bias_plate)[0]
    sheet.hline("m4", bias_link, bias_middle, risers["rf_bias"], 0.5)
    sheet.vline("m4", bias_middle, bias_plate[3] - 1.0, bias_link, 0.5)
    sheet.label("m2", "rf_bias", risers["rf_bias"], (hy + bias_link) / 2)

    # rep_gate to its MIM and the replica gates
    hy = exit_right(heads[2][1], "rep_gate")
    gate_bar = followers[1]["bars"][("rep_gate", "bottom")]
    gate_y = (gate_bar[1] + gate_bar[3]) / 2
    sheet.vline("m2", risers["rep_gate"], hy, gate_y, 0.32)
    sheet.via(risers["rep_gate"], rep_link, "m2", "m4")
    sheet.vline("m4", risers["rep_gate"], rep_plate[3] - 1.0, rep_link, 0.5)
    sheet.via(gate_bar[0] + 0.2, gate_y, "m1", "m2")
    sheet.hline("m2", gate_y, risers["rep_gate"], gate_bar[0] + 0.2, 0.32)
    sheet.label("m2", "rep_gate", risers["rep_gate"], (hy + rep_link) / 2)

    # vdd from the first filter segment to the follower drains
    hy = exit_right(chain[0][1], "vdd")
    sheet.vline("m2", risers["vdd"], hy, buses["vdd"], 0.32)
    sheet.hline("m2", buses["vdd"], risers["vdd"], column + 1.0, 0.4)
    sheet.label("m2", "vdd", risers["vdd"], hy)

    return sheet


def port_heights(sheet):
    """Heights of det_sig and det_rep on the detector pair's right edge."""
    found = {label.text: label.origin[1] for label in sheet.cell.labels}
    return found["det_sig"], found["det_rep"]


def main(argv):
    folder = pathlib.Path(argv[1] if len(argv) > 1 else "build/gds")
    folder.mkdir(parents=True, exist_ok=True)
    pair = detpair()
    heights = port_heights(pair)
    for sheet in (pair, gain1(heights)):
        library = gdstk.Library("coswake_core", unit=1e-6, precision=1e-9)
        library.add(sheet.cell)
        library.write_gds(folder / f"{sheet.cell.name}.gds")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
