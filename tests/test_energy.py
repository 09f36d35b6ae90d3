import numpy as np
import pytest
from scipy.integrate import trapezoid

from golane.energy import energy, per_bit
from golane.spice import read_wrdata

RESISTANCE = 1e3


def test_constant_current():
    t = np.linspace(0, 10e-9, 11)
    assert energy(t, np.full(11, 2e-3), 0.7, 2e-9, 7e-9) == pytest.approx(0.7 * 2e-3 * 5e-9, rel=1e-12)


def test_window_between_samples():
    t = np.array([0.0, 4e-9, 10e-9])
    assert energy(t, np.full(3, 1e-3), 0.5, 1e-9, 3e-9) == pytest.approx(1e-12, rel=1e-12)


def test_ramp_current_and_supply_array():
    t = np.linspace(0, 4e-9, 401)
    current = 1e-3 * t / 4e-9
    assert energy(t, current, 0.7, 0, 4e-9) == pytest.approx(0.7 * 1e-3 * 2e-9, rel=1e-12)
    assert energy(t, current, np.full(401, 0.35), 1e-9, 3e-9) == pytest.approx(0.35 * 1e-3 * 1e-9, rel=1e-12)


def test_ngspice_supply_sign(cases):
    data = read_wrdata(cases / "wrdata_tran.txt")
    t, vin, vout = data["time"], data["v(in)"], data["v(out)"]
    delivered = trapezoid(vin * (vin - vout) / RESISTANCE, t)
    assert energy(t, -data["i(vin)"], vin, t[0], t[-1]) == pytest.approx(delivered, rel=1e-6)
    with pytest.raises(ValueError, match="minus the ngspice branch current"):
        energy(t, data["i(vin)"], vin, t[0], t[-1])


def test_absorbing_supply_fails():
    t = np.linspace(0, 1e-9, 3)
    with pytest.raises(ValueError, match="absorbs"):
        energy(t, np.full(3, -1e-3), 0.7, 0, 1e-9)
    assert energy(t, np.full(3, -1e-3), -0.7, 0, 1e-9) == pytest.approx(0.7e-12, rel=1e-12)


@pytest.mark.parametrize("start, stop", [(2e-9, 2e-9), (3e-9, 2e-9)])
def test_empty_window_fails(start, stop):
    t = np.linspace(0, 10e-9, 11)
    with pytest.raises(ValueError, match="empty"):
        energy(t, np.ones(11), 0.7, start, stop)


def test_bad_input_fails():
    t = np.linspace(0, 10e-9, 11)
    with pytest.raises(ValueError, match="outside"):
        energy(t, np.ones(11), 0.7, 5e-9, 11e-9)
    with pytest.raises(ValueError, match="not finite"):
        energy(t, np.where(t > 3e-9, np.nan, 1.0), 0.7, 0, 10e-9)
    with pytest.raises(ValueError, match="shape"):
        energy(t, np.ones(10), 0.7, 0, 10e-9)


def test_per_bit_shares():
    bits = 254
    lane = 254 * 0.5e-12
    clock = 254 * 0.48e-12
    assert per_bit({"data": (lane, 1.0)}, bits) == pytest.approx(0.5, rel=1e-12)
    assert per_bit({"data": (lane, 1.0), "clock": (clock, 1 / 16)}, bits) == pytest.approx(0.53, rel=1e-12)
    assert per_bit({"clock": (clock, 1 / 16), "data": (lane, 1.0)}, bits) == pytest.approx(0.53, rel=1e-12)


@pytest.mark.parametrize("parts, bits", [
    ({}, 254),
    ({"data": (1e-12, 0.0)}, 254),
    ({"data": (1e-12, 1.5)}, 254),
    ({"data": (-1e-12, 1.0)}, 254),
    ({"data": (float("nan"), 1.0)}, 254),
    ({"data": (1e-12, 1.0)}, 0),
])
def test_per_bit_bad_input_fails(parts, bits):
    with pytest.raises(ValueError):
        per_bit(parts, bits)
