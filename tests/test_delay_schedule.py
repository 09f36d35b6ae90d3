import numpy as np
import pytest

from golane import delay_schedule, delay_steps
from golane.delay_schedule import CLOCK_START, Clock
from golane.delay_steps import StepError
from waves import square

PERIOD = 1 / 6e9
VDD = 0.7
STEP = 0.5e-12
EDGE = 20e-12
LAGS = (9e-12, 12e-12, 11e-12)  # rising ck, falling ck, pins


def linear(code):
    return 110e-12 + 2.45e-12 * code


def clock_run(schedule, t_end, delay_of=linear):
    """A running ck from CLOCK_START with the lags of LAGS, and ckd and ckdb delayed by the
    code on the pins at each launch."""
    t = np.arange(0, t_end, STEP)
    count = int((t_end - CLOCK_START) / PERIOD) + 1
    rises = CLOCK_START + LAGS[0] + PERIOD * np.arange(count)
    falls = CLOCK_START + LAGS[1] + PERIOD / 2 + PERIOD * np.arange(count)
    times = [time + LAGS[2] for time, _ in schedule]
    codes = [code for _, code in schedule]

    def code_at(launch):
        return codes[np.searchsorted(times, launch, side="right") - 1]

    out_rises = [launch + delay_of(code_at(launch)) for launch in rises]
    out_falls = [launch + delay_of(code_at(launch)) for launch in falls]
    pins = np.full_like(t, float(codes[0]))
    for (_, old), (time, new) in zip(schedule, schedule[1:]):
        pins += (new - old) * np.clip((t - time - LAGS[2]) / EDGE + 0.5, 0, 1)
    return {"time": t, "v(ck)": square(t, rises, falls), "v(ckd)": square(t, out_rises, out_falls),
            "v(ckdb)": square(t, out_falls, out_rises), "code": pins}


def table_of(schedule, t_end, flight, delay_of=linear):
    wave = clock_run(schedule, t_end, delay_of)
    records, runts, unpaired = delay_steps.edges(wave, schedule, VDD, PERIOD,
                                                 CLOCK_START + 2 * PERIOD, flight, delay_of)
    assert runts == 0 and unpaired == []
    return delay_steps.table(records)


def test_clock_counts_half_periods():
    clock = Clock(*LAGS)
    assert clock.edge(10) == pytest.approx(CLOCK_START + 5 * PERIOD + LAGS[0], abs=1e-16)
    assert clock.edge(11) == pytest.approx(CLOCK_START + 5.5 * PERIOD + LAGS[1], abs=1e-16)
    assert clock.edge(11) - clock.change(11) == pytest.approx(
        delay_schedule.PIN_LEAD + LAGS[2], abs=1e-16)


def test_hold_known_answers():
    # 376 + 40 + 25 + 83.3 ps is 524.3 ps, under 7 half periods
    assert delay_schedule.hold_halves(376e-12) == 7
    assert delay_schedule.hold_halves(376e-12 + 60e-12) == 8
    # 376 + 40 + 166.7 ps is 582.7 ps, under 4 periods
    assert delay_schedule.hold_periods(376e-12) == 4


def test_up_steps_give_every_code_a_certain_edge_of_each_kind():
    clock = Clock(*LAGS)
    bounds = delay_schedule.bounds_of(linear(0), linear(94), 1.1)
    schedule, t_end, flight = delay_schedule.up_schedule(clock, bounds, 0, 12)
    delays = table_of(schedule, t_end, flight)
    for code in range(13):
        for signal in ("ckd", "ckdb"):
            for direction in (+1, -1):
                assert delays[(code, signal, direction)] == pytest.approx(linear(code),
                                                                           abs=0.1e-12)


def test_up_steps_at_the_top_of_the_range():
    clock = Clock(*LAGS)
    bounds = delay_schedule.bounds_of(linear(0), linear(94), 1.1)
    schedule, t_end, flight = delay_schedule.up_schedule(clock, bounds, 88, 94)
    delays = table_of(schedule, t_end, flight)
    for code in range(88, 95):
        assert delays[(code, "ckd", 1)] == pytest.approx(linear(code), abs=0.1e-12)
        assert delays[(code, "ckdb", -1)] == pytest.approx(linear(code), abs=0.1e-12)


