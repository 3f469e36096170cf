"""Datasheet table and plots from a sign-off output folder."""

import argparse
import csv
import io
import math
import pathlib
import re
import sys
import tomllib
from dataclasses import dataclass

import numpy as np

from coswake import measure, post

CONFIG = "signoff/coswake.toml"
CORNERS = ("tt", "slow_cold", "fast_hot")
COLOURS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
FIGURE_SIZE = (6, 3.5)
DPI = 100

Error = measure.MeasurementError


# values.csv

@dataclass(frozen=True)
class Run:
    row: str
    where: str
    value: float
    unit: str
    corner: str
    conditions: tuple
    sample: int | None

    @property
    def folder(self):
        """The run's folder under spec/BENCH/, as signoff names it."""
        parts = [self.corner] + [f"{name}_{value}" for name, value in self.conditions]
        if self.sample is not None:
            parts.append(f"sample_{self.sample}")
        return "_".join(parts)

    @property
    def nominal_tt(self):
        return self.corner == "tt" and self.sample is None


_CONDITION = re.compile(r"^(\w+)=(\S+)$")


def parse_where(where):
    """Corner, conditions and sample of a "where" entry, such as "tt pin_dbm=-36 sample 1"."""
    words = where.split()
    if not words or "=" in words[0] or words[0] == "sample":
        raise Error(f"where {where!r} does not start with a corner")
    corner, rest = words[0], words[1:]
    sample = None
    if len(rest) >= 2 and rest[-2] == "sample":
        if not rest[-1].isdigit():
            raise Error(f"where {where!r} has no sample number")
        sample = int(rest[-1])
        rest = rest[:-2]
    conditions = []
    for word in rest:
        match = _CONDITION.match(word)
        if not match:
            raise Error(f"where {where!r}: {word!r} is not NAME=VALUE")
        conditions.append((match[1], match[2]))
    return corner, tuple(conditions), sample


def read_values(path):
    """Every run of values.csv. A missing file, an empty one or a garbled line raises."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise Error(f"{path} was not written")
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0][:4] != ["row", "where", "value", "unit"]:
        raise Error(f"{path} does not begin with the columns row, where, value, unit")
    runs = []
    for number, line in enumerate(lines[1:], start=2):
        if not line:
            continue
        if len(line) < 4:
            raise Error(f"{path} line {number}: {len(line)} columns")
        row, where, value, unit = line[:4]
        try:
            number_value = float(value)
        except ValueError:
            raise Error(f"{path} line {number}: value {value!r} of {row} is not a number") from None
        if not math.isfinite(number_value):
            raise Error(f"{path} line {number}: value of {row} is {value}")
        runs.append(Run(row, where, number_value, unit, *parse_where(where)))
    if not runs:
        raise Error(f"{path} holds no runs")
    return runs


def by_row(runs):
    rows = {}
    for run in runs:
        rows.setdefault(run.row, []).append(run)
    return rows


# rows of the configuration

def read_config(path):
    """The configuration with its included files merged: [[spec]] rows by name, [[bench]] and [[cell]]."""
    path = pathlib.Path(path)
    # signoff's paths are relative to the project root, one level above the configuration
    root = path.resolve().parent.parent
    merged = {"spec": {}, "bench": {}, "cell": {}}

    def load(file):
        if not file.is_file():
            raise Error(f"configuration {file} not found")
        with open(file, "rb") as handle:
            data = tomllib.load(handle)
        includes = data.get("include", [])
        for included in [includes] if isinstance(includes, str) else includes:
            load(root / included)
        for spec in data.get("spec", []):
            merged["spec"][spec["name"]] = spec
        for bench in data.get("bench", []):
            merged["bench"][bench["name"]] = bench
        for cell in data.get("cell", []):
            merged["cell"][cell["name"]] = cell

    load(path)
    return merged


def bench_of(spec):
    return spec["figure"].split(".")[0]


def limit_text(spec):
    low, high = spec.get("min"), spec.get("max")
    if low is None and high is None:
        text = "reported"
    elif low is not None and high is not None:
        text = f"exactly {number(low)}" if low == high else f"{number(low)} to {number(high)}"
    elif low is not None:
        text = f"at least {number(low)}"
    else:
        text = f"at most {number(high)}"
    return text + (" (stretch)" if spec.get("stretch") else "")


# netlists of the runs

_EXTRACTED = re.compile(r"^\* (\S+), extracted by ")
_SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.I)


def run_cells(folder):
    """Cells of one run's netlist: (extracted, all), from the cells.spice that signoff wrote there."""
    path = pathlib.Path(folder) / "cells.spice"
    if not path.is_file():
        raise Error(f"{path} was not written")
    extracted, cells = set(), set()
    for line in path.read_text().splitlines():
        if match := _EXTRACTED.match(line):
            extracted.add(match[1])
        elif match := _SUBCKT.match(line):
            cells.add(match[1])
    if not cells:
        raise Error(f"{path} holds no subcircuit")
    return frozenset(extracted), frozenset(cells)


