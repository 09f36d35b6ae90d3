import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
BENCH = ROOT / "tests" / "rtl"
BUILD = ROOT / "build" / "rx_control"

PRIMITIVES = ["golane_pkg.sv", "reset_sync.sv", "sync_bit.sv", "sideband_tx.sv", "sideband_rx.sv"]
CONTROL = ["lane_repair.sv", "word_align.sv", "rx_registers.sv", "training_sequencer.sv", "rx_control.sv"]
LANE = ["word_fifo.sv", "scrambler.sv", "offset_calibration.sv", "deskew_loop.sv", "margin_scan.sv",
        "code_register.sv", "rx_gearbox.sv", "prbs7_check.sv", "rx_lane.sv"]

DATA_START = 520
FAIL_NONE, FAIL_TRIM_RANGE, FAIL_NO_LOCK, FAIL_MARGIN, FAIL_CHECK, FAIL_PINNED, FAIL_NO_MARKER = range(7)
ST_LINKUP, ST_MARKER, ST_DATA, ST_FAILED = 1, 7, 9, 10
TRAINING = [1, 2, 3, 4, 5, 6, 7, 8, 9]
TIMEOUTS = [1024, 1024, 1536, 1920, 1536, 512, 512, 512 + 256]


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} not found"
    return path


def sources(names):
    return [str(RTL / name) for name in names]


