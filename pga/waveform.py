# ==============================================================================
# waveform.py -- amplitude, sampling and averages of transient data
# ==============================================================================

import math

import numpy as np

from pga import MeasurementError

SAMPLES_PER_PERIOD = 1024


def whole_periods(start, stop, tone):
    """The span of the most whole tone periods that fits in [start, stop], ending at stop."""
    periods = math.floor((stop - start) * tone + 1e-9)
    if periods < 1:
        raise MeasurementError(
            f"window {start:.6g} to {stop:.6g} s holds no whole period of {tone:.6g} Hz")
    return stop - periods / tone, stop


def _check_covers(time, start, stop, tolerance):
    if start < time[0] - tolerance or stop > time[-1] + tolerance:
        raise MeasurementError(
            f"{start:.6g} to {stop:.6g} s is not inside the data, {time[0]:.6g} to {time[-1]:.6g} s")


def fundamental(time, values, tone, start, stop):
    """Peak amplitude of the tone in [start, stop].

    The span must hold whole periods. The simulator's points are interpolated
    linearly onto a uniform grid, on which the rectangle rule is exact for a
    periodic signal, and the signal is projected on cosine and sine.
    """
    _check_covers(time, start, stop, 1e-4 / tone)
    periods = round((stop - start) * tone)
    if periods < 1 or abs((stop - start) * tone - periods) > 1e-6:
        raise MeasurementError(f"{start:.6g} to {stop:.6g} s is not a whole number of periods")
    count = periods * SAMPLES_PER_PERIOD
    grid = start + (stop - start) * np.arange(count) / count
    samples = np.interp(grid, time, values)
    rotation = np.exp(-2j * np.pi * tone * (grid - start))
    return float(abs(2 * np.mean(samples * rotation)))


def amplitude_in_window(time, values, tone, start, stop):
    """Fundamental amplitude over the whole periods that end at stop."""
    first, last = whole_periods(start, stop, tone)
    return fundamental(time, values, tone, first, last)


def sample_at(time, values, instant):
    """A waveform's value at an instant, linear between points."""
    _check_covers(time, instant, instant, 1e-15)
    return float(np.interp(instant, time, values))


def time_average(time, values):
    """Mean over the whole record, trapezoidal in time."""
    span = time[-1] - time[0]
    if not span > 0:
        raise MeasurementError("record spans no time, so it has no average")
    return float(np.sum((values[1:] + values[:-1]) * np.diff(time)) / 2 / span)
