"""README plots from bench runs: the received segment."""

import argparse
import pathlib
import sys

import numpy as np


def segment(trace, out, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    data = np.loadtxt(trace, delimiter=",", skiprows=1)
    if data.ndim != 2 or data.shape[1] != 4 or len(data) < 100:
        raise ValueError(f"{trace}: expected columns time, envelope, difference and dout")
    time, envelope, difference, dout = data.T

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 4), dpi=100)
    change = (difference - difference[0]) * 1e3
    top.plot(time * 1e6, change, lw=0.8, label="det_sig - det_rep")
    top.axhline(2.0, color="gray", lw=0.8, ls="--", label="decision point, +2.0 mV")
    top.set_ylabel("change (mV)")
    top.set_ylim(min(change.min(), 0) - 0.5, 1.5 * change.max())
    top.legend(loc="upper center", ncol=2, fontsize=8)
    top.set_title(title, fontsize=9)
    bottom.plot(time * 1e6, envelope, lw=0.8, color="gray", label="carrier on")
    bottom.plot(time * 1e6, dout / dout.max(), lw=1.0, label="dout")
    bottom.set_ylabel("level")
    bottom.set_xlabel("time (us)")
    bottom.legend(loc="center", bbox_to_anchor=(0.63, 0.5), fontsize=8)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m coswake.plots")
    parser.add_argument("trace", help="rx_trace.csv written by the rx bench")
    parser.add_argument("out", help="PNG to write")
    parser.add_argument("--title", default="8-bit segment 10110001 at 250 kb/s")
    args = parser.parse_args(argv)
    try:
        segment(pathlib.Path(args.trace), pathlib.Path(args.out), args.title)
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
