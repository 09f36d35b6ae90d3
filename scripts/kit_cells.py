#!/usr/bin/env python3
"""Writes the capacitance-only netlist of every kit cell that a configuration takes from build/kit/."""

import argparse
import os
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from golane.kit import capacitance_only, read_library  # noqa: E402

LIBRARY = "asap7/netlist/asap7sc7p5t_28_R.sp"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("config", nargs="+", help="signoff configurations to read")
    options = parser.parse_args()

    wanted = {}
    for config in options.config:
        for cell in tomllib.loads((ROOT / config).read_text()).get("cell", []):
            netlist = cell.get("netlist", "")
            if netlist.startswith("build/kit/"):
                wanted[cell["name"]] = ROOT / netlist
    if not wanted:
        sys.exit("kit_cells: no cell takes its netlist from build/kit/")

    root = os.environ.get("PDK_ROOT")
    if not root:
        sys.exit("kit_cells: PDK_ROOT is not set")
    library = read_library((Path(root) / LIBRARY).read_text())
    for name, path in sorted(wanted.items()):
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(f"* {name}, capacitance only, written by scripts/kit_cells.py from the "
                        f"kit's {LIBRARY}\n" + capacitance_only(library, name))
        print(f"kit_cells: {path.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
