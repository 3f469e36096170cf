"""gm/ID tables of the kit's transistors, built with ngspice and read back by interpolation."""

import argparse
import csv
import math
import os
import pathlib
import shutil
import subprocess
import sys
import tempfile

import numpy as np

DATA_DIR = pathlib.Path(__file__).resolve().parent / "data"

WIDTH_UM = 10.0
VDS = 0.9
VGS_STOP = 1.8
VGS_STEP = 0.01
CORNER = "tt"
TEMPERATURE = 27

# polarity and channel lengths (um) per device
DEVICES = {
    "nfet_01v8_lvt": ("n", (0.35, 0.5, 1.0, 1.5, 2.0, 3.0, 4.0, 8.0)),
    "nfet_01v8": ("n", (0.15, 0.5, 1.0, 2.0, 4.0, 8.0)),
    "pfet_01v8": ("p", (0.15, 0.5, 1.0, 2.0, 4.0, 8.0)),
    "pfet_01v8_lvt": ("p", (0.35, 0.5, 1.0, 2.0, 4.0, 8.0)),
}

COLUMNS = ("l_um", "vgs_v", "id_w_a_per_um", "gm_id_per_v", "gds_id_per_v", "gm_gds", "cgg_w_f_per_um")

MODEL_FILES = (
    "continuous/parameters_fet_{corner}.spice",
    "continuous/parameters_res_nom.spice",
    "continuous/parameters_cap_nom.spice",
    "continuous/models_global.spice",
    "continuous/models_fet.spice",
    "continuous/models_bjt.spice",
    "continuous/models_diodes.spice",
    "continuous/models_resistors.spice",
    "continuous/models_capacitors.spice",
    "corners/{corner}.spice",
    "corners/{corner}/specialized_cells.spice",
    "rescap/res_typical__cap_typical.spice",
    "rescap/res_typical__cap_typical__lin.spice",
)

BUILD_COMMAND = "python3 -m coswake.gmid build"


def pdk_root():
    return pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def model_header(corner=CORNER, root=None):
    combined = pathlib.Path(root or pdk_root()) / "sky130A" / "libs.tech" / "combined"
    lines = [
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
    ]
    for name in MODEL_FILES:
        path = combined / name.format(corner=corner)
        if not path.is_file():
            raise FileNotFoundError(f"model file {path} not found (check PDK_ROOT)")
        lines.append(f".include {path}")
    return "\n".join(lines)


def _probe(index, device):
    return f"@m.xm{index}.msky130_fd_pr__{device}"


def sweep_deck(device, result_file, root=None):
    """DC deck that sweeps VGS for every length of one device in a single run."""
    if device not in DEVICES:
        raise ValueError(f"unknown device {device!r}, expected one of {', '.join(DEVICES)}")
    polarity, lengths = DEVICES[device]
    sign = 1 if polarity == "n" else -1
    diffusion = 0.29 * WIDTH_UM
    perimeter = 2 * (WIDTH_UM + 0.29)

    lines = [f"* gm/ID sweep of sky130_fd_pr__{device}", model_header(root=root), f".temp {TEMPERATURE}", ""]

    # pfet terminals are mirrored below ground so one source sweeps both polarities
    lines.append("vgs gate_n 0 0")
    lines.append(f"egate gate 0 gate_n 0 {sign}")
    for index, length in enumerate(lengths, start=1):
        lines.append(f"vd{index} drain{index} 0 {sign * VDS}")
        lines.append(
            f"xm{index} drain{index} gate 0 0 sky130_fd_pr__{device} w={WIDTH_UM} l={length} "
            f"ad={diffusion:.4g} as={diffusion:.4g} pd={perimeter:.4g} ps={perimeter:.4g}"
        )

    vectors = []
    for index in range(1, len(lengths) + 1):
        probe = _probe(index, device)
        vectors += [f"i(vd{index})", f"{probe}[gm]", f"{probe}[gds]", f"{probe}[cgg]"]
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=10",
        "save " + " ".join(vectors),
        f"dc vgs 0 {VGS_STOP} {VGS_STEP}",
        f"wrdata {result_file} " + " ".join(vectors),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def _read_wrdata(path):
    with open(path) as handle:
        header = handle.readline().split()
        rows = [[float(value) for value in line.split()] for line in handle if line.strip()]
    if not rows:
        raise RuntimeError(f"ngspice wrote no data to {path}")
    data = np.array(rows)
    return {name: data[:, column] for column, name in enumerate(header)}


