"""Draws cw_trimdac: the unit array in its dummy ring, the mirror and reference beside it, switches and complements under the mirror."""

import pathlib
import sys

from kit import BAR, BAR_GAP, SD, Sheet, centre, mos_row, tap_box, tap_ring, write

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "cells"))
import gen_trimdac as dac  # noqa: E402

TAP = 0.41               # tap strip width
GAP = 0.27               # diffusion to tap
IMPLANT = 0.135          # the diffusion's and the tap's implants meet halfway across GAP
END = BAR_GAP + BAR      # poly past the diffusion at a contacted end
CAP = 0.13               # poly endcap
POLY_SPACE = 0.21
BUS_PITCH = 0.8
COLUMN_EXTRA = TAP + 2 * GAP + 2 * SD   # column pitch is the gate length plus this

# unit array: 3 x 23 positions inside a ring of dummy units
GRID_COLUMNS = 3
GRID_ROWS = 23

# mirror: 5 x 8 units, the output units about the middle
MIRROR_COLUMNS = 5
MIRROR_ROWS = 8
MIRROR_OUTPUTS = [(1, 4), (2, 3), (3, 4)]

# drain of the upper device and series mid-node of each group, as the schematic names them
UNIT_NETS = {f"bit{bit}": (f"bit{bit}", f"bit{bit}_unit_1") for bit in range(dac.BITS)}
UNIT_NETS.update(diode=("unit_gate", "diode_1"), always_on=("always_on", "always_on_unit_1"))
MIRROR_NETS = {"diode": ("mirror_gate", "mirror_in_1"), "output": ("unit_gate", "mirror_out_1")}


def ruler(index):
    count = 0
    while index % 2 == 0:
        index //= 2
        count += 1
    return count


