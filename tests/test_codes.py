import pytest

from golane.codes import CodeError, thermometer


def test_thermometer_pins():
    pins = thermometer(3)
    assert len(pins) == 94
    assert pins[:4] == [("u1", True), ("u2", True), ("u3", True), ("u4", False)]
    assert not any(on for _, on in thermometer(0))
    assert all(on for _, on in thermometer(94))
    for bad in (-1, 95, 2.5):
        with pytest.raises(CodeError):
            thermometer(bad)
