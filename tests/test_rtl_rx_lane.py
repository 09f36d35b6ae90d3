import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
BENCH = ROOT / "tests" / "rtl"
BUILD = ROOT / "build" / "rx_lane"

PRIMITIVES = ["reset_sync.sv", "sync_bit.sv", "word_fifo.sv", "scrambler.sv"]
LANE = ["code_register.sv", "prbs7_check.sv", "rx_gearbox.sv", "offset_calibration.sv",
        "deskew_loop.sv", "margin_scan.sv", "rx_lane.sv"]
DATA_START = 520
CHECK_WORDS = 512
WORD_CYCLES = 2  # lane cycles a word


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} not found"
    return path


def lane_sources():
    return [str(RTL / name) for name in PRIMITIVES + LANE]


def compile_bench(name):
    BUILD.mkdir(parents=True, exist_ok=True)
    image = BUILD / f"{name}.vvp"
    # the package goes first and the bench next, so its timescale covers the lane
    files = [str(RTL / "golane_pkg.sv"), str(BENCH / f"{name}.sv")] + lane_sources()
    result = subprocess.run([tool("iverilog"), "-g2012", "-s", name, "-o", str(image)] + files,
                            capture_output=True, text=True)
    assert result.returncode == 0 and not result.stderr.strip(), result.stdout + result.stderr
    return image


def simulate(image, *plusargs):
    result = subprocess.run([tool("vvp"), "-n", str(image)] + list(plusargs),
                            capture_output=True, text=True, timeout=60)
    out = result.stdout
    assert result.returncode == 0, out + result.stderr
    assert "failures = " in out, out
    values = {}
    for line in out.splitlines():
        found = re.fullmatch(r"([a-z_ 0-9.-]+?) = (-?[0-9.]+)", line.strip())
        if found:
            values[found.group(1)] = float(found.group(2))
    return out, values


def assert_clean(out):
    assert "FAIL" not in out and "ERROR" not in out, out
    assert "failures = 0" in out, out


@pytest.fixture(scope="module")
def calibration():
    return simulate(compile_bench("rx_lane_cal_tb"))


@pytest.fixture(scope="module")
def loop_bench():
    return compile_bench("rx_lane_loop_tb")


@pytest.fixture(scope="module")
def align_bench():
    return compile_bench("rx_lane_align_tb")


# calibration

def test_calibration_finds_trims_of_both_signs(calibration):
    out, _ = calibration
    assert_clean(out)
    # threshold = offset + 5.5 (trim - 16): the largest trim still below zero
    assert "case 0 offset_even_mv = 30.0 trim_even = 10 fail_even = 0" in out
    assert "case 0 offset_odd_mv = -42.0 trim_odd = 23 fail_odd = 0" in out
    assert "case 2 offset_even_mv = -70.0 trim_even = 28 fail_even = 0" in out
    assert "case 2 offset_odd_mv = 80.0 trim_odd = 1 fail_odd = 0" in out


def test_calibration_flags_offsets_out_of_range(calibration):
    out, _ = calibration
    assert_clean(out)
    assert "case 3 offset_even_mv = 95.0 trim_even = 0 fail_even = 1" in out
    assert "case 4 offset_odd_mv = -95.0 trim_odd = 31 fail_odd = 1" in out
    assert "case 5 offset_even_mv = 85.0 trim_even = 0 fail_even = 0" in out
    assert "case 5 offset_odd_mv = -80.0 trim_odd = 30 fail_odd = 0" in out


def test_calibration_takes_six_measurements(calibration):
    _, values = calibration
    # 6 x (4 + 64) words and the handshake
    assert 408 <= values["calibration words"] <= 430


# deskew, UI measurement and margin scan against the sawtooth detector

@pytest.mark.parametrize("lock, ui, low, high", [
    (60, 32, 45, 77),
    (34, 32, -5, 120),
    (37, 39, 25, 48),
    (56, 26, 47, 66),
])
def test_training_from_the_middle_code(loop_bench, lock, ui, low, high):
    out, values = simulate(loop_bench, f"+lock={lock}", f"+ui={ui}", f"+low={low}", f"+high={high}")
    assert_clean(out)
    assert abs(values["lock_code"] - lock) <= 1
    assert abs(values["ui_codes"] - ui) <= 1
    assert values["pass_low"] == max(low, 0)
    assert values["pass_high"] == min(high, 94)


