import math

import numpy as np
import pytest

from homagc.loopgain import LoopGainError, margin, middlebrook, worst

FREQUENCY = np.logspace(-1, 10, 221)


def two_pole(gain, first, second, frequency=FREQUENCY):
    s = 1j * frequency
    return gain / ((1 + s / first) * (1 + s / second))


# crossover at the second pole: |T| = 1 there needs gain = |1 + j 1000| * sqrt(2),
# and the margin is 180 - atan(1000) - 45 = 45.057 deg
HAND_GAIN = abs(1 + 1000j) * math.sqrt(2)
HAND_MARGIN = 180 - math.degrees(math.atan(1000)) - 45


def test_margin_of_two_pole_loop():
    crossover, phase_margin = margin(FREQUENCY, two_pole(HAND_GAIN, 1e3, 1e6), 0)
    assert crossover == pytest.approx(1e6, rel=0.01)
    assert phase_margin == pytest.approx(HAND_MARGIN, abs=0.3)


def test_margin_sees_a_factor_of_two():
    crossover, phase_margin = margin(FREQUENCY, two_pole(2 * HAND_GAIN, 1e3, 1e6), 0)
    assert crossover > 1.3e6
    assert phase_margin < HAND_MARGIN - 5


def test_margin_refuses_a_swapped_sign():
    with pytest.raises(LoopGainError, match="not near"):
        margin(FREQUENCY, -two_pole(HAND_GAIN, 1e3, 1e6), 0)


def test_margin_of_unstable_three_pole_loop_is_negative():
    # three equal poles at 1 kHz give -200 deg where tan(200/3 deg) = f/1 kHz
    crossover = 1e3 * math.tan(math.radians(200 / 3))
    gain = (1 + (crossover / 1e3) ** 2) ** 1.5 / (1 + 1j * FREQUENCY / 1e3) ** 3
    found, phase_margin = margin(FREQUENCY, gain, 0)
    assert found == pytest.approx(crossover, rel=0.01)
    assert phase_margin == pytest.approx(-20, abs=0.3)


def test_margin_of_a_loop_held_by_a_dc_servo():
    # T = (s/10)/((1 + s/1e3)(1 + s/2e4)) rises through 1 near 10 Hz at about +90 deg, a margin
    # near 270, and falls through 1 near 2 MHz; with x = f^2 the falling one is the larger root of
    # x^2/4e14 + x (1/1e6 + 1/4e8 - 1/100) + 1 = 0, and it is the worse
    s = 1j * FREQUENCY
    gain = (s / 10) / ((1 + s / 1e3) * (1 + s / 2e4))
    a, b = 1 / 4e14, 1 / 1e6 + 1 / 4e8 - 1 / 100
    exact = math.sqrt((-b + math.sqrt(b * b - 4 * a)) / (2 * a))
    expected = 180 + 90 - math.degrees(math.atan(exact / 1e3) + math.atan(exact / 2e4))
    crossover, phase_margin = margin(FREQUENCY, gain, 90)
    assert crossover == pytest.approx(exact, rel=0.01)
    assert phase_margin == pytest.approx(expected, abs=0.3)


def test_a_crossover_near_minus_400_deg_reads_minus_220():
    # five equal poles at 10 kHz give -400 deg where tan(80 deg) = f/10 kHz; folded into one turn
    # this reads +140
    crossover = 1e4 * math.tan(math.radians(80))
    gain = (1 + (crossover / 1e4) ** 2) ** 2.5 / (1 + 1j * FREQUENCY / 1e4) ** 5
    found, phase_margin = margin(FREQUENCY, gain, 0)
    assert found == pytest.approx(crossover, rel=0.01)
    assert phase_margin == pytest.approx(-220, abs=0.5)


@pytest.mark.parametrize("early, late", [(-150.0, -60.0), (-60.0, -150.0)])
def test_the_crossing_with_least_margin_wins(early, late):
    # |T| falls through 1 at 1 kHz, rises through it at 10^4.667 Hz and falls again at 1 MHz;
    # phase straight in log f between the knots, so each crossing's margin is known by hand
    decade = np.log10(FREQUENCY)
    magnitude = 10 ** np.interp(decade, [-1, 2, 3, 4, 5, 6, 7, 10], [1, 1, 0, -1, 0.5, 0, -1, -4])
    phase = np.interp(decade, [-1, 2, 3, 4, 5, 6, 10], [0, early, early, -90, late, late, -270])
    rising = 4 + 2 / 3
    margins = {1e3: 180 + early, 1e6: 180 + late,
               10 ** rising: 180 - 90 + (late + 90) * (rising - 4)}
    worst_at = min(margins, key=margins.get)
    crossover, phase_margin = margin(FREQUENCY, magnitude * np.exp(1j * np.radians(phase)), 0)
    assert crossover == pytest.approx(worst_at, rel=0.01)
    assert phase_margin == pytest.approx(margins[worst_at], abs=0.05)
    assert phase_margin == pytest.approx(30, abs=0.05)


