import numpy as np
import pytest

from golane import sampler_offset
from golane.sampler_offset import OffsetError

NETLIST = """* cells
.subckt other a b vdd vss
Nx a b vss vss nmos_rvt nfin=1
.ends other
.subckt sampler in ref ck q vdd vss
* input pair
Nin xn in tail vdd pmos_lvt
+ nfin=14 $ wide pair
Nref xp ref tail vdd pmos_lvt nfin=14
cw_tail tail vss {0.15f*wire}
nck tail ck vdd vdd pmos_rvt nfin=4
.ends sampler
"""

VDD = 0.7
PERIOD = 1 / 6e9


# mismatch

def test_subcircuit_joins_continuations_and_drops_comments():
    lines = sampler_offset.subcircuit(NETLIST, "sampler")
    assert lines[0] == ".subckt sampler in ref ck q vdd vss"
    assert lines[1] == "Nin xn in tail vdd pmos_lvt nfin=14"
    assert lines[-1] == ".ends sampler"
    assert len(lines) == 6
    assert sampler_offset.devices(lines) == ["Nin", "Nref", "nck"]


def test_subcircuit_missing_unterminated_or_twice_fails():
    with pytest.raises(OffsetError, match="no subcircuit"):
        sampler_offset.subcircuit(NETLIST, "nokit")
    with pytest.raises(OffsetError, match="no .ends"):
        sampler_offset.subcircuit(NETLIST.replace(".ends sampler", ""), "sampler")
    with pytest.raises(OffsetError, match="twice"):
        sampler_offset.subcircuit(NETLIST + NETLIST, "sampler")


def test_draw_is_seeded_with_the_given_sigma():
    first = sampler_offset.draw(7, 20000, 0.0106)
    assert np.array_equal(first, sampler_offset.draw(7, 20000, 0.0106))
    assert not np.array_equal(first, sampler_offset.draw(8, 20000, 0.0106))
    assert np.std(first) == pytest.approx(0.0106, rel=0.02)
    assert abs(np.mean(first)) < 0.0003

    # a matched pair of two such devices differs by sigma times sqrt(2)
    pairs = sampler_offset.draw(3, 40000, 15e-3 / np.sqrt(2)).reshape(-1, 2)
    assert np.std(pairs[:, 0] - pairs[:, 1]) == pytest.approx(15e-3, rel=0.02)
    with pytest.raises(OffsetError):
        sampler_offset.draw(1, 0, 0.01)
    with pytest.raises(OffsetError):
        sampler_offset.draw(1, 3, -0.01)


def test_with_mismatch_gives_each_device_its_own_shift():
    lines = sampler_offset.subcircuit(NETLIST, "sampler")
    text = sampler_offset.with_mismatch(lines, "sampler_seed4", [0.012, -0.003, 0.0005])
    rows = text.splitlines()
    assert rows[0] == ".subckt sampler_seed4 in ref ck q vdd vss"
    assert rows[1].endswith("nfin=14 delvtrand=1.200000e-02")
    assert rows[2].endswith("nfin=14 delvtrand=-3.000000e-03")
    assert rows[3] == "cw_tail tail vss {0.15f*wire}"
    assert rows[4].endswith("nfin=4 delvtrand=5.000000e-04")
    assert rows[-1] == ".ends sampler_seed4"


def test_with_mismatch_wrong_count_repeat_or_garbled_fails():
    lines = sampler_offset.subcircuit(NETLIST, "sampler")
    with pytest.raises(OffsetError, match="3 devices"):
        sampler_offset.with_mismatch(lines, "s", [0.01, 0.02])
    with pytest.raises(OffsetError, match="already"):
        shifted = sampler_offset.with_mismatch(lines, "s", [0.01, 0.02, 0.03]).splitlines()
        sampler_offset.with_mismatch(shifted, "t", [0.01, 0.02, 0.03])
    with pytest.raises(OffsetError, match="finite"):
        sampler_offset.with_mismatch(lines, "s", [0.01, np.nan, 0.03])


# searches

def test_majority():
    assert sampler_offset.majority([1, 0, 1])
    assert not sampler_offset.majority([0, 0, 1])
    assert sampler_offset.majority([1])
    with pytest.raises(OffsetError, match="odd"):
        sampler_offset.majority([1, 0])
    with pytest.raises(OffsetError, match="not 0 or 1"):
        sampler_offset.majority([1, 2, 0])


def calibrate(offset, step):
    """Decisions of a noiseless sampler whose threshold at code c is offset + (c - 16) * step,
    found by running the search one step at a time, and its decision at the final code. With
    cal set the input is zero, so a decision is 1 where the threshold lies below zero."""
    steps = [[0, 0, 0]] * 5
    for index in range(5):
        codes, _ = sampler_offset.trim_search(steps)
        decided = int(offset + (codes[index] - 16) * step < 0)
        steps = steps[:index] + [[decided, 1 - decided, decided]] + steps[index + 1:]
    codes, code = sampler_offset.trim_search(steps)
    return codes, code, int(offset + (code - 16) * step < 0)


