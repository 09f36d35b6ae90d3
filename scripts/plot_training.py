#!/usr/bin/env python3
"""Every lane's delay code from reset to data mode, from the model bench's training case."""

import argparse
import sys
from datetime import date
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from golane.training_trace import TraceError, read_trace  # noqa: E402

CASE = "model_training_s41"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", help="run folder of the model bench")
    parser.add_argument("-o", "--output", required=True)
    options = parser.parse_args()

    folder = Path(options.folder)
    trace = folder / "model" / f"{CASE}.trace"
    try:
        lanes, states = read_trace(trace)
        corner = (folder / "header.spice").read_text().splitlines()[0].lstrip("* ").strip()
    except (TraceError, OSError) as error:
        sys.exit(f"plot_training: {error}")
    data = [time for time, name in states if name == "data"]
    if not data:
        sys.exit(f"plot_training: {trace} never reaches data mode")
    end = data[0] + 300.0

    figure, axes = plt.subplots(figsize=(7, 3.6), dpi=100)
    for lane, points in enumerate(lanes):
        times = [time / 1e3 for time, _ in points if time <= end] + [end / 1e3]
        codes = [code for time, code in points if time <= end]
        codes.append(codes[-1])
        axes.step(times, codes, where="post", linewidth=0.8, color=plt.cm.viridis(lane / 17))

    # states along the top
    shown = [(time, name) for time, name in states if time <= end]
    for k, (time, name) in enumerate(shown):
        axes.axvline(time / 1e3, color="0.8", linewidth=0.6, zorder=0)
        if name in ("deskew", "UI", "margin", "repair", "marker", "check", "data"):
            axes.text(time / 1e3, 96 + 5 * (k % 2), name, fontsize=7, ha="left", va="bottom")
    axes.set_xlim(0, end / 1e3)
    axes.set_ylim(0, 108)
    axes.set_xlabel("time (us), reset released at 0.02 us")
    axes.set_ylabel("delay code")
    made = date.fromtimestamp(trace.stat().st_mtime)
    axes.set_title(f"Training, 18 lanes, lane 7 repaired (model at {corner}, case {CASE}, {made})",
                   fontsize=9)
    figure.tight_layout()
    figure.savefig(options.output)


if __name__ == "__main__":
    main()
