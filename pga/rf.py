# ==============================================================================
# rf.py -- S-parameter, stability and compression measurements
# ==============================================================================

import math

import numpy as np

from pga import MeasurementError

EDGE_TOLERANCE = 1e-6


# ------------------------------------------------------------------------------
# Sweep interpolation
# ------------------------------------------------------------------------------

def wrap_degrees(angle):
    """Wrap an angle in degrees into (-180, 180]."""
    return 180.0 - np.mod(180.0 - np.asarray(angle, dtype=float), 360.0)


def _clamp_to_sweep(freq, f0, what):
    low, high = freq[0], freq[-1]
    if f0 < low:
        if f0 >= low * (1 - EDGE_TOLERANCE):
            return low
        raise MeasurementError(f"{what}: {f0:.6g} Hz lies below the sweep, which starts at {low:.6g} Hz")
    if f0 > high:
        if f0 <= high * (1 + EDGE_TOLERANCE):
            return high
        raise MeasurementError(f"{what}: {f0:.6g} Hz lies above the sweep, which ends at {high:.6g} Hz")
    return f0


def interpolate_log(freq, values, f0, what="sweep"):
    """A real quantity at f0, linear in log frequency between sweep points."""
    f0 = _clamp_to_sweep(freq, f0, what)
    return float(np.interp(math.log(f0), np.log(freq), values))


def complex_at(freq, response, f0, what="sweep"):
    """Magnitude in dB and unwrapped phase in degrees of a response at f0."""
    magnitude_db = 20 * np.log10(np.abs(response))
    phase_deg = np.degrees(np.unwrap(np.angle(response)))
    return (interpolate_log(freq, magnitude_db, f0, what),
            interpolate_log(freq, phase_deg, f0, what))


def band_values(freq, values, f_low, f_high, what="sweep"):
    """The sweep points inside [f_low, f_high] plus values interpolated at both edges."""
    edges = [interpolate_log(freq, values, f, what) for f in (f_low, f_high)]
    inside = (freq > f_low) & (freq < f_high)
    return np.concatenate([edges, np.asarray(values, dtype=float)[inside]])


# ------------------------------------------------------------------------------
# Two-port from two excitations
# ------------------------------------------------------------------------------

def power_waves(voltage, current, z0):
    """Incident and reflected waves of a port, with the current flowing into it."""
    scale = 2 * math.sqrt(z0)
    return (voltage + z0 * current) / scale, (voltage - z0 * current) / scale


def s_matrix(excite_port1, excite_port2, z0=100.0):
    """S-matrix at every frequency from runs that drive port 1 and port 2.

    Each run is a mapping with v1, i1, v2, i2. Column j of A and B holds the
    waves of run j, and S = B A^-1. The result has shape (points, 2, 2).
    """
    runs = (excite_port1, excite_port2)
    incident = np.empty((len(excite_port1["v1"]), 2, 2), dtype=complex)
    reflected = np.empty_like(incident)
    for column, run in enumerate(runs):
        for row, port in enumerate(("1", "2")):
            a, b = power_waves(run["v" + port], run["i" + port], z0)
            incident[:, row, column] = a
            reflected[:, row, column] = b

    determinant = np.linalg.det(incident)
    size = np.abs(incident).max(axis=(1, 2)) ** 2
    if np.any(np.abs(determinant) <= 1e-12 * size):
        point = int(np.argmax(np.abs(determinant) <= 1e-12 * size))
        raise MeasurementError(
            f"the two excitations are not independent at point {point}, so S cannot be solved")
    return reflected @ np.linalg.inv(incident)


def rollet(s):
    """Rollet's K and the determinant Delta of S-matrices shaped (points, 2, 2)."""
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    coupling = np.abs(s12 * s21)
    if np.any(coupling == 0):
        raise MeasurementError("S12 S21 is zero at some frequency, so K is undefined")
    k = (1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2) / (2 * coupling)
    return k, delta