def test_trim_search_positive_offset_ends_below_zero():
    codes, code, high = calibrate(18.5e-3, 10e-3)
    assert codes == [16, 8, 12, 14, 15]
    assert code == 14
    assert not sampler_offset.out_of_range(code, high)


def test_trim_search_negative_offset():
    codes, code, high = calibrate(-18.5e-3, 10e-3)
    assert codes == [16, 24, 20, 18, 17]
    assert code == 17
    assert not sampler_offset.out_of_range(code, high)


def test_trim_search_flags_offsets_outside_the_range():
    _, code, high = calibrate(0.4, 10e-3)
    assert (code, sampler_offset.out_of_range(code, high)) == (0, True)
    _, code, high = calibrate(-0.4, 10e-3)
    assert (code, sampler_offset.out_of_range(code, high)) == (31, True)

    # code 0 with its threshold below zero is in range, and so is the top code when a later
    # decision finds its threshold above zero
    _, code, high = calibrate(0.155, 10e-3)
    assert (code, sampler_offset.out_of_range(code, high)) == (0, False)
    assert sampler_offset.trim_search([[1, 0, 1]] * 5) == ([16, 24, 28, 30, 31], 31)
    assert not sampler_offset.out_of_range(31, 0)
    with pytest.raises(OffsetError):
        sampler_offset.out_of_range(32, 1)


def test_trim_search_needs_five_steps_of_odd_length():
    with pytest.raises(OffsetError, match="4 steps"):
        sampler_offset.trim_search([[1, 1, 1]] * 4)
    with pytest.raises(OffsetError, match="odd"):
        sampler_offset.trim_search([[1, 1]] * 5)


def test_bisection_levels():
    levels, following, bounds = sampler_offset.bisection([1, 0, 1], -0.032, 0.032)
    assert levels == [0.0, -0.016, -0.008]
    assert following == pytest.approx(-0.012)
    assert bounds == (-0.016, -0.008)

    levels, following, bounds = sampler_offset.bisection([0, 1, 0], -0.032, 0.032)
    assert levels == [0.0, 0.016, 0.008]
    assert bounds == (0.008, 0.016)
    with pytest.raises(OffsetError):
        sampler_offset.bisection([1, 2], -0.032, 0.032)
    with pytest.raises(OffsetError):
        sampler_offset.bisection([1], 0.032, -0.032)


def test_threshold_middle_of_the_turn_in_any_order():
    levels = [0.0, -0.016, -0.008, -0.012]
    decisions = [1, 0, 1, 0]
    middle, gap = sampler_offset.threshold(levels, decisions, 0.005)
    assert middle == pytest.approx(-0.010)
    assert gap == pytest.approx(0.004)
    reverse = sampler_offset.threshold(levels[::-1], decisions[::-1], 0.005)
    assert reverse[0] == pytest.approx(-0.010)

    middle, gap = sampler_offset.threshold([0.003, 0.001], [1, 0], 0.005)
    assert middle == pytest.approx(0.002)
    assert gap == pytest.approx(0.002)


def test_threshold_overlap_within_the_resolution():
    middle, gap = sampler_offset.threshold([1.0e-3, 1.1e-3, 0.5e-3], [1, 0, 0], 0.2e-3)
    assert middle == pytest.approx(1.05e-3)
    assert gap == pytest.approx(-0.1e-3)
    with pytest.raises(OffsetError, match="apart"):
        sampler_offset.threshold([1.0e-3, 1.3e-3], [1, 0], 0.2e-3)


def test_threshold_too_wide_one_sided_or_garbled_fails():
    with pytest.raises(OffsetError, match="apart"):
        sampler_offset.threshold([0.0, -0.016, -0.008, -0.012], [1, 0, 1, 0], 0.003)
    with pytest.raises(OffsetError, match="every decision is 1"):
        sampler_offset.threshold([0.0, -0.016], [1, 1], 0.1)
    with pytest.raises(OffsetError, match="unequal"):
        sampler_offset.threshold([0.0, -0.016], [1], 0.1)
    with pytest.raises(OffsetError, match="not finite"):
        sampler_offset.threshold([0.0, np.nan], [1, 0], 0.1)


# waveforms

