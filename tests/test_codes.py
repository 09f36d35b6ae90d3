import numpy as np
import pytest

from golane.codes import CodeError, choose_code, table_key

UI = 83.33
LINEAR = 40.0 + 1.0 * np.arange(128)


def test_late_decisions_move_to_a_shorter_delay_modulo_one_ui():
    # at code 60 the decisions sit 10 ps late; 90, 90 + 83.33 or 90 - 83.33 ps serve
    code = choose_code(LINEAR, 60, 10.0, UI)
    assert LINEAR[code] == pytest.approx(90.0)


def test_early_decisions_move_to_a_longer_delay():
    code = choose_code(LINEAR, 60, -10.0, UI)
    assert LINEAR[code] == pytest.approx(110.0)


def test_the_target_nearest_the_middle_is_kept():
    # 20 ps late from code 10: 30 and 113.33 ps both lie in the table, 113.33 nearer its middle
    code = choose_code(LINEAR, 10, 20.0, UI)
    assert LINEAR[code] == pytest.approx(113.0, abs=0.5)
    code = choose_code(LINEAR, 100, -30.0, UI)
    assert LINEAR[code] == pytest.approx(170.0 - UI, abs=0.5)


def test_a_table_shorter_than_one_ui_that_misses_fails():
    short = 40.0 + 0.5 * np.arange(16)
    with pytest.raises(CodeError):
        choose_code(short, 0, 30.0, UI)


@pytest.mark.parametrize("delays, start, offset", [([1.0], 0, 0.0), (LINEAR, 128, 0.0),
                                                    (LINEAR, 0, float("nan")),
                                                    (np.append(LINEAR, np.nan), 0, 0.0)])
def test_bad_input_fails(delays, start, offset):
    with pytest.raises(CodeError):
        choose_code(delays, start, offset, UI)


def test_table_key_names_the_wire_load_only_where_it_differs():
    assert table_key("ss", 1) == "ss"
    assert table_key("ss", 1.0) == "ss"
    assert table_key("ss", 2.0) == "ss_wire2"
    assert table_key("ff", 1.5) == "ff_wire1.5"
    with pytest.raises(CodeError):
        table_key("tt", 0)


def test_start_delay_of_another_line():
    # the run used a line 20 ps slower at its code 60, so the target is 120 - 10 ps
    code = choose_code(LINEAR, 60, 10.0, UI, start_delay=120.0)
    assert LINEAR[code] == pytest.approx(110.0)
    # a start code beyond this table is fine when the start delay is given
    code = choose_code(LINEAR[:95], 120, -10.0, UI, start_delay=100.0)
    assert LINEAR[code] == pytest.approx(110.0)
    with pytest.raises(CodeError):
        choose_code(LINEAR, 60, 10.0, UI, start_delay=float("inf"))


def test_thermometer_pins():
    from golane.codes import thermometer
    pins = thermometer(3)
    assert len(pins) == 94
    assert pins[:4] == [("u1", True), ("u2", True), ("u3", True), ("u4", False)]
    assert not any(on for _, on in thermometer(0))
    assert all(on for _, on in thermometer(94))
    for bad in (-1, 95, 2.5):
        with pytest.raises(CodeError):
            thermometer(bad)
