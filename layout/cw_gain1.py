"""Draws cw_gain1, the first gain stage, with its inputs at the heights of cw_detpair's outputs."""

import sys

import cw_detpair
from kit import Sheet, cascoded_tail, centre, load_pair, mos_row, resistor_group, strip_via, tap_box, tap_ring, write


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

    tail_tap = cascoded_tail(sheet, (px0 + px1) / 2, pair["bottom"], buses["tail"])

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

    loads, members = load_pair(sheet, heads, segments, tap_y, top)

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