def simulate(device, root=None, keep=None):
    """Run the sweep of one device and return {length: {vgs, id, gm, gds, cgg}} in magnitudes."""
    if device not in DEVICES:
        raise ValueError(f"unknown device {device!r}, expected one of {', '.join(DEVICES)}")
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not on PATH")
    lengths = DEVICES[device][1]
    with tempfile.TemporaryDirectory(prefix="coswake_gmid_") as scratch:
        workdir = pathlib.Path(keep or scratch)
        workdir.mkdir(parents=True, exist_ok=True)
        result = workdir / f"{device}.data"
        deck = workdir / f"{device}.spice"
        deck.write_text(sweep_deck(device, result.name, root=root))
        run = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, capture_output=True, text=True)
        (workdir / f"{device}.log").write_text(run.stdout + run.stderr)
        if run.returncode != 0 or not result.exists():
            tail = "\n".join((run.stdout + run.stderr).splitlines()[-20:])
            raise RuntimeError(f"ngspice failed on {deck.name} (exit {run.returncode}):\n{tail}")
        vectors = _read_wrdata(result)

    sweeps = {}
    for index, length in enumerate(lengths, start=1):
        probe = _probe(index, device)
        sweeps[length] = {
            "vgs": np.abs(vectors["v-sweep"]),
            "id": np.abs(vectors[f"i(vd{index})"]),
            "gm": np.abs(vectors[f"{probe}[gm]"]),
            "gds": np.abs(vectors[f"{probe}[gds]"]),
            "cgg": np.abs(vectors[f"{probe}[cgg]"]),
        }
    return sweeps


def falling_branch(gm_id):
    """Indices from the gm/ID peak onward on which gm/ID falls strictly."""
    # the kit's curves have humps (short pfets near |VGS| = 0.5 V, long pfets near 0.95 V);
    # rows on a hump are dropped so that every gm/ID maps to one bias point
    kept = [int(np.argmax(gm_id))]
    for index in range(kept[0] + 1, len(gm_id)):
        if gm_id[index] < gm_id[kept[-1]]:
            kept.append(index)
    return kept


def table_rows(sweeps):
    rows = []
    for length, sweep in sweeps.items():
        current = sweep["id"]
        if np.any(current <= 0):
            raise RuntimeError(f"L = {length} um: non-positive drain current in the sweep")
        gm_id = sweep["gm"] / current
        for point in falling_branch(gm_id):
            rows.append((
                length,
                sweep["vgs"][point],
                current[point] / WIDTH_UM,
                gm_id[point],
                sweep["gds"][point] / current[point],
                sweep["gm"][point] / sweep["gds"][point],
                sweep["cgg"][point] / WIDTH_UM,
            ))
    return rows


def write_table(path, device, rows):
    with open(path, "w", newline="") as handle:
        handle.write(
            f"# generated by {BUILD_COMMAND}: sky130_fd_pr__{device}, {CORNER}, {TEMPERATURE} C, "
            f"|VDS| = {VDS} V, VSB = 0, W = {WIDTH_UM:g} um, falling gm/ID branch only\n"
        )
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow([f"{row[0]:g}", f"{row[1]:.3f}"] + [f"{value:.7g}" for value in row[2:]])


def build(out_dir=DATA_DIR, devices=None, root=None, keep=None):
    out_dir = pathlib.Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    written = []
    for device in devices or DEVICES:
        rows = table_rows(simulate(device, root=root, keep=keep))
        path = out_dir / f"gmid_{device}.csv"
        write_table(path, device, rows)
        written.append(path)
    return written