def netlist_label(extracted, drawn):
    if not extracted:
        return "schematic"
    if extracted == drawn:
        return "extracted layout"
    return "extracted " + ", ".join(sorted(extracted))


# the table

@dataclass(frozen=True)
class Summary:
    row: str
    about: str
    count: int
    least: Run
    greatest: Run
    typical: tuple | None
    every_equal: bool
    unit: str
    limit: str
    netlist: str


def summarize(runs, spec, netlist=""):
    """Least, greatest and typical of one row's runs. Typical is the tt run with nominal devices,
    as (low, high) over its conditions, or None where the row has no such run."""
    if not runs:
        raise Error(f"row {spec['name']} has no runs")
    units = {run.unit for run in runs}
    if len(units) != 1:
        raise Error(f"row {spec['name']} has runs in several units: {sorted(units)}")
    least = min(runs, key=lambda run: run.value)
    greatest = max(runs, key=lambda run: run.value)
    nominal = [run.value for run in runs if run.nominal_tt]
    typical = (min(nominal), max(nominal)) if nominal else None
    return Summary(row=spec["name"], about=spec.get("about", ""), count=len(runs), least=least,
                   greatest=greatest, typical=typical, every_equal=least.value == greatest.value,
                   unit=units.pop(), limit=limit_text(spec), netlist=netlist)


def number(value):
    if value == 0:
        return "0"
    return f"{value:.4g}"


def typical_text(typical):
    if typical is None:
        return ""
    low, high = typical
    return number(low) if low == high else f"{number(low)} to {number(high)}"


def characteristics(summaries, folder, command, drawn, schematic_cells):
    lines = [f".. Generated by \"{command}\" from the run folder {folder}. Edits are overwritten.",
             "",
             ".. list-table::",
             "   :header-rows: 1",
             "",
             "   * - Row",
             "     - Min",
             "     - Typ",
             "     - Max",
             "     - Unit",
             "     - Limit",
             "     - Min at",
             "     - Max at",
             "     - Runs",
             "     - Netlist"]
    for summary in summaries:
        least_at = "every run" if summary.every_equal else summary.least.where
        greatest_at = "every run" if summary.every_equal else summary.greatest.where
        cells = [f"``{summary.row}``" + (f", {summary.about}" if summary.about else ""),
                 number(summary.least.value), typical_text(summary.typical), number(summary.greatest.value),
                 summary.unit, summary.limit, least_at, greatest_at, str(summary.count), summary.netlist]
        lines.append(f"   * - {cells[0]}")
        lines.extend(f"     - {cell}" if cell else "     -" for cell in cells[1:])
    lines += ["",
              f"Minimum and maximum are taken over every corner and mismatch sample of the run in "
              f"``{folder}``. Typical is the tt run with nominal devices, and it is blank for a row "
              "that is run on mismatch samples only. The extracted layout is "
              + ", ".join(sorted(drawn)) + ", each from its folded extraction"
              + (", and the other cells (" + ", ".join(sorted(schematic_cells))
                 + ") are simulated from their schematics." if schematic_cells else "."),
              ""]
    return "\n".join(lines)


# what the command benches without cells simulate
UNSIMULATED = {"reset": "correlator RTL", "flow": "routed correlator"}


def drawn_cells(config):
    return frozenset(name for name, cell in config["cell"].items() if cell.get("layout"))


def table(folder, rows, config):
    """The characteristics of every row in values.csv, and the cells simulated from schematics."""
    folder = pathlib.Path(folder)
    drawn = drawn_cells(config)
    summaries, schematic_cells = [], set()
    for name, runs in rows.items():
        if name not in config["spec"]:
            raise Error(f"row {name} of values.csv is not in the configuration")
        spec = config["spec"][name]
        bench = config["bench"].get(bench_of(spec), {})
        # signoff gives a netlist only to decks and to command benches that list cells
        if "command" in bench and not bench.get("cell"):
            summaries.append(summarize(runs, spec, UNSIMULATED.get(bench_of(spec), "model")))
            continue
        labels = set()
        for run in runs:
            extracted, cells = run_cells(folder / "spec" / bench_of(spec) / run.folder)
            labels.add(netlist_label(extracted, drawn))
            schematic_cells |= cells - extracted
        label = " and ".join(sorted(labels))
        # the model bench's figures come from the envelope model, whose block runs use the netlist
        if bench_of(spec) == "model":
            label = f"model, block runs on the {label}"
        elif bench_of(spec) == "logic":
            label = f"correlator RTL on streams of the model, block runs on the {label}"
        summaries.append(summarize(runs, spec, label))
    return summaries, schematic_cells