def test_up_steps_land_before_ck_edges_of_both_directions():
    clock = Clock(*LAGS)
    bounds = delay_schedule.bounds_of(linear(0), linear(94), 1.1)
    schedule, _, _ = delay_schedule.up_schedule(clock, bounds, 0, 94)
    halves = [round((time + LAGS[2] + delay_schedule.PIN_LEAD - CLOCK_START) / (PERIOD / 2))
              for time, _ in schedule[1:]]
    assert {half % 2 for half in halves} == {0, 1}
    # two periods a code at the bottom, three and a half at the top
    assert halves[1] - halves[0] == 4
    assert halves[-1] - halves[-2] == 7


def test_holds_short_of_the_delay_leave_codes_without_a_table_entry():
    # delays 40% over the straight line, where the bound allows for 10% and the margins
    clock = Clock(*LAGS)
    bounds = delay_schedule.bounds_of(linear(0), linear(94), 1.1)
    schedule, t_end, flight = delay_schedule.up_schedule(clock, bounds, 80, 94)
    delays = table_of(schedule, t_end, 2 * flight, lambda code: 1.4 * linear(code))
    keys = [(signal, direction) for signal in ("ckd", "ckdb") for direction in (+1, -1)]
    missing = [(code,) + key for code in range(81, 95) for key in keys
               if (code,) + key not in delays]
    assert missing
    code, signal, direction = missing[0]
    records = [delay_steps.Edge(signal, direction, 1e-9, 400e-12, (code,), ())]
    with pytest.raises(StepError, match="no delay"):
        delay_steps.misplaced(records, delays)


def test_down_steps_keep_their_pace():
    clock = Clock(*LAGS)
    schedule, _, _ = delay_schedule.down_schedule(clock, [400e-12] * 95)
    gaps = np.diff([time for time, _ in schedule[1:]])
    assert gaps == pytest.approx(1.3 * PERIOD, abs=1e-16)
    assert [code for _, code in schedule] == list(range(94, -1, -1))


# runs cut from one sweep

def step_times(pieces):
    """(source time, code) of every step of every run."""
    return [step for _, _, (schedule, _, _), *_ in pieces for step in schedule[1:]]


def first_half(clock, schedule):
    """The ck edge, in half periods, before which a schedule's first step settles."""
    return round((schedule[1][0] + clock.pin_lag + delay_schedule.PIN_LEAD - CLOCK_START)
                 / (PERIOD / 2))


@pytest.mark.parametrize("counted", [0, 2, 4, 6])
def test_up_pieces_make_every_step_once_as_one_sweep_would(counted):
    clock = Clock(*LAGS)
    bounds = delay_schedule.bounds_of(linear(0), linear(94), 1.1)
    whole, whole_end, _ = delay_schedule.up_schedule(clock, bounds, 47, 94)
    pieces = delay_schedule.up_pieces(clock, bounds, 47, 94, counted, longest=0.4 * whole_end)
    assert [(first, last) for first, last, _, _ in pieces] == [(47, 64), (64, 80), (80, 94)]
    assert [code for _, code in step_times(pieces)] == list(range(48, 95))
    assert all(plan[1] <= 0.4 * whole_end for _, _, plan, _ in pieces)
    for first, _, (schedule, _, _), _ in pieces:
        assert schedule[0] == (0.0, first)

    # each run holds every code as long as the whole sweep, on the same ck direction and in
    # the same phase of the divider's four periods
    whole_steps = {code: time for time, code in whole[1:]}
    for _, _, (schedule, _, _), count in pieces:
        shift = schedule[1][0] - whole_steps[schedule[1][1]]
        for time, code in schedule[1:]:
            assert time - whole_steps[code] == pytest.approx(shift, abs=1e-15)
        start = first_half(clock, schedule)
        sweep_half = start - round(shift / (PERIOD / 2))
        assert (start - sweep_half) % 2 == 0
        assert (start - count) % 8 == (sweep_half - counted) % 8
        assert 2 <= count <= start - 4 and 10 <= start < 18