class Table:
    """gm/ID table of one device, one falling branch per channel length."""

    def __init__(self, device, columns):
        self.device = device
        self.has_cgg = "cgg_w_f_per_um" in columns
        self._branches = {}
        for length in np.unique(columns["l_um"]):
            chosen = columns["l_um"] == length
            branch = {name: values[chosen] for name, values in columns.items()}
            order = np.argsort(branch["vgs_v"])
            self._branches[float(length)] = {name: values[order] for name, values in branch.items()}

    @property
    def lengths(self):
        return sorted(self._branches)

    def branch(self, l):
        """Stored rows for length l (um), ordered by VGS."""
        for length, branch in self._branches.items():
            if math.isclose(length, float(l), rel_tol=1e-6):
                return branch
        known = ", ".join(f"{length:g}" for length in self.lengths)
        raise ValueError(f"{self.device}: L = {l} um is not in the table (stored lengths: {known} um)")

    def gm_id_range(self, l):
        gm_id = self.branch(l)["gm_id_per_v"]
        return float(gm_id.min()), float(gm_id.max())

    def at(self, gm_id, l):
        """Operating point at gm/ID (1/V) and length l (um): id_w (A/um), vgs (V), gm_gds, cgg_w (F/um)."""
        gm_id = _finite("gm_id", gm_id)
        branch = self.branch(l)
        low, high = self.gm_id_range(l)
        if not low <= gm_id <= high:
            raise ValueError(
                f"{self.device}: gm/ID = {gm_id:g} /V is outside the table's range "
                f"{low:.3g} to {high:.3g} /V at L = {l} um"
            )
        # gm/ID falls with VGS, so reverse to give np.interp rising abscissae
        abscissa = branch["gm_id_per_v"][::-1]

        def read(name):
            return float(np.interp(gm_id, abscissa, branch[name][::-1]))

        result = {
            "id_w": float(np.exp(np.interp(gm_id, abscissa, np.log(branch["id_w_a_per_um"][::-1])))),
            "vgs": read("vgs_v"),
            "gm_gds": read("gm_gds"),
        }
        if self.has_cgg:
            result["cgg_w"] = read("cgg_w_f_per_um")
        return result

    def width(self, current, gm_id, l):
        """Width in um that carries current (A) at gm/ID and length l."""
        current = _finite("current", current)
        if current <= 0:
            raise ValueError(f"current must be positive, got {current:g} A")
        return current / self.at(gm_id, l)["id_w"]


def _finite(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, got {value!r}") from None
    if not math.isfinite(number):
        raise ValueError(f"{name} must be finite, got {value!r}")
    return number


def load(device, data_dir=None):
    """Load the table of a device named as in DEVICES (nfet_01v8_lvt, nfet_01v8, pfet_01v8)."""
    if device not in DEVICES:
        raise ValueError(f"unknown device {device!r}, expected one of {', '.join(DEVICES)}")
    path = pathlib.Path(data_dir or DATA_DIR) / f"gmid_{device}.csv"
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing, run `{BUILD_COMMAND}` to generate it")
    with open(path) as handle:
        lines = [line for line in handle if not line.startswith("#")]
    reader = csv.reader(lines)
    header = next(reader)
    values = np.array([[float(cell) for cell in row] for row in reader if row])
    if values.size == 0:
        raise ValueError(f"{path} holds no rows")
    return Table(device, {name: values[:, column] for column, name in enumerate(header)})


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m coswake.gmid")
    commands = parser.add_subparsers(dest="command", required=True)

    build_parser = commands.add_parser("build", help="simulate the sweeps and write the CSV tables")
    build_parser.add_argument("--out", default=str(DATA_DIR))
    build_parser.add_argument("--device", action="append", choices=list(DEVICES))
    build_parser.add_argument("--keep", help="directory that keeps the decks, logs and raw data")

    show_parser = commands.add_parser("show", help="print the interpolated point at one gm/ID and L")
    show_parser.add_argument("device", choices=list(DEVICES))
    show_parser.add_argument("--gm-id", type=float, required=True)
    show_parser.add_argument("--l", type=float, required=True)
    show_parser.add_argument("--current", type=float, help="also print W for this drain current (A)")
    show_parser.add_argument("--data", help="table directory")

    args = parser.parse_args(argv)
    if args.command == "build":
        try:
            written = build(args.out, devices=args.device, keep=args.keep)
        except (FileNotFoundError, RuntimeError) as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        for path in written:
            print(path)
        return 0

    try:
        table = load(args.device, args.data)
        point = table.at(args.gm_id, args.l)
        width = table.width(args.current, args.gm_id, args.l) if args.current is not None else None
    except (ValueError, FileNotFoundError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"{args.device} L = {args.l:g} um, gm/ID = {args.gm_id:g} /V")
    print(f"  id_w   {point['id_w']:.4g} A/um")
    print(f"  vgs    {point['vgs']:.4f} V")
    print(f"  gm_gds {point['gm_gds']:.4g}")
    if "cgg_w" in point:
        print(f"  cgg_w  {point['cgg_w']:.4g} F/um")
    if width is not None:
        print(f"  W      {width:.4g} um for {args.current:g} A")
    return 0


if __name__ == "__main__":
    sys.exit(main())
