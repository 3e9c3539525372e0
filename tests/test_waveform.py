# ==============================================================================
# test_waveform.py -- amplitude meter, sampling and averages
# ==============================================================================

import math

import numpy as np
import pytest

from pga import MeasurementError
from pga.waveform import (amplitude_in_window, fundamental, sample_at, time_average,
                          whole_periods)

TONE   = 2e9
PERIOD = 1 / TONE


def uneven_time(stop, seed=7):
    """Simulator-like time points, steps between 0.2 and 1.8 of PERIOD/100."""
    steps = np.random.default_rng(seed).uniform(0.2, 1.8, int(stop / PERIOD * 120)) * PERIOD / 100
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop]


def test_sine_with_offset_and_second_harmonic():
    time = uneven_time(8e-9)
    omega = 2 * math.pi * TONE
    values = 0.3 + 0.5 * np.cos(omega * time + 0.7) + 0.2 * np.sin(2 * omega * time)
    assert fundamental(time, values, TONE, 2e-9, 5e-9) == pytest.approx(0.5, rel=1e-3)
    assert fundamental(time, values, 2 * TONE, 2e-9, 5e-9) == pytest.approx(0.2, rel=5e-3)


def test_window_counts_whole_periods_back_from_stop():
    # Amplitude 1 V until 1 ns, 0.5 V after. The window starts half a period
    # early, so periods counted from its start would catch the 1 V part.
    time = uneven_time(6e-9)
    amplitude = np.where(time < 1e-9, 1.0, 0.5)
    values = amplitude * np.sin(2 * math.pi * TONE * time)
    start, stop = 1e-9 - PERIOD / 2, 1e-9 + 3 * PERIOD
    assert whole_periods(start, stop, TONE) == pytest.approx((1e-9, stop))
    assert amplitude_in_window(time, values, TONE, start, stop) == pytest.approx(0.5, rel=1e-3)


def test_window_without_a_period_or_outside_data_fails():
    time = uneven_time(3e-9)
    values = np.sin(2 * math.pi * TONE * time)
    with pytest.raises(MeasurementError, match="no whole period"):
        amplitude_in_window(time, values, TONE, 1e-9, 1e-9 + 0.9 * PERIOD)
    with pytest.raises(MeasurementError, match="not inside the data"):
        amplitude_in_window(time, values, TONE, 2e-9, 4e-9)
    with pytest.raises(MeasurementError, match="not a whole number of periods"):
        fundamental(time, values, TONE, 1e-9, 1e-9 + 1.5 * PERIOD)


def test_sample_and_average():
    time = np.array([0.0, 1e-9, 3e-9, 4e-9])
    values = np.array([0.0, 2.0, 2.0, 0.0])
    assert sample_at(time, values, 0.5e-9) == pytest.approx(1.0)
    assert sample_at(time, values, 4e-9) == pytest.approx(0.0)
    with pytest.raises(MeasurementError, match="not inside the data"):
        sample_at(time, values, 5e-9)
    assert time_average(time, values) == pytest.approx(1.5)
