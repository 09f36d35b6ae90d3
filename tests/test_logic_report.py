from pathlib import Path

import pytest

from golane import logic_report
from golane.logic_report import ReportError

CASES = Path(__file__).parent / "cases"


def output(name):
    return (CASES / name).read_text()


def test_case_line_read():
    result = logic_report.case_result(output("logic_output_good.txt"), "logic_all_good_s11")
    assert result.seed == 11
    assert result.failures == 0
    assert result.checks == 22
    assert result.training_us == pytest.approx(6.125)
    assert result.words == 256


def test_failed_case_counts_its_failures():
    failed = logic_report.case_result(output("logic_output_failed.txt"), "logic_third_lane_s23")
    good = logic_report.case_result(output("logic_output_good.txt"), "logic_all_good_s11")
    assert logic_report.summary({"a": good, "b": failed}) == (2, 2)
    assert logic_report.summary({"b": failed, "a": good}) == (2, 2)


def test_run_without_result_is_a_failure():
    good = logic_report.case_result(output("logic_output_good.txt"), "logic_all_good_s11")
    with pytest.raises(ReportError):
        logic_report.case_result(output("logic_output_none.txt"), "logic_all_good_s11")
    missing = ReportError("no line")
    assert logic_report.summary({"a": good, "b": missing}) == (1, 1)
    assert logic_report.summary({"b": missing, "a": good}) == (1, 1)


@pytest.mark.parametrize("name", ["logic_output_garbled.txt", "logic_output_field_missing.txt"])
def test_garbled_line_fails(name):
    with pytest.raises(ReportError):
        logic_report.case_result(output(name), "logic_all_good_s11")


def test_line_of_another_case_fails():
    with pytest.raises(ReportError):
        logic_report.case_result(output("logic_output_good.txt"), "logic_two_repaired_s12")


def test_two_result_lines_fail():
    text = output("logic_output_good.txt") * 2
    with pytest.raises(ReportError):
        logic_report.case_result(text, "logic_all_good_s11")


def test_no_case_fails():
    with pytest.raises(ReportError):
        logic_report.summary({})


def test_reset_line():
    assert logic_report.reset_result(output("reset_output.txt")) == (3, 2348)
    with pytest.raises(ReportError):
        logic_report.reset_result(output("reset_output_garbled.txt"))
    with pytest.raises(ReportError):
        logic_report.reset_result(output("logic_output_good.txt"))


def test_lane_records_read():
    records = logic_report.lane_records(output("logic_output_good.txt"), "logic_all_good_s11")
    assert [record.lane for record in records] == list(range(18))
    lane = records[5]
    assert (lane.lock, lane.low, lane.high, lane.ui) == (45, 41, 65, 35)
    assert lane.pass_range_ui() == pytest.approx(24 / 35)
    assert records[0].pass_range_ui() == pytest.approx(23 / 33)
    assert min(records, key=lambda record: record.pass_range_ui()).lane == 5


def test_pass_range_needs_a_measured_ui():
    record = logic_report.lane_records(output("logic_output_good.txt"), "logic_all_good_s11")[0]
    unmeasured = logic_report.LaneRecord(**(record.__dict__ | {"ui": 0}))
    with pytest.raises(ReportError):
        unmeasured.pass_range_ui()

    # a lane without a UI of its own takes the widest of its case, as training does
    assert unmeasured.pass_range_ui(46) == pytest.approx(23 / 46)
    assert record.pass_range_ui(46) == pytest.approx(23 / 33)


def lane_lines():
    return [line for line in output("logic_output_good.txt").splitlines()
            if line.startswith("logic_lane")]


@pytest.mark.parametrize("change", ["drop", "twice", "garble", "other_case", "missing_field"])
def test_bad_lane_records_fail(change):
    lines = lane_lines()
    if change == "drop":
        lines = lines[:-1]
    elif change == "twice":
        lines = lines + lines[:1]
    elif change == "garble":
        lines[3] = lines[3].replace("ui 33", "ui thirty")
    elif change == "other_case":
        lines[3] = lines[3].replace("logic_all_good_s11", "logic_two_repaired_s12")
    else:
        lines[3] = lines[3].replace(" trim_odd 15", "")
    with pytest.raises(ReportError):
        logic_report.lane_records("\n".join(lines), "logic_all_good_s11")
