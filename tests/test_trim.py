import math

import pytest

from homagc.trim import TrimError, setpoint_vpp, trim_code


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
