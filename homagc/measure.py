"""Waveform measurements for the HOMAGC benches."""
import numpy as np


class MeasureError(ValueError):
    pass


def _checked(time, value, rising=True):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 4:
        raise MeasureError("time and value must be equal 1-D arrays of at least 4 points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("waveform holds a non-finite sample")
    if rising and np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise strictly")
    return time, value


def amplitude_per_cycle(time, value, frequency):
    """Peak-to-peak amplitude of each whole period; returns (cycle end times, amplitudes)."""
    time, value = _checked(time, value)
    if frequency <= 0:
        raise MeasureError("frequency must be positive")
    period = 1.0 / frequency
    cycles = int(np.floor((time[-1] - time[0]) / period + 1e-9))
    if cycles < 1:
        raise MeasureError("waveform is shorter than one period")

    # resample each period on a fine grid so that peaks between time points are not lost
    ends, amplitudes = [], []
    for index in range(cycles):
        start = time[0] + index * period
        grid = np.linspace(start, start + period, 64, endpoint=False)
        cycle = np.interp(grid, time, value)
        ends.append(start + period)
        amplitudes.append(cycle.max() - cycle.min())
    return np.array(ends), np.array(amplitudes)


def settled_amplitude(time, value, frequency, end, span):
    """Mean peak-to-peak amplitude of the whole periods that end within span before end."""
    ends, amplitudes = amplitude_per_cycle(time, value, frequency)
    if span <= 0:
        raise MeasureError("span must be positive")
    inside = (ends > end - span - 1e-12) & (ends <= end + 1e-12)
    if inside.sum() < 2:
        raise MeasureError("fewer than two whole periods in the span")
    return amplitudes[inside].mean()


def drift_db(ends, amplitudes, end, span):
    """Spread in dB of the per-period amplitudes that end within span before end.

    A record still moving, or ringing, over the span shows it here, whatever its phase.
    """
    ends, amplitudes = _checked(ends, amplitudes)
    if span <= 0:
        raise MeasureError("span must be positive")
    if end - span < ends[0] - 1e-12 or end > ends[-1] + 1e-12:
        raise MeasureError("the span lies outside the record")
    inside = (ends > end - span - 1e-12) & (ends <= end + 1e-12)
    if inside.sum() < 2:
        raise MeasureError("fewer than two whole periods in the span")
    if np.any(amplitudes[inside] <= 0):
        raise MeasureError("amplitude must be positive")
    return 20 * np.log10(amplitudes[inside].max() / amplitudes[inside].min())


def mean_level(time, value, end, span):
    """Time-weighted mean of value over the span before end, for the DC level under a signal.

    The simulator's time step varies, so a plain mean of the samples would weight the fast
    edges of the waveform more than the rest.
    """
    time, value = _checked(time, value)
    if span <= 0:
        raise MeasureError("span must be positive")
    if end - span < time[0] - 1e-12 or end > time[-1] + 1e-12:
        raise MeasureError("the span lies outside the record")
    grid = np.linspace(end - span, end, 4096)
    return np.interp(grid, time, value).mean()


def ripple_pp(time, value, frequency, end, periods):
    """Peak-to-peak of value over whole periods before end, with its straight-line drift removed.

    The control voltage of a settled loop carries the detector's ripple at twice the beat on top
    of what is left of its approach, which would otherwise read as ripple.
    """
    time, value = _checked(time, value)
    if frequency <= 0:
        raise MeasureError("frequency must be positive")
    span = periods / frequency
    if end - span < time[0] - 1e-12 or end > time[-1] + 1e-12:
        raise MeasureError("the span lies outside the record")
    if periods < 2:
        raise MeasureError("the drift needs two periods or more")
    grid = np.linspace(end - span, end, 64 * periods, endpoint=False)
    sample = np.interp(grid, time, value)

    # drift from the means of the first and the last period, where the ripple averages out
    first, last = sample[:64].mean(), sample[-64:].mean()
    middle = grid[:64].mean()
    sample = sample - (first + (last - first) * (grid - middle) / (span - 1 / frequency))
    return sample.max() - sample.min()


def settling_time(time, amplitude, band_db, step_time):
    """Time after step_time for the amplitude to stay within band_db of its final value."""
    time, amplitude = _checked(time, amplitude)
    if band_db <= 0:
        raise MeasureError("band must be positive")
    if np.any(amplitude <= 0):
        raise MeasureError("amplitude must be positive")
    after = time > step_time
    if after.sum() < 2:
        raise MeasureError("no samples after the step")
    error_db = 20 * np.log10(amplitude / amplitude[-1])

    # the last quarter of the record stands for the final value, so it must be flat
    tail = time >= time[-1] - (time[-1] - step_time) / 4
    if np.ptp(error_db[tail]) > band_db / 2:
        raise MeasureError("amplitude has not settled by the end of the record")
    outside = np.nonzero(after & (np.abs(error_db) > band_db))[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == time.size - 1:
        raise MeasureError("amplitude has not settled by the end of the record")
    return time[last + 1] - step_time


def regulated_settling_time(time, amplitude, band_db, step_time, target, bound_db):
    """settling_time of a step whose final amplitude is regulated within bound_db of target.

    A loop held at a limit follows the input with a fixed gain and so "settles" at once; such a
    step has no settling time to give.
    """
    if target <= 0 or bound_db <= 0:
        raise MeasureError("target and bound must be positive")
    seconds = settling_time(time, amplitude, band_db, step_time)
    final_db = 20 * np.log10(amplitude[-1] / target)
    if abs(final_db) > bound_db:
        raise MeasureError(f"final amplitude is {final_db:+.2f} dB from the target, "
                           f"outside +-{bound_db} dB: the loop does not regulate there")
    return seconds


def gain_line(control, gain_db):
    """Best-fit straight line of gain in dB over the control window.

    Returns the span of the line over the window (dB), the most negative and the most positive
    deviation from it (dB), and the slope (dB per unit control).
    """
    control, gain_db = _checked(control, gain_db, rising=False)
    slope, offset = np.polyfit(control, gain_db, 1)
    error = gain_db - (slope * control + offset)
    span = abs(slope * (control.max() - control.min()))
    return span, error.min(), error.max(), slope