@pytest.fixture(scope="module")
def bench():
    BUILD.mkdir(parents=True, exist_ok=True)
    image = BUILD / "rx_control_tb.vvp"
    files = sources(PRIMITIVES + CONTROL) + [
        str(BENCH / "rx_control_lane_stub.sv"),
        str(BENCH / "rx_control_responder.sv"),
        str(BENCH / "rx_control_tb.sv"),
    ]
    result = subprocess.run([tool("iverilog"), "-g2012", "-s", "rx_control_tb", "-o", str(image)] + files,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return image


def simulate(image, *plusargs):
    result = subprocess.run([tool("vvp"), "-n", str(image)] + list(plusargs),
                            capture_output=True, text=True, timeout=60)
    out = result.stdout
    assert result.returncode == 0, out + result.stderr
    assert "\ndone\n" in out, out
    values = {}
    lanes = {}
    for line in out.splitlines():
        lane = re.match(r"lane (\d+) (.*)", line)
        if lane:
            lanes[int(lane.group(1))] = {key: int(value, 0) for key, value in re.findall(r"(\w+)=(\S+)", lane.group(2))}
        elif " = " in line:
            key, value = line.split(" = ", 1)
            values[key] = value
    run = {key: int(value, 0) for key, value in values.items() if re.fullmatch(r"-?(0x)?[0-9a-f]+", value)}
    run["states"] = [int(value) for value in values.get("states", "").split()]
    run["frames"] = values.get("frames", "").split()
    run["lanes"] = lanes
    run["errors"] = [line for line in out.splitlines() if line.lower().startswith("error")]
    run["work_time"] = [int(value) for value in values.get("work_time", "").split()]
    return run


def frame_kinds(run):
    return [frame.split(":")[0] for frame in run["frames"]]


def failing_lanes(run):
    return {lane: fields["fail"] for lane, fields in run["lanes"].items() if fields["fail"] != FAIL_NONE}


def assert_data_mode(run, states=TRAINING):
    assert run["states"] == states
    assert run["link_up"] == 1 and run["link_failed"] == 0
    assert run["state"] == ST_DATA and run["timed_out"] == 0
    assert run["order_errors"] == 0

    # data words are marked from the cycle the link is up; the first ones are dropped
    assert run["first_index"] > DATA_START
    assert run["word_valid_cycle"] >= run["link_up_cycle"]
    assert run["data_checked"] >= 256
    assert run["data_errors"] == 0
    assert run["delay_errors"] == 0
    assert run["errors"] == []


def test_good_lanes_reach_data_mode(bench):
    run = simulate(bench)
    assert_data_mode(run)
    assert run["frames"] == ["8:0", "9:2", "9:3", "9:4", "9:5", "9:6", "a:0", "9:7", f"b:{DATA_START:x}",
                             "9:8", "9:9"]
    assert run["fail_count"] == 0 and run["map"] == 0 and run["resends"] == 0
    assert failing_lanes(run) == {}
    assert run["lanes"][16]["code"] >> 24 == 31 and run["lanes"][17]["code"] >> 24 == 31


def test_word_alignment_delays_early_lanes(bench):
    run = simulate(bench)
    assert_data_mode(run)

    # the stand-in lane i sees the marker (i * 7) % 4 words late, so the latest is 3
    for lane in range(16):
        code = run["lanes"][lane]["code"]
        assert (code >> 22) & 1 == 1
        assert (code >> 20) & 3 == 3 - (lane * 7) % 4, lane


def test_word_alignment_same_cycle_markers(bench):
    run = simulate(bench, "+same_marker=1")
    assert_data_mode(run)
    assert all((run["lanes"][lane]["code"] >> 20) & 7 == 4 for lane in range(16))


def test_late_marker_on_unmapped_lane_ignored(bench):
    run = simulate(bench, "+nolock=2", "+late=2")
    assert_data_mode(run)
    assert failing_lanes(run) == {1: FAIL_NO_LOCK}
    assert (run["lanes"][1]["code"] >> 22) & 1 == 0


def test_two_lanes_without_lock_use_both_spares(bench):
    run = simulate(bench, "+nolock=802")
    assert_data_mode(run)
    assert failing_lanes(run) == {1: FAIL_NO_LOCK, 11: FAIL_NO_LOCK}
    assert run["map"] == (1 << 11) | (11 << 6) | (1 << 5) | 1
    assert run["fail_count"] == 2
    assert run["lanes"][1]["repaired"] == 1 and run["lanes"][11]["flagged"] == 0
    assert run["lanes"][16]["code"] >> 24 == 14 and run["lanes"][17]["code"] >> 24 == 15
    assert run["lanes"][12]["code"] >> 24 == 10

    # the deskew wait ends at its time-out, which fails the two lanes and not the link
    assert 1536 <= run["work_time"][2] <= 1536 + 4


def test_third_failing_lane_fails_link(bench):
    run = simulate(bench, "+nolock=10802")
    assert run["states"] == [1, 2, 3, 4, 5, 6, ST_FAILED]
    assert run["link_up"] == 0 and run["link_failed"] == 1 and run["link_up_cycle"] == -1
    assert run["timed_out"] == 0 and run["fail_count"] == 3
    assert failing_lanes(run) == {1: FAIL_NO_LOCK, 11: FAIL_NO_LOCK, 16: FAIL_NO_LOCK}
    assert all(run["lanes"][lane]["flagged"] == 1 for lane in (1, 11, 16))
    assert "a" not in frame_kinds(run) and "b" not in frame_kinds(run)
    assert run["frames"][-1] == "9:a"
    assert run["word_valid_cycle"] == -1


def test_trim_range_failure_recorded(bench):
    run = simulate(bench, "+trimfail=80")
    assert_data_mode(run)
    assert failing_lanes(run) == {7: FAIL_TRIM_RANGE}
    assert run["lanes"][7]["repaired"] == 1
    assert (run["lanes"][7]["trims"] >> 17) & 1 == 1
    assert run["map"] == (1 << 5) | 7


def test_margin_guard_edges(bench):
    # ui_codes 30, guard 3: lock 1 and 2 codes from an edge fail, 3 codes pass
    run = simulate(bench, "+margin=1")
    assert_data_mode(run)
    assert failing_lanes(run) == {5: FAIL_MARGIN, 9: FAIL_MARGIN}
    assert run["lanes"][5]["range"] & 0x7F == 46
    assert (run["lanes"][14]["range"] >> 8) & 0x7F == 50


def test_margin_guard_rounds_up(bench):
    # ui_codes 29 and 43 round up to guards of 3 and 4, 28 gives 2
    run = simulate(bench, "+margin=2")
    assert_data_mode(run)
    assert failing_lanes(run) == {3: FAIL_MARGIN, 6: FAIL_MARGIN}


def test_dropped_first_ack_is_resent(bench):
    run = simulate(bench, "+ack_mode=1")
    assert_data_mode(run)
    frames = run["frames"]
    assert len(frames) == 22 and frames[0::2] == frames[1::2]
    assert run["resends"] == 11
    assert run["markers_started"] == 1
    assert all(0 < used < limit for used, limit in zip(run["work_time"], TIMEOUTS)), run["work_time"]


def test_no_ack_times_out_in_linkup(bench):
    run = simulate(bench, "+ack_mode=2")
    assert run["states"] == [ST_LINKUP, ST_FAILED]
    assert run["link_up"] == 0 and run["link_failed"] == 1
    assert run["timed_out"] == 1 and run["timeout_state"] == ST_LINKUP
    assert frame_kinds(run).count("8") == 4
    assert 8 + 64 + 1024 <= run["failed_cycle"] <= 8 + 64 + 1024 + 16


def test_timeout_scale_doubles_linkup(bench):
    run = simulate(bench, "+ack_mode=2", "+scale=1")
    assert run["timeout_scale"] == 1
    assert run["timed_out"] == 1 and run["timeout_state"] == ST_LINKUP
    assert 8 + 64 + 2048 <= run["failed_cycle"] <= 8 + 64 + 2048 + 16


# a lane that fails after the first repair goes to a spare, and marker and check run again
REPAIRED_LATE = [1, 2, 3, 4, 5, 6, 7, 6, 7, 8, 9]


def test_missing_marker_lane_is_repaired(bench):
    run = simulate(bench, "+nomarker=20")
    assert_data_mode(run, REPAIRED_LATE)
    assert failing_lanes(run) == {5: FAIL_NO_MARKER}
    assert run["lanes"][5]["repaired"] == 1 and run["markers_started"] == 2


def test_marker_outside_window_lane_is_repaired(bench):
    run = simulate(bench, "+late=4")
    assert_data_mode(run, REPAIRED_LATE)
    assert failing_lanes(run) == {2: FAIL_NO_MARKER}
    assert run["lanes"][2]["repaired"] == 1


def test_check_errors_lane_is_repaired(bench):
    run = simulate(bench, "+checkerr=20")
    assert_data_mode(run, [1, 2, 3, 4, 5, 6, 7, 8, 6, 7, 8, 9])
    assert failing_lanes(run) == {5: FAIL_CHECK}
    assert run["lanes"][5]["failure"] >> 16 == 3 and run["lanes"][5]["repaired"] == 1


def test_check_errors_on_a_third_lane_fail_link(bench):
    run = simulate(bench, "+nolock=6", "+checkerr=20")
    assert run["states"] == [1, 2, 3, 4, 5, 6, 7, 8, 6, ST_FAILED]
    assert run["timed_out"] == 0 and run["link_up"] == 0 and run["link_failed"] == 1
    assert failing_lanes(run) == {1: FAIL_NO_LOCK, 2: FAIL_NO_LOCK, 5: FAIL_CHECK}


def test_pinned_lane_flagged_link_stays_up(bench):
    run = simulate(bench, "+pin=100")
    assert_data_mode(run)
    assert failing_lanes(run) == {8: FAIL_PINNED}
    assert run["lanes"][8]["flagged"] == 1 and run["lanes"][8]["repaired"] == 0
    assert (run["lanes"][8]["code"] >> 17) & 1 == 1


def test_retrain_from_register(bench):
    run = simulate(bench, "+retrain=1")
    assert run["states"] == TRAINING + [0] + TRAINING
    assert run["markers_started"] == 2
    assert run["link_up"] == 1 and run["data_errors"] == 0 and run["first_index"] > DATA_START


def test_lane_repair_matches_tx_lane_map():
    BUILD.mkdir(parents=True, exist_ok=True)
    image = BUILD / "rx_control_map_tb.vvp"
    files = sources(["golane_pkg.sv", "lane_repair.sv", "lane_map.sv"]) + [str(BENCH / "rx_control_map_tb.sv")]
    result = subprocess.run([tool("iverilog"), "-g2012", "-s", "rx_control_map_tb", "-o", str(image)] + files,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    out = subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True, text=True, timeout=60).stdout
    assert "map_cases = 173" in out
    assert "map_errors = 0" in out, out


def lint(top, names):
    result = subprocess.run([tool("verilator"), "--lint-only", "-Wall", "--top-module", top]
                            + sources(names), capture_output=True, text=True, timeout=120)
    text = result.stdout + result.stderr
    assert result.returncode == 0, text
    assert "%Warning" not in text and "%Error" not in text, text


def test_rx_control_lint():
    lint("rx_control", PRIMITIVES + CONTROL)


def test_rx_die_lint():
    lint("rx_die", PRIMITIVES + LANE + CONTROL + ["rx_die.sv"])


def test_rx_die_compiles():
    BUILD.mkdir(parents=True, exist_ok=True)
    result = subprocess.run([tool("iverilog"), "-g2012", "-s", "rx_die", "-o", str(BUILD / "rx_die.vvp")]
                            + sources(PRIMITIVES + LANE + CONTROL + ["rx_die.sv"]),
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "error" not in (result.stdout + result.stderr).lower()
