import itertools

import numpy as np
import pytest

from golane import delay_static, delay_steps
from golane.delay_static import Lags, StaticError
from waves import square

PERIOD = 1 / 6e9
WIDTH = PERIOD / 2
VDD = 0.7
STEP = 0.5e-12
EDGE = 20e-12
FIRST = 400e-12
QUIET = 300e-12
LAGS = Lags(pin=11e-12, fall=17e-12, rise=14e-12)
CODES = [0, 1, 2, 3, 4, 5]


def linear(code, signal="ckd", direction=+1):
    # the falling-launched and ckdb edges differ a little from the table's own edge
    return 150e-12 + 3e-12 * code + (2e-12 if direction < 0 else 0) + (1e-12 if signal == "ckdb" else 0)


def reach(code):
    return 1.05 * linear(code) + 10e-12


def run(plan, delay=linear, lags=LAGS, drop=None, early=0.0, lose=None):
    """ck with the plan's pulses, outputs that follow it, and the pins' count. Edges of any
    pulse but a code's last come early later, and those of code lose vanish in the line."""
    t = np.arange(0, plan.t_end + 50e-12, STEP)
    changes = [time + lags.pin for time, _ in plan.schedule]
    codes = [code for _, code in plan.schedule]
    lasts = {rise for _, _, rise in plan.pulses} | {fall for _, fall, _ in plan.pulses}
    falls = [time for time, level in plan.levels[1:] if level == 0]
    rises = [time for time, level in plan.levels[1:] if level == 1]

    def code_at(launch):
        return codes[np.searchsorted(changes, launch, side="right") - 1]

    def out(source, lag, signal, direction):
        launch = source + lag
        extra = 0.0 if source in lasts else early
        return launch + delay(code_at(launch), signal, direction) + extra

    if lose is not None:
        kept = [(f, r) for f, r in zip(falls, rises)
                if f in lasts or code_at(f + lags.fall) != lose]
        falls, rises = [f for f, _ in kept], [r for _, r in kept]
    ckd_rises = [out(r, lags.rise, "ckd", +1) for r in rises]
    ckd_falls = [out(f, lags.fall, "ckd", -1) for f in falls]
    ckdb_rises = [out(f, lags.fall, "ckdb", -1) for f in falls]
    ckdb_falls = [out(r, lags.rise, "ckdb", +1) for r in rises]
    falls = [time for time, level in plan.levels[1:] if level == 0]
    rises = [time for time, level in plan.levels[1:] if level == 1]
    falls = [f + lags.fall for f in falls]
    rises = [r + lags.rise for r in rises]
    if drop is not None:
        del ckd_rises[drop], ckd_falls[drop]
    count = np.full_like(t, float(codes[0]))
    for (_, old), (time, new) in zip(plan.schedule, plan.schedule[1:]):
        count += (new - old) * np.clip((t - time - lags.pin) / EDGE + 0.5, 0, 1)
    return {
        "time": t,
        "v(ck)": square(t, rises, falls),
        "v(ckd)": square(t, ckd_rises, ckd_falls),
        "v(ckdb)": square(t, ckdb_rises, ckdb_falls),
        "code": count,
    }


def make(codes=CODES, bound=reach):
    return delay_static.plan(codes, FIRST, WIDTH, LAGS, bound)


def sweep(plan, wave):
    return delay_static.sweep(wave, plan.schedule, VDD, PERIOD, QUIET)


def test_plan_places_each_pin_between_pulses():
    plan = make()
    assert plan.pulses[0] == (0, FIRST, FIRST + WIDTH)
    assert [code for _, code in plan.schedule] == CODES
    for (code, _, rise), (change, _), (_, fall, _) in zip(plan.pulses, plan.schedule[1:],
                                                         plan.pulses[1:]):
        clear = rise + LAGS.rise + reach(code) + delay_static.CLEAR + delay_static.MARGIN
        assert change + LAGS.pin == pytest.approx(clear, abs=1e-15)
        lead = fall + LAGS.fall - (change + LAGS.pin)
        assert lead == pytest.approx(delay_steps.LEAD + delay_static.SETTLE, abs=1e-15)
    assert plan.t_end == pytest.approx(plan.pulses[-1][2] + LAGS.rise + reach(CODES[-1])
                                       + delay_static.CLEAR + delay_static.MARGIN, abs=1e-15)


def test_known_delays():
    plan = make()
    delays = sweep(plan, run(plan))
    for code in CODES:
        for signal in ("ckd", "ckdb"):
            for direction in (+1, -1):
                assert delays[(code, signal, direction)] == pytest.approx(
                    linear(code, signal, direction), abs=0.1e-12)


