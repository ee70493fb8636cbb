import numpy as np
import pytest

from homagc.measure import (MeasureError, amplitude_per_cycle, drift_db, gain_line, mean_level,
                            regulated_settling_time, ripple_pp, settled_amplitude, settling_time)


def sine(amplitude_vpp, frequency=2e6, cycles=20, points=50):
    time = np.linspace(0, cycles / frequency, cycles * points + 1)
    return time, amplitude_vpp / 2 * np.sin(2 * np.pi * frequency * time + 0.3)


def test_amplitude_of_known_sine():
    time, value = sine(0.250)
    _, amplitude = amplitude_per_cycle(time, value, 2e6)
    assert amplitude == pytest.approx(0.250, rel=2e-3)


def test_amplitude_follows_a_step():
    time, value = sine(0.1)
    value = np.where(time > 5e-6, 2 * value, value)
    _, amplitude = amplitude_per_cycle(time, value, 2e6)
    assert amplitude[0] == pytest.approx(0.1, rel=5e-3)
    assert amplitude[-1] == pytest.approx(0.2, rel=5e-3)


@pytest.mark.parametrize("bad", [
    (np.array([0.0, 1.0]), np.array([0.0, 1.0])),
    (np.linspace(0, 1e-5, 10), np.full(10, np.nan)),
    (np.linspace(0, 1e-5, 10)[::-1], np.zeros(10)),
    (np.linspace(0, 1e-5, 10), np.zeros(9)),
])
def test_amplitude_rejects_garbled_input(bad):
    with pytest.raises(MeasureError):
        amplitude_per_cycle(*bad, 2e6)


def test_amplitude_rejects_short_record():
    time, value = sine(0.1, cycles=1)
    with pytest.raises(MeasureError):
        amplitude_per_cycle(time[:20], value[:20], 2e6)


def exponential(final, start, tau, step=10e-6, end=60e-6):
    time = np.linspace(0, end, 601)
    value = np.where(time < step, start, final + (start - final) * np.exp(-(time - step) / tau))
    return time, value


def test_settling_of_known_exponential():
    # 0.5 dB band around a 6 dB step: ln(1/(10**(0.5/20)-1)) time constants
    tau = 2e-6
    time, amplitude = exponential(0.25, 0.5, tau)
    expected = tau * np.log((0.5 - 0.25) / (0.25 * (10 ** (0.5 / 20) - 1)))
    assert settling_time(time, amplitude, 0.5, 10e-6) == pytest.approx(expected, rel=0.03)


def test_settling_up_and_down_differ():
    down = settling_time(*exponential(0.25, 0.5, 2e-6), 0.5, 10e-6)
    up = settling_time(*exponential(0.25, 0.125, 2e-6), 0.5, 10e-6)
    assert up < down


def test_settling_not_reached_fails():
    time, amplitude = exponential(0.25, 0.5, 30e-6)
    with pytest.raises(MeasureError):
        settling_time(time, amplitude, 0.5, 10e-6)


def test_gain_line_of_known_law():
    control = np.linspace(0.3, 1.3, 21)
    ripple = 0.5 * np.sin(2 * np.pi * control / 0.2)
    span, low, high, slope = gain_line(control, 42 * control - 20 + ripple)
    assert slope == pytest.approx(42, rel=0.02)
    assert span == pytest.approx(42, rel=0.02)
    assert low == pytest.approx(-0.5, abs=0.05)
    assert high == pytest.approx(0.5, abs=0.05)


def test_gain_line_signs_of_error_in_both_orders():
    control = np.linspace(0.3, 1.3, 11)
    bump = np.zeros(11)
    bump[3] = 0.8
    bump[7] = -0.6
    _, low, high, _ = gain_line(control, 40 * control + bump)
    assert high > 0.6 and low < -0.5
    _, low, high, _ = gain_line(control[::-1].copy(), (40 * control + bump)[::-1].copy())
    assert high > 0.6 and low < -0.5


def test_falling_gain_law_keeps_its_span():
    control = np.linspace(0.3, 1.3, 11)
    span, _, _, slope = gain_line(control, -40 * control)
    assert slope == pytest.approx(-40)
    assert span == pytest.approx(40)


def test_gain_line_rejects_missing_points():
    with pytest.raises(MeasureError):
        gain_line([0.3, 0.4], [1.0, 2.0])


def test_settled_amplitude_takes_the_end_of_the_record():
    time, value = sine(0.1, cycles=40)
    value = np.where(time > 10e-6, 2.5 * value, value)
    assert settled_amplitude(time, value, 2e6, 20e-6, 2e-6) == pytest.approx(0.25, rel=5e-3)
    assert settled_amplitude(time, value, 2e6, 10e-6, 2e-6) == pytest.approx(0.1, rel=5e-3)


