"""Each block's shortest bench at the crossing corners, printed as one table."""

import argparse
import concurrent.futures
import pathlib
import re
import subprocess
import sys

# bench and the blocks it stands for
BENCHES = [
    ("cmrr", "detector pair and gain1"),
    ("offset", "trim DAC and comparator"),
    ("noise", "gain2 and the whole chain"),
    ("power", "bias"),
    ("supply", "detector pair and the whole chain"),
]
CROSSINGS = ["slow_cold_typical", "fast_hot_low_supply", "slow_low_passives", "fast_high_passives",
             "slow_hot_high_supply"]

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


def rows(text):
    """The lines in which signoff sim gives its own verdict on a row ("row NAME, met ...")."""
    return [line.strip() for line in text.splitlines() if line.strip().startswith("row ")]


def table(results):
    """Markdown table: a line for each figure of each bench, a column for each corner.

    results maps (bench, corner) to a figure dictionary or to an error text. A run that failed
    reads "failed" and is counted; limits are not judged here, signoff sim prints its own rows.
    """
    corners = list(dict.fromkeys(corner for _, corner in results))
    lines = ["| bench | figure | " + " | ".join(corners) + " |",
             "|---|---|" + "---|" * len(corners)]
    failures = 0
    for bench in dict.fromkeys(bench for bench, _ in results):
        names = list(dict.fromkeys(name for corner in corners if isinstance(results[bench, corner], dict)
                                   for name in results[bench, corner])) or ["(none)"]
        for name in names:
            cells = []
            for corner in corners:
                result = results[bench, corner]
                if not isinstance(result, dict) or name not in result:
                    cells.append("failed")
                    failures += 1
                else:
                    cells.append(f"{result[name]:.4g}")
            lines.append(f"| {bench} | {name} | " + " | ".join(cells) + " |")
    return "\n".join(lines), failures


def run(config, bench, corner, out):
    command = ["signoff", "sim", config, bench, "--corner", corner, "--samples", "0",
               "--out", str(out / f"{bench}_{corner}")]
    done = subprocess.run(command, capture_output=True, text=True)
    try:
        return parse_summary(done.stdout, bench, corner), rows(done.stdout)
    except ValueError as error:
        return str(error), []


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
        done = {job: future.result() for job, future in futures.items()}
    results = {job: figures for job, (figures, _) in done.items()}

    for (bench, corner), result in results.items():
        if not isinstance(result, dict):
            print(f"failed: {result}", file=sys.stderr)
    text, failures = table(results)
    print(text)
    print("\nrows as signoff sim judged them:")
    for (bench, corner), (_, verdicts) in done.items():
        for line in verdicts:
            print(f"  {line}")
    print("\nblocks: " + ", ".join(f"{bench} ({blocks})" for bench, blocks in BENCHES))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
