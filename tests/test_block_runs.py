import shutil

import numpy as np
import pytest

from golane import block_runs, delay_static, delay_steps, model_params, spice
from golane.block_runs import PERIOD, SAMPLE_STEP, UI

VDD = 0.7


def write_wave(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    path.write_text(" ".join(names) + "\n"
                    + "".join(" ".join(f"{value:.12e}" for value in row) + "\n" for row in rows))
    return spice.read_wrdata(path)


def ramp_edge(t, start, width, low, high):
    return low + (high - low) * np.clip((t - start) / width, 0.0, 1.0)


# pulse and crosstalk

def channel_wave(path, delay=27 * SAMPLE_STEP, peak=0.25, crosstalk=-0.006):
    """A channel run whose pad answers the lane's bit with a triangle of known peak and the
    aggressor's edge with a short dip."""
    t = np.arange(0.0, 3.0e-9, 1e-12)
    launch = block_runs.T_PULSE
    edge = block_runs.T_CROSSTALK
    din = (ramp_edge(t, launch - 10e-12, 20e-12, 0, VDD)
           - ramp_edge(t, launch + UI - 10e-12, 20e-12, 0, VDD))
    aggressor = ramp_edge(t, edge - 10e-12, 20e-12, 0, VDD)
    baseline = 0.002
    pulse = peak * np.clip(1 - np.abs(t - launch - delay) / UI, 0, None)
    dip = crosstalk * np.clip(1 - np.abs(t - edge - 14 * SAMPLE_STEP) / 30e-12, 0, None)
    return write_wave(path, {"time": t, "v(din)": din, "v(din_aggressor)": aggressor,
                             "v(pad_rx)": baseline + pulse + dip,
                             "v(ref)": np.full_like(t, VDD / 4)})


def test_channel_pulse_crosstalk_and_delay(scratch):
    wave = channel_wave(scratch / "block_channel.txt")
    found = block_runs.channel_figures(wave, VDD)
    assert found["baseline"] == pytest.approx(0.002, abs=1e-6)
    assert found["ref"] == pytest.approx(VDD / 4)
    assert np.max(found["pulse"]) == pytest.approx(0.25, rel=0.01)

    # the triangle's peak lies delay after the launch, so on the sample grid from the launch
    assert np.argmax(found["pulse"]) == 27
    assert np.min(found["crosstalk"]) == pytest.approx(-0.006, rel=0.02)
    assert np.argmin(found["crosstalk"]) == 14

    # the rising side crosses ref where 0.002 + 0.25 (1 - (delay - x) / UI) = 0.175
    crossing = 27 * SAMPLE_STEP - UI * (1 - 0.173 / 0.25)
    assert found["delay"] == pytest.approx(crossing, abs=0.5e-12)
    assert found["slope"] == pytest.approx(0.25 / UI, rel=0.02)
    block_runs.check_pulse(found["pulse"], found["crosstalk"])


def test_channel_without_its_aggressor_fails(scratch):
    wave = channel_wave(scratch / "block_channel.txt")
    del wave["v(din_aggressor)"]
    with pytest.raises(spice.BenchError, match="din_aggressor"):
        block_runs.channel_figures(wave, VDD)


def test_pulse_that_has_not_died_away_fails():
    pulse = np.linspace(0.3, 0.1, block_runs.SAMPLES)
    with pytest.raises(spice.BenchError, match="tail"):
        block_runs.check_pulse(pulse, np.zeros_like(pulse))


def test_truncated_wrdata_fails(cases):
    with pytest.raises(spice.WrdataError):
        spice.read_wrdata(cases / "block_channel_truncated.txt")


# samplers

def test_threshold_of_a_ramp():
    inputs = np.linspace(-0.02, 0.02, 16)
    values = (inputs > 0.0031).astype(int)
    middle = block_runs.threshold(inputs, values)
    step = inputs[1] - inputs[0]
    assert abs(middle - 0.0031) <= step / 2
    assert middle == pytest.approx(0.5 * (inputs[values.argmax() - 1] + inputs[values.argmax()]))


@pytest.mark.parametrize("pattern", ["1111111111", "0000000000", "0001011111", "1110000000"])
def test_threshold_of_a_ramp_that_does_not_turn_once_fails(pattern):
    values = np.array([int(bit) for bit in pattern])
    with pytest.raises(spice.BenchError):
        block_runs.threshold(np.linspace(-0.02, 0.02, values.size), values)


@pytest.mark.parametrize("pattern, window", [("000000", (-180.0, -120.0)),
                                             ("111111", (-300.0, -240.0))])
def test_a_ramp_that_does_not_turn_moves_a_width_its_way(pattern, window):
    values = [int(bit) for bit in pattern]
    assert block_runs.moved_window((-240.0, -180.0), values) == window


@pytest.mark.parametrize("pattern", ["000111", "0001011", "110000", ""])
def test_a_ramp_that_turned_or_decided_nothing_does_not_move(pattern):
    assert block_runs.moved_window((-240.0, -180.0), [int(bit) for bit in pattern]) is None


def trim_ramp(low, high, turn):
    inputs = np.linspace(low, high, 12)
    return inputs, (inputs > turn).astype(int)


def test_trim_search_places_turned_codes_and_moves_the_others():
    # code 0 below its ramp, code 31 above it, code 16 turning at +4 mV
    windows = {0: (-0.24, -0.18), 16: (-0.016, 0.024), 31: (0.062, 0.102)}
    found = {0: trim_ramp(-0.24, -0.18, -0.14), 16: trim_ramp(-0.016, 0.024, 0.004),
             31: trim_ramp(0.062, 0.102, 0.05)}
    thresholds = {}
    moved = block_runs.next_trims(found, windows, thresholds, 0)
    assert moved == {0: (-0.18, pytest.approx(-0.12)), 31: (pytest.approx(0.022), 0.062)}
    assert list(thresholds) == [16]
    assert abs(thresholds[16] - 0.004) < 0.04 / 11


def test_trim_search_that_has_run_out_of_moves_fails():
    windows = {0: (-0.24, -0.18)}
    with pytest.raises(spice.BenchError, match="do not turn once"):
        block_runs.next_trims({0: trim_ramp(-0.24, -0.18, -0.14)}, windows, {},
                              block_runs.TRIM_MOVES)


def test_trim_search_fails_a_ramp_that_turns_twice():
    inputs = np.linspace(-0.02, 0.02, 8)
    with pytest.raises(spice.BenchError, match="do not turn once"):
        block_runs.next_trims({16: (inputs, np.array([0, 0, 1, 0, 1, 1, 1, 1]))},
                              {16: (-0.02, 0.02)}, {}, 0)


# front end

@pytest.mark.parametrize("process, rscale, cscale, periods", [
    ("tt", 1.0, 1.0, 18), ("ss", 1.2, 1.2, 27), ("ff", 0.8, 0.8, 15),
    ("ff", 1.2, 1.2, 34), ("ss", 0.8, 0.8, 27), ("tt", 1.2, 1.0, 22)])
def test_front_end_settle_grows_with_the_passives(process, rscale, cscale, periods):
    env = {"process": process, "rscale": rscale, "cscale": cscale}
    assert block_runs.front_periods(env) == periods


def test_front_end_settle_of_an_unknown_process_fails():
    with pytest.raises(spice.BenchError, match="nokit"):
        block_runs.front_periods({"process": "nokit", "rscale": 1.0, "cscale": 1.0})


def test_aperture_offsets_walk_both_ways():
    offsets = [block_runs.aperture_offset(k) for k in range(block_runs.SAMPLER_DECISIONS)]
    rising, falling = np.array(offsets[0::2]), np.array(offsets[1::2])
    assert np.all(np.diff(rising) == pytest.approx(block_runs.APERTURE_STEP))
    assert np.all(falling - rising == pytest.approx(block_runs.APERTURE_STEP / 2))


# detector

def detector_words(gain, zero, polarity, lateness):
    counts = np.array([len(found) for found in lateness])
    sums = np.array([sum(found) for found in lateness])
    nets = gain * (sums - counts * zero)
    late = (nets > 0).astype(int)
    signs = late if polarity > 0 else 1 - late
    return nets, counts, sums, signs


@pytest.mark.parametrize("polarity", [1, -1])
def test_detector_fit_of_three_words(polarity):
    # 3.5 mV a ps of lateness a transition, zero at -4 ps, words of one and two transitions
    lateness = [[-16e-12, -15e-12], [-5e-12], [5e-12, 7e-12]]
    nets, counts, sums, signs = detector_words(3.5e9, -4e-12, polarity, lateness)
    gain, zero, found, residual = block_runs.fit_detector(nets, counts, sums, signs)
    assert gain == pytest.approx(3.5e9, rel=1e-9)
    assert zero == pytest.approx(-4e-12, abs=1e-18)
    assert found == polarity
    assert residual < 1e-12


def test_detector_fit_with_every_word_late_fails():
    lateness = [[6e-12], [8e-12, 9e-12], [12e-12]]
    nets, counts, sums, signs = detector_words(3.5e9, 0.0, 1, lateness)
    with pytest.raises(spice.BenchError, match="early and clearly late"):
        block_runs.fit_detector(nets, counts, sums, signs)


@pytest.mark.parametrize("early, passes", [(-2.2e-12, True), (-1.5e-12, False)])
def test_detector_fit_needs_a_fifth_of_the_largest_net_each_side(early, passes):
    # zero at 0 and 3.5 mV/ps: the late word's 35 mV is the largest net, so an early word of
    # -7.7 mV (over a fifth) counts as clearly early and one of -5.25 mV does not
    lateness = [[early], [4e-12], [10e-12]]
    nets, counts, sums, signs = detector_words(3.5e9, 0.0, 1, lateness)
    if passes:
        assert block_runs.fit_detector(nets, counts, sums, signs)[2] == 1
    else:
        with pytest.raises(spice.BenchError, match="early and clearly late"):
            block_runs.fit_detector(nets, counts, sums, signs)


def test_detector_fit_with_a_sign_against_the_net_fails():
    lateness = [[-16e-12], [-5e-12, -4e-12], [8e-12]]
    nets, counts, sums, signs = detector_words(3.5e9, 0.0, 1, lateness)
    signs[0] = 1 - signs[0]
    with pytest.raises(spice.BenchError, match="does not follow"):
        block_runs.fit_detector(nets, counts, sums, signs)


def test_detector_fit_with_a_falling_net_fails():
    lateness = [[-16e-12], [-5e-12, -4e-12], [8e-12]]
    nets, counts, sums, signs = detector_words(-3.5e9, 0.0, 1, lateness)
    with pytest.raises(spice.BenchError, match="does not rise"):
        block_runs.fit_detector(nets, counts, sums, signs)


def test_detector_fit_of_two_words_fails():
    nets, counts, sums, signs = detector_words(3.5e9, 0.0, 1, [[-9e-12], [9e-12], []])
    with pytest.raises(spice.BenchError, match="fewer than three"):
        block_runs.fit_detector(nets, counts, sums, signs)


@pytest.mark.parametrize("process", ["tt", "ss", "ff"])
def test_detector_transitions_fill_each_word_clear_of_its_reset(process):
    delay = 110e-12
    sources, phases = block_runs.detector_transitions(delay, process)
    gaps, stop = block_runs.detector_schedule(process)
    gap_fall, reset_fall, decide = block_runs.word_timing(process)
    assert sources.size == 3 * block_runs.DETECTOR_WORDS
    for word, phase in enumerate(block_runs.DETECTOR_PHASES):
        inside = sources[3 * word:3 * word + 3]
        assert np.all(phases[3 * word:3 * word + 3] == phase)
        assert list(np.round(np.diff(inside) / UI)) == [4.0, 5.0]

        # both parities of ckd edge follow a transition of the word
        edges = np.round((inside + delay - gaps[word]) / UI + 0.5 + phase)
        assert set(edges % 2) == {0.0, 1.0}
        crossings = inside + delay
        assert crossings[0] > gaps[word] + reset_fall
        assert crossings[-1] + UI < gaps[word + 1] + gap_fall
    assert stop > gaps[-1] + decide + block_runs.SIGN_READ


def test_word_timing_of_an_unknown_process_fails():
    with pytest.raises(spice.BenchError, match="no word timing"):
        block_runs.word_timing("nokit")
    with pytest.raises(spice.BenchError, match="no word timing"):
        block_runs.detector_transitions(110e-12, "fs")


def word_wave(path, resets, decisions):
    """clk_sc pulses at the decisions, rst_cp high over each reset, and a net that is the
    decision's index in mV."""
    t = np.arange(0.0, 2.0e-9, 1e-12)

    def pulses(spans):
        level = np.zeros_like(t)
        for rise, fall in spans:
            level += (ramp_edge(t, rise - 3e-12, 6e-12, 0, VDD)
                      - ramp_edge(t, fall - 3e-12, 6e-12, 0, VDD))
        return level

    net = np.zeros_like(t)
    for index, decision in enumerate(decisions):
        net[t >= decision - 20e-12] = 1e-3 * (index + 1)
    return write_wave(path, {"time": t, "v(clk_sc)": pulses([(d, d + PERIOD) for d in decisions]),
                             "v(rst_cp)": pulses(resets), "v(vup)": net,
                             "v(vdn)": np.zeros_like(t)})


def test_detector_words_after_a_long_reset_are_left_out(scratch, monkeypatch):
    monkeypatch.setattr(block_runs, "DETECTOR_WORDS", 2)
    decisions = [0.4e-9, 0.9e-9, 1.4e-9]
    resets = [(0.02e-9, 0.3e-9), (0.42e-9, 0.51e-9), (0.92e-9, 1.01e-9)]
    wave = word_wave(scratch / "block_words.txt", resets, decisions)
    words, starts = block_runs.decided_words(wave, VDD)

    # the word decided at 0.4 ns runs from a reset that began with the supply
    assert words.decided == pytest.approx(decisions[1:], abs=1e-12)
    assert starts == pytest.approx([0.51e-9, 1.01e-9], abs=2e-12)
    assert words.nets == pytest.approx([2e-3, 3e-3])

    # a reset three times the normal width also leaves its word out
    resets[1] = (0.24e-9, 0.51e-9)
    wave = word_wave(scratch / "block_words.txt", resets, decisions)
    with pytest.raises(spice.BenchError, match="1 detector words start from a normal reset"):
        block_runs.decided_words(wave, VDD)


def gap_wave(path, crossing, gap):
    """One word from a reset ending at 0.1 ns to its decision at 1.4 ns: the pad crosses ref
    once at crossing, its DN pulse opens 50 ps later for 80 ps, and en_pd falls at gap."""
    t = np.arange(0.0, 1.6e-9, 1e-12)
    pad = ramp_edge(t, crossing - 5e-12, 10e-12, 0.0, 0.35)
    dn = ramp_edge(t, crossing + 47e-12, 6e-12, 0, VDD) - ramp_edge(t, crossing + 127e-12,
                                                                     6e-12, 0, VDD)
    enable = VDD - ramp_edge(t, gap - 3e-12, 6e-12, 0, VDD)
    ckd = VDD * ((t // (PERIOD / 2)) % 2 == 1)
    return write_wave(path, {"time": t, "v(pad_rx)": pad, "v(ref)": np.full_like(t, 0.175),
                             "v(ckd)": ckd, "v(dn)": dn, "v(en_pd)": enable})


def test_accepted_transition_and_its_lateness(scratch):
    wave = gap_wave(scratch / "block_gap.txt", 0.61e-9, 1.2e-9)
    words = block_runs.detector.Words(np.array([1.4e-9]), np.array([0.0]), np.zeros(1, dtype=int))
    lateness = block_runs.accepted(wave, VDD, words, [0.1e-9])

    # ckd's first edge after 0.61 ns is its eighth, at 0.6667 ns
    assert len(lateness) == 1 and len(lateness[0]) == 1
    assert lateness[0][0] == pytest.approx(8 * PERIOD / 2 - 0.61e-9 - UI / 2, abs=1.5e-12)


def test_transition_into_the_enable_gap_fails(scratch):
    wave = gap_wave(scratch / "block_gap.txt", 1.15e-9, 1.2e-9)
    words = block_runs.detector.Words(np.array([1.4e-9]), np.array([0.0]), np.zeros(1, dtype=int))
    with pytest.raises(spice.BenchError, match="runs into the enable gap"):
        block_runs.accepted(wave, VDD, words, [0.1e-9])


def test_transition_without_an_enable_gap_fails(scratch):
    wave = gap_wave(scratch / "block_gap.txt", 0.61e-9, 1.2e-9)
    del wave["v(en_pd)"]
    words = block_runs.detector.Words(np.array([1.4e-9]), np.array([0.0]), np.zeros(1, dtype=int))
    with pytest.raises(spice.BenchError, match="lacks v\\(en_pd\\)"):
        block_runs.accepted(wave, VDD, words, [0.1e-9])


def test_detector_words_without_the_reset_fail(scratch):
    wave = word_wave(scratch / "block_words.txt", [(0.42e-9, 0.51e-9)], [0.4e-9, 0.9e-9])
    del wave["v(rst_cp)"]
    with pytest.raises(spice.BenchError, match="lacks v\\(rst_cp\\)"):
        block_runs.decided_words(wave, VDD)


# supply

def test_ripple_of_a_sine_over_whole_periods():
    length = 127 * UI
    t = np.linspace(0, length, 4001)
    v = (0.7 + 0.004 * np.sin(2 * np.pi * 2 * t / length)
         + 0.001 * np.sin(2 * np.pi * 5 * t / length))
    swing, frequency = block_runs.ripple(t, v, 0.0, length)
    assert frequency == pytest.approx(2 / length)
    assert swing == pytest.approx(2 * 0.004 + 2 * 0.001, rel=0.15)


def test_ripple_window_outside_the_run_fails():
    t = np.linspace(0, 1e-9, 100)
    with pytest.raises(spice.BenchError):
        block_runs.ripple(t, np.full_like(t, 0.7), 0.5e-9, 127 * UI)


# clock path

# the synthetic clock's source starts at START, and ck follows its pad by flight and receiver
START = 0.15e-9
CK_RISE = START + 130e-12


def clock_wave(path, delays, schedule, receiver=30e-12, flight=100e-12, creep=0.0):
    """A clock path run whose ckd follows ck by each code's delay and whose pad leads ck by the
    receiver's delay, which grows by creep a period; the code vector steps at the schedule's
    times."""
    t = np.arange(0.0, schedule[-1][0] + 1.5e-9, 0.5e-12)
    start = START

    def square(edges):
        level = np.zeros_like(t)
        for k, edge in enumerate(edges):
            rise = np.clip((t - edge + 5e-12) / 10e-12, 0.0, 1.0)
            level = level + rise if k % 2 == 0 else level - rise
        return VDD * level

    # the code moves a little after each change's source time, as a pin does
    code = np.zeros_like(t)
    for time, step in schedule[1:]:
        code[t >= time + 10e-12] = step
    launches = start + PERIOD / 2 * np.arange(int((t[-1] - start) / (PERIOD / 2)))
    ck_edges = launches + flight + receiver + creep * (np.arange(launches.size) // 2)
    held = [max(index for index, (time, _) in enumerate(schedule) if time <= edge)
            for edge in ck_edges]
    din = square(launches)
    pad = 0.5 * square(launches + flight)
    ck = square(ck_edges)
    ckd = square(ck_edges + np.array([delays[schedule[index][1]] for index in held]))
    return write_wave(path, {"time": t, "v(ck)": ck, "v(ckd)": ckd, "v(ckdb)": VDD - ckd,
                             "code": code, "v(padc_rx)": pad, "v(din_clock)": din})


def test_clock_table_from_a_known_line(scratch):
    schedule, _ = block_runs.clock_schedule({"corner": "tt", "wire": 1.0}, CK_RISE)
    delays = {code: 113e-12 + 2.5e-12 * code for code in block_runs.CLOCK_CODES}
    wave = clock_wave(scratch / "block_clock.txt", delays, schedule)
    found, duty, flight = block_runs.clock_figures(wave, schedule, VDD, 1.1)
    for code, delay in delays.items():
        assert found[code] == pytest.approx(delay + 30e-12, abs=1e-12)
    assert duty == pytest.approx(0.5, abs=0.01)
    assert flight == pytest.approx(100e-12, abs=1e-12)


def test_clock_schedule_launches_each_code_on_a_ck_edge():
    schedule, stop = block_runs.clock_schedule({"corner": "tt", "wire": 1.0}, CK_RISE)
    lead = (delay_steps.LEAD + delay_static.SETTLE + block_runs.EDGE
            + block_runs.ALIGN_MARGIN + block_runs.LINE_SETTLE)
    changes = np.array([time for time, _ in schedule[1:]])

    # code 0 launches on the first ck rise once the line has left its start-up state
    first = CK_RISE + PERIOD * np.ceil((block_runs.LINE_START + delay_steps.LEAD
                                        + delay_static.SETTLE - CK_RISE) / PERIOD)
    assert changes[0] == pytest.approx(first + 1.1 * block_runs.BOUND_BASE + delay_static.CLEAR)

    # each launch is the first ck rise a lead after its change, and the next change follows
    # that launch's bound
    launches = CK_RISE + PERIOD * np.ceil((changes + lead - CK_RISE) / PERIOD)
    assert np.all(launches - changes >= lead)
    assert np.all(launches - changes < lead + PERIOD)
    bounds = np.array([1.1 * (block_runs.BOUND_BASE + code * block_runs.BOUND_SLOPE)
                       for code in block_runs.CLOCK_CODES[1:]])
    ready = launches + bounds + delay_static.CLEAR
    assert changes[1:] == pytest.approx(ready[:-1])
    assert stop == pytest.approx(ready[-1] + block_runs.EDGE + PERIOD / 2)


def test_clock_receiver_still_settling_fails(scratch):
    schedule, _ = block_runs.clock_schedule({"corner": "tt", "wire": 1.0}, CK_RISE)
    delays = {code: 113e-12 + 2.5e-12 * code for code in block_runs.CLOCK_CODES}
    wave = clock_wave(scratch / "block_clock.txt", delays, schedule, creep=0.3e-12)
    with pytest.raises(spice.BenchError, match="still moves 0.30 ps"):
        block_runs.clock_figures(wave, schedule, VDD, 1.1)


def test_clock_duty_without_a_falling_edge_at_the_last_code_fails(scratch):
    schedule, stop = block_runs.clock_schedule({"corner": "tt", "wire": 1.0}, CK_RISE)
    delays = {code: 113e-12 + 2.5e-12 * code for code in block_runs.CLOCK_CODES}
    wave = clock_wave(scratch / "block_clock.txt", delays, schedule)

    # the run ends a third of a period after ckd's last certain rise
    launch = CK_RISE + PERIOD * np.ceil((schedule[-1][0] - CK_RISE) / PERIOD)
    rises = block_runs.crossings(wave, "v(ckd)", VDD / 2, True)
    rise = rises[rises > launch + delays[94] - 1e-12][0]
    wave = {name: values[wave["time"] <= rise + PERIOD / 3] for name, values in wave.items()}
    with pytest.raises(spice.BenchError, match="no certain ckd pulse"):
        block_runs.clock_figures(wave, schedule, VDD, 1.1)


def test_clock_table_with_a_bound_too_short_fails(scratch):
    schedule, _ = block_runs.clock_schedule({"corner": "tt", "wire": 1.0}, CK_RISE)
    delays = {code: 170e-12 + 3.0e-12 * code for code in block_runs.CLOCK_CODES}
    wave = clock_wave(scratch / "block_clock.txt", delays, schedule)
    with pytest.raises(spice.BenchError, match="bound is short"):
        block_runs.clock_figures(wave, schedule, VDD, 1.1)


# drift

def corner_env(corner):
    values = {"tt": (0.7, 25.0), "ss": (0.665, 105.0), "ff": (0.735, 0.0)}[corner]
    return {"corner": corner, "vdd": values[0], "temp": values[1], "wire": 1.0}


@pytest.mark.parametrize("corner, points", [("tt", ["fast", "slow"]), ("ss", ["fast"]),
                                            ("ff", ["slow"])])
def test_drift_points_leave_out_the_corner_itself(corner, points):
    assert block_runs.drift_points(corner_env(corner)) == points


def test_drift_figures_against_the_table():
    table = {47: 249e-12}
    found = block_runs.drift_figures({"fast": 234.5e-12, "slow": 285.25e-12}, table,
                                     ["fast", "slow"])
    assert found["drift_fast_ps"] == pytest.approx(-14.5, abs=1e-9)
    assert found["drift_slow_ps"] == pytest.approx(36.25, abs=1e-9)


def test_drift_point_at_the_corner_reads_zero():
    found = block_runs.drift_figures({"fast": 300e-12}, {47: 326e-12}, ["fast"])
    assert found == pytest.approx({"drift_fast_ps": -26.0, "drift_slow_ps": 0.0})


@pytest.mark.parametrize("delays", [{"fast": 234.5e-12}, {"fast": 234.5e-12, "slow": np.nan},
                                    {"fast": 234.5e-12, "slow": 600e-12}])
def test_drift_figures_without_a_fitting_delay_fail(delays):
    with pytest.raises(spice.BenchError, match="slow drift point"):
        block_runs.drift_figures(delays, {47: 249e-12}, ["fast", "slow"])


def test_drift_figures_without_the_middle_code_fail():
    with pytest.raises(spice.BenchError, match="no code 47"):
        block_runs.drift_figures({"fast": 234.5e-12}, {0: 143e-12}, ["fast"])


def test_drift_delay_from_a_held_line(scratch):
    wave = clock_wave(scratch / "block_drift.txt", {47: 285e-12}, [(0.0, 47), (2.8e-9, 47)])
    found = block_runs.drift_delay(wave, VDD, 400e-12)
    assert found == pytest.approx(285e-12 + 30e-12, abs=0.5e-12)


def test_drift_delay_past_a_runt_that_the_line_swallows(scratch):
    wave = clock_wave(scratch / "block_drift.txt", {47: 285e-12}, [(0.0, 47), (2.8e-9, 47)])
    t = wave["time"]
    wave["v(ck)"] = np.where((t > 0.38e-9) & (t < 0.40e-9), VDD, wave["v(ck)"])
    found = block_runs.drift_delay(wave, VDD, 400e-12)
    assert found == pytest.approx(285e-12 + 30e-12, abs=0.5e-12)


def test_drift_delay_pairs_around_the_expected_delay(scratch):
    # the line's share of a 700 ps bound lies a period from the line's delay; the expected
    # delay, less the run's own receiver delay, pairs every edge with its own launch
    wave = clock_wave(scratch / "block_drift.txt", {47: 285e-12}, [(0.0, 47), (2.8e-9, 47)])
    found = block_runs.drift_delay(wave, VDD, 700e-12, expected=300e-12)
    assert found == pytest.approx(285e-12 + 30e-12, abs=0.5e-12)


def test_drift_figures_with_the_fast_point_slower_fail():
    with pytest.raises(spice.BenchError, match="slower at the fast point"):
        block_runs.drift_figures({"fast": 345e-12}, {47: 249e-12}, ["fast"])
    with pytest.raises(spice.BenchError, match="slower at the fast point"):
        block_runs.drift_figures({"fast": 240e-12, "slow": 230e-12}, {47: 249e-12},
                                 ["fast", "slow"])


def test_drift_run_whose_receiver_still_settles_fails(scratch):
    wave = clock_wave(scratch / "block_drift.txt", {47: 285e-12}, [(0.0, 47), (2.8e-9, 47)],
                      creep=0.25e-12)
    with pytest.raises(spice.BenchError, match="still moves 0.25 ps"):
        block_runs.drift_delay(wave, VDD, 400e-12)


def test_drift_run_that_ends_before_its_edge_fails(scratch):
    wave = clock_wave(scratch / "block_drift.txt", {47: 285e-12}, [(0.0, 47), (2.8e-9, 47)])
    wave = {name: values[wave["time"] <= 0.9e-9] for name, values in wave.items()}
    with pytest.raises(spice.BenchError, match="before any step"):
        block_runs.drift_delay(wave, VDD, 400e-12)


STATE = {"padc_rx": 0.16, "xckrx.x": 0.331, "xckrx.mid": 0.33, "xckrx.xb": 0.329,
         "l.xch.x1.x1.la#branch": 3.2e-3, "n.xckrx.n1n#di": 0.1, "vclock#branch": -1e-3}


def test_drift_deck_seeds_the_front_end_at_the_point():
    netlist = (block_runs.ROOT / "circuits" / "delay_line.sp").read_text()
    env = corner_env("tt") | {"header": "header.spice", "netlist": "cells.spice"}
    name, text, files, stop = block_runs.drift_job(env, netlist, "slow", STATE,
                                                   {"xckrx.x": -0.002})
    assert name == "drift_slow" and files == ["drift_slow.dat"]
    assert "vsupply vdd 0 0.665\n" in text and "vtx vdd_tx 0 {vdd}" in text
    assert "option temp=105" in text

    # every node and inductor current of the front end, the coupling node corrected
    assert "v(xckrx.x)=0.329 " in text and "v(padc_rx)=0.16 " in text
    assert "alter @l.xch.x1.x1.la[ic] = 0.0032" in text
    assert "#di" not in text and "vclock[ic]" not in text
    assert "pulse(0.7 0 4.166666667e-11" in text

    # the line is held at 47 with its pins on the rx supply
    assert "xdut ck ckb ckd ckdb vdd 0 vdd 0 delay_line_merged" in text
    assert "let code = (" in text and "/0.665000" in text
    assert stop == pytest.approx(block_runs.LINE_START + delay_steps.LEAD + delay_static.SETTLE
                                 + 2 * PERIOD + 1.45 * (block_runs.BOUND_BASE
                                                    + 47 * block_runs.BOUND_SLOPE)
                                 + delay_static.CLEAR + PERIOD / 4)


def test_front_state_reads_the_last_row(cases):
    state = block_runs.read_state(cases / "block_front.state")
    assert state["xckrx.x"] == pytest.approx(0.331)
    assert state["l.xch.x1.x1.la#branch"] == pytest.approx(3.2e-3)
    assert "time" not in state


@pytest.mark.parametrize("name", ["block_front_garbled.state", "block_front_short.state",
                                  "block_front_missing.state"])
def test_garbled_front_state_fails(cases, name):
    with pytest.raises(spice.BenchError):
        block_runs.read_state(cases / name)


def test_seed_without_inductor_currents_fails():
    with pytest.raises(spice.BenchError, match="no inductor currents"):
        block_runs.seed_lines({"xckrx.x": 0.33}, {})


def front_wave(path, creep=0.0, slope=0.0):
    """The kept periods of a front end run: ck 30 ps after the pad, that delay moving by creep
    a period, and x rising by slope a period."""
    stop = 18 * PERIOD + block_runs.SEED_PHASE
    t = np.arange(stop - 3 * PERIOD, stop + 0.25e-12, 0.5e-12)
    rises = np.arange(-PERIOD, stop + PERIOD, PERIOD)

    def square(edges):
        level = np.zeros_like(t)
        for edge in edges:
            level += np.clip((t - edge + 5e-12) / 10e-12, 0, 1)
            level -= np.clip((t - edge - PERIOD / 2 + 5e-12) / 10e-12, 0, 1)
        return level

    delays = 30e-12 + creep * np.arange(rises.size)
    return write_wave(path, {"time": t, "v(padc_rx)": 0.35 * square(rises),
                             "v(ck)": VDD * square(rises + delays),
                             "v(xckrx.x)": 0.331 + slope * (t - stop) / PERIOD})


def test_front_level_carries_the_creep_two_periods_on(scratch):
    wave = front_wave(scratch / "block_front.txt", slope=0.1e-3)
    assert block_runs.front_level(wave, VDD) == pytest.approx(0.3312, abs=1e-7)


def test_front_end_still_settling_fails(scratch):
    wave = front_wave(scratch / "block_front.txt", creep=0.08e-12)
    with pytest.raises(spice.BenchError, match="still moves 0.080 ps"):
        block_runs.front_level(wave, VDD)


def test_kick_two_periods_in():
    t = np.linspace(0.0, 3 * PERIOD, 301)
    wave = {"time": t, "v(xckrx.x)": 0.331 + 0.002 * t / PERIOD}
    assert block_runs.kick(wave, 0.334) == pytest.approx(0.001)


def test_seed_correction_takes_out_the_kick_then_finds_its_zero():
    assert block_runs.next_correction([(0.0, 1.87e-3)]) == pytest.approx(-1.87e-3)

    # the second kick is about half the first, so the line through both crosses zero further on
    kicks = [(0.0, 1.87e-3), (-1.87e-3, 0.997e-3)]
    assert block_runs.next_correction(kicks) == pytest.approx(-4.0056e-3, abs=1e-7)


def test_seed_correction_without_a_slope_fails():
    with pytest.raises(spice.BenchError, match="same kick"):
        block_runs.next_correction([(0.0, 1e-3), (-1e-3, 1e-3)])


# parameter folder

def parameters():
    model = {key: 1.0 for key in model_params.KEYS}
    model |= {"pulse_n": 4, "xtalk_n": 3, "det_polarity": -1, "det_offset_ps": -3.25}
    return model, [0.0, 100.5, 20.25, -1.0], [0.0, -2.5, 0.125]


def test_parameter_folder_reads_back(scratch):
    folder = scratch / "block_params"
    shutil.rmtree(folder, ignore_errors=True)
    model, pulse, crosstalk = parameters()
    model_params.write(folder, model, pulse, crosstalk)
    read, pulse_read, crosstalk_read = model_params.read(folder)
    assert read == pytest.approx(model)
    assert pulse_read == pytest.approx(pulse)
    assert crosstalk_read == pytest.approx(crosstalk)
    assert "det_polarity -1\n" in (folder / "model.txt").read_text()


def test_parameter_folder_with_a_missing_key_is_not_written(scratch):
    model, pulse, crosstalk = parameters()
    del model["ripple_mhz"]
    with pytest.raises(model_params.ParamsError, match="ripple_mhz"):
        model_params.write(scratch / "block_params_missing", model, pulse, crosstalk)


def test_parameter_folder_with_a_short_pulse_is_not_written(scratch):
    model, pulse, crosstalk = parameters()
    with pytest.raises(model_params.ParamsError, match="pulse_n"):
        model_params.write(scratch / "block_params_short", model, pulse[:3], crosstalk)


def test_parameter_folder_with_a_non_finite_value_is_not_written(scratch):
    model, pulse, crosstalk = parameters()
    model["clock_ps_c47"] = float("nan")
    with pytest.raises(model_params.ParamsError, match="clock_ps_c47"):
        model_params.write(scratch / "block_params_nan", model, pulse, crosstalk)


@pytest.mark.parametrize("name, message", [("block_params_garbled", "not a number"),
                                           ("block_params_missing", "no ripple_mhz"),
                                           ("block_params_unknown", "unknown key"),
                                           ("block_params_no_drift",
                                            "no drift_fast_ps, drift_slow_ps")])
def test_garbled_parameter_folder_fails(cases, name, message):
    with pytest.raises(model_params.ParamsError, match=message):
        model_params.read(cases / name)


def test_rising_slope_of_known_edges():
    # 0 to 0.7 V in 20 ps every 166.7 ps: 35 mV/ps, so 3.5e10 V/s
    period = 2 / 12e9
    times, levels = [0.0], [0.0]
    for k in range(6):
        start = 50e-12 + k * period
        times += [start, start + 20e-12, start + 0.5 * period, start + 0.5 * period + 20e-12]
        levels += [0.0, 0.7, 0.7, 0.0]
    t = np.linspace(0, 7 * period, 20001)
    wave = {"time": t, "v(ckd)": np.interp(t, times, levels)}
    assert block_runs.rising_slope(wave, "v(ckd)", 0.7, 0.0) == pytest.approx(3.5e10, rel=1e-3)
    with pytest.raises(spice.BenchError):
        block_runs.rising_slope(wave, "v(ckd)", 0.7, t[-1] - period)
