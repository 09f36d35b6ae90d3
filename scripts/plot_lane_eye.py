#!/usr/bin/env python3
"""Eye at the sampler input of one lane run folder, over the compared bits of its first process."""

import argparse
import re
import sys
import tempfile
from datetime import date
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))

import lane  # noqa: E402
import plot_eye  # noqa: E402
from golane import spice  # noqa: E402


def parameter(header, name):
    found = re.search(rf"(?m)^\.param {name}=(\S+)$", header.read_text())
    if not found:
        sys.exit(f"plot_lane_eye: {header} sets no {name}")
    return float(found[1])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", help="run folder of the lane bench, with header.spice and lane0.dat")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--run", help="title line naming the run, by default made from the run")
    parser.add_argument("-o", "--output", required=True)
    options = parser.parse_args()

    folder = Path(options.folder)
    vdd = parameter(folder / "header.spice", "vdd")
    try:
        code = lane.read_codes(folder)
    except spice.BenchError as error:
        sys.exit(f"plot_lane_eye: {error}")

    # the same stimulus and alignment as the bench
    t_compare, t_end = lane.timing()
    # the bench writes the held delay line from the run's netlist
    env = {"netlist": str(folder / "cells.spice")}
    sent, _ = lane.stimuli(env, vdd, code, t_end, lane.PARTS[0])
    wave = spice.read_wrdata(folder / "lane0.dat")
    part = lane.analyse(lane.Run("lane0", t_end, sent), wave, vdd, t_compare)

    made = date.fromtimestamp((folder / "lane0.dat").stat().st_mtime)
    title = options.run or (f"lane at {options.corner}, code {code['delay_code']}, first process, "
                            f"{len(part.segment.bits)} bits, schematic, {made}")
    with tempfile.TemporaryDirectory() as scratch:
        bits = Path(scratch) / "bits.txt"
        bits.write_text("".join(map(str, part.segment.bits)) + "\n")
        return plot_eye.main([str(folder / "lane0.dat"), "--node", "v(pad_rx)", "--ref", "v(ref)",
                              "--bits", str(bits), "--t-first", repr(part.segment.t_first),
                              "--search", "-1", "1", "--run", title, "-o", options.output])


if __name__ == "__main__":
    sys.exit(main())