def unit_placement():
    """Group of each grid position (column, unit row), point-symmetric about the centre.

    bit0 takes the centre. Two diode units sit beside it and the third faces the
    always-on unit across it. The two far corners are left over (67 units in 69
    places) and become part of the dummy ring. Every other position and its
    mirror image go to bits 1 to 5 in ruler order along a serpentine, which
    spreads every bit over the whole grid.
    """
    assert dac.BITS == 6 and dac.DIODE_UNITS == 3 and (GRID_COLUMNS, GRID_ROWS) == (3, 23)
    last_column, last_row = GRID_COLUMNS - 1, GRID_ROWS - 1
    middle = (last_column // 2, last_row // 2)

    def mirror(position):
        return last_column - position[0], last_row - position[1]

    placement = {middle: "bit0"}
    pairs = [((0, middle[1]), "diode", "diode"), ((middle[0], middle[1] - 1), "diode", "always_on"),
             ((0, 0), "spare", "spare")]
    for position, group, partner in pairs:
        placement[position] = group
        placement[mirror(position)] = partner

    serpentine = []
    for row in range(middle[1]):
        columns = range(GRID_COLUMNS) if row % 2 == 0 else reversed(range(GRID_COLUMNS))
        serpentine += [(column, row) for column in columns if (column, row) not in placement]
    for index, position in enumerate(serpentine, start=1):
        placement[position] = placement[mirror(position)] = f"bit{dac.BITS - 1 - ruler(index)}"

    counts = {}
    for group in placement.values():
        counts[group] = counts.get(group, 0) + 1
    expected = {f"bit{bit}": 2 ** bit for bit in range(dac.BITS)}
    expected.update(diode=dac.DIODE_UNITS, always_on=1, spare=2)
    assert counts == expected, counts
    return placement


# drawing helpers

def implant(kind):
    return "nsdm" if kind == "n" else "psdm"


def strip(sheet, left, y, width, metal=False):
    """Contacts on one source/drain strip SD wide. Returns its li box and m1 box."""
    licons = sheet.cuts("licon", left + 0.06, y + 0.06, left + SD - 0.06, y + width - 0.06, 0.17, 0.17)
    li = sheet.box("li", left + 0.06, min(licons[0][1] - 0.08, y), left + SD - 0.06, max(licons[-1][3] + 0.08, y + width))
    if not metal:
        return li, None
    mcons = sheet.cuts("mcon", left + 0.06, li[1], left + SD - 0.06, li[3], 0.17, 0.19)
    m1 = sheet.box("m1", left + 0.03, mcons[0][1] - 0.06, left + SD - 0.03, mcons[-1][3] + 0.06)
    return li, m1


def tap_column(sheet, x, y0, y1, kind):
    """A vertical tap with licons and li only, so that met1 may cross it. Its ends butt tap rows."""
    sheet.box("tap", x, y0, x + TAP, y1)
    sheet.box(implant("p" if kind == "n" else "n"), x - IMPLANT, y0, x + TAP + IMPLANT, y1)
    sheet.cuts("licon", x + 0.12, y0 + TAP + 0.2, x + TAP - 0.12, y1 - TAP - 0.2, 0.17, 0.17)
    sheet.box("li", x, y0, x + TAP, y1)


def gate_bar(sheet, x0, x1, y, metal):
    """Contacts on the poly from y to y + BAR. Returns the li box and the m1 box."""
    licons = sheet.cuts("licon", x0 + 0.3, y + 0.08, x1 - 0.3, y + BAR - 0.08, 0.17, 0.17)
    li = sheet.box("li", licons[0][0] - 0.08, y + 0.08, licons[-1][2] + 0.08, y + BAR - 0.08)
    sheet.box("npc", x0 - 0.02, y - 0.02, x1 + 0.02, y + BAR + 0.02)
    if not metal:
        return li, None
    mcons = sheet.cuts("mcon", li[0], li[1], li[2], li[3], 0.17, 0.19)
    m1 = sheet.box("m1", mcons[0][0] - 0.06, y + 0.05, mcons[-1][2] + 0.06, y + BAR - 0.05)
    return li, m1


def collector(sheet, y, xs):
    """A met4 line at y joining met3 buses at xs."""
    for x in xs:
        sheet.via(x, y, "m3", "m4")
    sheet.hline("m4", y, min(xs), max(xs), 0.3)


class Column:
    """x positions of one column of a stack array: tap, left strip, gate, right strip."""

    def __init__(self, x, length):
        self.tap = x
        self.left = x + TAP + GAP
        self.gate = (self.left + SD, self.left + SD + length)
        self.right = self.gate[1]
        self.end = self.right + SD
        self.next_tap = self.end + GAP


class Stacks:
    """Units of two series devices, drawn as pairs of rows in columns that share one poly stripe.

    In each unit the lower row holds the source (left, on the bulk net) and the
    mid-node (right), and the upper row the drain (left) and the mid-node again,
    joined to the lower one on li. Drains and mid-nodes reach met3 buses over
    the gate through met2 stubs, one bus for each net in the column. Every strip
    is next to a tap column, so the array stays inside the latch-up reach
    however tall it grows.
    """

    def __init__(self, sheet, kind, width):
        self.sheet, self.kind, self.width = sheet, kind, width
        self.pitch = width + GAP
        self.stubs = {}          # (column index, net): stub heights
        self.buses = {}          # (column index, net): bus x

    def rows(self, column, ys, nets, bulk):
        """Device rows of one column, nets giving (left, right) for each. A strip on bulk is tied to its tap."""
        for y, pair in zip(ys, nets):
            self.sheet.box("diff", column.left, y, column.end, y + self.width)
            for x, net in zip((column.left, column.right), pair):
                li, _ = strip(self.sheet, x, y, self.width)
                if net == bulk and x == column.left:
                    self.sheet.box("li", column.tap, li[1], li[2], li[3])
                elif net == bulk:
                    self.sheet.box("li", li[0], li[1], column.next_tap + TAP, li[3])
        self.sheet.box(implant(self.kind), column.left - IMPLANT, ys[0] - 0.125, column.end + IMPLANT,
                       ys[-1] + self.width + 0.125)

    def dummies(self, column, ys, bulk):
        self.rows(column, ys, [(bulk, bulk)] * len(ys), bulk)

    def units(self, index, column, ys, groups, nets, bulk):
        """Units of one column from the bottom, groups[k] naming the group of unit k (None for a dummy)."""
        sheet, width = self.sheet, self.width
        row_nets = []
        for group in groups:
            drain, mid = nets[group] if group else (bulk, bulk)
            row_nets += [(bulk, mid), (drain, mid)]
        self.rows(column, ys, row_nets, bulk)

        # buses over the gate, drains from the left and mid-nodes from the right
        present = [group for group in nets if group in groups]
        for order, group in enumerate(present):
            drain, mid = nets[group]
            self.buses[(index, drain)] = column.gate[0] + 1.0 + order * BUS_PITCH
            self.buses[(index, mid)] = column.gate[1] - 1.0 - order * BUS_PITCH

        # mid-node joined on li, its stub from the lower row, the drain's from the upper row
        for unit, group in enumerate(groups):
            if not group:
                continue
            drain, mid = nets[group]
            lower, upper = ys[2 * unit], ys[2 * unit + 1]
            sheet.box("li", column.right + 0.06, lower + width - 0.01, column.right + SD - 0.06, upper + 0.01)
            for net, x, y in ((mid, column.right, lower), (drain, column.left, upper)):
                x, y = x + SD / 2, y + width / 2
                bus_x = self.buses[(index, net)]
                mcons = sheet.cuts("mcon", x - SD / 2 + 0.06, y - 0.4, x + SD / 2 - 0.06, y + 0.4, 0.17, 0.19)
                sheet.box("m1", x - SD / 2 + 0.03, mcons[0][1] - 0.06, x + SD / 2 - 0.03, mcons[-1][3] + 0.06)
                sheet.via(x, y, "m1", "m2")
                sheet.hline("m2", y, x, bus_x, 0.2)
                sheet.via(bus_x, y, "m2", "m3")
                self.stubs.setdefault((index, net), []).append(y)


def unit_array(sheet, x0, y0):
    """The unit array with its ring of dummy units, from the tap row at y0 and the tap column at x0."""
    placement = unit_placement()
    width, length = dac.UNIT_WIDTH, dac.UNIT_LENGTH
    assert dac.UNIT_SERIES == 2
    stacks = Stacks(sheet, "n", width)
    pitch = stacks.pitch
    columns = [Column(x0 + index * (length + COLUMN_EXTRA), length) for index in range(GRID_COLUMNS + 2)]

    # The two left-over corners join the ring, so their poly is cut from the
    # column's unit_gate stripe, which needs a wider row gap. Every column gets
    # the same gap, so the rows stay aligned across the array.
    corners = [(0, 0), (GRID_COLUMNS - 1, GRID_ROWS - 1)]
    assert [position for position, group in placement.items() if group == "spare"] == corners
    cut = 2 * CAP + POLY_SPACE

    # rows: two dummy rows, the grid, two dummy rows
    low = [y0 + TAP + 0.3 + END + index * pitch for index in range(2)]
    active = []
    y = low[-1] + width + CAP + POLY_SPACE + END
    for unit_row in range(GRID_ROWS):
        active += [y, y + pitch]
        y += 2 * pitch + (cut - GAP if unit_row in (0, GRID_ROWS - 2) else 0)
    high_y0 = active[-1] + width + END + POLY_SPACE + CAP
    high = [high_y0 + index * pitch for index in range(2)]
    top_tap = high[-1] + width + END + 0.3

    # tap rows and columns
    x1 = columns[-1].next_tap + TAP
    tap_box(sheet, x0, y0, x1, y0 + TAP)
    tap_box(sheet, x0, top_tap, x1, top_tap + TAP)
    for column in columns:
        tap_column(sheet, column.tap, y0, top_tap + TAP, "n")
    tap_column(sheet, columns[-1].next_tap, y0, top_tap + TAP, "n")

    def vss_bar(column, bar_y):
        li, _ = gate_bar(sheet, *column.gate, bar_y, metal=False)
        tap_y = y0 + TAP if bar_y < active[0] else top_tap
        sheet.box("li", li[0], min(li[1], tap_y), li[2], max(li[3], tap_y))

    low_bar, high_bar = low[0] - END, high[-1] + width + BAR_GAP

    # dummy columns, every terminal on vss
    for column in (columns[0], columns[-1]):
        for group in (low, active, high):
            stacks.dummies(column, group, "vss")
        sheet.box("poly", column.gate[0], low_bar, column.gate[1], high_bar + BAR)
        vss_bar(column, low_bar)
        vss_bar(column, high_bar)

    # grid columns: dummy rows and corners on vss poly, the unit_gate stripe between them
    bars = {"low": [], "high": []}
    for index, column in enumerate(columns[1:-1]):
        groups = [placement[(index, unit_row)] for unit_row in range(GRID_ROWS)]
        corner_low, corner_high = groups[0] == "spare", groups[-1] == "spare"
        low_rows = low + (active[:2] if corner_low else [])
        high_rows = (active[-2:] if corner_high else []) + high
        sheet.box("poly", column.gate[0], low_bar, column.gate[1], low_rows[-1] + width + CAP)
        sheet.box("poly", column.gate[0], high_rows[0] - CAP, column.gate[1], high_bar + BAR)
        vss_bar(column, low_bar)
        vss_bar(column, high_bar)
        stripe = [active[2 if corner_low else 0] - (CAP if corner_low else END),
                  active[-3 if corner_high else -1] + width + (CAP if corner_high else END)]
        sheet.box("poly", column.gate[0], stripe[0], column.gate[1], stripe[1])
        if not corner_low:
            bars["low"].append(gate_bar(sheet, *column.gate, active[0] - END, metal=True)[1])
        if not corner_high:
            bars["high"].append(gate_bar(sheet, *column.gate, active[-1] + width + BAR_GAP, metal=True)[1])
        stacks.dummies(column, low, "vss")
        stacks.dummies(column, high, "vss")
        stacks.units(index, column, active, [None if group == "spare" else group for group in groups],
                     UNIT_NETS, "vss")

    # unit_gate bars joined at each end, across the cut stripes too
    for end in ("low", "high"):
        bar = bars[end][0]
        sheet.box("m1", columns[1].gate[0] + 0.3, bar[1], columns[-2].gate[1] - 0.3, bar[3])

    return {"stacks": stacks, "active": (active[0], active[-1] + width), "x1": x1, "top": top_tap + TAP,
            "bar_y": centre(bars["low"][0])[1]}


def mirror_columns(x0):
    return [Column(x0 + index * (dac.PMOS_LENGTH + COLUMN_EXTRA), dac.PMOS_LENGTH) for index in range(MIRROR_COLUMNS)]


def mirror_array(sheet, x0, y0):
    """The pmos mirror in its nwell: 37 diode units and 3 output units, every gate on mirror_gate."""
    width = dac.PMOS_WIDTH
    assert dac.PMOS_SERIES == 2
    assert MIRROR_COLUMNS * MIRROR_ROWS == dac.PMOS_DIODE_UNITS + dac.PMOS_OUTPUT_UNITS
    assert len(MIRROR_OUTPUTS) == dac.PMOS_OUTPUT_UNITS
    stacks = Stacks(sheet, "p", width)
    columns = mirror_columns(x0)
    rows = [y0 + TAP + 0.3 + END + index * stacks.pitch for index in range(2 * MIRROR_ROWS)]
    top_tap = rows[-1] + width + END + 0.3
    x1 = columns[-1].next_tap + TAP

    # n-tap rows and columns, all in one well
    tap_box(sheet, x0, y0, x1, y0 + TAP, kind="n")
    tap_box(sheet, x0, top_tap, x1, top_tap + TAP, kind="n")
    for column in columns:
        tap_column(sheet, column.tap, y0, top_tap + TAP, "p")
    tap_column(sheet, columns[-1].next_tap, y0, top_tap + TAP, "p")
    sheet.box("nwell", x0 - 0.18, y0 - 0.18, x1 + 0.18, top_tap + TAP + 0.18)

    bars = []
    for index, column in enumerate(columns):
        sheet.box("poly", column.gate[0], rows[0] - END, column.gate[1], rows[-1] + width + END)
        for bar_y in (rows[0] - END, rows[-1] + width + BAR_GAP):
            bars.append(gate_bar(sheet, *column.gate, bar_y, metal=True)[1])
        groups = ["output" if (index, row) in MIRROR_OUTPUTS else "diode" for row in range(MIRROR_ROWS)]
        stacks.units(index, column, rows, groups, MIRROR_NETS, "vdd")
    for first, last in ((bars[0], bars[-2]), (bars[1], bars[-1])):
        sheet.box("m1", first[0], first[1], last[2], last[3])
    return {"stacks": stacks, "x1": x1, "top": top_tap + TAP, "bar_y": centre(bars[0])[1], "tap_y": y0 + TAP / 2}


# switches and complements, one slice a bit with its trim pin below

SLICE_PITCH = 3.0
SMALL = 0.42             # the complements' width
HALF = 0.075             # half the switch and complement gate length
PAD = 0.27
NFET_Y = 1.0
PFET_Y = 2.4
PAD_B_Y = PFET_Y + SMALL + 0.3
SWITCH_Y = PAD_B_Y + PAD + BAR_GAP
VDD_Y = PFET_Y + SMALL / 2


def gate_pad(sheet, x0, y):
    """A poly pad 0.33 wide from x0 and PAD tall from y, contacted up to met1. Returns the m1 box."""
    middle = x0 + 0.165
    sheet.box("poly", x0, y, x0 + 0.33, y + PAD)
    sheet.box("licon", middle - 0.085, y + 0.05, middle + 0.085, y + PAD - 0.05)
    sheet.box("li", middle - 0.165, y + 0.05, middle + 0.165, y + PAD - 0.05)
    sheet.box("mcon", middle - 0.085, y + 0.05, middle + 0.085, y + PAD - 0.05)
    sheet.box("npc", middle - 0.185, y - 0.05, middle + 0.185, y + PAD + 0.05)
    return sheet.box("m1", middle - 0.145, y + 0.02, middle + 0.145, y + PAD - 0.02)


def switch_slice(sheet, x, bit):
    """Complement and switch pair of one bit, with the trim gate poly at x.

    One poly runs from the complement's nfet through its pfet to the outa switch.
    Its pad sits between the nfet and the pfet, left of the gate, so that the
    complement's output passes it on met1 to the pad of the outb switch's gate.
    """
    width = dac.SWITCH_WIDTH * 2 ** bit

    # complement, source strips left, drain strips right
    sources, drains = [], []
    for y, kind in ((NFET_Y, "n"), (PFET_Y, "p")):
        sheet.box("diff", x - HALF - SD, y, x + HALF + SD, y + SMALL)
        sheet.box(implant(kind), x - HALF - SD - IMPLANT, y - 0.125, x + HALF + SD + 0.125, y + SMALL + 0.125)
        sources.append(strip(sheet, x - HALF - SD, y, SMALL)[0])
        drains.append(strip(sheet, x + HALF, y, SMALL, metal=True)[1])
    sheet.box("li", sources[0][0], TAP / 2, sources[0][2], sources[0][3])

    # n-tap left of the pfet, up to the vdd line
    tap_x = x - HALF - SD - GAP - TAP
    sheet.box("tap", tap_x, PFET_Y, tap_x + TAP, PFET_Y + SMALL)
    sheet.box("nsdm", tap_x - 0.125, PFET_Y - 0.125, tap_x + TAP + IMPLANT, PFET_Y + SMALL + 0.125)
    sheet.box("licon", tap_x + 0.12, VDD_Y - 0.085, tap_x + 0.29, VDD_Y + 0.085)
    sheet.box("li", tap_x, PFET_Y, sources[1][2], PFET_Y + SMALL)
    sheet.box("mcon", tap_x + 0.12, VDD_Y - 0.085, tap_x + 0.29, VDD_Y + 0.085)
    sheet.via(tap_x + TAP / 2, VDD_Y, "m1", "m2")

    # switch pair: outa, trim gate, bit, trim_b gate, outb
    lefts = [x - HALF - SD, x + HALF, x + 3 * HALF + SD]
    sheet.box("diff", lefts[0], SWITCH_Y, lefts[2] + SD, SWITCH_Y + width)
    sheet.box("nsdm", lefts[0] - 0.125, SWITCH_Y - 0.125, lefts[2] + SD + 0.125, SWITCH_Y + width + 0.125)
    metals = [strip(sheet, left, SWITCH_Y, width, metal=True)[1] for left in lefts]

    # trim gate and its pad
    sheet.box("poly", x - HALF, NFET_Y - CAP, x + HALF, SWITCH_Y + width + CAP)
    trim_pad = gate_pad(sheet, x - HALF - SD, NFET_Y + SMALL + BAR_GAP)

    # trim_b gate with its pad right of it, fed by the complement's output
    gate_b = x + HALF + SD
    sheet.box("poly", gate_b, PAD_B_Y, gate_b + 2 * HALF, SWITCH_Y + width + CAP)
    pad_b = gate_pad(sheet, gate_b, PAD_B_Y)
    sheet.box("m1", drains[0][0], drains[0][1], drains[0][2], pad_b[3])
    sheet.box("m1", drains[0][0], pad_b[1], pad_b[2], pad_b[3])

    return {"trim": centre(trim_pad), "strips": [left + SD / 2 for left in lefts], "metals": metals,
            "width": width, "well": (tap_x, x + HALF + SD)}


def always_on_slice(sheet, x):
    """The always-on unit's switch between always_on (left) and outb, gate on the vdd line."""
    width = dac.SWITCH_WIDTH
    lefts = [x - HALF - SD, x + HALF]
    sheet.box("diff", lefts[0], SWITCH_Y, lefts[1] + SD, SWITCH_Y + width)
    sheet.box("nsdm", lefts[0] - 0.125, SWITCH_Y - 0.125, lefts[1] + SD + 0.125, SWITCH_Y + width + 0.125)
    metals = [strip(sheet, left, SWITCH_Y, width, metal=True)[1] for left in lefts]
    sheet.box("poly", x - HALF, PAD_B_Y, x + HALF, SWITCH_Y + width + CAP)
    pad = gate_pad(sheet, x - 0.165, PAD_B_Y)
    sheet.via(x, centre(pad)[1], "m1", "m2")
    sheet.vline("m2", x, VDD_Y, centre(pad)[1], 0.2)
    return {"strips": [left + SD / 2 for left in lefts], "metals": metals, "width": width}


def drawn():
    sheet = Sheet("cw_trimdac")
    array = unit_array(sheet, TAP, TAP)
    top = array["top"] + TAP
    mirror_x = array["x1"] + 0.5
    columns = mirror_columns(mirror_x)
    mirror_x1 = columns[-1].next_tap + TAP
    risers = {"vdd": mirror_x1 + 1.0, "outa": mirror_x1 + 1.8, "outb": mirror_x1 + 2.6}
    right = risers["outb"] + 0.8 + TAP
    tap_ring(sheet, 0.0, 0.0, right, top)
    sheet.label("m1", "vss", TAP / 2, top / 2)

    # switch slices under the mirror, trim pins on the bottom edge
    first = mirror_x + 2.5
    slices = [switch_slice(sheet, first + bit * SLICE_PITCH, bit) for bit in range(dac.BITS)]
    always_on = always_on_slice(sheet, first + dac.BITS * SLICE_PITCH)
    sheet.box("nwell", slices[0]["well"][0] - 0.18, PFET_Y - 0.28, slices[-1]["well"][1] + 0.18, PFET_Y + SMALL + 0.18)
    sheet.hline("m2", VDD_Y, slices[0]["well"][0], right, 0.2)
    sheet.label("m2", "vdd", right - TAP / 2, VDD_Y)
    for bit, piece in enumerate(slices):
        x, y = piece["trim"]
        sheet.via(x, y, "m1", "m2")
        sheet.vline("m2", x, 0.0, y, 0.2)
        sheet.label("m2", f"trim{bit}", x, 0.2)

    # outa and outb lines above the switches, risers to the top edge
    outa_y = SWITCH_Y + slices[-1]["width"] + 0.6
    lines = {"outa": (outa_y, []), "outb": (outa_y + BUS_PITCH, [])}
    taps = [(piece, 0, "outa") for piece in slices] + [(piece, 2, "outb") for piece in slices] + [(always_on, 1, "outb")]
    for piece, index, net in taps:
        line_y, xs = lines[net]
        metal, x = piece["metals"][index], piece["strips"][index]
        sheet.box("m1", metal[0], metal[1], metal[2], line_y)
        sheet.via(x, line_y, "m1", "m2")
        xs.append(x)
    for net, (line_y, xs) in lines.items():
        sheet.hline("m2", line_y, min(xs), risers[net], 0.3)
        sheet.via(risers[net], line_y, "m2", "m3")
        sheet.vline("m3", risers[net], line_y, top, 0.4)
        sheet.label("m3", net, risers[net], top - 0.2)

    # reference stack on vbn over a tap strip that butts the array's last tap column
    ref_tap = lines["outb"][0] + 0.7
    ref_x = columns[0].gate[0] + 2.5
    ref_nets = ["mirror_gate"] + [f"reference_{k}" for k in range(1, dac.REFERENCE_SERIES)] + ["vss"]
    tap_box(sheet, array["x1"], ref_tap, ref_x + dac.REFERENCE_SERIES * (dac.REFERENCE_LENGTH + SD) + SD + 0.5,
            ref_tap + TAP)
    reference = mos_row(sheet, ref_x, ref_tap + TAP + 0.3 + END, dac.REFERENCE_WIDTH, dac.REFERENCE_LENGTH,
                        [("vbn", "bottom")] * dac.REFERENCE_SERIES, ref_nets)
    vss_strip = reference["strips"][-1]["m1"]
    sheet.box("m1", vss_strip[0], ref_tap, vss_strip[2], vss_strip[3])
    vbn_bar = reference["bars"][("vbn", "bottom")]
    vbn_y = centre(vbn_bar)[1]
    sheet.via(vbn_bar[2] - 0.2, vbn_y, "m1", "m2")
    sheet.hline("m2", vbn_y, vbn_bar[2] - 0.2, right, 0.3)
    sheet.label("m2", "vbn", right - TAP / 2, vbn_y)

    # mirror above the reference, mirror_gate from the reference drain to its bottom bar
    mirror_y = reference["diff"][3] + 0.34 + 0.18 + 0.3
    mirror = mirror_array(sheet, mirror_x, mirror_y)
    assert mirror["top"] + 2 * BUS_PITCH < top - TAP
    gate_x, gate_y = reference["strips"][0]["x"], centre(reference["strips"][0]["m1"])[1]
    sheet.via(gate_x, gate_y, "m1", "m2")
    sheet.vline("m2", gate_x, gate_y, mirror["bar_y"], 0.3)
    sheet.via(gate_x, mirror["bar_y"], "m1", "m2")

    # vdd up the right side to the mirror's bottom tap row
    sheet.via(risers["vdd"], VDD_Y, "m2", "m3")
    sheet.vline("m3", risers["vdd"], VDD_Y, mirror["tap_y"], 0.4)
    sheet.box("m1", mirror["x1"] - 0.2, mirror["tap_y"] - 0.2, risers["vdd"] + 0.3, mirror["tap_y"] + 0.2)
    sheet.via(risers["vdd"], mirror["tap_y"], "m1", "m3")

    # Drain collectors run on met4 along the bottom of the array and on over the
    # switches, mid-node collectors along the top join the columns of a bit, and
    # the diode units' drains drop onto the bottom unit_gate bars.
    stacks = array["stacks"]
    drops = {f"bit{bit}": (slices[bit]["strips"][1], slices[bit]["width"]) for bit in range(dac.BITS)}
    drops["always_on"] = (always_on["strips"][0], always_on["width"])
    drain_y = {net: 1.2 + index * BUS_PITCH for index, net in enumerate(["always_on"] + [f"bit{bit}" for bit in range(dac.BITS)])}
    columns_of = {}
    for column, net in stacks.buses:
        columns_of.setdefault(net, []).append(column)
    shared = [mid for _, mid in UNIT_NETS.values() if len(columns_of[mid]) > 1]
    mid_y = {net: array["active"][1] + 0.8 + index * BUS_PITCH for index, net in enumerate(shared)}
    assert max(mid_y.values()) < top - TAP / 2
    ends = {"unit_gate": array["bar_y"], **drain_y, **mid_y}
    for (column, net), x in stacks.buses.items():
        ys = stacks.stubs[(column, net)] + ([ends[net]] if net in ends else [])
        if net == "unit_gate":
            sheet.via(x, array["bar_y"], "m1", "m3")
        sheet.vline("m3", x, min(ys), max(ys), 0.3)
    for net, y in list(drain_y.items()) + list(mid_y.items()):
        xs = [x for (column, name), x in stacks.buses.items() if name == net]
        if net in drops:
            drop_x, width = drops[net]
            strip_y = min(max(y, SWITCH_Y + 0.21), SWITCH_Y + width - 0.21)
            sheet.vline("m3", drop_x, y, strip_y, 0.3)
            sheet.via(drop_x, strip_y, "m1", "m3")
            xs.append(drop_x)
        collector(sheet, y, xs)

    # mirror buses: mirror_gate down to the bottom bar, unit_gate down to a line
    # into the array's diode bus, mid-nodes up to their collectors
    mirror_stacks = mirror["stacks"]
    unit_gate_y = mirror_y - 0.4
    mirror_mid_y = {"mirror_in_1": mirror["top"] + 0.4, "mirror_out_1": mirror["top"] + 0.4 + BUS_PITCH}
    unit_gate_xs = []
    for (column, net), x in mirror_stacks.buses.items():
        ys = list(mirror_stacks.stubs[(column, net)])
        if net == "mirror_gate":
            ys.append(mirror["bar_y"])
            sheet.via(x, mirror["bar_y"], "m1", "m3")
        elif net == "unit_gate":
            ys.append(unit_gate_y)
            unit_gate_xs.append(x)
        else:
            ys.append(mirror_mid_y[net])
        sheet.vline("m3", x, min(ys), max(ys), 0.3)
    for net, y in mirror_mid_y.items():
        collector(sheet, y, [x for (column, name), x in mirror_stacks.buses.items() if name == net])
    diode_column = max(column for column, net in stacks.buses if net == "unit_gate")
    assert min(stacks.stubs[(diode_column, "unit_gate")]) > unit_gate_y > array["bar_y"]
    collector(sheet, unit_gate_y, unit_gate_xs + [stacks.buses[(diode_column, "unit_gate")]])
    return sheet


def main(argv):
    write(drawn(), argv[1] if len(argv) > 1 else "build/gds")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