def test_twice_the_delays():
    plan = make(bound=lambda code: 2.1 * linear(code))

    def twice(code, signal, direction):
        return 2 * linear(code, signal, direction)

    delays = sweep(plan, run(plan, twice))
    assert delays[(5, "ckd", 1)] == pytest.approx(2 * linear(5), abs=0.1e-12)
    assert delays[(5, "ckd", 1)] - delays[(0, "ckd", 1)] == pytest.approx(30e-12, abs=0.1e-12)


def test_the_rising_edge_is_tabled_not_the_falling_one():
    def split(code, signal, direction):
        return linear(code) + (0 if direction > 0 else 20e-12)

    plan = make(bound=lambda code: reach(code) + 20e-12)
    delays = sweep(plan, run(plan, split))
    assert delays[(3, "ckd", 1)] == pytest.approx(linear(3), abs=0.1e-12)
    assert delays[(3, "ckd", -1)] == pytest.approx(linear(3) + 20e-12, abs=0.1e-12)


def test_swapped_outputs_fail_or_shift_by_the_pulse():
    plan = make()
    wave = run(plan)
    wave["v(ckd)"], wave["v(ckdb)"] = wave["v(ckdb)"], wave["v(ckd)"]
    try:
        delays = sweep(plan, wave)
    except StaticError:
        return
    # each ckd rise then follows the falling ck of its own pulse
    shift = WIDTH + LAGS.rise - LAGS.fall
    assert delays[(2, "ckd", 1)] == pytest.approx(linear(2, "ckdb", -1) - shift, abs=0.1e-12)


def test_edge_in_the_line_at_a_pin_change_fails():
    # the plan allows for 10 ps less than the real delay, so each pin moves before the last
    # output edge has cleared
    plan = make(bound=lambda code: linear(code, "ckdb") - 10e-12)
    with pytest.raises(StaticError, match="while the pins moved"):
        sweep(plan, run(plan))


def test_lost_edge_fails():
    plan = make()
    with pytest.raises(StaticError, match="no ckd edge at code 2"):
        sweep(plan, run(plan, drop=2))


def test_code_without_its_pulse_fails():
    plan = make()
    wave = run(plan)
    # the schedule names a code that the run never held on its own pulse
    schedule = plan.schedule[:3] + [(plan.schedule[3][0] + 1e-12, 9)] + plan.schedule[4:]
    with pytest.raises(StaticError):
        delay_static.sweep(wave, schedule, VDD, PERIOD, QUIET)


def test_extra_output_pulse_fails():
    plan = make()
    wave = run(plan)
    # a pulse on ckdb between codes 1 and 2 that no ck edge launched
    middle = plan.schedule[2][0]
    wave["v(ckdb)"] = np.where(np.abs(wave["time"] - middle) < 30e-12, VDD, wave["v(ckdb)"])
    with pytest.raises(StaticError):
        sweep(plan, wave)


@pytest.mark.parametrize("name", ["time", "v(ck)", "v(ckd)", "code"])
def test_missing_vector_fails(name):
    plan = make()
    wave = run(plan)
    del wave[name]
    with pytest.raises(StaticError, match="lacks"):
        sweep(plan, wave)


def test_timing_recovers_the_lags_and_reach():
    plan = make()
    wave = run(plan)
    delays = sweep(plan, wave)
    lags, found = delay_static.timing(wave, plan.pulses, plan.schedule, delays, VDD)
    assert lags.pin == pytest.approx(LAGS.pin, abs=0.1e-12)
    assert lags.fall == pytest.approx(LAGS.fall, abs=0.1e-12)
    assert lags.rise == pytest.approx(LAGS.rise, abs=0.1e-12)
    # the ckdb edge after the rising ck is the last of the four
    assert found[4] == pytest.approx(linear(4, "ckdb", +1), abs=0.1e-12)


@pytest.mark.parametrize("late", ["ckd", "ckdb"])
def test_reach_takes_the_later_output_either_way(late):
    def delay(code, signal, direction):
        return linear(code) + (5e-12 if signal == late and direction > 0 else 0)

    plan = make(bound=lambda code: reach(code) + 5e-12)
    wave = run(plan, delay)
    delays = sweep(plan, wave)
    _, found = delay_static.timing(wave, plan.pulses, plan.schedule, delays, VDD)
    assert found[1] == pytest.approx(linear(1) + 5e-12, abs=0.1e-12)


