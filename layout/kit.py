"""sky130A layers, rules and the device recipes that the drawn cells share, for gdstk."""

import pathlib

import gdstk

GRID = 0.005

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "li": (67, 20),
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

WELL_ENCLOSURE = 0.18   # nwell past p-diff and n-tap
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

def mos_row(sheet, x, y, width, length, gates, nets, lvt=False, metal=True, kind="n"):
    """A row of gates across one diffusion, drain and source strips shared.

    gates holds (net, side) for each gate, with side "top" or "bottom" for its
    contact bar. Gates of one net on one side share a bar. A gate on net "tie"
    is a dummy whose poly is joined by li to its outer neighbour strip. A "p" row
    gets psdm, and the caller draws its nwell (WELL_ENCLOSURE past the diffusion)
    with an n-tap inside.
    """
    count = len(gates)
    assert len(nets) == count + 1
    x1 = x + count * length + (count + 1) * SD
    y1 = y + width
    sheet.box("diff", x, y, x1, y1)
    sheet.box("nsdm" if kind == "n" else "psdm", x - 0.125, y - 0.125, x1 + 0.125, y1 + 0.125)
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

def tap_box(sheet, x0, y0, x1, y1, kind="p"):
    """A tap strip with licons, li, mcons and met1 over it, p-tap on vss or n-tap ("n") in an nwell.

    Cuts stay 0.3 from the ends, so a strip may butt against the ring or another tap.
    """
    sheet.box("tap", x0, y0, x1, y1)
    sheet.box("psdm" if kind == "p" else "nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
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


def cascoded_tail(sheet, middle, pair_bottom, tail_bus):
    """A gain stage's tail below its pair: the cascode on vbnc over two sink units on vbn.

    A strap joins the pair's common source bus at tail_bus straight to the cascode
    drain, and the sink sources reach down to a tap strip. Returns that strip's top.
    """
    cascode_x = middle - 0.79
    cascode = mos_row(sheet, cascode_x, pair_bottom - 1.2 - 4.0, 4.0, 1.0, [("vbnc", "bottom")], ["tail", "sink"])
    sinks = mos_row(sheet, cascode_x - 3.0, cascode["bottom"] - 1.0 - 2.0, 2.0, 4.0,
                    [("vbn", "bottom"), ("vbn", "bottom")], ["vss", "sink", "vss"])
    sheet.label("m1", "vbnc", *centre(cascode["bars"][("vbnc", "bottom")]))
    sheet.label("m1", "vbn", *centre(sinks["bars"][("vbn", "bottom")]))

    # tail strap, pair sources straight down to the cascode drain
    strap_x = cascode["strips"][0]["x"]
    strap_y = cascode["diff"][1] + 2.0
    sheet.via(strap_x, strap_y, "m1", "m2")
    sheet.via(strap_x, tail_bus, "m1", "m2")
    sheet.vline("m2", strap_x, tail_bus, strap_y, 0.5)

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
    return tail_tap


def load_pair(sheet, heads, segments, tap_y, top):
    """Two loads of segments each from a resistor group with an end dummy on each side.

    The segments run A B B A and so on, each load's joins alternate ends, and both
    loads start from one vdd strap on the left. The dummies go to the tap strip below
    and to the ring above. Returns the heads of the loads and the segment indices of
    each half.
    """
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
    return loads, members


def centre(box):
    return (box[0] + box[2]) / 2, (box[1] + box[3]) / 2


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


def write(sheet, folder):
    """Write one cell into folder/CELL.gds."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library(sheet.cell.name, unit=1e-6, precision=1e-9)
    library.add(sheet.cell)
    path = folder / f"{sheet.cell.name}.gds"
    library.write_gds(path)
    return path
