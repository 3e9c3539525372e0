# ==============================================================================
# test_envelope.py -- envelope through a gain change
# ==============================================================================

import math

import numpy as np
import pytest

from pga import MeasurementError
from pga.envelope import Change, change_figures, read_change, sliding_amplitude

TONE = 2e9
EDGE = 2e-9
STOP = 7e-9


def grid(stop=STOP, seed=3):
    """Uneven simulator-like time points, about 240 a period."""
    steps = np.random.default_rng(seed).uniform(0.3, 1.7, int(stop * TONE * 264)) / (TONE * 240)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(time[time < stop], stop)


def tone(time, segments, phase=0.4):
    """A 2 GHz sine whose amplitude steps: segments are (from_time, amplitude)."""
    amplitude = np.zeros_like(time)
    for start, value in segments:
        amplitude[time >= start] = value
    return amplitude * np.sin(2 * math.pi * TONE * time + phase)


def db(ratio):
    return 20 * math.log10(ratio)


# ------------------------------------------------------------------------------
# Known envelopes
# ------------------------------------------------------------------------------

def test_overshoot_above_the_higher_level():
    # 1 V before, 3 V for 1 ns from 0.3 ns after the edge, 2 V after
    time = grid()
    vout = tone(time, [(0, 1.0), (EDGE + 0.3e-9, 3.0), (EDGE + 1.3e-9, 2.0)])
    vin = tone(time, [(0, 0.5)], phase=1.1)
    change = read_change(time, vin, vout, TONE, EDGE)
    assert change.overshoot_db == pytest.approx(db(3 / 2), abs=0.01)
    assert change.dip_db == pytest.approx(0.0, abs=0.01)
    assert change.settle_db == pytest.approx(0.0, abs=0.01)
    assert change.pin_db == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("before, after", [(1.0, 2.0), (2.0, 1.0)])
def test_clean_step_in_both_orders(before, after):
    time = grid()
    vout = tone(time, [(0, before), (EDGE + 0.3e-9, after)])
    vin = tone(time, [(0, 0.5)])
    change = read_change(time, vin, vout, TONE, EDGE)
    assert change.overshoot_db == pytest.approx(0.0, abs=0.01)
    assert change.dip_db == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("before, after", [(1.0, 2.0), (2.0, 1.0)])
def test_dip_below_the_lower_level_in_both_orders(before, after):
    time = grid()
    vout = tone(time, [(0, before), (EDGE + 0.3e-9, 0.1), (EDGE + 1.3e-9, after)])
    vin = tone(time, [(0, 0.5)])
    change = read_change(time, vin, vout, TONE, EDGE)
    assert change.dip_db == pytest.approx(20.0, abs=0.01)
    assert change.overshoot_db == pytest.approx(0.0, abs=0.01)


def test_late_settling_is_read_from_two_nanoseconds():
    # final 2 V reached only 3 ns after the edge, 1.4 V before that
    time = grid()
    vout = tone(time, [(0, 1.0), (EDGE + 0.3e-9, 1.4), (EDGE + 3e-9, 2.0)])
    vin = tone(time, [(0, 0.5)])
    change = read_change(time, vin, vout, TONE, EDGE)
    assert change.settle_db == pytest.approx(db(2 / 1.4), abs=0.01)


def test_pin_envelope_departure():
    # the pin falls by half for 1 ns
    time = grid()
    vout = tone(time, [(0, 1.0)])
    vin = tone(time, [(0, 0.5), (EDGE + 0.5e-9, 0.25), (EDGE + 1.5e-9, 0.5)])
    change = read_change(time, vin, vout, TONE, EDGE)
    assert change.pin_db == pytest.approx(db(2), abs=0.01)


def test_short_overshoot_is_seen_by_the_slide():
    # 0.3 ns at twice the level: a fit slid in 0.1 ns steps still reads most of it
    time = grid()
    vout = tone(time, [(0, 1.0), (EDGE + 0.42e-9, 2.0), (EDGE + 0.72e-9, 1.0)])
    vin = tone(time, [(0, 0.5)])
    change = read_change(time, vin, vout, TONE, EDGE)
    assert change.overshoot_db > 3.0


def test_slide_starts_and_count():
    time = grid()
    values = tone(time, [(0, 1.0)])
    starts, amplitudes = sliding_amplitude(time, values, TONE, EDGE, EDGE + 5e-9)
    assert len(starts) == 46
    assert starts[0] == pytest.approx(EDGE)
    assert starts[-1] + 1 / TONE == pytest.approx(EDGE + 5e-9)
    assert np.allclose(amplitudes, 1.0, rtol=1e-3)


# ------------------------------------------------------------------------------
# Worst over the changes
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_is_taken_in_both_orders(order):
    large = Change(edge=1e-9, overshoot_db=3.0, dip_db=10.0, settle_db=0.4, pin_db=0.8)
    small = Change(edge=2e-9, overshoot_db=0.2, dip_db=1.0, settle_db=0.1, pin_db=0.1)
    changes = dict(zip(order, (large, small)))
    figures = dict(change_figures(changes))
    assert figures["overshoot_max_db"] == 3.0
    assert figures["dip_max_db"] == 10.0
    assert figures["settle_max_db"] == 0.4
    assert figures["pin_departure_max_db"] == 0.8
    assert figures[f"change{order[0]}_overshoot_db"] == 3.0


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

def test_no_change_fails():
    with pytest.raises(MeasurementError):
        change_figures({})


def test_span_past_the_data_fails():
    time = grid(stop=5e-9)
    values = tone(time, [(0, 1.0)])
    with pytest.raises(MeasurementError):
        read_change(time, values, values, TONE, EDGE)


def test_span_too_short_to_settle_fails():
    time = grid()
    values = tone(time, [(0, 1.0)])
    with pytest.raises(MeasurementError):
        read_change(time, values, values, TONE, EDGE, stop=EDGE + 3e-9)


def test_silent_output_fails():
    time = grid()
    vin = tone(time, [(0, 0.5)])
    with pytest.raises(MeasurementError):
        read_change(time, vin, np.zeros_like(time), TONE, EDGE)