def test_output_pulse_turned_inside_out_fails():
    # ckd's falling edge comes after its rising one, as if the two were swapped
    def delay(code, signal, direction):
        return linear(code) + (WIDTH + 10e-12 if direction < 0 and signal == "ckd" else 0)

    plan = make(bound=lambda code: reach(code) + 15e-12)
    with pytest.raises(StaticError, match="wide"):
        sweep(plan, run(plan, delay))


def test_timing_without_ck_edges_fails():
    plan = make()
    wave = run(plan)
    delays = sweep(plan, wave)
    wave["v(ck)"] = np.full_like(wave["time"], VDD)
    with pytest.raises(StaticError, match="no ck edge"):
        delay_static.timing(wave, plan.pulses, plan.schedule, delays, VDD)


def test_two_pulses_a_code_table_the_second():
    # the first pulse at each code is 10 ps slower, as after a rest
    plan = delay_static.plan(CODES, FIRST, WIDTH, LAGS, reach, pulses=2)
    assert len(plan.levels) == 1 + 4 * len(CODES)
    firsts = {fall for _, fall, _ in plan.pulses}
    wave = run(plan, early=10e-12)
    delays = delay_static.sweep(wave, plan.schedule, VDD, PERIOD, QUIET, pulses=2)
    assert delays[(4, "ckd", 1)] == pytest.approx(linear(4), abs=0.1e-12)
    assert delays[(4, "ckdb", -1)] == pytest.approx(linear(4, "ckdb", -1), abs=0.1e-12)
    # each code's last pulse starts a pulse and a gap after its first
    starts = [time for time, level in plan.levels[1:] if level == 0]
    assert set(starts[1::2]) == firsts
    assert starts[1] - starts[0] == pytest.approx(2 * WIDTH, abs=1e-16)
    with pytest.raises(StaticError, match="not 1"):
        delay_static.sweep(wave, plan.schedule, VDD, PERIOD, QUIET)


def test_first_pulse_lost_in_the_line_leaves_the_last():
    plan = delay_static.plan(CODES, FIRST, WIDTH, LAGS, reach, pulses=2)
    delays = delay_static.sweep(run(plan, lose=3), plan.schedule, VDD, PERIOD, QUIET, pulses=2)
    assert delays[(3, "ckd", 1)] == pytest.approx(linear(3), abs=0.1e-12)
    assert delays[(3, "ckdb", -1)] == pytest.approx(linear(3, "ckdb", -1), abs=0.1e-12)


def test_first_pulse_arriving_after_the_last_launch():
    # delays over two pulses long, so the first pulse's edges arrive after the last launches
    def long(code, signal="ckd", direction=+1):
        return 200e-12 + linear(code, signal, direction)

    plan = delay_static.plan(CODES, FIRST, WIDTH, LAGS, lambda code: reach(code) + 220e-12,
                             pulses=2)
    delays = delay_static.sweep(run(plan, long, early=5e-12), plan.schedule, VDD, PERIOD, QUIET,
                                pulses=2)
    assert delays[(5, "ckd", 1)] == pytest.approx(long(5), abs=0.1e-12)


def test_squeezed_last_pulse_fails():
    # ckd's falling edge 40 ps late leaves a pulse of 43 ps, under the runt width
    def delay(code, signal, direction):
        return linear(code, signal, direction) + (40e-12 if signal == "ckd" and direction < 0
                                                  and code == 4 else 0)

    plan = make()
    with pytest.raises(StaticError, match="code 4 came out at ckd"):
        sweep(plan, run(plan, delay))


def test_output_left_over_from_the_code_before_fails():
    plan = make()
    wave = run(plan)
    # a ckdb pulse just after code 3's pins moved, before its ck pulse
    change = plan.schedule[3][0] + LAGS.pin
    wave["v(ckdb)"] = np.where(np.abs(wave["time"] - change - 10e-12) < 5e-12, VDD,
                               wave["v(ckdb)"])
    with pytest.raises(StaticError, match="before the pulses of code 3"):
        sweep(plan, wave)


def test_wrong_pulse_count_fails():
    plan = delay_static.plan(CODES, FIRST, WIDTH, LAGS, reach, pulses=2)
    with pytest.raises(StaticError, match="not 3 low pulses"):
        delay_static.sweep(run(plan), plan.schedule, VDD, PERIOD, QUIET, pulses=3)


def test_merge_joins_the_ranges():
    first = {(code, "ckd", 1): linear(code) for code in (0, 1, 2)}
    second = {(code, "ckd", 1): linear(code) + 1e-12 for code in (3, 4)}
    for parts in ([first, second], [second, first]):
        merged = delay_static.merge(parts)
        assert sorted(merged) == [(code, "ckd", 1) for code in range(5)]
        assert merged[(2, "ckd", 1)] == linear(2)
        assert merged[(3, "ckd", 1)] == linear(3) + 1e-12


