"""Loop-gain arithmetic for the stability bench: Middlebrook's combination, crossover, phase margin."""
import numpy as np


class LoopGainError(ValueError):
    pass


def _complex(name, values):
    values = np.asarray(values, dtype=complex)
    if values.ndim != 1 or values.size < 2:
        raise LoopGainError(f"{name} must be a 1-D array of at least 2 points")
    if not np.all(np.isfinite(values)):
        raise LoopGainError(f"{name} holds a non-finite value")
    return values


def middlebrook(tv, ti):
    """Loop gain T from the voltage-injection ratio Tv and the current-injection ratio Ti.

    Tv = -v(driver side)/v(load side) with the series source on; Ti = i(into driver side)/i(into
    load side), both currents leaving the injection node, with the shunt source on.
    """
    tv = _complex("tv", tv)
    ti = _complex("ti", ti)
    if tv.shape != ti.shape:
        raise LoopGainError(f"tv has {tv.size} points and ti {ti.size}")
    denominator = tv + ti + 2
    if np.any(np.abs(denominator) == 0):
        raise LoopGainError("tv + ti + 2 is zero")
    return (tv * ti - 1) / denominator


def margin(frequency, gain):
    """Crossover frequency and phase margin (deg) at the last point where |T| falls through 1.

    The phase is unwrapped from the lowest frequency and the margin is taken modulo 360 degrees,
    into (-180, 180], because a loop with 100 dB of gain can gain a whole turn in the numerical
    noise of the lowest decades. Between two points the crossing is interpolated in log f.
    """
    gain = _complex("gain", gain)
    frequency = np.asarray(frequency, dtype=float)
    if frequency.shape != gain.shape:
        raise LoopGainError(f"frequency has {frequency.size} points and gain {gain.size}")
    if not np.all(np.isfinite(frequency)) or np.any(frequency <= 0):
        raise LoopGainError("frequency must be finite and positive")
    if np.any(np.diff(frequency) <= 0):
        raise LoopGainError("frequency must rise strictly")
    magnitude = np.abs(gain)
    if np.any(magnitude == 0):
        raise LoopGainError("gain is zero at some point")

    # the sweep must end below unity, or a crossing may lie beyond it
    if magnitude[-1] >= 1:
        raise LoopGainError(f"|T| is {magnitude[-1]:.3g} at the top of the sweep")
    falling = np.nonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))[0]
    if falling.size == 0:
        raise LoopGainError("|T| never falls through 1")
    index = falling[-1]

    # interpolation in log f
    phase = np.degrees(np.unwrap(np.angle(gain)))
    x = np.log(frequency[index:index + 2])
    y = np.log(magnitude[index:index + 2])
    fraction = -y[0] / (y[1] - y[0])
    crossover = float(np.exp(x[0] + fraction * (x[1] - x[0])))
    phase_at = phase[index] + fraction * (phase[index + 1] - phase[index])
    return crossover, float(180 - (-phase_at % 360))


def worst(results):
    """The entry with the lowest phase margin from a list of (phase margin, ...) tuples."""
    results = list(results)
    if not results:
        raise LoopGainError("no results to choose from")
    for result in results:
        if not np.isfinite(result[0]):
            raise LoopGainError(f"phase margin is not finite in {result!r}")
    return min(results, key=lambda result: result[0])
