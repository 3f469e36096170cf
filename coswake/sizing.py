"""First-cut sizing of every block from the gm/ID tables.

Each device gets its current, its inversion level (gm/ID) and its length from the
budget it serves; the tables give the width. The cell's own width is printed beside
it, together with the gm/ID that the cell's width gives at that current. The
tables are at tt, 27 C, |VDS| = 0.9 V and VSB = 0, so a source follower or a
cascode, whose source sits well above its bulk, needs more width in the cell than
the table says.
"""

import argparse
import pathlib
import re
import sys
from dataclasses import dataclass

import numpy as np

from coswake import gmid

CELLS = pathlib.Path(__file__).resolve().parents[1] / "cells"


@dataclass(frozen=True)
class Device:
    cell: str
    name: str
    flavour: str
    role: str
    current: float      # A, drain current of one device
    gm_id: float        # 1/V, target inversion level
    length: float       # um, one device (a stack of n in series acts as n times longer)
    budget: str
    series: int = 1


# Bench current 1 uA. Sinks copy the W = 2 um, L = 4 um reference at 1 uA per unit.
DEVICES = [
    Device("cw_bias", "XM1", "nfet_01v8", "reference diode", 1e-6, 14.4, 4,
           "bias 1.5 uA: moderate inversion, 0.14 V saturation for every sink"),

    Device("cw_detpair", "XM1", "nfet_01v8_lvt", "signal follower", 0.59e-6, 27.5, 1,
           "detector 1.2 uA: weak inversion for the square law, 60 um2 for 1 mV offset"),
    Device("cw_detpair", "XM2", "nfet_01v8_lvt", "replica follower", 0.59e-6, 27.5, 1,
           "detector 1.2 uA: matches the signal follower"),
    Device("cw_detpair", "XM3", "nfet_01v8", "follower sink device", 0.295e-6, 14.6, 16,
           "detector 1.2 uA: two w=2 l=16 devices per sink, dI/I sigma 0.5%"),

    Device("cw_trimdac", "XM1", "nfet_01v8", "reference copy", 0.22e-6, 14.8, 4,
           "trim 0.65 uA: 4 reference units in series for about 1/4.5", series=4),
    Device("cw_trimdac", "XM5", "pfet_01v8", "reference mirror", 6.25e-9, 17.2, 10,
           "trim 0.65 uA: 37 diode units to 1, weak inversion, 40 um2 a unit for the ratio sigma",
           series=2),
    Device("cw_trimdac", "XM23", "nfet_01v8", "DAC unit", 6.25e-9, 22, 16,
           "trim 0.65 uA: 64 units of 6.25 nA, 32 um2 each for 1.4% sigma", series=2),

    Device("cw_gain1", "XM1", "nfet_01v8_lvt", "input pair", 0.97e-6, 26, 1.5,
           "gain1 2.0 uA: gm 27 uS per side for a gain of 7.5 with 300 kohm loads"),
    Device("cw_gain1", "XM3", "nfet_01v8", "tail cascode", 1.94e-6, 19.5, 1,
           "gain1 2.0 uA: RSS above 2 Mohm at the lowest input level"),
    Device("cw_gain1", "XM4", "nfet_01v8", "tail sink unit", 0.97e-6, 14, 4,
           "gain1 2.0 uA: two reference units"),

    Device("cw_gain2", "XM1", "nfet_01v8_lvt", "input pair", 0.97e-6, 25, 1,
           "gain2 2.0 uA: gain of 7, 20 um2 (0.25 mV referred to gain1's input)"),
    Device("cw_gain2", "XM3", "nfet_01v8", "tail cascode", 1.94e-6, 19.5, 1,
           "gain2 2.0 uA: same tail as gain1"),

    Device("cw_comparator", "XM1", "nfet_01v8", "input pair", 0.23e-6, 24, 1,
           "comparator 1.0 uA: standard Vt keeps the common source low"),
    Device("cw_comparator", "XM3", "nfet_01v8", "tail", 0.46e-6, 15, 4,
           "comparator 1.0 uA: half a reference unit"),
    Device("cw_comparator", "XM4", "pfet_01v8_lvt", "load unit", 0.12e-6, 15.5, 2,
           "comparator 1.0 uA: 2 diode and 3 cross-coupled units set the hysteresis"),
]

_INSTANCE = re.compile(r"^(X\w+)\s.*?\s(sky130_fd_pr__\w+)\s.*?\bw=([\d.eE+-]+)\s+l=([\d.eE+-]+)", re.I)


def cell_devices(cell):
    """Instance name to (model, W, L) as drawn in cells/CELL.sp."""
    path = CELLS / f"{cell}.sp"
    devices = {}
    for line in path.read_text().splitlines():
        match = _INSTANCE.match(line.strip())
        if match:
            name, model, width, length = match.groups()
            devices[name.upper()] = (model, float(width), float(length))
    return devices


def gm_id_at(table, current_density, length):
    """gm/ID on the table's branch for a drain current per um of width."""
    branch = table.branch(length)
    density = np.log(branch["id_w_a_per_um"])
    order = np.argsort(density)
    value = np.log(current_density)
    if not density[order][0] <= value <= density[order][-1]:
        raise ValueError(f"{current_density:.3g} A/um is outside the L = {length} um branch")
    return float(np.interp(value, density[order], branch["gm_id_per_v"][order]))


def rows():
    tables = {}
    drawn = {}
    for device in DEVICES:
        table = tables.setdefault(device.flavour, gmid.load(device.flavour))
        devices = drawn.setdefault(device.cell, cell_devices(device.cell))
        if device.name.upper() not in devices:
            raise KeyError(f"{device.cell} has no device {device.name}")
        model, width, length = devices[device.name.upper()]
        if model != f"sky130_fd_pr__{device.flavour}":
            raise ValueError(f"{device.cell} {device.name} is {model}, not {device.flavour}")

        # a stack of n equal devices is read as one device n times longer, nearest table length
        effective = length * device.series
        table_length = min(table.lengths, key=lambda l: abs(np.log(l / effective)))
        sized = table.width(device.current, device.gm_id, table_length)
        scale = effective / table_length
        yield {
            "device": device,
            "table_length": table_length,
            "table_width": sized * scale,
            "cell_width": width,
            "cell_length": length,
            "cell_gm_id": gm_id_at(table, device.current / width * scale, table_length),
        }


def main(argv=None):
    argparse.ArgumentParser(prog="python3 -m coswake.sizing", description=__doc__).parse_args(argv)
    header = (f"{'cell':<14}{'device':<7}{'flavour':<15}{'role':<20}{'I (nA)':>8}{'gm/ID':>7}"
              f"{'L (um)':>9}{'W table':>9}{'W cell':>8}{'gm/ID cell':>11}  budget")
    print(header)
    print("-" * len(header))
    try:
        for row in rows():
            device = row["device"]
            length = f"{row['cell_length']:g}" + (f"x{device.series}" if device.series > 1 else "")
            print(f"{device.cell:<14}{device.name:<7}{device.flavour:<15}{device.role:<20}"
                  f"{device.current * 1e9:>8.1f}{device.gm_id:>7.1f}{length:>9}"
                  f"{row['table_width']:>9.2f}{row['cell_width']:>8.2f}{row['cell_gm_id']:>11.1f}  "
                  f"{device.budget}")
    except (KeyError, ValueError, FileNotFoundError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
