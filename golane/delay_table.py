"""Range, largest step and reversals of the delay line's table of delay against code.

The delay_line bench writes one line per code, "code delay_ps", into delay_table.txt in
its run folder. Run as a bench's post script, this reads that file from $SIGNOFF_DIR;
given a path, it reads that file instead.
"""

import math
import os
import sys
from pathlib import Path

# codes of the delay line, 0 to 94, one thermometer unit a step
CODES = 95
NAME = "delay_table.txt"


class TableError(ValueError):
    pass


def read_table(path, codes=CODES):
    """Delays in ps indexed by code. Every code from 0 to codes - 1 must appear exactly once;
    with codes None, every code from 0 to the largest in the file."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != 2:
            raise TableError(f"{path}:{number}: expected 'code delay', got {line.strip()!r}")
        try:
            code = float(words[0])
            delay = float(words[1])
        except ValueError:
            raise TableError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if code != int(code) or not 0 <= code < (codes or math.inf):
            raise TableError(f"{path}:{number}: code {words[0]} is not one of 0 to "
                             f"{(codes or math.inf) - 1}")
        if not math.isfinite(delay):
            raise TableError(f"{path}:{number}: delay {words[1]} is not finite")
        if int(code) in found:
            raise TableError(f"{path}:{number}: code {int(code)} appears twice")
        found[int(code)] = delay
    if not found:
        raise TableError(f"{path}: the table is empty")
    codes = codes or max(found) + 1
    missing = [code for code in range(codes) if code not in found]
    if missing:
        shown = ", ".join(map(str, missing[:8])) + (" ..." if len(missing) > 8 else "")
        raise TableError(f"{path}: {len(missing)} codes missing: {shown}")
    return [found[code] for code in range(codes)]


def figures(delays):
    """Range (last code minus code 0), largest step, and the count of codes whose
    delay is not above the previous code's."""
    if len(delays) < 2:
        raise TableError("a table needs at least two codes")
    steps = [later - earlier for earlier, later in zip(delays, delays[1:])]
    return {
        "range_ps": delays[-1] - delays[0],
        "largest_step_ps": max(steps),
        "reversals": sum(step <= 0 for step in steps),
    }


def main(argv):
    if len(argv) > 1:
        path = Path(argv[1])
    elif "SIGNOFF_DIR" in os.environ:
        path = Path(os.environ["SIGNOFF_DIR"]) / NAME
    else:
        print("delay_table: give the table's path or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        result = figures(read_table(path))
    except TableError as error:
        print(f"delay_table: {error}", file=sys.stderr)
        return 1
    print(f"range_ps = {result['range_ps']:.4f}")
    print(f"largest_step_ps = {result['largest_step_ps']:.4f}")
    print(f"reversals = {result['reversals']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