# plots

def _figure(rows=1, columns=1, **options):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(rows, columns, figsize=FIGURE_SIZE, dpi=DPI, **options)
    return plt, figure, axes


def _save(plt, figure, out):
    from PIL import Image

    figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    plt.close(figure)
    # A palette of 128 colours keeps the many-line plots under 80 kB.
    image = Image.open(buffer).convert("RGB").quantize(colors=128)
    image.save(out, optimize=True)


def _title(text, folder):
    return f"{text}, extracted layout\nrun {folder}"


def offset_samples(rows):
    """Untrimmed, trimmed and held offset (mV) by corner, in sample order."""
    names = {"untrimmed": "offset_untrimmed", "trimmed": "offset_trimmed", "held": "offset_held"}
    data = {}
    for corner in CORNERS:
        series = {}
        for key, row in names.items():
            runs = sorted((run for run in rows.get(row, []) if run.corner == corner and run.sample is not None),
                          key=lambda run: run.sample)
            if not runs:
                raise Error(f"no {row} runs at {corner}")
            series[key] = runs
        samples = {key: [run.sample for run in runs] for key, runs in series.items()}
        if len({tuple(value) for value in samples.values()}) != 1:
            raise Error(f"the offset rows at {corner} hold different samples")
        data[corner] = {"sample": np.array(samples["trimmed"]),
                        **{key: np.array([run.value for run in runs]) for key, runs in series.items()}}
    return data


def plot_offset(data, limits, folder, out):
    plt, figure, (top, bottom) = _figure(2, 1, sharex=True)
    gap = 4
    ticks = []
    for index, corner in enumerate(CORNERS):
        series = data[corner]
        x = index * (series["sample"].max() + gap) + series["sample"]
        ticks.append(x.mean())
        colour = COLOURS[corner]
        top.plot(x, series["untrimmed"], "o", ms=3, color=colour)
        bottom.plot(x, series["trimmed"], "o", ms=3, color=colour, label="after trim" if index == 0 else None)
        bottom.plot(x, series["held"], "x", ms=4, color=colour, label="code held" if index == 0 else None)
    top.axhline(0, color="gray", lw=0.6)
    top.set_ylabel("before trim (mV)", fontsize=8)
    for value, style, label in ((limits["trimmed"], "--", "after trim"), (limits["held"], ":", "code held")):
        for sign in (-1, 1):
            bottom.axhline(sign * value, color="gray", lw=0.8, ls=style,
                           label=f"limit {label}, +-{number(value)} mV" if sign > 0 else None)
    bottom.set_ylabel("after trim (mV)", fontsize=8)
    bottom.set_ylim(-1.15 * limits["held"], 1.15 * limits["held"])
    bottom.set_xticks(ticks, [f"{corner}, samples 1 to {data[corner]['sample'].max()}" for corner in CORNERS])
    bottom.legend(fontsize=6, ncol=4, loc="lower center")
    for axis in (top, bottom):
        axis.tick_params(labelsize=7)
        axis.grid(alpha=0.3)
    top.set_title(_title("Offset at the detector output before and after trim", folder), fontsize=8)
    _save(plt, figure, out)


def cmrr_curves(folder, rows):
    """CMRR points of every cmrr run, by corner; each run's worst point must match values.csv."""
    curves = {}
    for row in ("cmrr_dc", "cmrr_1mhz"):
        if row not in rows:
            raise Error(f"values.csv has no {row} runs")
    worst = {(run.row, run.where): run.value for row in ("cmrr_dc", "cmrr_1mhz") for run in rows[row]}
    for run in rows["cmrr_dc"]:
        points = post.read_cmrr_log(folder / "spec" / "cmrr" / run.folder / "post.log")
        for row, key in (("cmrr_dc", "dc_db"), ("cmrr_1mhz", "mhz_db")):
            if (row, run.where) not in worst:
                raise Error(f"values.csv has no {row} run at {run.where}")
            least = min(getattr(point, key) for point in points)
            # the points are printed to 0.1 dB
            if abs(least - worst[row, run.where]) > 0.06:
                raise Error(f"cmrr {run.where}: worst point {least} dB against {worst[row, run.where]} dB "
                            f"in values.csv")
        curves.setdefault(run.corner, []).append(points)
    return curves