def test_lock_survives_wrong_signs(loop_bench):
    out, values = simulate(loop_bench, "+lock=60", "+ui=32", "+low=50", "+high=70", "+flip=25")
    assert_clean(out)
    assert abs(values["lock_code"] - 60) <= 1 and abs(values["ui_codes"] - 32) <= 1


def test_deskew_thirteen_codes_takes_about_two_hundred_words(loop_bench):
    _, values = simulate(loop_bench, "+lock=60", "+ui=32", "+low=45", "+high=77")
    # 13 steps and 4 of dither, each 8 signs after 4 blank words
    assert 180 <= values["deskew words"] <= 240
    assert 400 <= values["ui words"] <= 560
    assert values["margin words"] < 900


def test_words_without_transitions_are_ignored(loop_bench):
    # every second word is flat and signed "late"; a lock code above 47 means those signs,
    # if counted, would hold the loop back
    out, values = simulate(loop_bench, "+mode=quiet", "+lock=56", "+ui=32")
    assert_clean(out)
    assert "check quiet_held ok (47)" in out
    assert abs(values["lock_code"] - 56) <= 1


@pytest.mark.parametrize("stuck, end", [(1, 0), (2, 94)])
def test_data_mode_rate_clamp_and_pinned(loop_bench, stuck, end):
    out, values = simulate(loop_bench, "+mode=rate", f"+stuck={stuck}")
    assert_clean(out)
    assert values["shortest_cycles"] >= 16 * WORD_CYCLES
    assert values["mean_cycles"] < 17 * WORD_CYCLES
    assert f"check clamped ok ({end})" in out and "check pinned ok (1)" in out


# alignment, PRBS check and descrambled data

@pytest.mark.parametrize("offset, hold", [(0, 0), (0, 1), (7, 0), (8, 1), (9, 0), (15, 1)])
def test_marker_sets_slip_and_phase(align_bench, offset, hold):
    out, values = simulate(align_bench, f"+offset={offset}", f"+hold={hold}", f"+seed={offset + 1}")
    assert_clean(out)
    assert values["marker_count"] == 1
    assert values["compared"] == DATA_START + 64 - 1
    assert values["prbs_mismatch"] == 0 and values["data_mismatch"] == 0
    assert values["aligned"] == 1 and values["check_errors"] == 0


def test_check_counts_three_errors_a_wrong_bit(align_bench):
    out, values = simulate(align_bench, "+offset=11", "+flips=2")
    assert_clean(out)
    assert values["check_errors"] == 6


def test_spare_lane_with_zero_data(align_bench):
    out, values = simulate(align_bench, "+offset=4", "+lane=31", "+zero=1")
    assert_clean(out)
    assert values["data_mismatch"] == 0


def test_wrong_seed_garbles_the_data(align_bench):
    out, values = simulate(align_bench, "+offset=3", "+lane=5", "+sent_lane=6")
    assert "check data_words FAIL" in out
    assert values["prbs_mismatch"] == 0 and values["data_mismatch"] == 64


# lint

def test_lane_lints_clean():
    files = [str(RTL / "golane_pkg.sv")] + lane_sources()
    result = subprocess.run([tool("verilator"), "--lint-only", "-Wall", "--top-module", "rx_lane"]
                            + files, capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0 and "%Warning" not in result.stderr, result.stderr


@pytest.mark.parametrize("top", ["code_register", "prbs7_check", "rx_gearbox",
                                 "offset_calibration", "deskew_loop", "margin_scan"])
def test_blocks_lint_clean_alone(top):
    files = [str(RTL / "golane_pkg.sv")] + lane_sources()
    result = subprocess.run([tool("verilator"), "--lint-only", "-Wall", "--top-module", top]
                            + files, capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0 and "%Warning" not in result.stderr, result.stderr
