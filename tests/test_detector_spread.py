from pathlib import Path

import numpy as np
import pytest

from golane import detector_spread as spread
from golane.detector_spread import SpreadError

ROOT = Path(__file__).resolve().parent.parent

NETLIST = """* two blocks and a neighbour
.subckt sign_comparator vup vdn clk sign vdd vss

* tail
Ntail tail clkb vdd vdd pmos_rvt nfin=8
Nup xu vup tail vdd pmos_slvt
+ nfin=8 $ the pair
cw_tail tail vss {0.15f*wire}
.ends sign_comparator
.subckt pad pad vdd vss
Nesd pad vss vss vss nmos_rvt nfin=4
.ends pad
.subckt charge_pump up dn rst vup vdn vdd vss
Nsrc cs biasf vdd vdd pmos_slvt nfin=64 $ eight times the bias leg
.ends charge_pump
"""


def figures(zero=-7.5, sigma=4.25, seeds=30, failed=0):
    return {"seeds": seeds, "failed": failed, "zero_mean_ps": zero, "zero_sigma_ps": sigma,
            "path_sigma_ps": 1.5, "comp_sigma_mv": 36.0, "gain_mean_mv_per_ps": 3.9,
            "gain_sigma_pct": 6.5}


# threshold draws

def test_device_sigma_is_the_pair_sigma_over_root_two():
    assert spread.DEVICE_SIGMA_V == pytest.approx(0.010607, abs=1e-6)
    shifts = spread.draws(7, 20000)
    assert np.std(shifts) == pytest.approx(spread.DEVICE_SIGMA_V, rel=0.03)
    assert abs(np.mean(shifts)) < 0.0003
    pairs = shifts[0::2] - shifts[1::2]
    assert np.std(pairs) == pytest.approx(0.015, rel=0.03)


def test_draws_repeat_for_a_seed_and_differ_between_seeds():
    assert np.array_equal(spread.draws(3, 10), spread.draws(3, 10))
    assert not np.allclose(spread.draws(3, 10), spread.draws(4, 10))


@pytest.mark.parametrize("seed", [-1, 2.5, "3"])
def test_a_bad_seed_fails(seed):
    with pytest.raises(SpreadError):
        spread.draws(seed, 4)


def test_every_device_of_the_blocks_gets_its_own_draw_in_order():
    blocks = ("sign_comparator", "charge_pump")
    assert spread.device_count(NETLIST, blocks) == 3
    text = spread.mismatched(NETLIST, [0.001, -0.002, 0.003], blocks)
    lines = text.splitlines()
    assert "Ntail tail clkb vdd vdd pmos_rvt nfin=8 delvtrand=1.000000e-03" in lines
    assert "+ nfin=8 delvtrand=-2.000000e-03 $ the pair" in lines
    assert ("Nsrc cs biasf vdd vdd pmos_slvt nfin=64 delvtrand=3.000000e-03 "
            "$ eight times the bias leg") in lines
    assert "Nesd pad vss vss vss nmos_rvt nfin=4" in lines
    assert "cw_tail tail vss {0.15f*wire}" in lines
    assert text.count("delvtrand") == 3


def test_too_few_draws_fail():
    with pytest.raises(SpreadError):
        spread.mismatched(NETLIST, [0.001, 0.002], ("sign_comparator", "charge_pump"))


def test_a_missing_block_fails():
    with pytest.raises(SpreadError, match="no subcircuit"):
        spread.device_count(NETLIST)


def test_a_second_draw_on_a_device_fails():
    blocks = ("charge_pump",)
    once = spread.mismatched(NETLIST, [0.001], blocks)
    with pytest.raises(SpreadError, match="already"):
        spread.mismatched(once, [0.001], blocks)


def test_a_block_without_end_fails():
    with pytest.raises(SpreadError, match="no .ends"):
        spread.device_count(NETLIST.replace(".ends charge_pump\n", ""), ("charge_pump",))


def test_a_renamed_block_stands_alone():
    text = spread.renamed(NETLIST, "sign_comparator", "_seed04")
    lines = text.splitlines()
    assert lines[0] == ".subckt sign_comparator_seed04 vup vdn clk sign vdd vss"
    assert lines[-1] == ".ends sign_comparator_seed04"
    assert "Nesd" not in text and "Ntail" in text


# sign comparator

def test_comparator_offset_of_known_decisions():
    levels = np.arange(-10.0, 10.5, 0.5)
    signs = (levels > 3.2).astype(int)
    offset, half = spread.comparator_offset(levels, signs, 1)
    assert offset == pytest.approx(3.25)
    assert half == pytest.approx(0.25)


def test_comparator_offset_with_the_sign_inverted():
    levels = np.arange(-10.0, 10.5, 0.5)
    signs = (levels < -4.1).astype(int)
    offset, _ = spread.comparator_offset(levels, signs, -1)
    assert offset == pytest.approx(-4.25)


