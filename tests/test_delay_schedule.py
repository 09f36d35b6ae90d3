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
