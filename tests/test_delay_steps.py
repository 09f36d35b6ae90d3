import numpy as np
import pytest

from golane import delay_steps
from golane.delay_steps import StepError
from waves import square

PERIOD = 1 / 6e9
VDD = 0.7
STEP = 1e-12
EDGE = 20e-12
PIN_LAG = 30e-12
START = 0.3e-9
FLIGHT = 400e-12


def pins(t, schedule):
    """The count of high thermometer pins, each change ramped over EDGE and centred
    PIN_LAG after its time in the schedule."""
    count = np.full_like(t, float(schedule[0][1]))
    for (_, old), (time, new) in zip(schedule, schedule[1:]):
        count += (new - old) * np.clip((t - time - PIN_LAG) / EDGE + 0.5, 0, 1)
    return {"code": count}


def linear(code):
    # over a period at every code, so that edges pair by count
    return 200e-12 + 2e-12 * code


def clock_run(schedule, delay_of=linear, periods=40, shift=None):
    """ck from rest, and ckd and ckdb delayed by the code on the pins at launch."""
    t = np.arange(0, (periods + 4) * PERIOD, STEP)
    rises = 100e-12 + PERIOD * np.arange(periods)
    falls = rises + PERIOD / 2
    times = [time + PIN_LAG for time, _ in schedule]
    codes = [code for _, code in schedule]

    def code_at(launch):
        return codes[np.searchsorted(times, launch, side="right") - 1]

    out_rises = [launch + delay_of(code_at(launch)) for launch in rises]
    out_falls = [launch + delay_of(code_at(launch)) for launch in falls]
    if shift:
        shift(out_rises, out_falls)
    return {
        "time": t,
        "v(ck)": square(t, rises, falls),
        "v(ckd)": square(t, out_rises, out_falls),
        "v(ckdb)": square(t, out_falls, out_rises),
        **pins(t, schedule),
    }


# up in holds of three periods, long enough for a certain edge of every kind, and down in
# holds of 1.3 periods, checked against the table of the first
UP = [(0.0, 10)] + [(1.0e-9 + k * 3 * PERIOD, 11 + k) for k in range(10)]
DOWN = [(0.0, 10), (1.0e-9, 20)] + [(2.0e-9 + k * 1.3 * PERIOD, 19 - k) for k in range(10)]


def analyse(wave, schedule=UP, estimate=None):
    records, runts, unpaired = delay_steps.edges(wave, schedule, VDD, PERIOD, START, FLIGHT,
                                                 estimate)
    assert unpaired == []
    return records, runts, delay_steps.table(records)


def estimate(code):
    # a poor estimate, within half a period of every delay
    return linear(15)


def shift_certain(schedule, code, amount, signal_rises=True):
    """Moves the first ckd rising edge that is certain at code by amount."""
    change = dict((c, time) for time, c in schedule)[code] + PIN_LAG

    def shift(rises, falls):
        index = next(k for k, r in enumerate(rises) if r - linear(code) - delay_steps.LEAD
                     > change)
        rises[index] += amount

    return shift


def test_crossings_known_times():
    t = np.arange(0, 1e-9, STEP)
    v = square(t, [200e-12, 600e-12], [400e-12])
    times, directions = delay_steps.crossings(t, v, VDD / 2)
    assert times == pytest.approx([200e-12, 400e-12, 600e-12], abs=0.05e-12)
    assert list(directions) == [1, -1, 1]


def test_clean_steps_have_no_misplaced_edge():
    records, runts, delays = analyse(clock_run(UP))
    assert runts == 0
    assert len(records) > 120
    assert any(len(r.codes) == 2 for r in records)
    assert delay_steps.misplaced(records, delays) == []
    assert delays[(15, "ckd", 1)] == pytest.approx(linear(15), abs=0.1e-12)
    assert delays[(15, "ckdb", -1)] == pytest.approx(linear(15), abs=0.1e-12)
    assert delays[(15, "ckd", -1)] == pytest.approx(linear(15), abs=0.1e-12)


