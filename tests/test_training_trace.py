import pytest

from golane.training_trace import TraceError, read_trace
from pathlib import Path

CASES = Path(__file__).parent / "cases"


def test_known_trace():
    lanes, states = read_trace(CASES / "training_trace_short.txt")
    assert states == [(0.0, "reset"), (20.0, "link-up"), (1120.5, "deskew")]
    assert lanes[4] == [(0.0, 0), (1130.0, 47), (1160.25, 48), (1190.0, 47)]
    assert lanes[17] == [(0.0, 0)]


@pytest.mark.parametrize("bad", ["1200.000 lane 18 3", "1200.000 lane 3 95", "1200.000 lane 3",
                                 "1200.000 state 11", "1200.000 lane 3 x", "1000.000 lane 2 5",
                                 "state 3"])
def test_bad_lines_fail(tmp_path, bad):
    path = tmp_path / "trace.txt"
    path.write_text((CASES / "training_trace_short.txt").read_text() + bad + "\n")
    with pytest.raises(TraceError):
        read_trace(path)


def test_missing_lane_or_file_fails(tmp_path):
    path = tmp_path / "trace.txt"
    text = (CASES / "training_trace_short.txt").read_text()
    path.write_text(text.replace("0.000 lane 17 0\n", ""))
    with pytest.raises(TraceError):
        read_trace(path)
    with pytest.raises(TraceError):
        read_trace(tmp_path / "none.txt")
