"""A training trace of the logic bench: every lane's live code and the sequencer's state, each
line written when it changes ("TIME_NS lane LANE CODE" or "TIME_NS state STATE")."""

from pathlib import Path

LANES = 18
CODES = 95

# sequencer states, as rtl/golane_pkg.sv numbers them
STATES = ("reset", "link-up", "calibration", "deskew", "UI", "margin", "repair", "marker",
          "check", "data", "failed")


class TraceError(ValueError):
    pass


def read_trace(path):
    """(lanes, states): lanes[n] is a list of (time in ns, code) of lane n, states a list of
    (time in ns, state name), each in time order."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise TraceError(f"{path}: {error.strerror}") from None
    lanes, states = [[] for _ in range(LANES)], []
    last = 0.0
    for number, line in enumerate(lines, 1):
        words = line.split()
        try:
            time = float(words[0])
            if words[1] == "lane" and len(words) == 4:
                lane, code = int(words[2]), int(words[3])
                if not (0 <= lane < LANES and 0 <= code < CODES):
                    raise ValueError
                lanes[lane].append((time, code))
            elif words[1] == "state" and len(words) == 3:
                states.append((time, STATES[int(words[2])]))
            else:
                raise ValueError
        except (ValueError, IndexError):
            raise TraceError(f"{path}:{number}: cannot read {line!r}") from None
        if time < last:
            raise TraceError(f"{path}:{number}: time goes back")
        last = time
    if not states or any(not lane for lane in lanes):
        raise TraceError(f"{path}: a lane or the state never appears")
    return lanes, states