def test_code_in_two_ranges_fails():
    first = {(code, "ckd", 1): linear(code) for code in (0, 1, 2)}
    second = {(code, "ckd", 1): linear(code) for code in (2, 3)}
    with pytest.raises(StaticError, match="code 2 is measured by two ranges"):
        delay_static.merge([first, second])


def test_code_left_out_of_every_range_fails():
    delays = {(code, "ckd", 1): linear(code) for code in range(delay_steps.CODES)}
    parts = [{key: delay for key, delay in delays.items() if key[0] < 40},
             {key: delay for key, delay in delays.items() if key[0] > 40}]
    with pytest.raises(delay_steps.StepError, match="1 codes have no delay at ckd: 40"):
        delay_steps.delay_list(delay_static.merge(parts))


# range cuts

def uneven(codes):
    # a start-up of 3 and each code's own time, the high codes longer
    return 3 + sum(1 + code / 10 for code in codes)


def best_longest(codes, count, length):
    """The longest range of the best cut, by trying every cut."""
    longest = []
    for inner in itertools.combinations(range(1, len(codes)), count - 1):
        bounds = (0,) + inner + (len(codes),)
        longest.append(max(length(codes[low:high]) for low, high in zip(bounds, bounds[1:])))
    return min(longest)


def test_cut_of_equal_codes_is_even():
    ranges = delay_static.cut(range(12), 3, len)
    assert ranges == [[0, 1, 2, 3], [4, 5, 6, 7], [8, 9, 10, 11]]


@pytest.mark.parametrize("count", [1, 2, 3, 4, 5])
def test_cut_has_the_shortest_longest_range(count):
    codes = list(range(14))
    ranges = delay_static.cut(codes, count, uneven)
    assert sum(ranges, []) == codes
    assert len(ranges) == count and all(ranges)
    assert max(map(uneven, ranges)) == pytest.approx(best_longest(codes, count, uneven))


def test_cut_gives_slow_codes_the_shorter_ranges():
    ranges = delay_static.cut(range(30), 3, uneven)
    assert len(ranges[0]) > len(ranges[1]) > len(ranges[2])

    # the same codes in the other order
    def reverse(codes):
        return uneven([29 - code for code in codes])

    backwards = delay_static.cut(range(30), 3, reverse)
    assert [len(codes) for codes in backwards] == [len(codes) for codes in ranges][::-1]


def test_cut_counts_the_start_up_of_each_range():
    # with a start-up as long as ten codes, a second range saves nothing
    def slow_start(codes):
        return 10 + len(codes)

    assert [len(codes) for codes in delay_static.cut(range(8), 2, slow_start)] == [4, 4]
    assert max(map(slow_start, delay_static.cut(range(8), 2, slow_start))) == 14


def test_cut_of_the_sweep_by_its_plan():
    def bound(code):
        return 1.05 * (140e-12 + code * 2.5e-12)

    def length(codes):
        return delay_static.plan(codes, FIRST, WIDTH, LAGS, bound, 2).t_end

    ranges = delay_static.cut(range(delay_steps.CODES), 6, length)
    assert sum(ranges, []) == list(range(delay_steps.CODES))
    lengths = [length(codes) for codes in ranges]
    assert max(lengths) - min(lengths) < 0.6e-9
    assert len(ranges[0]) > len(ranges[-1])


@pytest.mark.parametrize("count", [0, 6])
def test_cut_into_too_many_or_no_ranges_fails(count):
    with pytest.raises(StaticError, match="do not make"):
        delay_static.cut(range(5), count, len)


def test_lead_in_runs_codes_before_the_range():
    assert delay_static.lead_in([37, 38, 39], 1) == [36, 37, 38, 39]
    assert delay_static.lead_in(range(37, 40), 2) == [35, 36, 37, 38, 39]
    assert delay_static.lead_in([1, 2], 3) == [0, 1, 2]
    assert delay_static.lead_in([0, 1], 1) == [0, 1]


def test_only_drops_the_lead_in():
    delays = {(code, "ckd", 1): linear(code) for code in (36, 37, 38)}
    assert delay_static.only(delays, [37, 38]) == {(37, "ckd", 1): linear(37),
                                                   (38, "ckd", 1): linear(38)}
    with pytest.raises(StaticError, match="no delays at code 39"):
        delay_static.only(delays, [37, 38, 39])