def test_divider_start_known_answers():
    # the sweep's step at edge 116 met the divider 114 half periods after its first count
    assert delay_schedule.divider_start(116, 2) == (12, 2)
    assert delay_schedule.divider_start(116, 4) == (10, 2)
    assert delay_schedule.divider_start(10, 4) == (10, 4)
    assert delay_schedule.divider_start(11, 0) == (13, 2)
    assert delay_schedule.divider_start(11, 2) == (11, 2)


def test_first_runs_of_a_sweep_start_as_the_sweep():
    clock = Clock(*LAGS)
    bounds = delay_schedule.bounds_of(linear(0), linear(94), 1.1)
    whole = delay_schedule.up_schedule(clock, bounds, 0, 47)
    pieces = delay_schedule.up_pieces(clock, bounds, 0, 47, 4, longest=6e-9)
    assert len(pieces) > 2
    assert pieces[0][2][0] == whole[0][:len(pieces[0][2][0])]
    assert pieces[0][3] == 4


def test_one_piece_when_the_sweep_fits():
    clock = Clock(*LAGS)
    bounds = delay_schedule.bounds_of(linear(0), linear(94), 1.1)
    whole = delay_schedule.up_schedule(clock, bounds, 0, 47)
    assert delay_schedule.up_pieces(clock, bounds, 0, 47, 4, longest=whole[1]) == [
        (0, 47, whole, 4)]
    down = delay_schedule.down_schedule(clock, [400e-12] * 95)
    assert delay_schedule.down_pieces(clock, [400e-12] * 95, longest=down[1]) == [(94, 0, down)]


def test_pieces_shorter_than_one_step_fail():
    clock = Clock(*LAGS)
    bounds = delay_schedule.bounds_of(linear(0), linear(94), 1.1)
    with pytest.raises(delay_schedule.ScheduleError, match="longer than"):
        delay_schedule.up_pieces(clock, bounds, 0, 47, 4, longest=1e-9)
    with pytest.raises(delay_schedule.ScheduleError, match="longer than"):
        delay_schedule.down_pieces(clock, bounds, longest=1e-9)


def test_down_pieces_keep_the_clock_phase_of_one_sweep():
    clock = Clock(*LAGS)
    bounds = [400e-12] * 95
    whole, _, _ = delay_schedule.down_schedule(clock, bounds)
    pieces = delay_schedule.down_pieces(clock, bounds, longest=10e-9)
    assert [(first, last) for first, last, _ in pieces] == [(94, 63), (63, 31), (31, 0)]
    steps = step_times(pieces)
    assert [code for _, code in steps] == list(range(93, -1, -1))
    phases = [((time - whole_time) / PERIOD) % 1 for (time, _), (whole_time, _)
              in zip(steps, whole[1:])]
    assert np.minimum(phases, 1 - np.array(phases)) == pytest.approx(0, abs=1e-6)
    for _, _, (schedule, t_end, flight) in pieces:
        gaps = np.diff([time for time, _ in schedule[1:]])
        assert gaps == pytest.approx(delay_schedule.DOWN_HOLD, abs=1e-16)
        assert schedule[1][0] >= clock.change(2 * delay_schedule.START_PERIODS)
        assert t_end <= 10e-9
    # a run's flight is that of its top code
    assert [flight for _, _, (_, _, flight) in pieces] == pytest.approx([400e-12 + PERIOD] * 3)