def clock_and_q(pattern, first=100e-12, undecided=None):
    """A clock with 20 ps edges rising at first + k * PERIOD, and q taking each decision of
    pattern 30 ps after its edge."""
    t = np.arange(0.0, first + (len(pattern) - 0.2) * PERIOD, 0.5e-12)
    corners, levels = [0.0], [0.0]
    for k in range(len(pattern)):
        rise = first + k * PERIOD
        corners += [rise - 10e-12, rise + 10e-12, rise + PERIOD / 2 - 10e-12,
                    rise + PERIOD / 2 + 10e-12]
        levels += [0.0, VDD, VDD, 0.0]
    clock = np.interp(t, corners, levels)
    q = np.zeros_like(t)
    for k, value in enumerate(pattern):
        level = 0.5 * VDD if k == undecided else VDD * value
        q[t >= first + k * PERIOD + 30e-12] = level
    return t, clock, q


def test_decisions_read_after_each_edge():
    pattern = [0, 1, 1, 0, 1]
    t, clock, q = clock_and_q(pattern)
    edges, values = sampler_offset.decisions(t, clock, q, VDD, 5, 0.45 * PERIOD)
    assert values.tolist() == pattern
    assert edges == pytest.approx(100e-12 + PERIOD * np.arange(5), abs=0.2e-12)


def test_decisions_wrong_count_undecided_or_short_fails():
    t, clock, q = clock_and_q([0, 1, 1])
    with pytest.raises(OffsetError, match="3 rising"):
        sampler_offset.decisions(t, clock, q, VDD, 4, 0.45 * PERIOD)
    with pytest.raises(OffsetError, match="stops before"):
        sampler_offset.decisions(t, clock, q, VDD, 3, 0.85 * PERIOD)
    t, clock, q = clock_and_q([0, 1, 1], undecided=1)
    with pytest.raises(OffsetError, match="between logic levels at decision 1"):
        sampler_offset.decisions(t, clock, q, VDD, 3, 0.45 * PERIOD)
    with pytest.raises(OffsetError, match="unequal"):
        sampler_offset.decisions(t, clock[:-1], q, VDD, 3, 0.45 * PERIOD)


def test_trim_codes_bit_zero_first():
    t = np.array([0.0, 1e-9, 2e-9])
    pins = [np.full(3, VDD), np.zeros(3), np.array([0.0, VDD, VDD]), np.zeros(3), np.full(3, VDD)]
    assert sampler_offset.trim_codes(t, pins, [0.2e-9, 1.5e-9], VDD).tolist() == [17, 21]
    pins[3] = np.full(3, 0.4 * VDD)
    with pytest.raises(OffsetError, match="pin 3"):
        sampler_offset.trim_codes(t, pins, [0.2e-9], VDD)
    with pytest.raises(OffsetError, match="4 trim pins"):
        sampler_offset.trim_codes(t, pins[:4], [0.2e-9], VDD)
    with pytest.raises(OffsetError, match="outside"):
        sampler_offset.trim_codes(t, pins, [3e-9], VDD)


# figures over the seeds

def test_figures_worst_of_either_sign():
    untrimmed = [0.010, -0.020, 0.030, 0.0]
    found = sampler_offset.figures([0.001, -0.0065, None, 0.003], untrimmed, [14, 13, 17, 16],
                                   [False, True, False, False])
    assert found["residual_mv"] == pytest.approx(6.5)
    assert found["seeds"] == 3
    assert found["untrimmed_max_mv"] == pytest.approx(30.0)
    assert found["untrimmed_sigma_mv"] == pytest.approx(1e3 * np.std(untrimmed, ddof=1))
    assert found["untrimmed_sigma_mv"] == pytest.approx(20.8167, rel=1e-4)
    assert found["out_of_range"] == 1
    assert (found["trim_min"], found["trim_max"]) == (13, 17)

    swapped = sampler_offset.figures([0.0065, -0.001, None, -0.003], [-0.030, 0.020, 0.01, 0.0],
                                     [17, 16, 13, 14], [False] * 4)
    assert swapped["residual_mv"] == pytest.approx(6.5)
    assert swapped["untrimmed_max_mv"] == pytest.approx(30.0)
    assert (swapped["trim_min"], swapped["trim_max"]) == (13, 17)


def test_figures_without_residuals_or_with_a_wrong_code_fail():
    with pytest.raises(OffsetError, match="no seed"):
        sampler_offset.figures([None, None], [0.01, 0.02], [14, 15], [False, False])
    with pytest.raises(OffsetError, match="no untrimmed"):
        sampler_offset.figures([0.001, 0.002], [0.01, None], [14, 15], [False, False])
    with pytest.raises(OffsetError, match="outside 0 to 31"):
        sampler_offset.figures([0.001, 0.002], [0.01, 0.02], [14, 32], [False, False])
    with pytest.raises(OffsetError, match="finite"):
        sampler_offset.figures([0.001, np.inf], [0.01, 0.02], [14, 15], [False, False])
