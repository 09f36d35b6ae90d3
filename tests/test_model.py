import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
MODEL = [ROOT / "model" / name for name in (
    "model_params.sv", "case_params.sv", "tx_serializer_model.sv", "word_clock_model.sv",
    "rx_lanes_model.sv", "link_model.sv")]
BENCHES = ROOT / "tests" / "model"
KNOWN = ROOT / "tests" / "cases" / "model_params_known"
CASE = ROOT / "tests" / "cases" / "model_known.case"

# The known folder's pulse is a 300 mV trapezoid on a 0.83333 ps grid: it rises over grid
# steps 120 to 132 and falls over 220 to 232 after launch, so every edge crosses vref
# (150 mV) at grid step 126. The clock table is 110 + 2 * code ps up to code 83.
UI = 83.333
GRID = 0.83333
CROSSING = 126 * GRID
SLOPE = 300 / (12 * GRID)
FLIGHT = 100.0
APERTURE = 10.0


def lateness(code, skew=0.0):
    """ckd's rise after the eye centre at the pad, in ps, wrapped into one UI."""
    late = FLIGHT + 110 + 2 * code - (CROSSING + skew + UI / 2)
    return (late + UI / 2) % UI - UI / 2


@pytest.fixture(scope="module")
def build():
    path = ROOT / "build" / "tests" / "model"
    path.mkdir(parents=True, exist_ok=True)
    for bench, top in (("link_model_tb", "link_model_tb"), ("model_params_tb", "model_params_tb"),
                       ("eye_tb", "eye_tb")):
        sources = MODEL if bench == "link_model_tb" else MODEL[:2]
        result = subprocess.run(
            ["iverilog", "-g2012", "-s", top, "-o", str(path / f"{bench}.vvp"),
             *map(str, sources), str(BENCHES / f"{bench}.sv")],
            capture_output=True, text=True)
        assert result.returncode == 0, result.stderr
    return path


def folder_variant(build, name, replace=None, drop=(), extra=()):
    """A copy of the known folder with model.txt edited."""
    folder = build / name
    shutil.rmtree(folder, ignore_errors=True)
    shutil.copytree(KNOWN, folder)
    lines = []
    for line in (KNOWN / "model.txt").read_text().splitlines():
        key = line.split()[0]
        if key in drop:
            continue
        if replace and key in replace:
            line = f"{key} {replace[key]}"
        lines.append(line)
    (folder / "model.txt").write_text("\n".join(lines + list(extra)) + "\n")
    return folder


def case_variant(build, name, replace=None, drop=(), extra=()):
    """A copy of the known case with lines keyed by (key, lane) replaced or dropped."""
    lines = []
    for line in CASE.read_text().splitlines():
        words = line.split()
        if words and not words[0].startswith("#"):
            key = (words[0], int(words[1]))
            if key in drop:
                continue
            if replace and key in replace:
                line = f"{words[0]} {words[1]} {replace[key]}"
        lines.append(line)
    path = build / f"{name}.case"
    path.write_text("\n".join(lines + list(extra)) + "\n")
    return path


def run(build, bench, params=KNOWN, case=CASE, *plusargs):
    result = subprocess.run(
        ["vvp", "-n", str(build / f"{bench}.vvp"), f"+params={params}", f"+case={case}",
         *plusargs], capture_output=True, text=True, timeout=60)
    return result


def link(build, *plusargs, params=KNOWN, case=CASE, lanes=1):
    result = run(build, "link_model_tb", params, case, f"+model_lanes={lanes}", *plusargs)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "FATAL" not in result.stdout and "error:" not in result.stdout, result.stdout
    figures = {}
    for match in re.finditer(r"^lane (\d+) (.*)$", result.stdout, re.M):
        words = match.group(2).split()
        figures[int(match.group(1))] = {words[i]: int(words[i + 1]) for i in range(0, len(words), 2)}
    for match in re.finditer(r"^positions (\d+) (.*)$", result.stdout, re.M):
        figures[int(match.group(1))]["positions"] = list(map(int, match.group(2).split()))
    for clock in ("clk_core", "clk_word", "tx_ck1g5", "rx_ck1g5"):
        figures[clock] = list(map(float, re.search(rf"^{clock}_ps = (.*)$", result.stdout, re.M).group(1).split()))
    figures["periods"] = [float(value) for value in re.findall(r"^period_ps (\S+)", result.stdout, re.M)]
    figures["fastest"] = float(re.search(r"fastest_output_ps = (\S+)", result.stdout).group(1))
    return figures


