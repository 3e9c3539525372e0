# ==============================================================================
# touchstone.py -- Touchstone version 1 files of a two-port
# ==============================================================================

import math
from pathlib import Path

import numpy as np

from pga import MeasurementError

OPTIONS = "# GHZ S MA R {z0:g}"
COLUMNS = "! GHz, then magnitude and angle in degrees of S11, S21, S12 and S22"


# ------------------------------------------------------------------------------
# Writer
# ------------------------------------------------------------------------------

def write_touchstone(path, freq_hz, s, z0=100.0, comments=()):
    """Write S-matrices shaped (points, 2, 2) as magnitude and angle in degrees.

    A two-port line holds S11, S21, S12, S22 in that order, which is the
    format's own exception to row order.
    """
    freq_hz = np.asarray(freq_hz, dtype=float)
    s = np.asarray(s, dtype=complex)
    if s.shape != (len(freq_hz), 2, 2):
        raise MeasurementError(f"S has shape {s.shape}, expected ({len(freq_hz)}, 2, 2)")
    if len(freq_hz) == 0:
        raise MeasurementError("no frequency points to write")
    if not (np.all(np.isfinite(freq_hz)) and np.all(np.isfinite(s))):
        raise MeasurementError("frequencies or S hold NaN or infinite values")
    if freq_hz[0] <= 0 or np.any(np.diff(freq_hz) <= 0):
        raise MeasurementError("frequencies must be positive and increasing")
    if not z0 > 0:
        raise MeasurementError(f"reference impedance {z0} is not positive")

    lines = [f"! {comment}" for comment in comments]
    lines.append(OPTIONS.format(z0=z0))
    lines.append(COLUMNS)
    for freq, matrix in zip(freq_hz, s):
        parts = [f"{freq / 1e9:<12.9g}"]
        for element in (matrix[0, 0], matrix[1, 0], matrix[0, 1], matrix[1, 1]):
            parts.append(f"{abs(element):.10e} {math.degrees(np.angle(element)):11.6f}")
        lines.append("  ".join(parts))
    Path(path).write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# Reader
# ------------------------------------------------------------------------------

def read_touchstone(path):
    """Frequency in Hz, S-matrices and reference impedance of a GHZ S MA two-port file."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: file is missing")
    z0, freq, s = None, [], []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.split("!", 1)[0].strip()
        if not text:
            continue
        if text.startswith("#"):
            words = text[1:].upper().split()
            try:
                if z0 is not None or words[:4] != ["GHZ", "S", "MA", "R"] or len(words) != 5:
                    raise ValueError
                z0 = float(words[4])
            except ValueError:
                raise MeasurementError(f"{path}: line {number}: option line '{text}' "
                                       f"is not '# GHZ S MA R z0', or is given twice") from None
            continue
        if z0 is None:
            raise MeasurementError(f"{path}: line {number}: data before the option line")
        words = text.split()
        if len(words) != 9:
            raise MeasurementError(f"{path}: line {number} has {len(words)} values, not 9")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasurementError(f"{path}: line {number} holds a value that is not a number") \
                from None
        elements = [values[index] * np.exp(1j * math.radians(values[index + 1]))
                    for index in (1, 3, 5, 7)]
        freq.append(values[0] * 1e9)
        s.append([[elements[0], elements[2]], [elements[1], elements[3]]])
    if z0 is None or not freq:
        raise MeasurementError(f"{path}: no option line or no data")
    return np.array(freq), np.array(s, dtype=complex), z0
