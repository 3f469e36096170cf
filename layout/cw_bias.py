"""Draws cw_bias, the reference diode, the cascode-bias string and the bias decoupling, with vbn and vbnc on the right edge."""

import sys

from kit import SD, Sheet, centre, mos_row, resistor_group, tap_box, tap_ring, write

SEGMENTS = 5
SEGMENT_LENGTH = 68.0

# Joint k of the string is the node after k segments counted from ibias, so vbnc
# sits one segment below the pin and vbn at the far end. Odd joints lie on the
# right-hand heads, where the risers are.
TAPS = {"vbnc": 1, "vbn": 5}


def joint_head(heads, joint):
    """Right-hand head of the string at a joint, given the heads of the segments in string order."""
    assert joint % 2 == 1, "only the joints on the right-hand heads reach the risers"
    return heads[joint - 1][1]


def bias():
    """String along x at the bottom, diode and MOS decoupling above it, risers on the right."""
    sheet = Sheet("cw_bias")
    s0 = 1.5
    t0 = 0.41 + 1.5
    pitch = 1.0
    s_end = s0 + 4.16 + SEGMENT_LENGTH
    right = s_end + 3.0
    vbnc_x, vbn_x = s_end + 0.8, s_end + 1.8

    # string: dummy, R5 up to R1, dummy, from the bottom
    group = resistor_group(sheet, s0, t0, 0.35, SEGMENT_LENGTH, pitch, SEGMENTS + 2, "x")
    string = group[SEGMENTS:0:-1]
    string_top = t0 + (SEGMENTS + 1) * pitch + 0.35

    # serpentine joins, R1 running left to right from ibias
    for joint in range(1, SEGMENTS):
        end = 1 if joint % 2 == 1 else 0
        upper, lower = string[joint - 1][end], string[joint][end]
        sheet.box("m1", upper[0], lower[1], upper[2], upper[3])

    # tap strip between the string and the devices
    tap_y = string_top + 1.5
    tap_top = tap_y + 0.41
    device_y = tap_top + 1.37

    # decoupling: two vbnc units with their bar facing the string, one vbn unit
    vbnc_caps = mos_row(sheet, 3.0, device_y, 10.0, 10.0, [("vbnc", "bottom")] * 2, ["vss"] * 3)
    vbn_cap = mos_row(sheet, vbnc_caps["diff"][2] + 2.0, device_y, 10.0, 10.0, [("vbn", "top")], ["vss"] * 2)

    # reference diode between two dummies, each on its own diffusion so that both
    # dummies sit wholly on vss and fold into one instance
    pieces = [([("tie", "top")], ["vss", "vss"]), ([("vbn", "top")], ["vss", "vbn"]), ([("tie", "top")], ["vss", "vss"])]
    piece_width = 4.0 + 2 * SD
    x = s_end - 1.0 - 3 * piece_width - 2 * 0.4
    diode_rows = []
    for gates, nets in pieces:
        diode_rows.append(mos_row(sheet, x, device_y, 2.0, 4.0, gates, nets))
        x = diode_rows[-1]["diff"][2] + 0.4
    first, last = diode_rows[0]["diff"], diode_rows[-1]["diff"]
    sheet.box("nsdm", first[0] - 0.125, first[1] - 0.125, last[2] + 0.125, last[3] + 0.125)
    diode = diode_rows[1]

    top = vbn_cap["top"] + 0.7 + 0.41
    tap_ring(sheet, 0.0, 0.0, right, top)
    tap_box(sheet, 0.41, tap_y, right - 0.41, tap_top)
    sheet.label("m1", "vss", 0.2, top / 2)

    # vss strips: down to the tap strip, or up to the ring where the bar faces down
    rows = [(vbn_cap, ["vss", "vss"])] + [(row, nets) for row, (_, nets) in zip(diode_rows, pieces)]
    for row, nets in rows:
        for strip, net in zip(row["strips"], nets):
            if net == "vss":
                box = strip["m1"]
                sheet.box("m1", box[0], tap_y, box[2], box[3])
    for strip in vbnc_caps["strips"]:
        box = strip["m1"]
        sheet.box("m1", box[0], box[1], box[2], top - 0.2)

    # dummy segments on vss, the bottom one to the ring and the top one to the tap strip
    for head in group[0]:
        sheet.box("m1", head[0], 0.0, head[2], head[3])
    for head in group[-1]:
        sheet.box("m1", head[0], head[1], head[2], tap_top)

    # ibias at the start of R1, out to the left edge
    ix, iy = centre(string[0][0])
    sheet.via(ix, iy, "m1", "m2")
    sheet.hline("m2", iy, 0.0, ix, 0.32)
    sheet.label("m2", "ibias", 0.2, iy)

    # vbnc: riser on met2 to a line under the devices that runs to the right edge
    vbnc_bar = vbnc_caps["bars"][("vbnc", "bottom")]
    vbnc_y = (vbnc_bar[1] + vbnc_bar[3]) / 2
    hx, hy = centre(joint_head(string, TAPS["vbnc"]))
    sheet.via(hx, hy, "m1", "m2")
    sheet.hline("m2", hy, hx, vbnc_x, 0.32)
    sheet.vline("m2", vbnc_x, hy, vbnc_y, 0.32)
    gate_xs = [vbnc_caps["strips"][gate]["x"] + (SD + 10.0) / 2 for gate in range(2)]
    for gate_x in gate_xs:
        sheet.via(gate_x, vbnc_y, "m1", "m2")
    sheet.hline("m2", vbnc_y, gate_xs[0], right, 0.32)
    sheet.label("m2", "vbnc", right - 0.2, vbnc_y)

    # vbn: the string's end, the diode's gate and drain and the vbn unit, on met3
    hx, hy = centre(joint_head(string, TAPS["vbn"]))
    sheet.via(hx, hy, "m1", "m3")
    sheet.hline("m3", hy, hx, vbn_x, 0.3)
    diode_bar = diode["bars"][("vbn", "top")]
    drain = diode["strips"][1]["m1"]
    sheet.box("m1", drain[0], drain[1], drain[2], diode_bar[3])
    link_y = (diode_bar[1] + diode_bar[3]) / 2
    sheet.hline("m1", link_y, diode_bar[0] + 0.2, vbn_x, 0.23)
    sheet.via(vbn_x, link_y, "m1", "m3")
    cap_bar = vbn_cap["bars"][("vbn", "top")]
    cap_x, cap_y = centre(cap_bar)
    sheet.via(cap_x, cap_y, "m1", "m3")
    sheet.vline("m3", vbn_x, hy, cap_y, 0.3)
    sheet.hline("m3", cap_y, cap_x, right, 0.3)
    sheet.label("m3", "vbn", right - 0.2, cap_y)

    # vdd has no device here and passes over the top of the ring on met2
    sheet.box("m2", 0.0, top - 0.41, right, top)
    sheet.label("m2", "vdd", 0.2, top - 0.2)

    return sheet


def main(argv):
    write(bias(), argv[1] if len(argv) > 1 else "build/gds")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