def test_clean_down_steps_at_sweeping_phases():
    delays = analyse(clock_run(UP))[2]
    records, runts, _ = analyse(clock_run(DOWN), DOWN)
    assert runts == 0
    assert sum(len(r.codes) == 2 for r in records) > 10
    assert delay_steps.misplaced(records, delays) == []
    # the same run checked against a table twice as steep fails
    steep = analyse(clock_run(UP, lambda code: 2 * linear(code) - 200e-12))[2]
    assert delay_steps.misplaced(records, steep)


def test_a_change_of_many_units_at_its_mid_crossing():
    wave = clock_run(DOWN)
    first, last = delay_steps.pin_changes(wave, DOWN)[0]
    assert first == last == pytest.approx(DOWN[1][0] + PIN_LAG, abs=0.1e-12)
    # a step down crosses half a unit below the old count
    step, same = delay_steps.pin_changes(wave, DOWN)[1]
    assert step == same == pytest.approx(DOWN[2][0] + PIN_LAG, abs=0.1e-12)
    # pins that stop short of the new code still cross halfway
    wave["code"] = np.minimum(wave["code"], 16.0)
    assert delay_steps.pin_changes(wave, DOWN[:2])[0][0] == pytest.approx(first, abs=0.1e-12)


def test_pins_that_move_the_wrong_way_fail():
    wave = clock_run(UP)
    wave["code"] = 20.0 - wave["code"]
    with pytest.raises(StepError, match="never follow"):
        delay_steps.pin_changes(wave, UP)


def test_pins_and_flight_window():
    wave = clock_run(UP)
    changes = delay_steps.pin_changes(wave, UP)
    assert changes[2] == pytest.approx((UP[3][0] + PIN_LAG,) * 2, abs=0.1e-12)
    change = changes[2][0]
    assert delay_steps.held(UP, changes, change + 1e-12, change + 300e-12) == [3]
    assert delay_steps.held(UP, changes, change - 1e-12, change + 300e-12) == [2, 3]
    assert delay_steps.held(UP, changes, change - 100e-12, change - 1e-12) == [2]


def test_edge_in_flight_at_a_change_has_both_codes():
    records = analyse(clock_run(UP))[0]
    change = UP[3][0] + PIN_LAG
    caught = [r for r in records if r.launch - delay_steps.LEAD < change < r.launch + r.delay]
    assert caught
    assert {r.codes for r in caught} == {(12, 13)}
    assert {r.changes for r in caught} == {((12, 13),)}


@pytest.mark.parametrize("amount", [+16e-12, -16e-12])
def test_edge_off_by_several_steps_is_counted(amount):
    # the first certain ckd rising edge at code 16 lands 8 steps away, either way
    clean = analyse(clock_run(UP))[2]
    records = analyse(clock_run(UP, shift=shift_certain(UP, 16, amount)))[0]
    found = delay_steps.misplaced(records, clean)
    # ckdb carries the same edge inverted
    assert sorted((r.signal, r.direction) for r, _ in found) == [("ckd", 1), ("ckdb", 1)]
    assert [excess for _, excess in found] == pytest.approx([14e-12] * 2, abs=0.1e-12)


@pytest.mark.parametrize("amount, counted", [(3e-12, True), (1.6e-12, False)])
def test_tolerance_is_one_step(amount, counted):
    clean = analyse(clock_run(UP))[2]
    records = analyse(clock_run(UP, shift=shift_certain(UP, 16, amount)))[0]
    found = delay_steps.misplaced(records, clean)
    assert len(found) == (2 if counted else 0)
    if counted:
        assert found[0][1] == pytest.approx(1e-12, abs=0.1e-12)


