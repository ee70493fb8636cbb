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


# how far the lowest point of a sweep may lie from the phase that the loop is known to have there
ANCHOR_TOLERANCE_DEG = 60


def margin(frequency, gain, low_phase):
    """Worst phase margin (deg) over every point where |T| crosses 1, and its crossover frequency.

    The phase is unwrapped from the lowest frequency, where it is anchored at low_phase, the
    phase that the loop is known to have there (0 for a loop with gain at DC, -90 for an
    integrating one, +90 for one held by a DC servo). A sweep that starts more than
    ANCHOR_TOLERANCE_DEG from it has the wrong sign or starts too high, and fails. The margin
    at a crossing is 180 degrees plus the unwrapped phase there, so a crossover at -400 degrees
    reads -220, and every crossing counts, rising or falling, since a loop can ring at any of
    them. Between two points the crossing is interpolated in log f.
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
    crossings = np.nonzero((magnitude[:-1] > 1) != (magnitude[1:] > 1))[0]
    if crossings.size == 0:
        raise LoopGainError("|T| never crosses 1")

    # unwrapped phase on the turn of the anchor
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase += 360 * np.round((low_phase - phase[0]) / 360)
    if abs(phase[0] - low_phase) > ANCHOR_TOLERANCE_DEG:
        raise LoopGainError(f"phase is {phase[0]:.1f} deg at {frequency[0]:.3g} Hz, "
                            f"not near the loop's {low_phase:g} deg")

    # No lead in these loops turns the phase half a turn above its low-frequency value; a sweep
    # that does has picked up a turn in its numerical noise, and its margin means nothing.
    if phase.max() > low_phase + 180:
        at = frequency[np.argmax(phase)]
        raise LoopGainError(f"phase climbs to {phase.max():.1f} deg at {at:.3g} Hz, half a turn "
                            f"above the loop's {low_phase:g} deg")

    results = []
    for index in crossings:
        x = np.log(frequency[index:index + 2])
        y = np.log(magnitude[index:index + 2])
        fraction = -y[0] / (y[1] - y[0])
        crossover = float(np.exp(x[0] + fraction * (x[1] - x[0])))
        phase_at = phase[index] + fraction * (phase[index + 1] - phase[index])
        results.append((float(180 + phase_at), crossover))
    phase_margin, crossover = min(results)
    return crossover, phase_margin


def worst(results):
    """The entry with the lowest phase margin from a list of (phase margin, ...) tuples."""
    results = list(results)
    if not results:
        raise LoopGainError("no results to choose from")
    for result in results:
        if not np.isfinite(result[0]):
            raise LoopGainError(f"phase margin is not finite in {result!r}")
    return min(results, key=lambda result: result[0])