def test_down_runs_end_after_their_last_hold_and_flight():
    clock = Clock(*LAGS)
    bounds = delay_schedule.bounds_of(linear(0), linear(94), 1.1)
    whole = delay_schedule.down_schedule(clock, bounds)
    upper = delay_schedule.down_schedule(clock, bounds, 94, 47)
    lower = delay_schedule.down_schedule(clock, bounds, 47, 0)
    flight = bounds[94] + PERIOD
    assert upper[1] == pytest.approx(upper[0][-1][0] + delay_schedule.DOWN_HOLD + flight,
                                     abs=1e-16)
    assert upper[2] == flight and lower[2] == bounds[47] + PERIOD

    # code 0 is held as long as in the whole sweep; the flight after it is the run's own
    hold = whole[1] - whole[0][-1][0] - flight
    assert hold == pytest.approx(delay_schedule.hold_periods(bounds[0]) * PERIOD, abs=1e-16)
    assert lower[1] - lower[0][-1][0] == pytest.approx(hold + bounds[47] + PERIOD, abs=1e-16)


def test_up_pieces_give_every_code_a_certain_edge():
    clock = Clock(*LAGS)
    bounds = delay_schedule.bounds_of(linear(0), linear(94), 1.1)
    pieces = delay_schedule.up_pieces(clock, bounds, 0, 12, 4, longest=4e-9)
    assert len(pieces) > 1
    delays = {}
    for _, _, (schedule, t_end, flight), _ in reversed(pieces):
        delays |= table_of(schedule, t_end, flight)
    for code in range(13):
        assert delays[(code, "ckd", 1)] == pytest.approx(linear(code), abs=0.1e-12)
        assert delays[(code, "ckdb", -1)] == pytest.approx(linear(code), abs=0.1e-12)


# the divider's first count

def divider_run(delay, counted, release=0.6e-9, lag=30e-12, t_end=1.6e-9):
    """ck from CLOCK_START, ckd delay behind it, and ck3 changing lag after every rising ckd
    edge from that of ck edge counted on."""
    clock = Clock(*LAGS)
    t = np.arange(0, t_end, STEP)
    rises = [clock.edge(2 * k) for k in range(8)]
    falls = [clock.edge(2 * k + 1) for k in range(8)]
    ckd_rises = [time + delay for time in rises]
    toggles = [time + lag for time in ckd_rises[counted // 2:]]
    ck3 = square(t, toggles[0::2], toggles[1::2])
    return clock, {"time": t, "v(ck)": square(t, rises, falls), "v(ck3)": ck3,
                   "v(ckd)": square(t, ckd_rises, [time + delay for time in falls])}


@pytest.mark.parametrize("delay, counted", [(110e-12, 4), (216e-12, 2), (300e-12, 6)])
def test_first_count_known_answer(delay, counted):
    clock, wave = divider_run(delay, counted)
    assert delay_schedule.first_count(wave, clock, delay + 10e-12, 0.6e-9, VDD) == counted


def test_release_puts_the_first_count_between_edges():
    clock = Clock(*LAGS)
    release = delay_schedule.release_time(clock, 4, 110e-12)
    assert release == pytest.approx(clock.edge(4) + 110e-12 - PERIOD / 2
                                    - delay_schedule.RESET_LEAD, abs=1e-16)
    assert clock.edge(2) + 110e-12 < release + delay_schedule.RESET_LEAD < clock.edge(4) + 110e-12


def test_first_count_of_a_falling_edge_fails():
    clock, wave = divider_run(110e-12, 4)
    # a delay estimate half a period off pairs the change with a falling ck edge
    with pytest.raises(delay_schedule.ScheduleError, match="not a rising one"):
        delay_schedule.first_count(wave, clock, 110e-12 + PERIOD / 2, 0.6e-9, VDD)


def test_divider_that_never_counts_fails():
    clock, wave = divider_run(110e-12, 4)
    with pytest.raises(delay_schedule.ScheduleError, match="never counts"):
        delay_schedule.first_count(wave, clock, 110e-12, 1.5e-9, VDD)
    del wave["v(ck3)"]
    with pytest.raises(delay_schedule.ScheduleError, match="lacks v"):
        delay_schedule.first_count(wave, clock, 110e-12, 0.6e-9, VDD)