def test_comparator_offset_in_any_order():
    levels = spread.fine_levels(2.0, 6.0, 0.5)
    signs = (levels > 2.6).astype(int)
    offset, _ = spread.comparator_offset(levels, signs, 1)
    assert offset == pytest.approx(2.75)


def test_comparator_offset_fails_on_a_second_turn_or_the_wrong_polarity():
    levels = np.arange(-3.0, 3.5, 0.5)
    signs = (levels > 0).astype(int)
    signs[2] = 1
    with pytest.raises(SpreadError):
        spread.comparator_offset(levels, signs, 1)
    with pytest.raises(SpreadError):
        spread.comparator_offset(levels, (levels > 0).astype(int), -1)
    with pytest.raises(SpreadError):
        spread.comparator_offset(levels, (levels > 0).astype(int), 0)


def test_comparator_offset_outside_the_levels_fails():
    levels = np.arange(-3.0, 3.5, 0.5)
    with pytest.raises(SpreadError):
        spread.comparator_offset(levels, np.ones(levels.size, dtype=int), 1)


def test_fine_levels_cover_the_range_and_never_step_to_a_neighbour():
    levels = spread.fine_levels(-1.0, 6.0, 0.5)
    assert np.allclose(np.sort(levels), np.arange(-7.0, 5.5, 0.5))
    assert np.min(np.abs(np.diff(levels))) > 0.5 * 4
    assert len(spread.fine_levels(0.0, 96.0, 6.0)) == 33


# the zero

def test_fit_split_of_known_words():
    gain, rise, fall = 3.9e9, -9.5e-12, -5.9e-12
    lateness = np.array([-16.7e-12, -16.7e-12, 8.3e-12, 8.3e-12])
    rising = np.array([1, 0, 1, 0])
    nets = gain * (lateness - np.where(rising == 1, rise, fall))
    fitted, fitted_rise, fitted_fall, residual = spread.fit_split(nets, lateness, rising,
                                                                  1 - rising)
    assert fitted == pytest.approx(gain, rel=1e-9)
    assert fitted_rise == pytest.approx(rise, abs=1e-16)
    assert fitted_fall == pytest.approx(fall, abs=1e-16)
    assert residual < 1e-9


def test_fit_split_beyond_the_phases_and_with_a_residual():
    lateness = np.array([-16.7e-12, -16.7e-12, 8.3e-12, 8.3e-12])
    rising = np.array([0, 1, 0, 1])
    nets = 4e9 * (lateness - 15e-12)
    nets[0] += 0.002
    gain, rise, fall, residual = spread.fit_split(nets, lateness, rising, 1 - rising)
    assert gain == pytest.approx(3.96e9, rel=1e-6)
    assert rise == pytest.approx(15.194e-12, abs=1e-15)
    assert fall == pytest.approx(14.941e-12, abs=1e-15)
    assert residual == pytest.approx(0.0005, rel=1e-6)


def test_fit_split_with_two_transitions_in_a_word_and_an_empty_word():
    gain, rise, fall = 3.2e9, -12.0e-12, -4.0e-12
    sums = np.array([-8.2e-12, -20.5e-12, 4.6e-12 + 16.7e-12, 0.0])
    rising = np.array([1, 0, 1, 0])
    falling = np.array([0, 1, 1, 0])
    nets = gain * (sums - rising * rise - falling * fall)
    nets[3] = 0.05
    found = spread.fit_split(nets, sums, rising, falling)
    assert found[0] == pytest.approx(gain, rel=1e-9)
    assert found[1] == pytest.approx(rise, abs=1e-16)
    assert found[2] == pytest.approx(fall, abs=1e-16)


def test_fit_split_fails_on_a_falling_net_or_missing_words():
    lateness = np.array([-16.7e-12, -16.7e-12, 8.3e-12, 8.3e-12])
    rising = np.array([1, 0, 1, 0])
    with pytest.raises(SpreadError, match="rise"):
        spread.fit_split(-4e9 * lateness, lateness, rising, 1 - rising)
    with pytest.raises(SpreadError, match="both directions"):
        spread.fit_split(4e9 * lateness, lateness, [1, 1, 1, 1], [0, 0, 0, 0])
    with pytest.raises(SpreadError):
        spread.fit_split([0.1, np.nan, 0.2, 0.1], lateness, rising, 1 - rising)
    with pytest.raises(SpreadError):
        spread.fit_split([0.1, 0.2], lateness, rising, 1 - rising)
    with pytest.raises(SpreadError):
        spread.fit_split(4e9 * lateness, lateness, [1, 0, 1.5, 0], 1 - rising)


def test_total_zero_moves_late_with_a_positive_offset():
    assert spread.total_zero(-7.0, 8.0, 4.0) == pytest.approx(-5.0)
    assert spread.total_zero(-7.0, -8.0, 4.0) == pytest.approx(-9.0)
    with pytest.raises(SpreadError):
        spread.total_zero(-7.0, 8.0, 0.0)


