import numpy as np
import pytest

from golane.prbs import prbs7, prbs7_period


def test_first_bits_from_all_ones():
    # from b[n] = b[n-7] xor b[n-6] with the seven seed bits all one
    assert prbs7(14).tolist() == [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1]


def test_recurrence_holds():
    bits = prbs7(300).astype(int)
    assert np.array_equal(bits[7:], bits[:-7] ^ bits[1:-6])


def test_period_is_127():
    assert prbs7_period() == 127
    assert prbs7_period(0x01) == 127
    bits = prbs7(3 * 127)
    assert np.array_equal(bits[:127], bits[127:254])
    assert not any(np.array_equal(bits[:127], bits[shift:shift + 127]) for shift in range(1, 127))


def test_every_state_once():
    bits = prbs7(127 + 6)
    states = [int("".join(map(str, bits[k:k + 7])), 2) for k in range(127)]
    assert sorted(states) == list(range(1, 128))
    assert bits[:127].sum() == 64


def test_seed_changes_phase():
    assert not np.array_equal(prbs7(127, seed=0x01), prbs7(127))
    assert prbs7(0).size == 0


@pytest.mark.parametrize("seed", [0, 0x80, -1, 1.5])
def test_bad_seed_fails(seed):
    with pytest.raises(ValueError, match="seed"):
        prbs7(10, seed=seed)
    with pytest.raises(ValueError, match="seed"):
        prbs7_period(seed)


def test_bad_length_fails():
    with pytest.raises(ValueError):
        prbs7(-1)
