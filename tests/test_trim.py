import math

import pytest

from homagc.trim import TrimError, closed_trim, closing_step, next_code, setpoint_vpp, trim_code


def test_nominal_amplitude_keeps_code_8():
    assert trim_code(0.250) == 8


@pytest.mark.parametrize("error_db, code", [(0.5, 6), (-0.5, 10), (1.0, 4), (-1.0, 12), (0.1, 8)])
def test_code_moves_against_the_error(error_db, code):
    assert trim_code(0.250 * 10 ** (error_db / 20)) == code


def test_code_clamps_at_both_ends():
    assert trim_code(0.250 * 10 ** (5 / 20)) == 0
    assert trim_code(0.250 * 10 ** (-5 / 20)) == 15


def test_setpoint_of_codes():
    assert setpoint_vpp(8) == pytest.approx(0.250)
    assert 20 * math.log10(setpoint_vpp(9) / setpoint_vpp(8)) == pytest.approx(0.25)
    assert setpoint_vpp(0) < setpoint_vpp(15)


@pytest.mark.parametrize("bad", [0.0, -0.25, float("nan"), "0.25", None])
def test_garbled_amplitude_fails(bad):
    with pytest.raises(TrimError):
        trim_code(bad)


def test_code_outside_range_fails():
    with pytest.raises(TrimError):
        setpoint_vpp(16)


def part(error_at_8_db, db_per_code):
    """A regulated amplitude that moves db_per_code for each code from its value at code 8."""
    def measure(code):
        return 0.250 * 10 ** ((error_at_8_db + (code - 8) * db_per_code) / 20)
    return measure


def final_error_db(measure, code):
    return 20 * math.log10(measure(code) / 0.250)


def test_closed_trim_steps_a_part_of_0p30_db_per_code():
    # -1.5 dB at code 8 asks for code 14, which gives +0.30 dB on this part; code 13 gives 0
    measure = part(-1.5, 0.30)
    code, history = closed_trim(measure)
    assert [step for step, _ in history] == [8, 14, 13]
    assert code == 13
    assert final_error_db(measure, code) == pytest.approx(0.0, abs=1e-9)
    assert abs(final_error_db(measure, trim_code(measure(8)))) > 0.25


def test_closed_trim_stops_after_two_steps():
    # -1.75 dB and 0.32 dB per code: 15 gives +0.49, 14 gives +0.17, and 13 is loaded unmeasured
    measure = part(-1.75, 0.32)
    code, history = closed_trim(measure)
    assert [step for step, _ in history] == [8, 15, 14]
    assert code == 13
    assert final_error_db(measure, code) == pytest.approx(-0.15, abs=1e-9)


def test_closed_trim_steps_up_as_well():
    measure = part(1.5, 0.30)
    code, history = closed_trim(measure)
    assert [step for step, _ in history] == [8, 2, 3]
    assert code == 3


def test_closed_trim_keeps_a_code_within_half_a_step():
    measure = part(0.1, 0.25)
    code, history = closed_trim(measure)
    assert [step for step, _ in history] == [8]
    assert code == 8
    measure = part(-0.6, 0.25)
    code, history = closed_trim(measure)
    assert [step for step, _ in history] == [8, 10]
    assert code == 10


@pytest.mark.parametrize("error_db, end", [(5.0, 0), (-5.0, 15)])
def test_closed_trim_clamps_at_both_ends(error_db, end):
    code, history = closed_trim(part(error_db, 0.25))
    assert [step for step, _ in history] == [8, end]
    assert code == end


def test_closing_step_sign_and_dead_band():
    assert closing_step(0.250 * 10 ** (0.13 / 20)) == -1
    assert closing_step(0.250 * 10 ** (-0.13 / 20)) == 1
    assert closing_step(0.250 * 10 ** (0.12 / 20)) == 0
    assert closing_step(0.250 * 10 ** (-0.12 / 20)) == 0


@pytest.mark.parametrize("history", [
    [],
    [(9, 0.25)],
    [(8, 0.25), (8, 0.25), (8, 0.25), (8, 0.25)],
    [(8, 0.25), (16, 0.25)],
    [(8, 0.25), (8, float("nan"))],
])
def test_next_code_refuses_a_garbled_history(history):
    with pytest.raises(TrimError):
        next_code(history)
