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


def test_detector_transitions_fill_each_word_clear_of_its_reset():
    delay = 110e-12
    sources, phases = block_runs.detector_transitions(delay)
    gaps, stop = block_runs.detector_schedule()
    assert sources.size == 3 * block_runs.DETECTOR_WORDS
    for word, phase in enumerate(block_runs.DETECTOR_PHASES):
        inside = sources[3 * word:3 * word + 3]
        assert np.all(phases[3 * word:3 * word + 3] == phase)
        assert list(np.round(np.diff(inside) / UI)) == [4.0, 5.0]

        # both parities of ckd edge follow a transition of the word
        edges = np.round((inside + delay - gaps[word]) / UI + 0.5 + phase)
        assert set(edges % 2) == {0.0, 1.0}
        crossings = inside + delay
        assert crossings[0] > gaps[word] + block_runs.RESET_FALL
        assert crossings[-1] + UI < gaps[word + 1] + block_runs.GAP_FALL
    assert stop > gaps[-1] + block_runs.DECIDE + block_runs.SIGN_READ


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


def test_detector_words_without_the_reset_fail(scratch):
    wave = word_wave(scratch / "block_words.txt", [(0.42e-9, 0.51e-9)], [0.4e-9, 0.9e-9])
    del wave["v(rst_cp)"]
    with pytest.raises(spice.BenchError, match="lacks v\\(rst_cp\\)"):
        block_runs.decided_words(wave, VDD)


def test_word_logic_resets_the_pump_for_the_logic_width():
    lines = block_runs.word_logic(VDD)
    reset = next(line for line in lines if line.startswith("vrst_cp"))
    text = reset.split("pwl(")[1].rstrip(")").replace("+", " ")
    values = [float(value) for value in text.split()]
    times, levels = np.array(values[0::2]), np.array(values[1::2])
    rises = times[1:][np.diff(levels) > 0]
    falls = times[1:][np.diff(levels) < 0]
    assert levels[0] == VDD
    assert rises.size == block_runs.DETECTOR_WORDS + 1
    widths = falls[1:] - rises
    assert widths == pytest.approx([block_runs.RESET_FALL - block_runs.RESET_RISE] * rises.size)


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

CK_RISE = block_runs.CLOCK_START + 130e-12


def clock_wave(path, delays, schedule, receiver=30e-12, flight=100e-12, creep=0.0):
    """A clock path run whose ckd follows ck by each code's delay and whose pad leads ck by the
    receiver's delay, which grows by creep a period; the code vector steps at the schedule's
    times."""
    t = np.arange(0.0, schedule[-1][0] + 1.5e-9, 0.5e-12)
    start = block_runs.CLOCK_START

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
    found, duty, flight = block_runs.clock_figures(wave, schedule, VDD)
    for code, delay in delays.items():
        assert found[code] == pytest.approx(delay + 30e-12, abs=1e-12)
    assert duty == pytest.approx(0.5, abs=0.01)
    assert flight == pytest.approx(100e-12, abs=1e-12)


def test_clock_schedule_launches_each_code_on_a_ck_edge():
    schedule, stop = block_runs.clock_schedule({"corner": "tt", "wire": 1.0}, CK_RISE)
    lead = (delay_steps.LEAD + delay_static.SETTLE + block_runs.EDGE
            + block_runs.ALIGN_MARGIN + block_runs.LINE_SETTLE)
    changes = np.array([time for time, _ in schedule[1:]])
    assert changes[0] == pytest.approx(block_runs.CLOCK_START + block_runs.CLOCK_SETTLE["tt"])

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
        block_runs.clock_figures(wave, schedule, VDD)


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
        block_runs.clock_figures(wave, schedule, VDD)


def test_clock_table_with_a_bound_too_short_fails(scratch):
    schedule, _ = block_runs.clock_schedule({"corner": "tt", "wire": 1.0}, CK_RISE)
    delays = {code: 400e-12 + 2.5e-12 * code for code in block_runs.CLOCK_CODES}
    wave = clock_wave(scratch / "block_clock.txt", delays, schedule)
    with pytest.raises(spice.BenchError, match="bound is short"):
        block_runs.clock_figures(wave, schedule, VDD)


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
                                           ("block_params_unknown", "unknown key")])
def test_garbled_parameter_folder_fails(cases, name, message):
    with pytest.raises(model_params.ParamsError, match=message):
        model_params.read(cases / name)
