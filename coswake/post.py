"""Post scripts of the plain decks: they read what a deck wrote in $SIGNOFF_DIR and print figures."""

import argparse
import os
import pathlib
import re
import sys
from dataclasses import dataclass

import numpy as np

from coswake import measure

CMRR_POINTS = 5
NOISE_BAND = (1e3, 300e3)

# one common-mode point as cmrr prints it
_CMRR_LINE = re.compile(
    r"^point (?P<index>\d+): detector level (?P<level>\S+) V, "
    r"dc ADM \S+ ACM-DM \S+ CMRR (?P<dc>\S+) dB, "
    r"1mhz ADM \S+ ACM-DM \S+ CMRR (?P<mhz>\S+) dB$")


def read_table(path):
    """A wrdata file written with wr_vecnames and wr_singlescale: names on the first line."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise measure.MeasurementError(f"{path.name} was not written")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    rows = [line.split() for line in lines[1:] if line.strip()]
    if not names or not rows:
        raise measure.MeasurementError(f"{path.name} holds no data")
    try:
        data = np.array([[float(word) for word in row] for row in rows])
    except ValueError as error:
        raise measure.MeasurementError(f"{path.name}: {error}") from None
    if data.shape[1] != len(names):
        raise measure.MeasurementError(f"{path.name}: {data.shape[1]} columns for {len(names)} names")
    return names, data


def read_phasors(path):
    """One-frequency AC result: each complex vector is written as a real and an imaginary column."""
    names, data = read_table(path)
    if data.shape[0] != 1:
        raise measure.MeasurementError(f"{path.name}: expected one frequency, found {data.shape[0]}")
    row = data[0]
    values = {}
    column = 1
    while column < len(names):
        name = names[column]
        if column + 1 >= len(names) or names[column + 1] != name:
            raise measure.MeasurementError(f"{path.name}: {name} is not a complex pair")
        values[name] = complex(row[column], row[column + 1])
        column += 2
    return values


def _case(values):
    keys = {"inp": "v(det_sig)", "inn": "v(det_rep)", "outp": "v(g1p)", "outn": "v(g1n)"}
    missing = [node for node in keys.values() if node not in values]
    if missing:
        raise measure.MissingNode(missing)
    return {key: values[node] for key, node in keys.items()}


def cmrr(folder):
    worst = {}
    for index in range(CMRR_POINTS):
        names, data = read_table(folder / f"cmrr_op_{index}.txt")
        op = dict(zip(names, data[0]))
        missing = [node for node in ("v(det_sig)", "v(det_rep)") if node not in op]
        if missing:
            raise measure.MissingNode(missing)
        level = (op["v(det_sig)"] + op["v(det_rep)"]) / 2
        line = [f"point {index}: detector level {level:.4f} V"]
        for band in ("dc", "1mhz"):
            cm = _case(read_phasors(folder / f"cmrr_cm_{band}_{index}.txt"))
            dm = _case(read_phasors(folder / f"cmrr_dm_{band}_{index}.txt"))
            solved = measure.cmrr_two_drive(cm, dm)
            line.append(f"{band} ADM {abs(solved.adm):.3f} ACM-DM {abs(solved.acm_dm):.3e} "
                        f"CMRR {solved.cmrr_db:.1f} dB")
            worst[band] = min(worst.get(band, np.inf), solved.cmrr_db)
        print(", ".join(line))
    print(f"cmrr_dc_db = {worst['dc']:.4g}")
    print(f"cmrr_1mhz_db = {worst['1mhz']:.4g}")


@dataclass(frozen=True)
class CmrrPoint:
    level: float
    dc_db: float
    mhz_db: float


def cmrr_point(line):
    """Index and figures of one "point N: ..." line of the cmrr post log."""
    match = _CMRR_LINE.match(line.strip())
    if not match:
        raise measure.MeasurementError(f"not a cmrr point line: {line.strip()!r}")
    try:
        values = [float(match[key]) for key in ("level", "dc", "mhz")]
    except ValueError:
        raise measure.MeasurementError(f"garbled number in {line.strip()!r}") from None
    if not all(np.isfinite(values)):
        raise measure.MeasurementError(f"a figure is not finite in {line.strip()!r}")
    return int(match["index"]), CmrrPoint(*values)


def read_cmrr_log(path):
    """The common-mode points of one cmrr run, from its post log, in order."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise measure.MeasurementError(f"{path} was not written")
    points = [cmrr_point(line) for line in path.read_text().splitlines() if line.startswith("point ")]
    indices = [index for index, _ in points]
    if indices != list(range(CMRR_POINTS)):
        raise measure.MeasurementError(f"{path} holds points {indices}, expected 0 to {CMRR_POINTS - 1}")
    return [point for _, point in points]


def referred_noise(folder):
    """Frequencies, the output density over the chain gain from the detector output, and the band's rms."""
    names, data = read_table(folder / "noise_out.txt")
    if names[:2] != ["frequency", "onoise_spectrum"]:
        raise measure.MeasurementError(f"noise_out.txt has columns {names}")
    freq, density = data[:, 0], data[:, 1]
    gain_names, gain = read_table(folder / "noise_gain.txt")
    if gain_names != ["frequency", "chain", "chain", "detector", "detector"]:
        raise measure.MeasurementError(f"noise_gain.txt has columns {gain_names}")
    # .noise and .ac step their decades slightly differently
    if gain[0, 0] > freq[0] * 1.001 or gain[-1, 0] < freq[-1] * 0.999:
        raise measure.MeasurementError("the gain run does not span the noise run")
    ratio_at_gain = np.hypot(gain[:, 1], gain[:, 2]) / np.hypot(gain[:, 3], gain[:, 4])
    ratio = chain_gain_at(freq, gain[:, 0], ratio_at_gain)
    rms = measure.integrated_noise(freq, density, *NOISE_BAND, gain=ratio)
    return freq, density, ratio, rms


def chain_gain_at(freq, gain_freq, gain):
    """The chain gain of an AC run carried onto the frequencies of a .noise run, in log-log."""
    return np.exp(np.interp(np.log(freq), np.log(gain_freq), np.log(gain)))


def noise(folder):
    freq, density, ratio, rms = referred_noise(folder)
    at = int(np.argmin(abs(freq - 10e3)))
    print(f"chain gain from the detector output {ratio[at]:.1f} at {freq[at]:.0f} Hz, "
          f"output density {density[at] * 1e9:.1f} nV/rtHz")
    print(f"detector_out_uv = {rms * 1e6:.4g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m coswake.post")
    parser.add_argument("bench", choices=["cmrr", "noise"])
    args = parser.parse_args(argv)
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        {"cmrr": cmrr, "noise": noise}[args.bench](folder)
    except (measure.MeasurementError, KeyError, OSError) as error:
        print(f"post {args.bench} failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
