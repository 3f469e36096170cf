"""Folds the parallel fingers of a drawn cell's extraction into one instance each, with m = mult = their count."""

import argparse
import pathlib
import subprocess
import sys

# Magic writes every finger as its own instance, and ngspice evaluates each one
# at every time point. A group with the same model, terminals, w and l becomes one
# instance with m = mult = N: m multiplies the currents, charges and junctions,
# and the kit divides the mismatch sigma by sqrt(l w mult), so the folded device
# has the statistics of its N fingers. Junction areas and perimeters differ from
# finger to finger (Magic gives a shared diffusion to one of them), so the folded
# instance carries their mean, which keeps their sum.
JUNCTIONS = ("as", "ad", "ps", "pd")
SWAPPED = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}


class FoldError(Exception):
    pass


def swappable(model):
    """Terminal pair that may be exchanged: drain and source, or the two ends of a resistor."""
    name = model.lower()
    if "__nfet" in name or "__pfet" in name:
        return 0, 2
    if "__res_" in name:
        return 0, 1
    return None


def number(text, line):
    try:
        return float(text)
    except ValueError:
        raise FoldError(f"not a number in: {line}") from None


class Instance:
    def __init__(self, line):
        tokens = line.split()
        first = next((index for index, token in enumerate(tokens) if "=" in token), len(tokens))
        if first < 4:
            raise FoldError(f"instance without terminals and model: {line}")
        self.name = tokens[0]
        self.nodes = tokens[1:first - 1]
        self.model = tokens[first - 1]
        self.params = {}
        for token in tokens[first:]:
            key, equals, value = token.partition("=")
            if not equals or not key or not value or "=" in value:
                raise FoldError(f"garbled parameter {token!r} in: {line}")
            key = key.lower()
            if key in ("m", "mult"):
                raise FoldError(f"instance already multiplied, so its fingers can't be counted: {line}")
            if key in self.params:
                raise FoldError(f"parameter {key} given twice in: {line}")
            self.params[key] = value
        for key in JUNCTIONS:
            if key in self.params:
                number(self.params[key], line)
        self.line = line
        pair = swappable(self.model)
        if pair and self.nodes[pair[1]] < self.nodes[pair[0]]:
            self.nodes[pair[0]], self.nodes[pair[1]] = self.nodes[pair[1]], self.nodes[pair[0]]
            self.params = {SWAPPED.get(key, key): value for key, value in self.params.items()}

    def key(self):
        fixed = tuple(sorted((key, value) for key, value in self.params.items() if key not in JUNCTIONS))
        return self.model, tuple(self.nodes), fixed


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+"):
            if not lines:
                raise FoldError(f"continuation with nothing to continue: {raw}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def fold(text, cell):
    """The folded netlist of one flat .subckt, and the instance counts before and after."""
    head, body, tail = [], [], []
    inside = False
    groups = {}
    for line in logical_lines(text):
        lower = line.lower()
        if not line or line.startswith("*"):
            (body if inside else head if not tail else tail).append(line)
        elif lower.startswith(".subckt"):
            tokens = line.split()
            if inside or len(tokens) < 2 or tokens[1] != cell:
                raise FoldError(f"expected one .subckt {cell}, got: {line}")
            inside = True
            head.append(line)
        elif lower.startswith(".ends"):
            if not inside:
                raise FoldError(f".ends outside the subcircuit: {line}")
            inside = False
            tail.append(line)
        elif not inside:
            raise FoldError(f"line outside the subcircuit: {line}")
        elif lower[0] == "x":
            instance = Instance(line)
            group = groups.setdefault(instance.key(), [])
            if not group:
                body.append(instance.key())
            group.append(instance)
        elif lower[0] == "c":
            tokens = line.split()
            if len(tokens) != 4:
                raise FoldError(f"garbled capacitor: {line}")
            number(tokens[3], line)
            body.append(line)
        else:
            raise FoldError(f"unparsed line: {line}")
    if inside or not tail:
        raise FoldError(f"no .ends for {cell}")
    if not groups:
        raise FoldError(f"no devices in {cell}")

    out = []
    for entry in body:
        if isinstance(entry, str):
            out.append(entry)
            continue
        group = groups[entry]
        if len(group) == 1:
            out.append(group[0].line)
            continue
        first = group[0]
        count = len(group)
        params = []
        for key, value in first.params.items():
            if key in JUNCTIONS:
                total = sum(float(member.params.get(key, 0)) for member in group)
                value = f"{total / count:.6g}"
            params.append(f"{key}={value}")
        out.append(" ".join([first.name, *first.nodes, first.model, *params, f"m={count}", f"mult={count}"]))
    mosfets = [entry for entry in groups if swappable(entry[0]) == (0, 2)]
    counts = {
        "instances": sum(len(group) for group in groups.values()),
        "folded": len(groups),
        "mosfets": sum(len(groups[entry]) for entry in mosfets),
        "folded_mosfets": len(mosfets),
    }
    note = (f"* folded by coswake.fold: {counts['instances']} instances into {counts['folded']}, "
            f"{counts['mosfets']} MOSFETs into {counts['folded_mosfets']}")
    return "\n".join(head[:1] + [note] + head[1:] + out + tail) + "\n", counts


def extract_and_fold(config, cell, folder="build/extracted", run=subprocess.run):
    """signoff's extraction of one cell, folded into folder/CELL.folded.spice.

    Both files go first, because signoff extract leaves the old netlist in place
    when LVS fails, and a stale netlist would be simulated without complaint.
    """
    folder = pathlib.Path(folder)
    extracted = folder / f"{cell}.spice"
    folded = folder / f"{cell}.folded.spice"
    extracted.unlink(missing_ok=True)
    folded.unlink(missing_ok=True)
    # The configuration names the folded file as its extracted netlist through the
    # variable folded, which is set empty here so that signoff extracts afresh.
    logs = folder / f"{cell}.logs"
    result = run(["signoff", "extract", "-D", "folded=", "--out", str(logs), str(config), cell])
    if result.returncode != 0:
        extracted.unlink(missing_ok=True)
        raise FoldError(f"signoff extract {config} {cell} failed (exit {result.returncode})")
    if not extracted.is_file():
        raise FoldError(f"signoff extract wrote no {extracted}")
    text, counts = fold(extracted.read_text(), cell)
    partial = folded.with_suffix(".partial")
    partial.write_text(text)
    partial.replace(folded)
    return counts


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("config", help="the cell's own sign-off configuration")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--folder", default="build/extracted")
    args = parser.parse_args(argv)
    for cell in args.cells:
        try:
            counts = extract_and_fold(args.config, cell, args.folder)
        except FoldError as error:
            print(f"fold: {error}", file=sys.stderr)
            return 1
        print(f"{cell}: {counts['instances']} instances into {counts['folded']}, "
              f"{counts['mosfets']} MOSFETs into {counts['folded_mosfets']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
