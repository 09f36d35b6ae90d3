#!/usr/bin/env python3
"""Writes the lane's delay and trim codes for one corner into benches/lane_codes.toml.

The procedure, on transistors at the corner (with every wire load scaled by --wire):
1. the delay_line bench gives the delay of every code;
2. the lane bench runs at a start code and reports how late each sampler decides after the
   eye centre at the sampler input;
3. the code whose delay cancels the even sampler's offset, modulo one UI, nearest the middle of
   the line's range, is kept.
The trims stay at the middle code (10000): the lane is simulated without mismatch.
"""

import argparse
import os
import re
import subprocess
import sys
import tomllib
from datetime import date
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from golane.codes import MIDDLE_TRIM, choose_code, table_key  # noqa: E402
from golane.delay_table import read_table  # noqa: E402

SIGNOFF_CONFIG = "signoff/slice.toml"
CODES = ROOT / "benches/lane_codes.toml"
UI_PS = 1e12 / 12e9


def sim(bench, corner, wire, extra=None):
    # a folder of its own, so that the procedure can run at several corners at once
    out = f"build/signoff/codes.{table_key(corner, wire)}.{bench}"
    env = os.environ | (extra or {})
    run = subprocess.run(["signoff", "sim", SIGNOFF_CONFIG, bench, "--corner", corner,
                          "--at", f"wire={wire:g}", "--out", out], cwd=ROOT, env=env,
                         capture_output=True, text=True)
    # signoff names the run folder after the corner and the parameter set. its exit code also
    # counts rows that no bench here prints yet (model_agreement), so the run is judged by the
    # figures that the procedure reads
    folders = sorted((ROOT / out / f"spec/{bench}").glob(f"{corner}_wire_{wire:g}*"))
    if len(folders) != 1:
        sys.exit(f"lane_codes: {bench} at {corner} left no run folder:\n{run.stdout}{run.stderr}")
    return folders[0]


def figures(folder):
    log = (folder / "command.log").read_text()
    found = dict(re.findall(r"^(\w+) = (\S+)$", log, re.MULTILINE))
    for name in ("sampling_offset_even_ps", "delay_code", "errors"):
        if name not in found:
            sys.exit(f"lane_codes: {folder}/command.log has no {name}")
    return found


def write(corner, entry):
    table = tomllib.loads(CODES.read_text()) if CODES.exists() else {}
    table[corner] = entry
    lines = ["# Written by scripts/lane_codes.py (make codes CORNER=... WIRE=...), one table a corner",
             "# and wire-load factor.", ""]
    for name in sorted(table):
        lines.append(f"[{name}]")
        for key in ("delay_code", "trim_even", "trim_odd"):
            lines.append(f"{key} = {table[name][key]}")
        lines.append(f"note = \"{table[name]['note']}\"")
        lines.append("")
    CODES.write_text("\n".join(lines))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", required=True)
    parser.add_argument("--wire", type=float, default=1)
    parser.add_argument("--start", type=int, default=47)
    # earlier run folders of the same corner and wire load, in place of new runs
    parser.add_argument("--delay-run", type=Path)
    parser.add_argument("--lane-run", type=Path)
    # the delay_line run of the line that the lane run used, where the line has changed since
    parser.add_argument("--lane-delay-run", type=Path)
    options = parser.parse_args()

    delay_folder = options.delay_run or sim("delay_line", options.corner, options.wire)
    delays = read_table(delay_folder / "delay_table.txt")
    lane_folder = options.lane_run or sim("lane", options.corner, options.wire,
                                          {"LANE_DELAY_CODE": str(options.start)})
    lane = figures(lane_folder)
    if int(lane["delay_code"]) != options.start:
        sys.exit(f"lane_codes: {lane_folder} ran at code {lane['delay_code']}, not {options.start}")
    offset = float(lane["sampling_offset_even_ps"])
    start_delay = delays[options.start] if options.start < len(delays) else None
    if options.lane_delay_run:
        start_delay = read_table(options.lane_delay_run / "delay_table.txt",
                                 codes=None)[options.start]
    code = choose_code(delays, options.start, offset, UI_PS, start_delay)

    line = " of the earlier line" if options.lane_delay_run else ""
    note = (f"from a lane run at code {options.start}{line} on {date.today()}: decisions "
            f"{offset:.1f} ps after eye centre, {lane['errors']} errors; delay "
            f"{start_delay:.1f} ps there and {delays[code]:.1f} ps at code {code}")
    entry = {"delay_code": code, "trim_even": MIDDLE_TRIM, "trim_odd": MIDDLE_TRIM, "note": note}
    write(table_key(options.corner, options.wire), entry)
    print(f"{table_key(options.corner, options.wire)}: delay_code = {code} ({note})")


if __name__ == "__main__":
    main()