def output_impedance(s22, z0, freq, shunt_farad=0.0):
    """Port 2 impedance from S22, with a shunt capacitance inside the port taken off."""
    s22 = np.asarray(s22, dtype=complex)
    if np.any(np.abs(1 - s22) < 1e-12):
        raise MeasurementError("S22 is 1, so the output is open and has no impedance")
    admittance = (1 - s22) / (z0 * (1 + s22)) - 2j * np.pi * np.asarray(freq) * shunt_farad
    return 1 / admittance


# ------------------------------------------------------------------------------
# Code steps
# ------------------------------------------------------------------------------

def adjacent_steps(values, codes=range(18)):
    """Steps value(k) - value(k-1) over the codes, sorted.

    values is a dict of code -> value or a list of (code, value) pairs in any
    order. Every code in codes must appear exactly once. Returns a list of
    (k, step) for every code after the lowest.
    """
    pairs = list(values.items()) if isinstance(values, dict) else list(values)
    seen = {}
    for code, value in pairs:
        if code in seen:
            raise MeasurementError(f"code {code} is given twice")
        seen[code] = value
    expected = sorted(codes)
    missing = [code for code in expected if code not in seen]
    if missing:
        raise MeasurementError(f"code(s) {missing} missing from the step data")
    extra = sorted(set(seen) - set(expected))
    if extra:
        raise MeasurementError(f"unexpected code(s) {extra} in the step data")
    return [(high, seen[high] - seen[low]) for low, high in zip(expected, expected[1:])]


# ------------------------------------------------------------------------------
# Power and compression
# ------------------------------------------------------------------------------

def dbm_from_amplitude(amplitude, resistance=100.0):
    """Power in dBm of a sine of peak amplitude across a resistance."""
    if not amplitude > 0:
        raise MeasurementError(f"amplitude {amplitude} is not positive, so it has no power in dBm")
    return 10 * math.log10(amplitude ** 2 / (2 * resistance) / 1e-3)


def small_signal_gain_db(pin_dbm, pout_dbm, reference_points=2, spread_db=0.05):
    """Mean gain of the lowest-power points, which must agree within spread_db."""
    gains = np.asarray(pout_dbm[:reference_points]) - np.asarray(pin_dbm[:reference_points])
    if gains.max() - gains.min() > spread_db:
        raise MeasurementError(
            f"gain of the {reference_points} lowest points varies by "
            f"{gains.max() - gains.min():.3f} dB, so the sweep does not start small-signal")
    return float(gains.mean())


def p1db_output_dbm(pin_dbm, pout_dbm, reference_points=2):
    """Output power at which the gain has fallen 1 dB below its small-signal value.

    Interpolates linearly in compression between the two steps that bracket
    1 dB. Returns (p1db_dbm, small_signal_gain_db).
    """
    pin = np.asarray(pin_dbm, dtype=float)
    pout = np.asarray(pout_dbm, dtype=float)
    if pin.shape != pout.shape or pin.ndim != 1:
        raise MeasurementError("input and output power lists differ in length")
    if len(pin) < 4:
        raise MeasurementError(f"{len(pin)} power steps, at least 4 are needed for P1dB")
    if not (np.all(np.isfinite(pin)) and np.all(np.isfinite(pout))):
        raise MeasurementError("power sweep holds NaN or infinite values")
    if np.any(np.diff(pin) <= 0):
        raise MeasurementError("input power does not increase from step to step")

    gain_small = small_signal_gain_db(pin, pout, reference_points)
    compression = gain_small - (pout - pin)
    for step in range(1, len(pin)):
        if compression[step] >= 1.0:
            if step < reference_points:
                raise MeasurementError("the sweep compresses by 1 dB within its small-signal points")
            fraction = (1.0 - compression[step - 1]) / (compression[step] - compression[step - 1])
            return float(pout[step - 1] + fraction * (pout[step] - pout[step - 1])), gain_small
    raise MeasurementError(
        f"gain never falls by 1 dB (at most {compression.max():.3f} dB at {pin[-1]:.2f} dBm in)")