def test_middlebrook_recovers_a_loaded_loop():
    # amplifier A behind source impedance Zs into load Zl: Tv = A + Zs/Zl, Ti = (1 + A) Zl/Zs
    s = 1j * FREQUENCY
    amplifier = 1000 / (1 + s / 1e4)
    ratio = 1e3 / (1e5 / (1 + s * 1e5 * 1e-12))
    tv = amplifier + ratio
    ti = (1 + amplifier) / ratio
    assert np.allclose(middlebrook(tv, ti), amplifier / (1 + ratio), rtol=1e-9)


def test_middlebrook_sees_a_swapped_current_sign():
    s = 1j * FREQUENCY
    amplifier = 1000 / (1 + s / 1e4)
    ratio = 0.5 + 0 * s
    tv = amplifier + ratio
    ti = (1 + amplifier) / ratio
    right = middlebrook(tv, ti)
    wrong = middlebrook(tv, -ti)
    assert np.allclose(right, amplifier / 1.5)
    assert not np.allclose(wrong, right, rtol=0.1)


def test_worst_takes_the_lowest_margin_in_either_order():
    low = (40.0, 2e5, 1.3)
    high = (50.0, 1e5, 0.4)
    assert worst([low, high]) == low
    assert worst([high, low]) == low


@pytest.mark.parametrize("results", [[], [(float("nan"), 1e5, 0.4)], [(45.0, 1e5, 0.4), (float("nan"), 1e5, 0.85)]])
def test_worst_rejects_empty_or_garbled(results):
    with pytest.raises(LoopGainError):
        worst(results)


@pytest.mark.parametrize("frequency, gain", [
    (FREQUENCY, two_pole(0.5, 1e3, 1e6)),
    (FREQUENCY, two_pole(1e3, 1e9, 1e12)),
    (FREQUENCY, np.where(FREQUENCY > 1e5, np.nan, 1.0) * two_pole(HAND_GAIN, 1e3, 1e6)),
    (FREQUENCY[:-1], two_pole(HAND_GAIN, 1e3, 1e6)),
    (FREQUENCY[::-1], two_pole(HAND_GAIN, 1e3, 1e6)),
    (np.zeros(221), two_pole(HAND_GAIN, 1e3, 1e6)),
    (FREQUENCY[:1], two_pole(HAND_GAIN, 1e3, 1e6)[:1]),
])
def test_margin_rejects_missing_or_garbled_input(frequency, gain):
    with pytest.raises(LoopGainError):
        margin(frequency, gain, 0)


@pytest.mark.parametrize("tv, ti", [
    (np.ones(10), np.ones(9)),
    (np.full(10, np.nan), np.ones(10)),
    (np.ones(10), np.full(10, np.inf)),
    (np.full(10, -1.0), np.full(10, -1.0)),
    ([], []),
])
def test_middlebrook_rejects_garbled_input(tv, ti):
    with pytest.raises(LoopGainError):
        middlebrook(tv, ti)


def test_margin_keeps_a_whole_turn_that_the_phase_takes():
    # a smooth extra turn in the lowest decade is a real turn once the phase is anchored, so the
    # margin moves by 360 degrees rather than folding back
    turn = np.exp(-2j * np.pi * np.clip(np.log10(FREQUENCY) + 1, 0, 1))
    _, phase_margin = margin(FREQUENCY, two_pole(HAND_GAIN, 1e3, 1e6) * turn, 0)
    assert phase_margin == pytest.approx(HAND_MARGIN - 360, abs=0.3)


def test_a_turn_gained_in_the_lowest_decade_fails():
    # numerical noise at 100 dB of loop gain once added a whole turn there, which read as a
    # margin of 436 degrees unwrapped and 76 folded; neither is a margin
    turn = np.exp(2j * np.pi * np.clip(np.log10(FREQUENCY) + 1, 0, 1))
    with pytest.raises(LoopGainError, match="climbs"):
        margin(FREQUENCY, two_pole(HAND_GAIN, 1e3, 1e6) * turn, 0)


def test_an_integrating_loop_is_anchored_at_minus_90():
    # an integrator with its pole at 0.5 Hz and a second pole at f_u: the margin is 45 deg
    s = 1j * FREQUENCY
    gain = 1e5 / ((1 + s / 0.5) * (1 + s / 5e4)) * math.sqrt(2)
    crossover, phase_margin = margin(FREQUENCY[20:], gain[20:], -90)
    assert crossover == pytest.approx(5e4, rel=0.01)
    assert phase_margin == pytest.approx(45, abs=0.3)
    with pytest.raises(LoopGainError):
        margin(FREQUENCY[20:], gain[20:], 0)
