"""Results of the logic and reset benches, read from what their simulations print."""

import re
from dataclasses import dataclass

CASE_FIELDS = ("seed", "failures", "checks", "training_us", "state", "repaired", "pinned",
               "words", "word_errors")
CASE_LINE = re.compile(r"^logic_case (\S+)((?: \S+ \S+)+)\s*$")
LANE_FIELDS = ("lane", "code", "lock", "locked", "pinned", "low", "high", "ui", "trim_even",
               "trim_odd", "failure", "repaired")
LANE_LINE = re.compile(r"^logic_lane (\S+)((?: \S+ \S+)+)\s*$")
LANES = 18
RESET_LINE = re.compile(r"^reset_outputs unknown_bits (\d+) checked_bits (\d+)\s*$")


class ReportError(ValueError):
    pass


@dataclass(frozen=True)
class CaseResult:
    name: str
    seed: int
    failures: int
    checks: int
    training_us: float
    state: int
    repaired: int
    pinned: int
    words: int
    word_errors: int


@dataclass(frozen=True)
class LaneRecord:
    lane: int
    code: int
    lock: int
    locked: int
    pinned: int
    low: int
    high: int
    ui: int
    trim_even: int
    trim_odd: int
    failure: int
    repaired: int

    def pass_range_ui(self, widest_ui=0):
        """Width of the pass range in UI, from its lowest to its highest passing code. A lane
        whose walk found no UI (0 codes) is measured, as training guards it, in the widest UI
        of its case."""
        ui = self.ui if self.ui > 0 else widest_ui
        if ui < 1:
            raise ReportError(f"lane {self.lane}: one UI measured as {self.ui} codes")
        return (self.high - self.low) / ui


def case_result(output, name):
    """The one result line of a case's run. A run that printed none, or two, or a line that
    does not read, has no result."""
    lines = [line for line in output.splitlines() if line.startswith("logic_case ")]
    if len(lines) != 1:
        raise ReportError(f"{name}: {len(lines)} result lines, expected one")
    match = CASE_LINE.match(lines[0])
    if not match:
        raise ReportError(f"{name}: garbled result line: {lines[0]!r}")
    words = match.group(2).split()
    fields = dict(zip(words[0::2], words[1::2]))
    if sorted(fields) != sorted(CASE_FIELDS) or len(words) != 2 * len(CASE_FIELDS):
        raise ReportError(f"{name}: result line has fields {sorted(fields)}")
    try:
        values = {key: (float(text) if key == "training_us" else int(text))
                  for key, text in fields.items()}
    except ValueError:
        raise ReportError(f"{name}: non-numeric field in {lines[0]!r}") from None
    if match.group(1) != name:
        raise ReportError(f"{name}: result line names case {match.group(1)}")
    if values["checks"] < 1:
        raise ReportError(f"{name}: no check ran")
    return CaseResult(name=name, **values)


def lane_records(output, name):
    """Every lane's record of a case's run, in lane order; each of the 18 lanes must appear
    exactly once."""
    records = {}
    for line in output.splitlines():
        if not line.startswith("logic_lane "):
            continue
        match = LANE_LINE.match(line)
        if not match or match.group(1) != name:
            raise ReportError(f"{name}: garbled lane line: {line!r}")
        words = match.group(2).split()
        fields = dict(zip(words[0::2], words[1::2]))
        if sorted(fields) != sorted(LANE_FIELDS) or len(words) != 2 * len(LANE_FIELDS):
            raise ReportError(f"{name}: lane line has fields {sorted(fields)}")
        try:
            record = LaneRecord(**{key: int(text) for key, text in fields.items()})
        except ValueError:
            raise ReportError(f"{name}: non-numeric field in {line!r}") from None
        if record.lane in records or not 0 <= record.lane < LANES:
            raise ReportError(f"{name}: lane {record.lane} out of range or given twice")
        records[record.lane] = record
    if len(records) != LANES:
        raise ReportError(f"{name}: {len(records)} lane records, expected {LANES}")
    return [records[lane] for lane in range(LANES)]


def summary(results):
    """Failed checks over every case, a case with no result counting as one failure, and the
    number of cases that ran to their result. results maps a case name to its CaseResult, or to
    the ReportError of a run without one."""
    if not results:
        raise ReportError("no case ran")
    failures, cases = 0, 0
    for result in results.values():
        if isinstance(result, CaseResult):
            failures += result.failures
            cases += 1
        else:
            failures += 1
    return failures, cases


def reset_result(output):
    """(unknown bits, checked bits) of the reset test's one result line."""
    lines = [line for line in output.splitlines() if line.startswith("reset_outputs")]
    if len(lines) != 1:
        raise ReportError(f"reset: {len(lines)} result lines, expected one")
    match = RESET_LINE.match(lines[0])
    if not match:
        raise ReportError(f"reset: garbled result line: {lines[0]!r}")
    unknown, checked = int(match.group(1)), int(match.group(2))
    if checked < 1 or unknown > checked:
        raise ReportError(f"reset: {unknown} unknown of {checked} checked bits")
    return unknown, checked