def plot_cmrr(curves, limits, folder, out):
    plt, figure, axes = _figure(1, 2, sharex=True)
    for axis, key, band in ((axes[0], "dc_db", "DC"), (axes[1], "mhz_db", "1 MHz")):
        for corner in CORNERS:
            for index, points in enumerate(curves.get(corner, [])):
                axis.plot([point.level for point in points], [getattr(point, key) for point in points],
                          lw=0.5, color=COLOURS[corner],
                          label=f"{corner}, {len(curves[corner])} samples" if index == 0 else None)
        limit = limits[key]
        axis.axhline(limit, color="black", lw=1, ls="--", label=f"limit, {number(limit)} dB")
        axis.set_title(f"at {band}", fontsize=8)
        axis.set_xlabel("detector level (V)", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(alpha=0.3)
        axis.set_ylim(bottom=limit - 10)
    axes[0].set_ylabel("first-stage CMRR (dB)", fontsize=8)
    axes[1].legend(fontsize=6, loc="lower right", bbox_to_anchor=(1, 0.15))
    figure.suptitle(_title("First-stage CMRR over the common-mode range", folder), fontsize=8)
    _save(plt, figure, out)


def noise_spectra(folder, rows):
    """Density referred to the detector output at each corner; the band's rms must match values.csv."""
    spectra = {}
    for run in rows.get("noise", []):
        freq, density, ratio, rms = post.referred_noise(folder / "spec" / "noise" / run.folder)
        if not math.isclose(rms * 1e6, run.value, rel_tol=1e-3):
            raise Error(f"noise {run.where}: {rms * 1e6:.4g} uV rms against {run.value} in values.csv")
        spectra[run.corner] = (freq, density / ratio, rms)
    if not spectra:
        raise Error("values.csv has no noise runs")
    return spectra


def plot_noise(spectra, folder, out):
    plt, figure, axis = _figure()
    low, high = post.NOISE_BAND
    axis.axvspan(low, high, color="gray", alpha=0.15, label="1 kHz to 300 kHz")
    for corner in CORNERS:
        if corner in spectra:
            freq, density, rms = spectra[corner]
            axis.semilogx(freq, density * 1e9, color=COLOURS[corner], lw=1.2,
                        label=f"{corner}, {rms * 1e6:.1f} uV rms in the band")
    axis.set_xlabel("frequency (Hz)", fontsize=8)
    axis.set_ylabel("density at the detector output (nV/rtHz)", fontsize=8)
    axis.set_ylim(bottom=0)
    axis.tick_params(labelsize=7)
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7)
    axis.set_title(_title("Noise referred to the detector output", folder), fontsize=8)
    _save(plt, figure, out)


# supply current over temperature

_LOG_FIGURE = re.compile(r"^(supply_a|supply_v|supply_uw)\s*=\s*(\S+)")


