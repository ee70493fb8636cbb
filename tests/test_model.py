import math

import numpy as np
import pytest

from homagc import model

LAW = [1.2, 1.05, 0.83, 0.66, 0.42, 0.052, 40.5, 31.3, 23.0, 14.7, 6.3, -4.7]


def test_sweep_levels_span_and_step():
    levels = model.sweep_levels()
    assert levels[0] == pytest.approx(0.004)
    assert levels[-1] == pytest.approx(0.224)
    steps = np.diff(20 * np.log10(levels))
    assert np.all(steps > 0) and np.all(steps <= 3)


def test_gain_law_ends_at_the_end_taps():
    assert model.gain_law(LAW, np.array([3.0]))[0] == pytest.approx(40.5, abs=1e-3)
    assert model.gain_law(LAW, np.array([-2.0]))[0] == pytest.approx(-4.7, abs=1e-3)


def test_fit_law_recovers_a_known_law():
    vc = np.linspace(0.3, 1.3, 41)
    fitted, error = model.fit_law(vc, model.gain_law(LAW, vc))
    assert error < 0.01
    assert fitted["theta3"] == pytest.approx(0.83, abs=0.01)
    assert fitted["width"] == pytest.approx(0.052, rel=0.05)


def test_fit_law_refuses_a_falling_law():
    vc = np.linspace(0.3, 1.3, 41)
    with pytest.raises(model.ModelError):
        model.fit_law(vc, -model.gain_law(LAW, vc))


def test_fit_control_recovers_frequency_and_q():
    frequency = np.logspace(3, 9, 121)
    response = 0.82 * model.second_order(frequency, 13e6, 0.7)
    f_ctrl, q_ctrl, error = model.fit_control(frequency, response)
    assert f_ctrl == pytest.approx(13e6, rel=1e-3)
    assert q_ctrl == pytest.approx(0.7, rel=1e-3)
    assert error < 1e-3


def test_fit_control_refuses_a_short_sweep():
    frequency = np.logspace(5, 6, 30)
    with pytest.raises(model.ModelError):
        model.fit_control(frequency, model.second_order(frequency, 13e6, 0.7))


def am_record(stop=30e-6, step_at=10e-6, low=0.25, high=0.30):
    """An amplitude step on a 2 MHz carrier, sampled every 5 ns."""
    time = np.arange(0, stop, 5e-9)
    amplitude = np.where(time < step_at, low, high)
    vout = 0.5 * amplitude * np.sin(2 * np.pi * model.BEAT_HZ * time)
    return time, amplitude, vout


def test_envelope_reads_peak_to_peak_on_both_sides_of_a_step():
    time, amplitude, vout = am_record()
    start, amp, error, vc = model.envelope(time, vout, np.zeros_like(time), np.ones_like(time), 1e-6)
    ends = start + 1e-6 + 0.5e-6 - 5e-9
    assert amp[np.searchsorted(ends, 9e-6)] == pytest.approx(0.25, rel=1e-3)
    assert amp[np.searchsorted(ends, 20e-6)] == pytest.approx(0.30, rel=1e-3)
    assert np.all(vc == pytest.approx(1.0))


def test_fit_detector_recovers_poles_and_balance():
    time = np.arange(0, 20e-6, 5e-9)
    amplitude = np.where(time < 5e-6, 0.25, 0.30)
    truth = (0.251, 0.0157, 0.48e-6, 0.21e-6, 0, 0)
    error = model.detector_response(truth, time, amplitude)
    fitted, rms = model.fit_detector(time, amplitude, error)
    assert fitted["aref"] == pytest.approx(0.251, rel=1e-3)
    assert fitted["sens"] == pytest.approx(0.0157, rel=1e-3)
    assert fitted["tau1"] == pytest.approx(0.48e-6, rel=0.02)
    assert fitted["tau2"] == pytest.approx(0.21e-6, rel=0.02)


