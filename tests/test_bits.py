import numpy as np
import pytest

from golane.bits import Comparison, compare
from golane.prbs import prbs7

PATTERN = [1, 1, 0, 1, 0, 0, 0, 1]


def delayed(sent, latency, length):
    received = np.zeros(length, dtype=np.uint8)
    received[latency:latency + len(sent)] = sent[:length - latency]
    return received


def test_known_latency():
    sent = prbs7(254)
    assert compare(sent, delayed(sent, 5, 270), 10, 254) == Comparison(0, 254, 5)
    assert compare(sent, delayed(sent, 0, 260), 6, 254) == Comparison(0, 254, 0)


def test_injected_errors_counted():
    sent = prbs7(254)
    received = delayed(sent, 3, 262)
    received[[10, 11, 200, 256]] ^= 1
    assert compare(sent, received, 8, 254) == Comparison(4, 254, 3)


def periodic(head, tail):
    # period 8, so latencies 3 and 11 both match: flips before bit 11 count only
    # at latency 3 and flips past bit 64 + 3 count only at latency 11
    sent = np.tile(PATTERN, 8)
    received = np.tile(PATTERN, 10)[:64 + 11]
    received = np.roll(received, 3)
    received[head] ^= 1
    received[tail] ^= 1
    received[40] ^= 1
    return sent, received


def test_fewer_errors_wins_in_both_orders():
    sent, received = periodic([4], [68, 70, 72])
    assert compare(sent, received, 12, 32) == Comparison(2, 64, 3)
    sent, received = periodic([4, 6, 8], [68])
    assert compare(sent, received, 12, 32) == Comparison(2, 64, 11)


def test_tie_goes_to_smaller_latency():
    sent, received = periodic([4, 6], [68, 70])
    assert compare(sent, received, 12, 32) == Comparison(3, 64, 3)


def test_too_few_bits_fail():
    sent = prbs7(254)
    with pytest.raises(ValueError, match="fewer than"):
        compare(sent, delayed(sent, 2, 260), 8, 254)
    with pytest.raises(ValueError, match="fewer than"):
        compare(sent[:100], delayed(sent, 2, 260), 8, 254)
    with pytest.raises(ValueError, match="fewer than"):
        compare(sent, sent[:5], 8, 1)


@pytest.mark.parametrize("received", [[0, 1, 2, 1], [0, 1, -1, 1], [0, 0.5, 1, 1], [0, np.nan, 1, 1], ["0", "1", "1", "0"]])
def test_non_binary_fails(received):
    with pytest.raises(ValueError):
        compare([0, 1, 1, 0], received, 0, 4)
    with pytest.raises(ValueError):
        compare(received, [0, 1, 1, 0], 0, 4)


def test_bad_arguments_fail():
    with pytest.raises(ValueError):
        compare([0, 1], [0, 1], -1, 1)
    with pytest.raises(ValueError):
        compare([0, 1], [0, 1], 0, 0)