@pytest.mark.parametrize("amount, counted", [(0.7e-12, True), (0.4e-12, False)])
def test_flat_steps_keep_the_floor(amount, counted):
    def flat(code):
        return 200e-12

    clean = analyse(clock_run(UP, flat))[2]
    records = analyse(clock_run(UP, flat, shift=shift_certain(UP, 16, amount)))[0]
    found = delay_steps.misplaced(records, clean)
    assert len(found) == (2 if counted else 0)
    if counted:
        assert found[0][1] == pytest.approx(0.2e-12, abs=0.05e-12)


def test_twice_the_steps_are_misplaced():
    clean = analyse(clock_run(UP))[2]
    records = analyse(clock_run(UP, lambda code: 2 * linear(code) - 200e-12))[0]
    assert len(delay_steps.misplaced(records, clean)) == len(records)


def test_runt_pulses():
    t = np.arange(0, 2e-9, STEP)
    rises = [100e-12, 500e-12, 900e-12]
    falls = [300e-12, 530e-12, 1100e-12]
    v = square(t, rises, falls)
    times, directions, count = delay_steps.runts(t, v, VDD, PERIOD, 0)
    assert count == 1
    assert len(times) == 4
    # a low pulse that is too short counts as well
    times, _, count = delay_steps.runts(t, VDD - v, VDD, PERIOD, 0)
    assert count == 1


def test_pulse_short_of_the_rail_is_a_runt():
    t = np.arange(0, 1e-9, STEP)
    v = square(t, [100e-12, 500e-12], [300e-12, 700e-12])
    v = np.where((t > 450e-12) & (t < 750e-12), 0.8 * v, v)
    _, _, count = delay_steps.runts(t, v, VDD, PERIOD, 0)
    assert count == 1


def test_runt_in_a_run_is_counted():
    # a 20 ps dip to ground in the middle of one high pulse of ckd
    wave = clock_run(UP)
    t, ckd = wave["time"], wave["v(ckd)"]
    high = t[(t > 2.0e-9) & (ckd > 0.99 * VDD)]
    middle = high[np.argmax(np.diff(high) > 2 * STEP)] - 30e-12
    dip = np.clip(1 - np.abs(t - middle) / 10e-12, 0, 1)
    wave["v(ckd)"] = ckd * (1 - dip)
    records, runts, delays = analyse(wave)
    assert runts == 1
    assert delay_steps.misplaced(records, delays) == []


def lose_pulse(rises, falls):
    del rises[12]
    del falls[12]


def test_lost_pulse_cannot_be_paired_by_count():
    with pytest.raises(StepError, match="cannot be paired"):
        analyse(clock_run(UP, shift=lose_pulse))


def test_window_pairing_gives_the_count_pairing():
    by_count = analyse(clock_run(UP))[0]
    by_window = analyse(clock_run(UP), estimate=estimate)[0]
    assert by_window == by_count


def test_lost_pulse_is_unpaired_and_later_edges_still_pair():
    wave = clock_run(UP, shift=lose_pulse)
    records, _, unpaired = delay_steps.edges(wave, UP, VDD, PERIOD, START, FLIGHT, estimate)
    launch = 100e-12 + 12 * PERIOD
    assert sorted((signal, direction) for signal, direction, _ in unpaired) == [
        ("ckd", -1), ("ckd", 1), ("ckdb", -1), ("ckdb", 1)]
    assert sorted(time for *_, time in unpaired) == pytest.approx(
        [launch, launch, launch + PERIOD / 2, launch + PERIOD / 2], abs=0.1e-12)
    clean = analyse(clock_run(UP))[2]
    assert delay_steps.misplaced(records, clean) == []