def test_fit_detector_orders_the_poles_either_way():
    time = np.arange(0, 20e-6, 5e-9)
    amplitude = np.where(time < 5e-6, 0.25, 0.30)
    error = model.detector_response((0.251, 0.0157, 0.21e-6, 0.48e-6, 0, 0), time, amplitude)
    fitted, _ = model.fit_detector(time, amplitude, error)
    assert fitted["tau1"] > fitted["tau2"]
    assert fitted["tau1"] == pytest.approx(0.48e-6, rel=0.02)


def test_fit_detector_refuses_a_record_without_a_step():
    time = np.arange(0, 20e-6, 5e-9)
    with pytest.raises(model.ModelError):
        model.fit_detector(time, np.full_like(time, 0.25), np.zeros_like(time))


def test_fit_integrator_recovers_time_constants_and_sign():
    time = np.arange(0, 20e-6, 5e-9)
    error = 2e-3 * np.exp(-time / 3e-6) * (time > 2e-6)
    tau_int, tau_zero, offset = 0.21e-6, 0.40e-6, -20e-6
    integral = np.concatenate([[0], np.cumsum(0.5 * (error[1:] + error[:-1]) * np.diff(time))])
    vc = 0.8 - (integral - offset * time) / tau_int - tau_zero / tau_int * (error - error[0])
    fitted, rms = model.fit_integrator(time, error, vc)
    assert fitted["tau_int"] == pytest.approx(tau_int, rel=1e-6)
    assert fitted["tau_zero"] == pytest.approx(tau_zero, rel=1e-6)
    assert fitted["offset"] == pytest.approx(offset, rel=1e-6)

    # a record whose vc rises with the error is no integrator of this loop
    with pytest.raises(model.ModelError):
        model.fit_integrator(time, error, 1.6 - vc)


def test_read_law_refuses_a_garbled_print(tmp_path):
    path = tmp_path / "law.txt"
    path.write_text("Index vcs gain\n0 0.3 -2.8\n1 0.325 x\n")
    with pytest.raises(model.ModelError):
        model.read_law(path)


def test_model_cards_scale_only_the_set_point():
    law = dict(zip(model.LAW_NAMES, LAW))
    cards = model.model_cards(law, {"f_ctrl": 13e6, "q_ctrl": 0.7},
                              {"aref": 0.25, "sens": 0.0157, "tau1": 0.45e-6, "tau2": 0.2e-6},
                              {"tau_int": 0.2e-6, "tau_zero": 0.4e-6, "gain_dc": 1e5, "offset": 0},
                              aref_scale=10 ** (0.25 / 20))
    assert f"aref={0.25 * 10 ** (0.25 / 20):.9g}" in cards
    assert "sens=0.0157" in cards
    assert math.isclose(float(cards.split("theta1=")[1].split()[0]), 1.2)


@pytest.mark.parametrize("deck", ["settling", "settling_low_supply"])
def test_settling_schedule_matches_the_deck(deck):
    import re

    from homagc.loop import SCHEDULES

    schedule = SCHEDULES[deck][0]
    source = (model.ROOT / f"benches/{deck}.sp").read_text()
    pwl = source[source.index("pwl(") + 4:source.index(")", source.index("pwl("))].replace("+", " ")
    values = [float(value[:-1]) * (1e-6 if value.endswith("u") else 1e-3)
              for value in re.findall(r"[\d.]+[um]", pwl)]
    points = list(zip(values[1::2], values[2::2]))
    levels = [values[0]] + [level for _, level in points[1::2]]
    times = [0] + [time for time, _ in points[0::2]]
    assert levels == pytest.approx([level for _, level in schedule])
    assert times == pytest.approx([time for time, _ in schedule])


def test_settling_steps_are_the_judged_steps():
    from homagc.loop import settling_steps

    assert settling_steps()[0] == pytest.approx((50e-6, 90e-6, 0.004, 0.008))
    assert settling_steps()[-1] == pytest.approx((320e-6, 360e-6, 0.224, 0.112))
    low_supply = settling_steps("settling_low_supply")
    levels = [level for _, _, before, after in low_supply for level in (before, after)]
    assert levels == pytest.approx([0.004, 0.008, 0.008, 0.004, 0.112, 0.224, 0.224, 0.112])
    assert low_supply[-1] == pytest.approx((300e-6, 360e-6, 0.224, 0.112))