def values(result):
    return {match.group(1): match.group(2)
            for match in re.finditer(r"^(\w+) = (.*)$", result.stdout, re.M)}


def test_verilator_lint_is_clean():
    result = subprocess.run(
        ["verilator", "--lint-only", "-Wall", "--timing", *map(str, MODEL), "--top-module", "link_model"],
        capture_output=True, text=True)
    assert result.returncode == 0 and "%Warning" not in result.stderr, result.stderr


def test_tables_of_the_known_folder(build):
    result = run(build, "model_params_tb")
    assert result.returncode == 0, result.stdout
    figures = values(result)
    for code, delay in ((0, 110), (10, 130), (47, 204), (83, 276), (84, 279), (94, 309)):
        assert float(figures[f"clock_ps_{code}"]) == pytest.approx(delay, abs=1e-9)
    for trim, threshold in ((0, -70), (16, 0), (20, 17.5), (21, 21.875), (31, 70)):
        assert float(figures[f"trim_mv_{trim}"]) == pytest.approx(threshold, abs=1e-9)
    assert figures["groups"] == "1"

    # an isolated bit: mid-ramp, on the ramp, top, and gone; two bits stay high between them
    assert float(figures["pulse_at_105"]) == pytest.approx(150 + SLOPE * (105 - CROSSING), abs=0.01)
    assert float(figures["pulse_at_103"]) == pytest.approx(150 + SLOPE * (103 - CROSSING), abs=0.01)
    assert float(figures["pulse_at_150"]) == pytest.approx(300, abs=1e-6)
    assert float(figures["pulse_at_200"]) == pytest.approx(0, abs=1e-6)
    assert float(figures["double_at_200"]) == pytest.approx(300, abs=1e-6)
    assert float(figures["xtalk_at_150"]) == pytest.approx(0, abs=1e-9)
    assert float(figures["ripple_quarter_mv"]) == pytest.approx(0, abs=1e-9)


def test_crosstalk_and_ripple(build):
    # aggressor step: 0 until 100 ps, 20 mV from 110 ps on
    folder = folder_variant(build, "params_crosstalk", replace={"ripple_mv_pp": 20})
    steps = [min(max((k * GRID - 100) * 2, 0), 20) for k in range(301)]
    (folder / "xtalk_mv.txt").write_text("".join(f"{value:g}\n" for value in steps))
    result = run(build, "model_params_tb", folder)
    assert result.returncode == 0, result.stdout
    figures = values(result)

    # a lone aggressor bit is a rising edge, then a falling one a UI later
    assert float(figures["xtalk_at_150"]) == pytest.approx(20, abs=1e-6)
    assert float(figures["xtalk_at_100"]) == pytest.approx(0, abs=1.5)
    assert float(figures["xtalk_at_200"]) == pytest.approx(0, abs=1e-6)
    assert float(figures["ripple_quarter_mv"]) == pytest.approx(10, abs=1e-6)


def test_eye_of_the_known_pulse(build):
    result = run(build, "eye_tb")
    assert result.returncode == 0, result.stdout
    rows = [tuple(map(float, match.groups())) for match in re.finditer(
        r"^phase_ps (\S+) lowest_one_mv (\S+) highest_zero_mv (\S+) vref_mv (\S+)$", result.stdout, re.M)]
    assert len(rows) == 128
    opened = [row for row in rows if row[1] > row[3] > row[2]]

    # the peak is the pulse's first 300 mV sample, 132 grid steps after launch
    peak = 132 * GRID
    step = 2 * UI / 128
    assert len(opened) == 64
    assert CROSSING - peak < opened[0][0] <= CROSSING - peak + step
    assert max(row[1] - row[2] for row in rows) == pytest.approx(300, abs=1e-6)


