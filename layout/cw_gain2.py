"""Draws cw_gain2, the second gain stage, inputs on the left edge and outputs on the right."""

import sys

from kit import Sheet, cascoded_tail, centre, load_pair, mos_row, resistor_group, strip_via, tap_box, tap_ring, write


def gain2():
    """Input pair as a common-centroid quad, cascoded tail below it, loads interdigitated above."""
    sheet = Sheet("cw_gain2")
    segments = 6
    load_length = 50.0
    pitch = 1.0

    # input pair: dummy A | B B | A dummy, fingers of w=10
    # Fingers of 10 um keep the 20 um device's model bin. Two fingers a side can't
    # share one diffusion with the dummies on tail, so the row is cut in three and
    # each output keeps two outer drain strips.
    pieces = [
        ([("tie", "top"), ("inp", "top")], ["tail", "tail", "outn"]),
        ([("inn", "bottom"), ("inn", "bottom")], ["outp", "tail", "outp"]),
        ([("inp", "top"), ("tie", "top")], ["outn", "tail", "tail"]),
    ]
    pair_y = 12.7
    rows = []
    x = 3.0
    for gates, nets in pieces:
        rows.append(mos_row(sheet, x, pair_y, 10.0, 1.0, gates, nets, lvt=True))
        x = rows[-1]["diff"][2] + 1.0
    px0, py0 = rows[0]["diff"][:2]
    px1, py1 = rows[-1]["diff"][2:]
    sheet.box("nsdm", px0 - 0.125, py0 - 0.125, px1 + 0.125, py1 + 0.125)
    pair_top, pair_bottom = rows[0]["top"], rows[0]["bottom"]
    middle = (px0 + px1) / 2

    buses = {"tail": py0 + 1.0, "outp": py0 + 4.5, "outn": py0 + 8.0}
    columns = {}
    for net, bus_y in buses.items():
        xs = [strip_via(sheet, row, index, bus_y)
              for row, (_, nets) in zip(rows, pieces) for index, name in enumerate(nets) if name == net]
        columns[net] = xs
        sheet.hline("m2", bus_y, min(xs), max(xs), 0.5)

    # gate bars: the two inp bars joined over the middle piece
    left_bar, right_bar = rows[0]["bars"][("inp", "top")], rows[-1]["bars"][("inp", "top")]
    inp_bar = sheet.box("m1", left_bar[0], left_bar[1], right_bar[2], right_bar[3])
    inn_bar = rows[1]["bars"][("inn", "bottom")]

    # inputs from the left edge
    for net, bar in (("inp", inp_bar), ("inn", inn_bar)):
        bar_y = (bar[1] + bar[3]) / 2
        sheet.hline("m2", bar_y, 0.0, 1.6, 0.4)
        sheet.via(1.6, bar_y, "m1", "m2")
        sheet.hline("m1", bar_y, 1.6, bar[0] + 0.2, 0.23)
        sheet.label("m2", net, 0.2, bar_y)

    tail_tap = cascoded_tail(sheet, middle, pair_bottom, buses["tail"])

    # loads: dummy, A B B A A B B A A B B A, dummy, along x above the pair
    tap_y = pair_top + 0.7
    load_t0 = tap_y + 0.41 + 1.5
    load_s0 = 3.4
    count = 2 * segments + 2
    heads = resistor_group(sheet, load_s0, load_t0, 0.35, load_length, pitch, count, "x")
    right = max(load_s0 + 4.16 + load_length, px1 + 1.0) + 1.6
    top = load_t0 + (count - 1) * pitch + 0.35 + 1.6

    # ring, and tap strips under the tail and between the pair and the loads
    tap_ring(sheet, 0.0, 0.0, right, top)
    tap_box(sheet, 0.41, tap_y, right - 0.41, tap_y + 0.41)
    tap_box(sheet, 0.41, tail_tap - 0.41, right - 0.41, tail_tap)
    sheet.label("m1", "vss", right - 0.2, (tap_y + top) / 2)

    loads, members = load_pair(sheet, heads, segments, tap_y, top)

    # outputs down to the pair buses on met3, and along the buses to the right edge
    for half, net in (("A", "outn"), ("B", "outp")):
        hx, hy = centre(loads[members[half][-1]][0])
        column = columns[net][0]
        sheet.via(hx, hy, "m1", "m2")
        sheet.hline("m2", hy, hx, column, 0.32)
        sheet.via(column, hy, "m2", "m3")
        sheet.via(column, buses[net], "m2", "m3")
        sheet.vline("m3", column, hy, buses[net], 0.3)
        sheet.hline("m2", buses[net], max(columns[net]), right, 0.5)
        sheet.label("m2", net, right - 0.2, buses[net])

    return sheet


def main(argv):
    write(gain2(), argv[1] if len(argv) > 1 else "build/gds")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
