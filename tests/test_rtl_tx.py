import re
import subprocess
from pathlib import Path

import pytest

from golane.prbs import prbs7

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
BENCH = ROOT / "tests" / "rtl"
RUNS = ROOT / "build" / "tx" / "tests"

PRIMITIVES = ["reset_sync", "sync_bit", "word_fifo", "scrambler", "prbs7_gen", "sideband_tx",
              "sideband_rx"]
TX_FILES = PRIMITIVES + ["tx_gearbox", "tx_lane", "lane_map", "tx_follower", "tx_control", "tx_die"]
SOURCES = [str(RTL / "golane_pkg.sv")] + [str(RTL / f"{name}.sv") for name in TX_FILES]


def compile_bench(bench, name, *options):
    RUNS.mkdir(parents=True, exist_ok=True)
    image = RUNS / f"{name}.vvp"
    done = subprocess.run(["iverilog", "-g2012", *options, "-o", str(image), *SOURCES,
                           str(BENCH / bench)], capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 0 and not done.stderr.strip(), done.stderr
    return image


def run(image, *arguments):
    done = subprocess.run(["vvp", "-n", str(image), *arguments], capture_output=True, text=True,
                          cwd=RUNS, timeout=60)
    assert done.returncode == 0, done.stderr
    return done.stdout


def figures(text, line_start):
    """The `name value` pairs of the first line starting with line_start."""
    for line in text.splitlines():
        if line.startswith(line_start):
            words = line.split()
            return {words[k]: float(words[k + 1]) for k in range(0, len(words) - 1, 2)}
    raise AssertionError(f"no line starting {line_start!r} in:\n{text}")


@pytest.fixture(scope="module")
def fifo_bench():
    return compile_bench("word_fifo_tb.sv", "word_fifo")


@pytest.fixture(scope="module")
def rx_fifo_bench():
    return compile_bench("word_fifo_tb.sv", "word_fifo_rx", "-P", "word_fifo_tb.START_BEHIND=0")


@pytest.fixture(scope="module")
def sideband_bench():
    return compile_bench("sideband_tb.sv", "sideband")


@pytest.fixture(scope="module")
def die_bench():
    return compile_bench("tx_die_tb.sv", "tx_die")


# lint

@pytest.mark.parametrize("top", TX_FILES)
def test_lint_clean(top):
    done = subprocess.run(["verilator", "--lint-only", "-Wall", *SOURCES,
                           "--top-module", top], capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 0 and "%Warning" not in done.stderr, done.stderr


def test_lint_catches_a_warning(tmp_path):
    broken = tmp_path / "sync_bit.sv"
    broken.write_text((RTL / "sync_bit.sv").read_text().replace("output logic q", "output logic q,\n"
                                                                 "  input  logic spare"))
    done = subprocess.run(["verilator", "--lint-only", "-Wall", str(broken)], capture_output=True,
                          text=True, cwd=ROOT)
    assert done.returncode != 0 and "UNUSEDSIGNAL" in done.stderr


# word_fifo between two clocks at the same word rate

@pytest.mark.parametrize("phase", [0, 1, 333, 665, 667, 1000, 1331])
@pytest.mark.parametrize("late", ["", "+rd_reset=50000", "+wr_reset=50000"])
def test_fifo_equal_rates(fifo_bench, phase, late):
    result = figures(run(fifo_bench, f"+rd_phase={phase}", *([late] if late else [])), "reads")
    assert result["reads"] == 200 and result["errors"] == 0
    assert result["latency_min_ps"] == result["latency_max_ps"]
    assert result["underflow"] == 0 and result["overflow"] == 0


@pytest.mark.parametrize("phase", [0, 100, 333, 500, 666])
def test_fifo_fast_reader_every_other_cycle(fifo_bench, phase):
    result = figures(run(fifo_bench, "+rd_period=666", "+rd_every=2", f"+rd_phase={phase}"), "reads")
    assert result["reads"] == 200 and result["errors"] == 0
    assert result["latency_min_ps"] == result["latency_max_ps"]
    assert result["underflow"] == 0 and result["overflow"] == 0


@pytest.mark.parametrize("phase", [0, 100, 333, 500, 666, 1000])
def test_fifo_fast_writer_every_other_cycle(fifo_bench, phase):
    result = figures(run(fifo_bench, "+wr_period=666", "+wr_every=2", f"+rd_phase={phase}"), "reads")
    assert result["reads"] == 200 and result["errors"] == 0
    assert result["latency_min_ps"] == result["latency_max_ps"]
    assert result["underflow"] == 0 and result["overflow"] == 0


def test_fifo_latency_spread_over_phase(fifo_bench):
    # from the write edge to the check one read clock after the read: 3 to 4 word clocks plus one
    latencies = [figures(run(fifo_bench, f"+rd_phase={phase}"), "reads")["latency_min_ps"]
                 for phase in range(0, 1332, 111)]
    assert min(latencies) > 3 * 1332 and max(latencies) <= 5 * 1332


# as the RX lanes use it: a lane clock at twice the rate writing every other cycle, whose phase
# moves against the word clock as the code moves; 400 reads 3 ps a read apart move it 1.2 ns

@pytest.mark.parametrize("period", [1330, 1333, 1336])
@pytest.mark.parametrize("phase", [0, 333, 666, 1000])
def test_rx_fifo_holds_a_moving_phase(rx_fifo_bench, period, phase):
    result = figures(run(rx_fifo_bench, "+wr_period=666", "+wr_every=2", f"+rd_period={period}",
                         f"+rd_phase={phase}", "+reads=400"), "reads")
    assert result["reads"] == 400 and result["errors"] == 0
    assert result["underflow"] == 0 and result["overflow"] == 0


def test_rx_fifo_two_behind_overflows_on_a_moving_phase(fifo_bench):
    result = figures(run(fifo_bench, "+wr_period=666", "+wr_every=2", "+rd_period=1336",
                         "+reads=400"), "reads")
    assert result["overflow"] == 1 and result["errors"] > 0


def test_fifo_slow_reader_overflows(fifo_bench):
    result = figures(run(fifo_bench, "+rd_period=1360"), "reads")
    assert result["overflow"] == 1 and result["errors"] > 0


def test_fifo_fast_reader_underflows(fifo_bench):
    result = figures(run(fifo_bench, "+rd_period=1300"), "reads")
    assert result["underflow"] == 1 and result["errors"] > 0


# scrambler and PRBS7 against references computed here

def keystream_words(seed, count):
    bits = [(seed >> j) & 1 for j in range(23)]
    while len(bits) < 16 * count:
        m = len(bits)
        bits.append(bits[m - 2] ^ bits[m - 5] ^ bits[m - 8] ^ bits[m - 16] ^ bits[m - 21] ^ bits[m - 23])
    return [sum(bits[16 * n + i] << i for i in range(16)) for n in range(count)]


def prbs7_words(count):
    bits = [1] * 7
    while len(bits) < 7 + 16 * count:
        bits.append(bits[-7] ^ bits[-6])
    bits = bits[7:]
    return [sum(bits[16 * n + i] << i for i in range(16)) for n in range(count)]


def reversed_word(word):
    return int(f"{word:016b}"[::-1], 2)


def test_references_known_answers():
    # b[n] = b[n-7] ^ b[n-6] from seven ones starts 0000001 0000011; bit 0 goes first
    assert prbs7_words(1) == [0x3040]
    first = prbs7(160)
    assert prbs7_words(10) == [sum(int(first[16 * n + i]) << i for i in range(16)) for n in range(10)]
    # seed 1: k[0] = 1, then k[23], k[25], k[27], k[28] and k[29] are one, worked by hand
    assert keystream_words(1, 2) == [0x0001, 0x3A80]


@pytest.mark.parametrize("lane", [0, 7, 15, 31])
def test_scrambler_matches_reference(lane):
    image = compile_bench("scrambler_tb.sv", "scrambler")
    text = run(image, "+words=64", f"+lane={lane}")
    seed = int(re.search(r"^seed (\w+)", text, re.M).group(1), 16)
    assert seed == (((lane << 18) | 0x2A5A5) ^ 1)
    keys = [int(value, 16) for value in re.findall(r"^key \d+ (\w+)", text, re.M)]
    expected = keystream_words(seed, 65)
    assert keys == expected[:64]
    held = [int(value, 16) for value in re.findall(r"^held (\w+)", text, re.M)]
    assert held == [0xA5C3 ^ expected[64]] * 2
    # a sequence one bit late (a factor of 2) or in the other bit order would fail
    assert keys != [(word << 1) & 0xFFFF for word in expected[:64]]
    assert keys != [reversed_word(word) for word in expected[:64]]


def test_prbs7_matches_reference():
    image = compile_bench("prbs7_tb.sv", "prbs7")
    words = [int(value, 16) for value in re.findall(r"^word (\w+)", run(image, "+words=80"), re.M)]
    expected = prbs7_words(80)
    assert words[0] == words[1] == expected[0]
    assert words[1:] == expected
    assert words[1:] != [(word << 1) & 0xFFFF for word in expected]
    assert words[1:] != [reversed_word(word) for word in expected]


# sideband

@pytest.mark.parametrize("delay", [0, 167, 333, 500, 666, 833, 1000, 1166, 1332])
def test_sideband_over_wire_delay(sideband_bench, delay):
    result = figures(run(sideband_bench, f"+delay={delay}", "+rx_period=1337", "+rx_phase=400",
                         f"+seed={delay + 1}"), "frames")
    assert result == {"frames": 20, "received": 20, "errors": 0, "parity_errors": 0}


@pytest.mark.parametrize("phase", [0, 250, 666, 1100])
def test_sideband_receiver_phase(sideband_bench, phase):
    result = figures(run(sideband_bench, f"+rx_phase={phase}", "+delay=300"), "frames")
    assert result == {"frames": 20, "received": 20, "errors": 0, "parity_errors": 0}


@pytest.mark.parametrize("bit", [1, 9, 30, 31])
def test_sideband_corrupted_frame(sideband_bench, bit):
    result = figures(run(sideband_bench, "+corrupt_frame=4", f"+corrupt_bit={bit}"), "frames")
    assert result == {"frames": 20, "received": 19, "errors": 0, "parity_errors": 1}


# TX die against a behavioural receiver die

def test_tx_die_training_and_data(die_bench):
    text = run(die_bench)
    assert "error" not in text.replace("errors 0", ""), text
    assert figures(text, "errors")["errors"] == 0
    assert text.count("ack MSG_") == 8
    assert sum(1 for line in text.splitlines() if re.match(r"lane \d+ logical", line)) == 16
    assert re.search(r"^lane 3 unmapped", text, re.M) and re.search(r"^lane 10 unmapped", text, re.M)
    assert figures(text, "marker_spread_ps")["marker_spread_ps"] < 2 * 1332


def test_tx_die_sideband_delay_clocks_from_reset(die_bench):
    text = run(die_bench, "+sb_delay=900", "+rx_phase=1000", "+seed=5", "+early=1")
    assert figures(text, "errors")["errors"] == 0, text


def test_tx_die_follower_time_out(die_bench):
    text = run(die_bench, "+timeout=1")
    assert figures(text, "errors")["errors"] == 0, text
    assert text.count("ack MSG_") == 4