@pytest.mark.parametrize("delay", [60e-12, 260e-12])
def test_window_pairing_finds_lost_and_extra_edges(delay):
    launched = PERIOD * np.arange(4)
    arrived = np.array([0, 20e-12, 2 * PERIOD, 3 * PERIOD]) + delay
    pairs, lost, extra = delay_steps.pair_by_window(launched, arrived, 4,
                                                    lambda _: (delay, delay), PERIOD)
    assert pairs == [(0, delay), (2 * PERIOD, 2 * PERIOD + delay),
                     (3 * PERIOD, 3 * PERIOD + delay)]
    assert lost == [PERIOD]
    assert extra == pytest.approx([delay + 20e-12])


def test_table_keeps_certain_edges_and_missing_code_fails():
    records = analyse(clock_run(UP))[0]
    delays = delay_steps.table([r for r in records if r.codes != (15,)])
    assert all(code != 15 for code, _, _ in delays)
    with pytest.raises(StepError, match="no delay for code 15"):
        delay_steps.misplaced(records, delays)
    with pytest.raises(StepError, match="codes have no delay"):
        delay_steps.delay_list(delays)


def test_schedule_file(cases):
    assert delay_steps.read_schedule(cases / "delay_steps_schedule.txt")[2] == (1.2e-9, 2)


@pytest.mark.parametrize("name, message", [
    ("delay_steps_schedule_garbled.txt", "expected 'time code'"),
    ("delay_steps_schedule_late_start.txt", "time 0"),
    ("delay_steps_schedule_backwards.txt", "must increase"),
    ("delay_steps_absent.txt", "No such file"),
    ("delay_empty.txt", "no pin changes"),
])
def test_bad_schedules_fail(cases, name, message):
    with pytest.raises(StepError, match=message):
        delay_steps.read_schedule(cases / name)


@pytest.mark.parametrize("name", ["v(ck)", "v(ckdb)", "code"])
def test_missing_vector_fails(name):
    wave = clock_run(UP)
    del wave[name]
    with pytest.raises(StepError, match="lacks"):
        analyse(wave)


def test_pins_that_do_not_follow_fail():
    wave = clock_run(UP)
    wave["code"] = np.full_like(wave["time"], 10.0)
    with pytest.raises(StepError, match="never follow"):
        analyse(wave)


def test_short_run_fails():
    with pytest.raises(StepError, match="before any step"):
        analyse(clock_run(UP, periods=2))


def test_squeezed_pulse_pairs_by_count_with_runts_kept():
    # the 20th ckd rising edge lands 50 ps late, leaving a pulse of 33 ps
    def squeeze(rises, falls):
        rises[19] += 50e-12

    wave = clock_run(UP, shift=squeeze)
    records, runts, _ = delay_steps.edges(wave, UP, VDD, PERIOD, START, FLIGHT, keep_runts=True)
    assert runts == 0
    late = [r for r in records if r.signal == "ckd" and r.direction > 0
            and r.delay > r.codes[-1] * 2e-12 + 200e-12 + 10e-12]
    assert len(late) == 1
    assert late[0].delay == pytest.approx(linear(late[0].codes[0]) + 50e-12, abs=0.5e-12)
    # without, the runt goes and the count no longer pairs
    with pytest.raises(StepError, match="cannot be paired"):
        delay_steps.edges(wave, UP, VDD, PERIOD, START, FLIGHT)


def notch(wave, signal, centre, width=20e-12):
    """A pulse of the other level, width long, at centre."""
    t = wave["time"]
    inside = np.abs(t - centre) < width / 2
    level = wave[signal][np.searchsorted(t, centre)]
    wave[signal] = np.where(inside, VDD - level, wave[signal])


def test_runt_before_the_line_settles_is_not_counted():
    # the first ckd edge launched after START arrives after 0.6 ns
    wave = clock_run(UP)
    notch(wave, "v(ckd)", 0.45e-9)
    assert analyse(wave)[1] == 0
    times, _ = delay_steps.crossings(wave["time"], wave["v(ckd)"], VDD / 2)
    later = times[times > 3e-9]
    notch(wave, "v(ckd)", 0.5 * (later[0] + later[1]))
    assert analyse(wave)[1] == 1