def test_settled_amplitude_needs_whole_periods_in_the_span():
    time, value = sine(0.1, cycles=40)
    with pytest.raises(MeasureError):
        settled_amplitude(time, value, 2e6, 20e-6, 0.4e-6)
    with pytest.raises(MeasureError):
        settled_amplitude(time, value, 2e6, 30e-6, 2e-6)


def test_regulated_settling_matches_settling_when_regulated():
    time, amplitude = exponential(0.25, 0.5, 2e-6)
    plain = settling_time(time, amplitude, 0.5, 10e-6)
    assert regulated_settling_time(time, amplitude, 0.5, 10e-6, 0.25, 1.5) == plain


def test_regulated_settling_refuses_a_loop_held_at_a_limit():
    # the output steps 6 dB and stays there, as with the control voltage at its limit
    time = np.linspace(0, 60e-6, 601)
    amplitude = np.where(time < 10e-6, 0.0625, 0.125)
    with pytest.raises(MeasureError):
        regulated_settling_time(time, amplitude, 0.5, 10e-6, 0.25, 1.5)
    with pytest.raises(MeasureError):
        regulated_settling_time(time, 4 * amplitude, 0.5, 10e-6, 0.25, 1.5)



def test_mean_level_of_sine_on_uneven_steps():
    # dense points on each rising quarter, as an adaptive time step gives
    dense = [np.linspace(0, 0.125e-6, 500) + 0.5e-6 * k for k in range(4)]
    time = np.unique(np.concatenate([np.linspace(0, 2e-6, 400)] + dense))
    value = 0.012 + 0.125 * np.sin(2 * np.pi * 2e6 * time)
    assert abs(value.mean() - 0.012) > 0.02
    assert mean_level(time, value, 2e-6, 2e-6) == pytest.approx(0.012, abs=2e-4)


def test_mean_level_takes_the_span_before_end():
    time = np.linspace(0, 10e-6, 1001)
    value = np.where(time < 5e-6, -0.03, 0.02)
    assert mean_level(time, value, 10e-6, 2e-6) == pytest.approx(0.02)
    assert mean_level(time, value, 4e-6, 2e-6) == pytest.approx(-0.03)


def test_mean_level_refuses_a_span_outside_the_record():
    time = np.linspace(0, 10e-6, 101)
    with pytest.raises(MeasureError):
        mean_level(time, np.zeros_like(time), 12e-6, 2e-6)
    with pytest.raises(MeasureError):
        mean_level(time, np.zeros_like(time), 1e-6, 2e-6)


def test_drift_of_a_known_exponential():
    # per-period amplitude 0.25 (1 + 0.1 exp(-t/5 us)); over the last 7 us before 40 us the
    # spread is the ratio of its values at 33 and 40 us
    ends = np.arange(1, 81) * 0.5e-6
    amplitude = 0.25 * (1 + 0.1 * np.exp(-ends / 5e-6))
    expected = 20 * np.log10((1 + 0.1 * np.exp(-33 / 5)) / (1 + 0.1 * np.exp(-40 / 5)))
    assert drift_db(ends, amplitude, 40e-6, 7e-6) == pytest.approx(expected, rel=1e-6)
    assert drift_db(ends, amplitude, 20e-6, 7e-6) > 2 * expected


def test_drift_sees_a_limit_cycle_at_any_phase():
    ends = np.arange(1, 201) * 0.5e-6
    for phase in np.linspace(0, 2 * np.pi, 9):
        amplitude = 0.25 * 10 ** (0.5 * np.sin(2 * np.pi * ends / 14e-6 + phase) / 20)
        assert drift_db(ends, amplitude, 100e-6, 7e-6) > 0.5


def test_flat_record_has_no_drift():
    ends = np.arange(1, 81) * 0.5e-6
    assert drift_db(ends, np.full(80, 0.25), 40e-6, 7e-6) == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize("end, span", [(45e-6, 7e-6), (5e-6, 7e-6), (40e-6, 0.0), (40e-6, 0.4e-6)])
def test_drift_outside_the_record_or_too_short_fails(end, span):
    ends = np.arange(1, 81) * 0.5e-6
    with pytest.raises(MeasureError):
        drift_db(ends, np.full(80, 0.25), end, span)


def test_ripple_of_a_drifting_level():
    time = np.linspace(0, 10e-6, 20001)
    value = 0.8 + 2e3 * time + 0.003 * np.sin(2 * np.pi * 4e6 * time)
    assert ripple_pp(time, value, 2e6, 10e-6, 4) == pytest.approx(0.006, rel=1e-2)


def test_ripple_span_outside_record_fails():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasureError):
        ripple_pp(time, np.zeros_like(time), 2e6, 1e-6, 4)