def test_case_defaults_come_from_the_seed(build):
    seeded = build / "seed_only.case"
    seeded.write_text("seed -1 7\n")
    first = run(build, "model_params_tb", KNOWN, seeded)
    again = run(build, "model_params_tb", KNOWN, seeded)
    assert first.returncode == 0, first.stdout
    assert first.stdout == again.stdout
    figures = values(first)
    lanes = [list(map(float, figures[f"lane_{lane}"].split())) for lane in range(18)]
    assert all(-40 <= lane[0] <= 40 for lane in lanes)
    assert all(abs(lane[1]) < 75 and abs(lane[2]) < 75 for lane in lanes)
    assert all(lane[3] in (0, 1, 2, 3) and lane[4] in (0, 1, 2, 3) for lane in lanes)
    assert len({lane[0] for lane in lanes}) == 18
    assert float(figures["noise_mv"]) == 1 and float(figures["jitter_ps"]) == 0.5

    # setting one knob moves no other draw
    pinned = build / "seed_pinned.case"
    pinned.write_text("seed -1 7\nskew_ps 3 12.5\n")
    figures_pinned = values(run(build, "model_params_tb", KNOWN, pinned))
    for lane in range(18):
        expected = figures[f"lane_{lane}"].split()
        if lane == 3:
            expected[0] = "12.5000"
        assert figures_pinned[f"lane_{lane}"].split() == expected

    other = build / "seed_other.case"
    other.write_text("seed -1 8\n")
    assert values(run(build, "model_params_tb", KNOWN, other))["lane_0"] != figures["lane_0"]


def test_mismatch_draws_follow_the_other_draws(build):
    plain = build / "mismatch_none.case"
    plain.write_text("seed -1 7\n")
    drawn = build / "mismatch_drawn.case"
    drawn.write_text("seed -1 7\nlock_sigma_ps -1 4\ncomp_sigma_mv -1 15\nlock_offset_ps 5 1.5\n")
    before, after = (values(run(build, "model_params_tb", KNOWN, path)) for path in (plain, drawn))
    for lane in range(18):
        assert after[f"lane_{lane}"] == before[f"lane_{lane}"]
        assert [float(value) for value in before[f"mismatch_{lane}"].split()] == [0.0, 0.0]
    mismatch = [list(map(float, after[f"mismatch_{lane}"].split())) for lane in range(18)]
    assert mismatch[5][0] == 1.5
    locks = [lane[0] for n, lane in enumerate(mismatch) if n != 5]
    comparators = [lane[1] for lane in mismatch]
    assert 1.5 < float(np.std(locks)) < 8 and 6 < float(np.std(comparators)) < 30
    assert float(np.std(comparators)) / float(np.std(locks)) > 1.5
    assert before["ends"].split() == ["0", "0", "1.0000"]
    assert before["drift_ends_ps"].split() == ["-20.0000", "30.0000"]


def test_prbs_is_clean_at_the_eye_centre(build):
    figures = link(build, "+prbs", "+code=10", lanes=2)
    for lane in (0, 1):
        assert figures[lane]["bits"] > 1500
        assert figures[lane]["errors"] == 0
        assert figures[lane]["ones"] == pytest.approx(figures[lane]["bits"] / 2, rel=0.05)
    assert figures[2]["bits"] == 0


def sampler_ones(build, code, offset, case_replace=None):
    replace = {("offset_even_mv", 0): offset, ("offset_odd_mv", 0): offset}
    replace.update(case_replace or {})
    case = case_variant(build, f"offset_{code}_{offset}", replace=replace)
    figures = link(build, f"+code={code}", "+pattern=55", case=case)[0]
    assert figures["bits"] > 1000
    return figures["even_ones"] / (figures["bits"] / 2), figures["odd_ones"] / (figures["bits"] / 2)


def test_sample_at_a_known_phase(build):
    # at code 26 both samplers decide just after a crossing, one on a falling edge
    after = lateness(26) + APERTURE - UI / 2
    assert 0 < after < 1
    swing = SLOPE * after
    assert swing == pytest.approx(10.03, abs=0.01)
    ones = {offset: sampler_ones(build, 26, offset) for offset in (-10.5, -9.5, 9.5, 10.5)}
    even = {offset for offset, (fraction, _) in ones.items() if fraction == 1}
    odd = {offset for offset, (_, fraction) in ones.items() if fraction == 1}
    assert all(fraction in (0, 1) for pair in ones.values() for fraction in pair)
    assert sorted([sorted(even), sorted(odd)]) == [[-10.5], [-10.5, -9.5, 9.5]]


