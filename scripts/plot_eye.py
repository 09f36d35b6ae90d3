#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from matplotlib.collections import LineCollection

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from golane.bits import as_bits
from golane.eye import eye, offsets
from golane.prbs import prbs7
from golane.spice import read_wrdata, sample


def read_bits(path):
    text = "".join(Path(path).read_text().split())
    if not text or set(text) - {"0", "1"}:
        raise ValueError(f"{path}: expected a string of 0 and 1")
    return as_bits([int(c) for c in text])


def column(data, name, path):
    if name not in data:
        raise ValueError(f"{path}: no vector {name}, found {', '.join(data)}")
    if np.iscomplexobj(data[name]):
        raise ValueError(f"{path}: vector {name} is complex")
    return data[name]


def plot(args):
    data = read_wrdata(args.wrdata)
    t = column(data, "time", args.wrdata)
    v = column(data, args.node, args.wrdata)
    try:
        ref = float(args.ref)
    except ValueError:
        ref = column(data, args.ref, args.wrdata)
    bits = read_bits(args.bits) if args.bits else prbs7(args.prbs7)
    search = range(args.search[0], args.search[1] + 1)
    result = eye(t, v, ref, args.ui, bits, args.t_first, args.phases, search)

    # two UI around each sampling instant
    x = np.linspace(-1, 1, 161)
    signal = v - ref
    starts = args.t_first + result.centre + np.arange(len(bits)) * args.ui
    inside = (starts - args.ui >= t[0]) & (starts + args.ui <= t[-1])
    traces = [np.column_stack([x, 1e3 * sample(t, signal, start + x * args.ui)])
              for start in starts[inside]]

    figure, axes = plt.subplots(figsize=(5.0, 3.4), dpi=90)
    axes.add_collection(LineCollection(traces, colors="tab:blue", linewidths=0.5, antialiaseds=False))
    axes.margins(x=0, y=0.3)
    axes.autoscale()

    # open phases and height
    grid = (offsets(args.ui, args.phases, search) - result.centre) / args.ui
    shown = (grid >= -0.5) & (grid <= 0.5)
    axes.fill_between(grid[shown], 0, 1, where=result.opening[shown] > 0,
                      transform=axes.get_xaxis_transform(), color="tab:green", alpha=0.15, linewidth=0)
    decisions = 1e3 * sample(t, signal, starts)
    low, high = decisions[bits == 0].max(), decisions[bits == 1].min()
    axes.annotate("", xy=(0, high), xytext=(0, low), arrowprops=dict(arrowstyle="<->", color="tab:red"))
    axes.text(0.02, 0.97, f"height {1e3 * result.height:.1f} mV\nwidth {result.width_ui:.3f} UI",
              transform=axes.transAxes, va="top", fontsize=8,
              bbox=dict(facecolor="white", edgecolor="none"))

    axes.set_xlabel("time from sampling instant (UI)")
    axes.set_ylabel(f"{args.node} - ref (mV)")
    axes.set_title(args.run, fontsize=8)
    figure.tight_layout()
    figure.savefig(args.output)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Folded eye of a sampler input from a wrdata file.")
    parser.add_argument("wrdata")
    parser.add_argument("--node", required=True, help="vector of the sampler input")
    parser.add_argument("--ref", required=True, help="vector of the reference, or a level in volts")
    sent = parser.add_mutually_exclusive_group(required=True)
    sent.add_argument("--bits", help="file of the sent bits as 0 and 1")
    sent.add_argument("--prbs7", type=int, help="sent bits are this many PRBS7 bits from the default seed")
    parser.add_argument("--t-first", type=float, required=True, help="nominal start of bit 0 at the node (s)")
    parser.add_argument("--ui", type=float, default=1 / 12e9)
    parser.add_argument("--phases", type=int, default=64)
    parser.add_argument("--search", type=int, nargs=2, default=(-2, 2), metavar=("FIRST", "LAST"))
    parser.add_argument("--run", required=True, help="title line naming the run that made the data")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)
    try:
        plot(args)
    except (OSError, ValueError) as error:
        print(f"plot_eye: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