def test_spread_of_known_seeds():
    found = spread.spread([-4.0, -6.0, -8.0, -10.0], [3.0, 4.0, 5.0, 4.0],
                          [-5.0, -5.0, -7.0, -7.0], [10.0, -10.0, 30.0, -30.0], failed=2)
    assert found["seeds"] == 4
    assert found["failed"] == 2
    assert found["zero_mean_ps"] == pytest.approx(-7.0)
    assert found["zero_sigma_ps"] == pytest.approx(np.sqrt(20 / 3))
    assert found["path_sigma_ps"] == pytest.approx(np.sqrt(4 / 3))
    assert found["comp_sigma_mv"] == pytest.approx(np.sqrt(2000 / 3))
    assert found["gain_mean_mv_per_ps"] == pytest.approx(4.0)
    assert found["gain_sigma_pct"] == pytest.approx(100 * np.sqrt(2 / 3) / 4)


def test_a_detector_works_within_half_the_gain_and_a_ui_of_split():
    assert spread.working(2.0, 80.0, 3.8)
    assert spread.working(2.0, -80.0, 3.8)
    assert not spread.working(1.8, 10.0, 3.8)
    assert not spread.working(3.8, 90.0, 3.8)
    assert not spread.working(3.8, -90.0, 3.8)


@pytest.mark.parametrize("zeros, gains", [([1.0], [4.0]), ([1.0, 2.0], [4.0]),
                                          ([1.0, np.nan], [4.0, 4.0]),
                                          ([1.0, 2.0], [4.0, -1.0])])
def test_spread_of_bad_seeds_fails(zeros, gains):
    with pytest.raises(SpreadError):
        spread.spread(zeros, gains, [0.0] * len(zeros), [0.0] * len(zeros))


def test_a_bad_failed_count_fails():
    with pytest.raises(SpreadError):
        spread.spread([1.0, 2.0], [4.0, 4.0], [0.0, 0.0], [0.0, 0.0], failed=-1)


# spread file

def test_spread_file_round_trip(tmp_path):
    path = tmp_path / "spread.txt"
    spread.write_spread(path, {"tt": figures(), "ss": figures(-10.5, 5.5, 20)})
    lines = path.read_text().splitlines()
    assert lines[0] == spread.TITLE
    assert lines[1] == ("tt seeds 30 failed 0 zero_mean_ps -7.5000 zero_sigma_ps 4.2500 "
                        "path_sigma_ps 1.5000 comp_sigma_mv 36.0000 "
                        "gain_mean_mv_per_ps 3.9000 gain_sigma_pct 6.5000")
    assert spread.read_spread(path, "ss") == figures(-10.5, 5.5, 20)
    assert spread.read_spread(path, "tt")["zero_sigma_ps"] == 4.25


def write_lines(tmp_path, *lines):
    path = tmp_path / "spread.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


GOOD = spread.line("tt", figures())


@pytest.mark.parametrize("lines, message", [
    ((spread.TITLE, GOOD), "no corner ff"),
    ((spread.TITLE, GOOD, spread.line("ff", figures()), GOOD), "twice"),
    ((spread.TITLE, spread.line("ff", figures()).replace("gain_sigma_pct", "gain_spread")),
     "unknown key"),
    ((spread.TITLE, spread.line("ff", figures()).replace("-7.5000", "-7.5.0")), "not a number"),
    ((spread.TITLE, spread.line("ff", figures()).replace("-7.5000", "nan")), "not finite"),
    ((spread.TITLE, spread.line("ff", figures()).replace(" seeds 30", "")), "words"),
    ((spread.TITLE, spread.line("ff", figures()).replace("zero_sigma_ps", "zero_mean_ps")),
     "twice"),
    ((GOOD, spread.line("ff", figures())), "title"),
])
def test_a_bad_spread_file_fails(tmp_path, lines, message):
    with pytest.raises(SpreadError, match=message):
        spread.read_spread(write_lines(tmp_path, *lines), "ff")


def test_a_missing_spread_file_fails(tmp_path):
    with pytest.raises(SpreadError):
        spread.read_spread(tmp_path / "none.txt", "tt")


def test_the_recorded_spread_has_every_corner():
    for corner in spread.CORNERS:
        found = spread.read_spread(ROOT / "model/detector_spread.txt", corner)
        assert found["seeds"] + found["failed"] >= 20
        assert 0 < found["zero_sigma_ps"] < 20
        assert 0 < found["path_sigma_ps"] < found["zero_sigma_ps"]


# A listed miss: at ss six of the 20 seeds give a detector that does not work (three give no
# zero, three a gain under half the nominal one with their rising and falling zeros 130 to
# 290 ps apart), recorded in the design notes and signoff/pending (detector_mismatch)
@pytest.mark.parametrize("corner", [
    "tt", pytest.param("ss", marks=pytest.mark.xfail(
        strict=True, reason="six of 20 mismatch seeds give no working detector at ss")), "ff"])
def test_every_seed_gives_a_working_detector(corner):
    assert spread.read_spread(ROOT / "model/detector_spread.txt", corner)["failed"] == 0
