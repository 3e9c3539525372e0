# ==============================================================================
# loop.py -- loop gain by Tian's method and phase margin
# ==============================================================================

import math

import numpy as np

from pga import MeasurementError


def _check_injection(voltage_run, current_run, what):
    step = voltage_run["vb"] - voltage_run["va"]
    scale = np.abs(voltage_run["va"]) + np.abs(voltage_run["vb"])
    if np.any(np.abs(np.abs(step) - 1) > 1e-3 + 1e-6 * scale):
        raise MeasurementError(f"{what}: the voltage run does not hold vb - va at 1 V")
    step = current_run["vb"] - current_run["va"]
    scale = np.abs(current_run["va"]) + np.abs(current_run["vb"])
    if np.any(np.abs(step) > 1e-6 * scale + 1e-12):
        raise MeasurementError(f"{what}: the current run has a voltage across the series source")


def tian_loop_gain(voltage_run, current_run, what="loop"):
    """Loop gain at a break point from the two injections of Tian's method.

    Node a is the driver side and node b the load side. In the voltage run a
    series source sets vb - va, and Tv = -va/vb. In the current run 1 A is
    injected into b, iprobe flows from a to b, the load takes iprobe + 1, and
    Ti = -iprobe/(iprobe + 1). Middlebrook's combination then gives
    T = (Tv Ti - 1)/(Tv + Ti + 2), which is positive at low frequency for
    negative feedback.
    """
    _check_injection(voltage_run, current_run, what)
    if np.any(voltage_run["vb"] == 0) or np.any(current_run["iprobe"] == -1):
        raise MeasurementError(f"{what}: a return ratio divides by zero")
    tv = -voltage_run["va"] / voltage_run["vb"]
    ti = -current_run["iprobe"] / (current_run["iprobe"] + 1)
    denominator = tv + ti + 2
    if np.any(denominator == 0):
        raise MeasurementError(f"{what}: Tv + Ti + 2 is zero")
    return (tv * ti - 1) / denominator


def unity_gain(freq, loop_gain, what="loop"):
    """Unity-gain frequency and phase margin of a loop gain T.

    The phase is unwrapped from the lowest frequency, where a negative-feedback
    loop sits near 0 deg, and the margin is 180 deg plus the phase where |T|
    crosses 1, so an ideal one-pole loop reads 90 deg. Returns the first
    crossing in Hz and the least margin over every crossing.
    """
    magnitude_db = 20 * np.log10(np.abs(loop_gain))
    phase_deg = np.degrees(np.unwrap(np.angle(loop_gain)))
    if magnitude_db[0] <= 0:
        raise MeasurementError(
            f"{what}: |T| is {magnitude_db[0]:.2f} dB at {freq[0]:.4g} Hz, below 1 at the lowest frequency")
    if abs(phase_deg[0]) > 90:
        raise MeasurementError(
            f"{what}: T has phase {phase_deg[0]:.1f} deg at {freq[0]:.4g} Hz, not a negative-feedback loop")

    crossings = []
    for point in range(len(freq) - 1):
        above, below = magnitude_db[point], magnitude_db[point + 1]
        if (above > 0) != (below > 0):
            fraction = above / (above - below)
            log_f = math.log(freq[point]) + fraction * (math.log(freq[point + 1]) - math.log(freq[point]))
            phase = phase_deg[point] + fraction * (phase_deg[point + 1] - phase_deg[point])
            crossings.append((math.exp(log_f), 180.0 + phase))
    if not crossings:
        raise MeasurementError(f"{what}: |T| never crosses 1 up to {freq[-1]:.4g} Hz")
    return crossings[0][0], min(margin for _, margin in crossings)