def test_skew_moves_the_data_against_the_clock(build):
    # 20 ps of data skew is 10 codes of clock delay
    plain = sampler_ones(build, 26, -9.5)
    skewed = sampler_ones(build, 36, -9.5, {("skew_ps", 0): 20})
    assert skewed == plain
    assert lateness(36, skew=20) == pytest.approx(lateness(26), abs=1e-9)


def test_trim_threshold(build):
    # with cal the samplers see ref, so q = -threshold(trim) - offset > 0
    case = case_variant(build, "trim", replace={("offset_even_mv", 0): -20, ("offset_odd_mv", 0): -17})
    low = link(build, "+cal", "+trim=20", "+code=10", case=case)[0]
    high = link(build, "+cal", "+trim=21", "+code=10", case=case)[0]
    half = low["bits"] // 2
    assert (low["even_ones"], low["odd_ones"]) == (half, 0)
    assert (high["even_ones"], high["odd_ones"]) == (0, 0)


def signs(build, *plusargs, params=KNOWN, case=CASE):
    figures = link(build, "+det_en", *plusargs, params=params, case=case)[0]
    assert figures["signs"] > 40
    return figures["late"] / figures["signs"]


def test_sign_polarity_both_ways(build):
    assert lateness(13) == pytest.approx(6, abs=0.01)
    assert signs(build, "+code=13", "+pattern=55") == 1
    assert signs(build, "+code=7", "+pattern=55") == 0
    inverted = folder_variant(build, "params_inverted", replace={"det_polarity": -1})
    assert signs(build, "+code=13", "+pattern=55", params=inverted) == 0
    assert signs(build, "+code=7", "+pattern=55", params=inverted) == 1


def test_up_width_of_accepted_transitions(build):
    # alternating bits: 7 accepted transitions a word, each adding the clock's lateness
    total = 7 * lateness(13)
    for offset, late in ((-(total - 0.4), 1), (-(total + 0.4), 0)):
        folder = folder_variant(build, f"params_comp_{late}", replace={"det_comp_offset_mv": f"{offset:.4f}"})
        assert signs(build, "+code=13", "+pattern=55", params=folder) == late

    # the detector's own zero moves the balance point
    total = 7 * (lateness(13) - 3)
    for offset, late in ((-(total - 0.4), 1), (-(total + 0.4), 0)):
        folder = folder_variant(build, f"params_zero_{late}",
                                replace={"det_comp_offset_mv": f"{offset:.4f}", "det_offset_ps": 3})
        assert signs(build, "+code=13", "+pattern=55", params=folder) == late


def test_sign_judges_the_bytes_three_and_two_edges_back(build):
    # a lone one every fourth byte; the comparator leans early, the clock is late
    folder = folder_variant(build, "params_lean", replace={"det_comp_offset_mv": -0.5})
    figures = link(build, "+det_en", "+code=13", "+pattern=10", "+sparse=4", "+stop_ns=300",
                   params=folder)[0]
    assert figures["quiet"] > 20 and figures["busy"] > 20
    assert figures["quiet_late"] == 0
    assert figures["busy_early"] == 0


def test_sign_sticks_from_its_time(build):
    # early at code 7 until 0.15 us, then stuck late; about 60 words a period of 100 ns
    case = case_variant(build, "stuck_late", extra=["sign_stuck 0 2", "stuck_from_us -1 0.15"])
    share = signs(build, "+code=7", "+pattern=55", "+stop_ns=250", case=case)
    assert 0.3 < share < 0.8


def test_no_sign_without_det_en(build):
    assert link(build, "+code=13", "+pattern=55")[0]["signs"] == 0


def test_stuck_sign(build):
    case = case_variant(build, "stuck", extra=["sign_stuck 0 2"])
    assert signs(build, "+code=7", "+pattern=55", case=case) == 1


@pytest.mark.parametrize("start, table_step", [(40, 2.0), (83, 3.0)])
def test_code_step_moves_later_edges_by_its_table_step(build, start, table_step):
    figures = link(build, f"+code={start}", f"+step_code={start + 1}", "+step_ns=120")
    periods = figures["periods"]
    assert len(periods) >= 8
    moved = [period for period in periods if abs(period - 8 * UI) > 1e-3]
    assert moved == [pytest.approx(8 * UI + table_step, abs=2e-3)]


