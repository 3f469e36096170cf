"""Draws cw_gain1, the first gain stage, with its inputs at the heights of cw_detpair's outputs."""

import sys

import cw_detpair
from kit import Sheet, centre, mos_row, resistor_group, strip_via, tap_box, tap_ring, write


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


def main(argv):
    pair = cw_detpair.detpair()
    write(gain1(cw_detpair.port_heights(pair)), argv[1] if len(argv) > 1 else "build/gds")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
