"""Each block's shortest bench at the crossing corners, printed as one table against the rows' limits."""

import argparse
import concurrent.futures
import pathlib
import re
import subprocess
import sys
import tomllib

# bench and the blocks it stands for
BENCHES = [
    ("cmrr", "detector pair and gain1"),
    ("offset", "trim DAC and comparator"),
    ("noise", "gain2 and the whole chain"),
    ("power", "bias"),
    ("supply", "detector pair and the whole chain"),
]
CROSSINGS = ["slow_cold_typical", "fast_hot_low_supply", "slow_low_passives", "fast_high_passives"]

_SUMMARY = re.compile(r"^(?P<bench>\w+) (?P<corner>\w+): (?P<rest>.*)$")
_FIGURE = re.compile(r"(\w+)=(-?[0-9.]+(?:e[-+]?[0-9]+)?)(?:,|$)")


def parse_summary(text, bench, corner):
    """Figures from the first line that signoff sim prints for one bench at one corner.

    A run that printed no figure, or an error in place of them, raises ValueError.
    """
    for line in text.splitlines():
        match = _SUMMARY.match(line.strip())
        if not match or match["bench"] != bench or match["corner"] != corner:
            continue
        figures = {name: float(value) for name, value in _FIGURE.findall(match["rest"])}
        if not figures:
            raise ValueError(f"{bench} at {corner}: {match['rest']}")
        return figures
    raise ValueError(f"{bench} at {corner}: signoff sim printed no figures")


def limits(config):
    """min and max of every row, keyed by its figure (bench.name), from a configuration and its includes."""
    found = {}
    pending = [pathlib.Path(config)]
    while pending:
        path = pending.pop()
        data = tomllib.loads(path.read_text())
        if "include" in data:
            pending.append(pathlib.Path(data["include"]))
        for row in data.get("spec", []):
            if row.get("stretch"):
                continue
            bounds = found.setdefault(row["figure"], [None, None])
            if "min" in row:
                bounds[0] = row["min"] if bounds[0] is None else max(bounds[0], row["min"])
            if "max" in row:
                bounds[1] = row["max"] if bounds[1] is None else min(bounds[1], row["max"])
    return {figure: tuple(bounds) for figure, bounds in found.items()}


def judge(value, bounds):
    low, high = bounds
    return (low is None or value >= low) and (high is None or value <= high)


def describe(bounds):
    low, high = bounds
    if low is None and high is None:
        return "reported"
    if low == high:
        return f"{low:g}"
    if low is None:
        return f"at most {high:g}"
    if high is None:
        return f"at least {low:g}"
    return f"{low:g} to {high:g}"


def table(results, bounds):
    """Markdown table: a line for each figure of each bench, a column for each corner.

    results maps (bench, corner) to a figure dictionary or to an error text. Figures with a row
    come first and are judged against its limits; a figure outside them is marked with an asterisk
    and counted as a failure, as is a run that failed.
    """
    corners = list(dict.fromkeys(corner for _, corner in results))
    lines = ["| bench | figure | limit | " + " | ".join(corners) + " |",
             "|---|---|---|" + "---|" * len(corners)]
    failures = 0
    for bench in dict.fromkeys(bench for bench, _ in results):
        printed = [name for corner in corners if isinstance(results[bench, corner], dict)
                   for name in results[bench, corner]]
        judged = [figure.split(".", 1)[1] for figure in bounds if figure.startswith(bench + ".")]
        names = list(dict.fromkeys(judged + printed))
        if not names:
            names = ["(none)"]
        for name in names:
            limit = bounds.get(f"{bench}.{name}", (None, None))
            cells = []
            for corner in corners:
                result = results[bench, corner]
                if not isinstance(result, dict) or name not in result:
                    cells.append("failed")
                    failures += 1
                    continue
                good = judge(result[name], limit)
                failures += not good
                cells.append(f"{result[name]:.4g}" + ("" if good else " *"))
            lines.append(f"| {bench} | {name} | {describe(limit)} | " + " | ".join(cells) + " |")
    return "\n".join(lines), failures


def run(config, bench, corner, out):
    command = ["signoff", "sim", config, bench, "--corner", corner, "--samples", "0",
               "--out", str(out / f"{bench}_{corner}")]
    done = subprocess.run(command, capture_output=True, text=True)
    try:
        return parse_summary(done.stdout, bench, corner)
    except ValueError as error:
        return str(error)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m coswake.crossings")
    parser.add_argument("config")
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--jobs", type=int, default=2, help="simulations at once")
    args = parser.parse_args(argv)
    out = pathlib.Path(args.out)

    jobs = [(bench, corner) for bench, _ in BENCHES for corner in CROSSINGS]
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        futures = {job: pool.submit(run, args.config, *job, out) for job in jobs}
        results = {job: future.result() for job, future in futures.items()}

    for (bench, corner), result in results.items():
        if not isinstance(result, dict):
            print(f"failed: {result}", file=sys.stderr)
    text, failures = table(results, limits(args.config))
    print(text)
    print("\nblocks: " + ", ".join(f"{bench} ({blocks})" for bench, blocks in BENCHES))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