def test_bit_order_through_the_link(build):
    # Bit 0 of every byte is one. It leaves from an even slot, 8 UI after its ck6 edge; at
    # code 10 the odd sampler of ckd period 3 of each received byte decides on that slot.
    figures = link(build, "+pattern=01", "+code=10")[0]
    assert figures["positions"] == [0] * 7 + [figures["bits"] // 8]


def test_clock_phases(build):
    case = case_variant(build, "phases", replace={("tx_phase", 0): 2, ("rx_phase", 0): 3})
    figures = link(build, "+code=10", case=case)
    first_edge = 100.0
    for clock, period in (("clk_core", 16), ("clk_word", 16), ("tx_ck1g5", 8), ("rx_ck1g5", 8)):
        assert figures[clock][1] - figures[clock][0] == pytest.approx(period * UI, abs=2e-3)

    # serializer dividers leave on ck6 edge tx_phase, rx_divider on ckd rise rx_phase
    assert ((figures["tx_ck1g5"][0] - figures["clk_core"][0]) / UI) % 8 == pytest.approx(4, abs=1e-4)
    source = (figures["rx_ck1g5"][0] - first_edge - FLIGHT - 130) / (2 * UI)
    assert source == pytest.approx(round(source), abs=1e-4) and round(source) % 4 == 3
    source = (figures["clk_word"][0] - first_edge - FLIGHT) / (2 * UI)
    assert source == pytest.approx(round(source), abs=1e-4)


def test_drift_moves_ckd_from_its_start(build):
    case = case_variant(build, "drift", extra=["drift_ps_per_us -1 1000", "drift_start_us -1 0.1"])
    periods = link(build, "+code=10", "+step_ns=150", case=case)["periods"]
    assert len(periods) >= 8
    assert periods == [pytest.approx(8 * UI * 1.001, abs=2e-3)] * len(periods)


@pytest.mark.parametrize("ends, scale", [((-1, -1), -20 / 204), ((1, 1), 30 / 204), ((0, 0), 0.0)])
def test_supply_and_temperature_end_scales_the_clock_path(build, ends, scale):
    # the known table gives 204 ps at code 47 and 130 ps at code 10
    case = case_variant(build, f"end_{ends[0]}_{ends[1]}",
                        extra=[f"train_at -1 {ends[0]}", f"run_at -1 {ends[1]}"])
    moved = link(build, "+code=10", case=case)["rx_ck1g5"][0] - link(build, "+code=10")["rx_ck1g5"][0]
    assert moved == pytest.approx(130 * scale, abs=2e-3)


def test_drift_between_ends_is_a_ramp(build):
    # from 20 ps short of the table at 0.735 V and 0 C to 30 ps long at 0.665 V and 105 C,
    # over 1 us from 0.1 us: a 130 ps path grows by 130 * 50 / 204 ps a microsecond
    case = case_variant(build, "ramp", extra=["train_at -1 -1", "run_at -1 1", "drift_start_us -1 0.1",
                                              "drift_us -1 1"])
    periods = link(build, "+code=10", "+step_ns=150", "+stop_ns=250", case=case)["periods"]
    assert len(periods) >= 8
    assert periods == [pytest.approx(8 * UI + 8 * UI * 1e-6 * 130 * 50 / 204, abs=2e-3)] * len(periods)
    reverse = case_variant(build, "ramp_back", extra=["train_at -1 1", "run_at -1 -1",
                                                      "drift_start_us -1 0.1", "drift_us -1 1"])
    periods = link(build, "+code=10", "+step_ns=150", "+stop_ns=250", case=reverse)["periods"]
    assert periods == [pytest.approx(8 * UI - 8 * UI * 1e-6 * 130 * 50 / 204, abs=2e-3)] * len(periods)


def test_lane_lock_offset_and_comparator_offset(build):
    # 7 accepted transitions a word, each 6 ps late at code 13, less the lane's lock offset
    for offset, late in ((5.6, 1), (6.4, 0)):
        case = case_variant(build, f"lock_{late}", extra=[f"lock_offset_ps 0 {offset}"])
        assert signs(build, "+code=13", "+pattern=55", case=case) == late
    total = 7 * lateness(13)
    for offset, late in ((-(total - 0.4), 1), (-(total + 0.4), 0)):
        case = case_variant(build, f"comparator_{late}", extra=[f"comp_offset_mv 0 {offset:.4f}"])
        assert signs(build, "+code=13", "+pattern=55", case=case) == late


def test_outputs_change_after_the_edge(build):
    assert link(build, "+det_en", "+prbs", "+code=10")["fastest"] == pytest.approx(100, abs=1e-6)


def test_noise_and_jitter_repeat_with_the_seed(build):
    case = case_variant(build, "noisy", replace={("noise_mv", -1): 80, ("jitter_ps", -1): 3})
    first = link(build, "+prbs", "+code=10", "+det_en", case=case)
    again = link(build, "+prbs", "+code=10", "+det_en", case=case)
    assert first == again
    assert first[0]["errors"] > 0


@pytest.mark.parametrize("name, edit, message", [
    ("missing_key", {"drop": ["aperture_ps"]}, "key aperture_ps missing"),
    ("garbled_line", {"extra": ["vref_mv 150 mV"]}, "expected 'key value'"),
    ("garbled_number", {"replace": {"flight_ps": "1O0"}}, "expected 'key value'"),
    ("unknown_key", {"extra": ["vref_offset_mv 2"]}, "unknown key vref_offset_mv"),
    ("twice", {"extra": ["ui_ps 83.333"]}, "key ui_ps given twice"),
    ("short_pulse", {"replace": {"pulse_n": 302}}, "301 values, expected 302"),
    ("bad_polarity", {"replace": {"det_polarity": 0}}, "det_polarity"),
    ("no_drift", {"drop": ["drift_slow_ps"]}, "key drift_slow_ps missing"),
])
def test_bad_parameter_folder_stops_the_model(build, name, edit, message):
    folder = folder_variant(build, f"params_{name}", **edit)
    result = run(build, "link_model_tb", folder, CASE, "+model_lanes=1")
    assert result.returncode != 0
    assert message in result.stdout + result.stderr


@pytest.mark.parametrize("name, edit, message", [
    ("no_seed", {"drop": [("seed", -1)]}, "key seed missing"),
    ("unknown", {"extra": ["noise_rms_mv -1 2"]}, "unknown key noise_rms_mv"),
    ("garbled", {"extra": ["skew_ps 3"]}, "expected 'key lane value'"),
    ("lane_of_global", {"extra": ["jitter_ps 2 1"]}, "jitter_ps is global"),
    ("global_lane", {"extra": ["offset_odd_mv -1 4"]}, "offset_odd_mv needs a lane"),
    ("phase_range", {"replace": {("tx_phase", 5): 4}}, "tx_phase 4 out of range"),
    ("twice", {"extra": ["skew_ps 0 1"]}, "skew_ps for lane 0 given twice"),
    ("end_range", {"extra": ["run_at -1 2"]}, "run_at must be -1, 0 or 1"),
    ("end_whole", {"extra": ["train_at -1 0.5"]}, "train_at must be a whole number"),
    ("negative_sigma", {"extra": ["lock_sigma_ps -1 -2"]}, "lock_sigma_ps must not be negative"),
    ("lock_lane", {"extra": ["lock_offset_ps -1 2"]}, "lock_offset_ps needs a lane"),
])
def test_bad_case_file_stops_the_model(build, name, edit, message):
    case = case_variant(build, f"bad_{name}", **edit)
    result = run(build, "link_model_tb", KNOWN, case, "+model_lanes=1")
    assert result.returncode != 0
    assert message in result.stdout + result.stderr


def test_missing_files_stop_the_model(build):
    result = run(build, "link_model_tb", build / "nowhere", CASE)
    assert result.returncode != 0 and "cannot open" in result.stdout + result.stderr
    result = run(build, "link_model_tb", KNOWN, build / "nowhere.case")
    assert result.returncode != 0 and "cannot open" in result.stdout + result.stderr
    result = subprocess.run(["vvp", "-n", str(build / "link_model_tb.vvp"), f"+case={CASE}"],
                            capture_output=True, text=True)
    assert result.returncode != 0 and "+params=DIR missing" in result.stdout + result.stderr