def read_power_log(path):
    """supply_a, supply_v and supply_uw of one power run, from its ngspice log."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise Error(f"{path} was not written")
    figures = {}
    for line in path.read_text().splitlines():
        if match := _LOG_FIGURE.match(line.strip()):
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                raise Error(f"{path}: garbled {match[1]} {match[2]!r}") from None
    missing = [name for name in ("supply_a", "supply_v", "supply_uw") if name not in figures]
    if missing:
        raise Error(f"{path} lacks {', '.join(missing)}")
    return figures


def supply_sweep(folder, drawn):
    """Supply current (A), vdd and power (W) by corner and temperature, from a power run with a temp sweep."""
    folder = pathlib.Path(folder)
    runs = [run for run in read_values(folder / "spec" / "values.csv") if run.row == "power"]
    if not runs:
        raise Error(f"{folder} holds no power runs")
    sweep = {}
    for run in runs:
        conditions = dict(run.conditions)
        if "temp" not in conditions or run.sample is not None:
            raise Error(f"power run {run.where} is not one temperature of a nominal sweep")
        extracted, _ = run_cells(folder / "spec" / "power" / run.folder)
        if netlist_label(extracted, drawn) != "extracted layout":
            raise Error(f"power {run.where} did not simulate the extracted layout")
        figures = read_power_log(folder / "spec" / "power" / run.folder / "run.log")
        if not math.isclose(figures["supply_uw"], run.value, rel_tol=1e-4):
            raise Error(f"power {run.where}: run.log gives {figures['supply_uw']} uW, values.csv {run.value}")
        current = -figures["supply_a"]
        if current <= 0:
            raise Error(f"power {run.where}: supply current {current} A is not drawn from vdd")
        sweep.setdefault(run.corner, {})[float(conditions["temp"])] = (current, figures["supply_v"],
                                                                       figures["supply_uw"] * 1e-6)
    temperatures = {tuple(sorted(points)) for points in sweep.values()}
    if len(temperatures) != 1 or len(temperatures.pop()) < 2:
        raise Error("the corners of the power sweep do not share two or more temperatures")
    return sweep


def plot_supply(sweep, folder, out):
    plt, figure, axis = _figure()
    for corner in [corner for corner in CORNERS if corner in sweep] + sorted(set(sweep) - set(CORNERS)):
        temps = sorted(sweep[corner])
        current = [sweep[corner][temp][0] * 1e6 for temp in temps]
        vdd = sweep[corner][temps[0]][1]
        axis.plot(temps, current, "o-", color=COLOURS.get(corner), label=f"{corner}, vdd {vdd:g} V")
    axis.set_xlabel("temperature (C)", fontsize=8)
    axis.set_ylabel("supply current (uA)", fontsize=8)
    axis.tick_params(labelsize=7)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    axis.set_title(_title("Idle supply current with the 1 uA bias", folder), fontsize=8)
    _save(plt, figure, out)


def supply_table(sweep, folder, command):
    corners = [corner for corner in CORNERS if corner in sweep] + sorted(set(sweep) - set(CORNERS))
    temps = sorted(next(iter(sweep.values())))
    lines = [f".. Generated by \"{command}\" from the run folder {folder}. Edits are overwritten.",
             "",
             ".. list-table::",
             "   :header-rows: 1",
             "",
             "   * - Corner",
             "     - vdd"]
    lines += [f"     - {temp:g} C" for temp in temps]
    for corner in corners:
        lines.append(f"   * - {corner}")
        lines.append(f"     - {sweep[corner][temps[0]][1]:g} V")
        for temp in temps:
            current, _, power = sweep[corner][temp]
            lines.append(f"     - {current * 1e6:.3f} uA, {power * 1e6:.2f} uW")
    lines += ["",
              f"Idle supply current and power with the 1 uA bias, power bench in ``{folder}``, "
              "nominal devices, extracted layout.",
              ""]
    return "\n".join(lines)


# command line

def _limit(spec, key):
    if spec is None or spec.get(key) is None:
        raise Error(f"the configuration gives no {key} for {spec['name'] if spec else 'a plotted row'}")
    return float(spec[key])


def datasheet(folder, outdir, config_path, command):
    folder_path = pathlib.Path(folder)
    config = read_config(config_path)
    rows = by_row(read_values(folder_path / "spec" / "values.csv"))
    summaries, schematic_cells = table(folder_path, rows, config)
    drawn = drawn_cells(config)
    specs = config["spec"]
    offsets = offset_samples(rows)
    offset_limits = {"trimmed": _limit(specs.get("offset_trimmed"), "max"),
                     "held": _limit(specs.get("offset_held"), "max")}
    curves = cmrr_curves(folder_path, rows)
    cmrr_limits = {"dc_db": _limit(specs.get("cmrr_dc"), "min"), "mhz_db": _limit(specs.get("cmrr_1mhz"), "min")}
    spectra = noise_spectra(folder_path, rows)

    # everything read, now write
    outdir = pathlib.Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    (outdir / "characteristics.rst").write_text(characteristics(summaries, folder, command, drawn, schematic_cells))
    plot_offset(offsets, offset_limits, folder, outdir / "offset_trim.png")
    plot_cmrr(curves, cmrr_limits, folder, outdir / "cmrr.png")
    plot_noise(spectra, folder, outdir / "noise_density.png")


def supply(folder, outdir, config_path, command):
    sweep = supply_sweep(folder, drawn_cells(read_config(config_path)))
    outdir = pathlib.Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    (outdir / "supply_current.rst").write_text(supply_table(sweep, folder, command))
    plot_supply(sweep, folder, outdir / "supply_current.png")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog="python3 -m coswake.datasheet")
    parser.add_argument("folder", help="signoff output folder, such as build/signoff/coswake")
    parser.add_argument("outdir", help="folder for characteristics.rst and the plots")
    parser.add_argument("--config", default=CONFIG, help="configuration that holds the limits")
    parser.add_argument("--supply", action="store_true",
                        help="folder is a power run swept over temperature: write the supply current only")
    args = parser.parse_args(argv)
    command = " ".join(["python3 -m coswake.datasheet", *argv])
    try:
        if args.supply:
            supply(args.folder, args.outdir, args.config, command)
        else:
            datasheet(args.folder, args.outdir, args.config, command)
    except (Error, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
