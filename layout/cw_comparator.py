"""Draws cw_comparator, inputs on the left edge and dout on the right."""

import sys

from kit import Sheet, centre, mos_row, strip_via, tap_box, tap_ring, write

UNIT = 2.0    # pfet_01v8_lvt unit, w = l = 2


def comparator():
    """Input pair and sinks at the bottom, the PMOS latch and gain rows in one nwell above, inverter on the right."""
    sheet = Sheet("cw_comparator")
    width, height = 37.0, 25.5

    # sinks: tail and gain-stage sink, one w=1 l=4 unit each, sources shared on vss
    sinks = mos_row(sheet, 4.0, 2.0, 1.0, 4.0, [("vbn", "top"), ("vbn", "top")], ["common", "vss", "drive"])
    sheet.label("m1", "vbn", *centre(sinks["bars"][("vbn", "top")]))
    ground = sinks["strips"][1]["m1"]
    sheet.box("m1", ground[0], 0.41, ground[2], ground[3])

    # input pair: dummy A | B dummy, one w=8 finger a side
    # One finger keeps the 8 um device's model bin, and the cut lets both dummies
    # sit on common, away from the latch nodes.
    pieces = [
        ([("tie", "top"), ("inp", "top")], ["common", "common", "left"]),
        ([("inn", "bottom"), ("tie", "top")], ["right", "common", "common"]),
    ]
    rows = []
    x = 4.0
    for gates, nets in pieces:
        rows.append(mos_row(sheet, x, 5.5, 8.0, 1.0, gates, nets))
        x = rows[-1]["diff"][2] + 1.0
    px0, py0 = rows[0]["diff"][:2]
    px1, py1 = rows[-1]["diff"][2:]
    sheet.box("nsdm", px0 - 0.125, py0 - 0.125, px1 + 0.125, py1 + 0.125)

    # common bus down to the tail sink's drain
    common_y = py0 + 1.0
    xs = [strip_via(sheet, row, index, common_y)
          for row, (_, nets) in zip(rows, pieces) for index, name in enumerate(nets) if name == "common"]
    tail_x = sinks["strips"][0]["x"]
    sink_y = (sinks["diff"][1] + sinks["diff"][3]) / 2
    sheet.hline("m2", common_y, min(xs + [tail_x]), max(xs), 0.3)
    sheet.via(tail_x, sink_y, "m1", "m2")
    sheet.vline("m2", tail_x, sink_y, common_y, 0.3)

    # inputs from the left edge
    for net, bar in (("inp", rows[0]["bars"][("inp", "top")]), ("inn", rows[1]["bars"][("inn", "bottom")])):
        bar_y = (bar[1] + bar[3]) / 2
        sheet.hline("m2", bar_y, 0.0, 1.6, 0.4)
        sheet.via(1.6, bar_y, "m1", "m2")
        sheet.hline("m1", bar_y, 1.6, bar[0] + 0.2, 0.23)
        sheet.label("m2", net, 0.2, bar_y)

    # latch row: end dummies on vdd apart, then d c c a a b b d d c
    # a, b are the diodes XM4, XM5 and c, d the cross devices XM6, XM7. Each centroid
    # sits within one unit of the row's centre and the row is mirror symmetric, so
    # the 3 to 2 ratio that sets the hysteresis is the same on both sides.
    latch_y = 16.5
    gate_of = {"a": "left", "b": "right", "c": "left", "d": "right"}
    order = "dccaabbddc"
    latch_gates = [(gate_of[unit], "bottom" if gate_of[unit] == "left" else "top") for unit in order]
    latch_nets = ["left", "vdd", "right", "vdd", "left", "vdd", "right", "vdd", "left", "vdd", "right"]
    left_dummy = mos_row(sheet, 2.0, latch_y, UNIT, UNIT, [("tie", "top")], ["vdd", "vdd"], kind="p")
    latch_x = left_dummy["diff"][2] + 0.5
    latch = mos_row(sheet, latch_x, latch_y, UNIT, UNIT, latch_gates, latch_nets, kind="p")
    right_dummy = mos_row(sheet, latch["diff"][2] + 0.5, latch_y, UNIT, UNIT, [("tie", "top")], ["vdd", "vdd"], kind="p")
    lx0, ly0 = left_dummy["diff"][:2]
    lx1, ly1 = right_dummy["diff"][2:]
    sheet.box("psdm", lx0 - 0.125, ly0 - 0.125, lx1 + 0.125, ly1 + 0.125)
    sheet.box("lvtn", lx0 + 0.11, ly0 - 0.18, lx1 - 0.11, ly1 + 0.18)

    left_x, right_x = rows[0]["strips"][2]["x"], rows[1]["strips"][0]["x"]
    latch_buses = {"left": latch_y + 0.4, "vdd": latch_y + 1.0, "right": latch_y + 1.6}
    for net, bus_y in latch_buses.items():
        xs = [strip_via(sheet, latch, index, bus_y) for index, name in enumerate(latch_nets) if name == net]
        if net == "vdd":
            xs += [strip_via(sheet, row, index, bus_y) for row in (left_dummy, right_dummy) for index in (0, 1)]
        if net == "right":
            xs.append(right_x)
        sheet.hline("m2", bus_y, min(xs), max(xs), 0.3)

    # latch nodes down to the pair drains on met3
    for net, column in (("left", left_x), ("right", right_x)):
        sheet.via(column, py0 + 4.5, "m1", "m3")
        sheet.via(column, latch_buses[net], "m2", "m3")
        sheet.vline("m3", column, py0 + 4.5, latch_buses[net], 0.3)

    # left gates from the bus to the bottom bar
    left_bar = latch["bars"][("left", "bottom")]
    bar_x = latch["strips"][4]["x"]
    bar_y = (left_bar[1] + left_bar[3]) / 2
    sheet.via(bar_x, bar_y, "m1", "m2")
    sheet.vline("m2", bar_x, bar_y, latch_buses["left"], 0.3)

    # n-tap strip between the latch and the gain row
    tap_y = latch["top"] + 0.53
    tap_box(sheet, 1.5, tap_y, 35.5, tap_y + 0.41, kind="n")
    tap_middle = tap_y + 0.205
    sheet.label("m1", "vdd", 35.0, tap_middle)
    vdd_x = left_dummy["strips"][0]["x"]
    sheet.via(vdd_x, tap_middle, "m1", "m2")
    sheet.vline("m2", vdd_x, latch_buses["vdd"], tap_middle, 0.3)

    # gain device XM8: eight units on right with end dummies, drains on drive
    gain_y = tap_y + 0.41 + 0.5 + 0.67
    gain_gates = [("tie", "top")] + [("right", "bottom")] * 8 + [("tie", "top")]
    gain_nets = ["vdd", "vdd"] + ["drive", "vdd"] * 4 + ["vdd"]
    gain = mos_row(sheet, latch_x, gain_y, UNIT, UNIT, gain_gates, gain_nets, lvt=True, kind="p")
    gain_buses = {"drive": gain_y + 0.5, "vdd": gain_y + 1.5}
    for net, bus_y in gain_buses.items():
        xs = [strip_via(sheet, gain, index, bus_y) for index, name in enumerate(gain_nets) if name == net]
        sheet.hline("m2", bus_y, min(xs), max(xs), 0.3)
    supply_x = gain["strips"][0]["x"]
    sheet.via(supply_x, tap_middle, "m1", "m2")
    sheet.vline("m2", supply_x, tap_middle, gain_buses["vdd"], 0.3)

    # right node: latch bus up through the top bar to the gain gates
    riser_x = latch["strips"][6]["x"]
    top_bar, gain_bar = latch["bars"][("right", "top")], gain["bars"][("right", "bottom")]
    sheet.via(riser_x, (top_bar[1] + top_bar[3]) / 2, "m1", "m2")
    sheet.via(riser_x, (gain_bar[1] + gain_bar[3]) / 2, "m1", "m2")
    sheet.vline("m2", riser_x, latch_buses["right"], (gain_bar[1] + gain_bar[3]) / 2, 0.3)

    # output inverter, one poly bar shared by both gates
    inverter_x = 33.5
    pull_down = mos_row(sheet, inverter_x, 14.0, 0.5, 0.5, [("drive", "top")], ["vss", "dout"])
    pull_up = mos_row(sheet, inverter_x, 15.51, 1.0, 0.5, [("drive", "bottom")], ["vdd", "dout"], kind="p")
    source = pull_down["strips"][0]["m1"]
    sheet.box("m1", source[0], 0.41, source[2], source[3])
    source = pull_up["strips"][0]["m1"]
    sheet.box("m1", source[0], source[1], source[2], tap_y + 0.41)
    out_x = pull_down["strips"][1]["x"]
    down_y = (pull_down["diff"][1] + pull_down["diff"][3]) / 2
    up_y = (pull_up["diff"][1] + pull_up["diff"][3]) / 2
    sheet.via(out_x, down_y, "m1", "m2")
    sheet.via(out_x, up_y, "m1", "m2")
    sheet.vline("m2", out_x, down_y, up_y, 0.3)
    sheet.hline("m2", up_y, out_x, width, 0.3)
    sheet.label("m2", "dout", width - 0.2, up_y)

    # drive: gain drains and the sink drain on met3, over to the inverter gate on met1
    drive_x = sinks["strips"][2]["x"]
    gate_bar = pull_up["bars"][("drive", "bottom")]
    gate_y = (gate_bar[1] + gate_bar[3]) / 2
    sheet.via(drive_x, sink_y, "m1", "m3")
    sheet.via(drive_x, gain_buses["drive"], "m2", "m3")
    sheet.vline("m3", drive_x, sink_y, gain_buses["drive"], 0.3)
    sheet.via(drive_x, gate_y, "m1", "m3")
    sheet.hline("m1", gate_y, drive_x, gate_bar[0] + 0.1, 0.23)

    # nwell over the PMOS rows, the tap and the pull-up
    sheet.box("nwell", 1.0, 15.0, 36.0, 24.5)

    tap_ring(sheet, 0.0, 0.0, width, height)
    sheet.label("m1", "vss", 0.2, height / 2)
    return sheet


def main(argv):
    write(comparator(), argv[1] if len(argv) > 1 else "build/gds")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
