# ==============================================================================
# envelope.py -- output and pin envelope through a gain change
# ==============================================================================

import math
from dataclasses import dataclass

import numpy as np

from pga import MeasurementError
from pga.waveform import amplitude_in_window, fundamental

SLIDE_S   = 0.1e-9
THROUGH_S = 5.0e-9
SETTLE_S  = 2.0e-9
BEFORE_S  = 0.5e-9
AFTER_S   = 1.0e-9


@dataclass
class Change:
    edge: float
    overshoot_db: float
    dip_db: float
    settle_db: float
    pin_db: float


def sliding_amplitude(time, values, tone, start, stop, step=SLIDE_S):
    """Amplitude of a one-period fit whose start slides from start in steps, to stop.

    Returns the fits' start times and amplitudes. The last fit ends at stop
    or just before it.
    """
    period = 1 / tone
    if not step > 0 or step > period:
        raise MeasurementError(f"slide step {step:.3g} s must lie in (0, one period]")
    count = math.floor((stop - start - period) / step + 1e-6) + 1
    if count < 1:
        raise MeasurementError(f"{start:.6g} to {stop:.6g} s holds no whole period of {tone:.6g} Hz")
    starts = start + step * np.arange(count)
    amplitudes = np.array([fundamental(time, values, tone, first, first + period)
                           for first in starts])
    return starts, amplitudes


def _db(ratio):
    if not ratio > 0:
        raise MeasurementError(f"amplitude ratio {ratio:.4g} has no decibel value")
    return 20 * math.log10(ratio)


def read_change(time, vin, vout, tone, edge, stop=None):
    """Envelope figures of one change whose clock edge is at edge.

    The levels before and after are the output's amplitude over the last
    period before the edge and over the last 1 ns of the span. The fits slide
    from one period before the edge through the 5 ns after it, or to stop
    when that is earlier.

    overshoot_db  highest fit above the higher of the two levels, or zero
    dip_db        lower of the two levels above the lowest fit, or zero
    settle_db     largest departure from the level after, over the fits that
                  start 2 ns or more after the edge
    pin_db        largest departure of the pin's envelope from its level after
    """
    stop = edge + THROUGH_S if stop is None else min(stop, edge + THROUGH_S)
    if stop - edge < SETTLE_S + AFTER_S:
        raise MeasurementError(f"change at {edge:.6g} s: span to {stop:.6g} s is too short to settle")

    before = fundamental(time, vout, tone, edge - BEFORE_S, edge)
    after = amplitude_in_window(time, vout, tone, stop - AFTER_S, stop)
    pin_after = amplitude_in_window(time, vin, tone, stop - AFTER_S, stop)
    if not (before > 0 and after > 0 and pin_after > 0):
        raise MeasurementError(f"change at {edge:.6g} s: a level before or after is zero")

    # The first fit ends at the edge, so a clean step reads no overshoot.
    starts, output = sliding_amplitude(time, vout, tone, edge - 1 / tone, stop)
    _, pin = sliding_amplitude(time, vin, tone, edge - 1 / tone, stop)
    settled = starts >= edge + SETTLE_S - 1e-15
    return Change(
        edge=edge,
        overshoot_db=max(0.0, _db(output.max() / max(before, after))),
        dip_db=max(0.0, _db(min(before, after) / max(output.min(), 1e-30))),
        settle_db=max(abs(_db(value / after)) for value in output[settled]),
        pin_db=max(abs(_db(value / pin_after)) for value in pin),
    )


def change_figures(changes, prefix="change"):
    """Worst figures over the changes, a dict of index -> Change, then each one's own."""
    if not changes:
        raise MeasurementError("no change to read")
    values = list(changes.values())
    figures = [
        ("overshoot_max_db", max(change.overshoot_db for change in values)),
        ("pin_departure_max_db", max(change.pin_db for change in values)),
        ("settle_max_db", max(change.settle_db for change in values)),
        ("dip_max_db", max(change.dip_db for change in values)),
    ]
    for index, change in sorted(changes.items()):
        figures += [(f"{prefix}{index}_overshoot_db", change.overshoot_db),
                    (f"{prefix}{index}_dip_db", change.dip_db),
                    (f"{prefix}{index}_settle_db", change.settle_db),
                    (f"{prefix}{index}_pin_db", change.pin_db)]
    return figures
