"""Draws cw_detpair, the signal and replica detectors with their gate bias and supply filter."""

import sys

from kit import BAR, BAR_GAP, Sheet, cap_rows, centre, mim_pair, mim_top, mos_row, resistor_group, strip_via, tap_box, tap_ring, write

# supply filter of the gate bias
FILTER_SEGMENTS = 2      # K, res_high_po segments of 29 kohm from vdd to gate_supply
FILTER_UNITS = 12        # N, l=20 MOS capacitor fingers on gate_supply
FILTER_WIDTH = 28.0      # finger width, LU.2 fails at 28.3 in the middle of the finger

# rf_bias and rep_gate decoupling, one square MIM each, 5.3 pF at tt
DECOUPLING_SIDE = 51.315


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
    write(detpair(), argv[1] if len(argv) > 1 else "build/gds")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
