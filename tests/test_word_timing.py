from pathlib import Path

import numpy as np
import pytest

from golane import prbs
from golane import word_timing as wt
from golane.word_timing import WordTimingError

CASES = Path(__file__).parent / "cases"

UI = wt.UI
VDD = 0.7
STEP = 1e-12
T_DATA = 0.2e-9
T_ENABLE = 1.0e-9
BITS = 160
T_END = T_DATA + BITS * UI
PATTERN = np.roll(prbs.prbs7(127), -40)
PATTERN = np.concatenate([PATTERN, PATTERN[:BITS - 127]])

# byte j of the synthetic bench holds bits BYTE_START + 8j on
BYTE_START = 3
DECISIONS = [0, 0, 0, 1, 1, 1, 0, 0]


def high_between(t, starts, stops):
    v = np.zeros_like(t)
    for start, stop in zip(starts, stops):
        v[(t >= start) & (t < stop)] = VDD
    return v


def transitions(bits):
    return [b for b in range(len(bits)) if bits[b] != (bits[b - 1] if b else 0)]


def synthetic(shift=0, window=(0, 14), strobe_after=3, invert_sign=False, decisions=DECISIONS,
              byte_order=wt.BYTE_FLOPS, skip_strobe=None, every_edge=False, bits=PATTERN,
              stop=T_END):
    """Columns of the bench for a line of bits from T_DATA, bytes from bit BYTE_START, words
    that start shift bits after a byte pair and take transitions into the bits of window of
    their parity, and strobes strobe_after bytes after each word's first byte."""
    t = np.arange(0, T_END + STEP / 2, STEP)
    wave = {"time": t, "v(stop)": np.full_like(t, stop * 1e9), "v(vdd)": np.full_like(t, VDD)}
    wave["v(det_en)"] = VDD * (t >= T_ENABLE)

    # line
    boundary = np.floor((t - T_DATA) / UI).astype(int)
    inside = (boundary >= 0) & (boundary < len(bits))
    level = np.zeros_like(t)
    level[inside] = bits[boundary[inside]]
    level[boundary >= len(bits)] = bits[-1]
    wave["v(pad)"] = 0.35 * level
    wave["v(ref)"] = np.full_like(t, 0.175)

    # ck1g5 edges and the byte flops, QN changing 20 ps after each edge
    edges = []
    j = -BYTE_START // 8 - 1
    while True:
        edge = T_DATA + (BYTE_START + 8 * j + 10.3) * UI
        if edge > T_END:
            break
        if edge > 0:
            edges.append((j, edge))
        j += 1
    wave["v(ck1g5)"] = high_between(t, [e for _, e in edges], [e + 4 * UI for _, e in edges])
    for flop in wt.BYTE_FLOPS:
        wave[flop] = np.zeros_like(t)
    for (j, edge), following in zip(edges, [e for _, e in edges[1:]] + [np.inf]):
        now = (t >= edge + 20e-12) & (t < following + 20e-12)
        for place, flop in enumerate(byte_order):
            bit = BYTE_START + 8 * j + place
            value = bits[bit] if 0 <= bit < len(bits) else (0 if bit < 0 else bits[-1])
            wave[flop][now] = VDD * (1 - value)

    # words, their clocks, up pulses and decisions
    changes = set(transitions(bits))
    clocks, up, first_byte = [], [], []
    word = 0
    while True:
        start = BYTE_START + shift + 16 * word
        clock = T_DATA + (start + 16.5) * UI
        if clock > T_END:
            break
        if clock > T_ENABLE:
            clocks.append(clock)
            first_byte.append((start - shift - BYTE_START) // 8)
        for rel in range(window[0], window[1]):
            rise = T_DATA + (start + rel + 0.7) * UI
            if rel % 2 == word % 2 and start + rel in changes and rise > T_ENABLE:
                up.append(rise)
        word += 1
    wave["v(up)"] = high_between(t, up, [u + 0.5 * UI for u in up])
    wave["v(clk)"] = high_between(t, clocks, [c + 2 * UI for c in clocks])
    held = [(c + 80e-12, d) for c, d in zip(clocks, decisions)]
    wave["v(decision)"] = high_between(t, [h for h, d in held if d],
                                       [h + 16 * UI for h, d in held if d])

    # strobes and the sign they carry
    by_edge = {j: edge for j, edge in edges}
    valid_at, sign_at = [], {}
    for f, d in zip(first_byte, decisions):
        valid_at.append(f + strobe_after)
        sign_at[f + strobe_after] = d ^ int(invert_sign)
    if valid_at:
        valid_at += list(range(valid_at[-1] + 2, max(by_edge) + 1, 2))
    if every_edge:
        valid_at = list(range(valid_at[0], max(by_edge) + 1))
    if skip_strobe is not None:
        valid_at.remove(valid_at[skip_strobe])
    wave["v(fvalid)"] = np.full_like(t, VDD)
    wave["v(fsign)"] = np.full_like(t, VDD)
    sign = 0
    for j, edge in edges:
        now = (t >= edge + 20e-12) & (t < edge + 8 * UI + 20e-12)
        if j in valid_at:
            wave["v(fvalid)"][now] = 0
        sign = sign_at.get(j, sign)
        wave["v(fsign)"][now] = VDD * (1 - sign)
    return wave


def write_wrdata(path, wave):
    names = ["time"] + wt.COLUMNS
    rows = np.column_stack([wave[name] for name in names])
    with open(path, "w") as file:
        file.write(" ".join(names) + "\n")
        np.savetxt(file, rows, fmt="%.12e")


# known answers on the whole bench

def test_aligned_word_and_strobe():
    figures = wt.measure(synthetic())
    assert figures["word_bits"] == 0
    assert figures["window_bits"] == 14
    assert figures["strobe_bytes"] == 3
    assert figures["sign_mismatches"] == 0
    assert figures["decisions_high"] == 3
    assert figures["decisions_low"] == 5
    assert figures["strobes"] == 8


def test_word_one_ckd_period_late():
    figures = wt.measure(synthetic(shift=2))
    assert figures["word_bits"] == 2
    assert figures["strobe_bytes"] == 3
    assert figures["sign_mismatches"] == 0


def test_window_losing_its_first_bit():
    figures = wt.measure(synthetic(window=(1, 14)))
    assert figures["word_bits"] == 1
    assert figures["window_bits"] == 13


def test_window_losing_its_last_bit():
    figures = wt.measure(synthetic(window=(0, 13)))
    assert figures["word_bits"] == 0
    assert figures["window_bits"] == 13


def test_strobe_one_byte_early():
    figures = wt.measure(synthetic(strobe_after=2))
    assert figures["strobe_bytes"] == 2
    assert figures["sign_mismatches"] == figures["strobes"]


def test_strobe_one_word_late():
    figures = wt.measure(synthetic(strobe_after=5))
    assert figures["strobe_bytes"] == 5
    # the decisions change twice among the words that both latencies compare
    assert figures["sign_mismatches"] == 2


def test_strobe_one_word_early():
    figures = wt.measure(synthetic(strobe_after=1))
    assert figures["strobe_bytes"] == 1
    assert figures["sign_mismatches"] == 2


def test_inverted_sign_is_caught():
    # inverted, the signs fit a word early and a word late equally and the right latency worst
    with pytest.raises(WordTimingError, match="alike"):
        wt.measure(synthetic(invert_sign=True))


def test_swapped_deserializers_are_caught():
    swapped = [wt.BYTE_FLOPS[k ^ 1] for k in range(8)]
    with pytest.raises(WordTimingError, match="no offset"):
        wt.measure(synthetic(byte_order=swapped))


def test_word_reaching_into_the_byte_before_fails():
    with pytest.raises(WordTimingError, match="from bytes"):
        wt.measure(synthetic(shift=-2))


def test_word_reaching_into_the_third_byte_fails():
    with pytest.raises(WordTimingError, match="from bytes"):
        wt.measure(synthetic(shift=3))


def test_missing_strobe_fails():
    with pytest.raises(WordTimingError, match="every other edge"):
        wt.measure(synthetic(skip_strobe=2))


def test_strobe_on_every_edge_fails():
    with pytest.raises(WordTimingError, match="every other edge"):
        wt.measure(synthetic(every_edge=True))


def test_decisions_of_one_value_fail():
    with pytest.raises(WordTimingError, match="decisions are 1"):
        wt.measure(synthetic(decisions=[1] * 8))


def test_run_that_stopped_early_fails():
    with pytest.raises(WordTimingError, match="stopped"):
        wt.measure(synthetic(stop=T_END + 1e-9))


# files

def test_main_prints_figures(tmp_path, capsys):
    write_wrdata(tmp_path / "word_timing.txt", synthetic())
    assert wt.main([str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["word_bits"] == "0"
    assert printed["strobe_bytes"] == "3"
    assert printed["sign_mismatches"] == "0"
    assert set(printed) == {"word_bits", "window_bits", "strobe_bytes", "sign_mismatches", "strobes",
                            "decisions_high", "decisions_low"}


def test_missing_file_fails(tmp_path, capsys):
    assert wt.main([str(tmp_path)]) == 1
    assert "no such wrdata file" in capsys.readouterr().err


@pytest.mark.parametrize("case, message", [("word_timing_garbled.txt", "non-numeric"),
                                           ("word_timing_no_column.txt", "no column")])
def test_bad_file_fails(tmp_path, capsys, case, message):
    (tmp_path / "word_timing.txt").write_text((CASES / case).read_text())
    assert wt.main([str(tmp_path)]) == 1
    assert message in capsys.readouterr().err


# pieces

def test_bit_grid_finds_boundaries_and_values():
    t = np.arange(0, 1e-9, 1e-12)
    wave = synthetic()
    t0, changes, values = wt.bit_grid(wave["time"], wave["v(pad)"], wave["v(ref)"])
    assert t0 == pytest.approx(T_DATA, abs=1e-12)
    assert changes.tolist() == transitions(PATTERN)
    assert len(values) >= BITS - 1
    assert values.tolist() == PATTERN[:len(values)].tolist()
    line = np.interp(t, T_DATA + UI * np.array([0, 0.01, 2, 2.01, 2.6, 2.61]),
                     [0, 0.35, 0.35, 0, 0, 0.35])
    with pytest.raises(WordTimingError, match="off the bit grid"):
        wt.bit_grid(t, line, np.full_like(t, 0.175))


def test_byte_offset_known_and_ambiguous():
    bits = PATTERN[:80]
    captured = np.array([bits[5 + 8 * j:13 + 8 * j] for j in range(8)])
    assert wt.byte_offset(captured, bits) == 5
    with pytest.raises(WordTimingError, match="no offset"):
        wt.byte_offset(1 - captured, bits)
    with pytest.raises(WordTimingError, match="offsets"):
        wt.byte_offset(np.zeros((4, 8), dtype=int), np.zeros(64, dtype=int))


def test_byte_offset_skips_the_next_period_of_the_pattern():
    bits = np.concatenate([PATTERN[:127], PATTERN[:127]])[:170]
    captured = np.array([bits[3 + 8 * j:11 + 8 * j] for j in range(20)])
    assert wt.byte_offset(captured, bits) == 3


def test_transition_bits_takes_the_only_fitting_delay():
    changes = [3, 4, 9, 12, 20]
    t0 = 1e-9
    # 1.2 ui after each of some transitions: only a delay of 1.2 puts every pulse on one
    up = t0 + (np.array([4, 12, 20]) + 1.2) * UI
    assert wt.transition_bits(up, t0, changes).tolist() == [4, 12, 20]
    up = t0 + (np.array([3, 9]) + 0.4) * UI
    assert wt.transition_bits(up, t0, changes).tolist() == [3, 9]
    with pytest.raises(WordTimingError, match="no transition"):
        wt.transition_bits(t0 + (np.array([6, 15]) + 0.4) * UI, t0, changes)


def test_word_window_binds_from_either_word():
    # bit 0 in the first word and bit 13 in the second, then the other way round
    assert wt.word_window([[10, 14], [27, 39]]) == (10, 23)
    assert wt.word_window([[11, 23], [26, 30]]) == (10, 23)
    assert wt.word_window([[], [27, 29]]) == (11, 13)
    with pytest.raises(WordTimingError, match="no word"):
        wt.word_window([[], []])


def test_latency_picks_the_best_whichever_comes_first():
    first = np.arange(0, 16, 2)
    decisions = np.array([0, 0, 1, 1, 1, 0, 0, 1])
    edges = np.arange(1, 24, 2)
    for bytes_after in (1, 5):
        signs = np.zeros(24, dtype=int)
        for f, d in zip(first, decisions):
            if f + bytes_after < 24:
                signs[f + bytes_after] = d
        assert wt.latency(first, decisions, edges, signs) == bytes_after


def test_latency_tie_fails():
    first = np.arange(0, 16, 2)
    decisions = np.array([0, 1, 0, 1, 0, 1, 0, 1])
    edges = np.arange(1, 16, 2)
    signs = np.zeros(16, dtype=int)
    for f, d in zip(first, decisions):
        signs[f + 1] = d
    # latencies 1 and 5 see the same alternating signs
    with pytest.raises(WordTimingError, match="alike"):
        wt.latency(first, decisions, edges, signs)


def test_sign_mismatches_counts_strobes_off_the_pairs():
    first = np.array([0, 2, 4])
    decisions = [1, 0, 1]
    signs = np.array([0, 0, 0, 1, 0, 0, 0, 0, 0])
    assert wt.sign_mismatches(first, decisions, np.array([3, 5, 7]), signs) == 1
    assert wt.sign_mismatches(first, decisions, np.array([2, 4, 6]), signs) == 3


def test_strobe_edges_every_other_to_the_end():
    assert wt.strobe_edges([0, 1, 0, 1, 0, 1, 0]).tolist() == [1, 3, 5]
    assert wt.strobe_edges([0, 0, 1, 0, 1]).tolist() == [2, 4]
    with pytest.raises(WordTimingError, match="stop"):
        wt.strobe_edges([0, 1, 0, 1, 0, 0, 0])
    with pytest.raises(WordTimingError, match="1 strobes"):
        wt.strobe_edges([0, 0, 0, 1])
