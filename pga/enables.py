# ==============================================================================
# enables.py -- rail and thermometer check of the cell enables
# ==============================================================================

import os
import re
from pathlib import Path

import numpy as np

from pga import MeasurementError
from pga.ngspice_data import read_wrdata

CELLS        = 18
HIGHEST_CODE = CELLS - 1
RAIL_MARGIN  = 0.10


def decoder_supply(environ=os.environ):
    """The enables' supply, SIGNOFF_VDDD, or SIGNOFF_VDD when that is absent."""
    for name in ("SIGNOFF_VDDD", "SIGNOFF_VDD"):
        if name in environ:
            try:
                supply = float(environ[name])
            except ValueError:
                raise MeasurementError(f"{name}='{environ[name]}' is not a number") from None
            if not supply > 0:
                raise MeasurementError(f"{name}={supply} is not a positive supply")
            return supply
    raise MeasurementError("neither SIGNOFF_VDDD nor SIGNOFF_VDD is set")


def thermometer(code):
    """Enable levels of a code: cell j is on exactly when j <= min(code, 17)."""
    return [j <= min(code, HIGHEST_CODE) for j in range(CELLS)]


def check_enable_levels(levels, code, supply, source="enables"):
    """Fail unless every enable sits near a rail and the word matches the code."""
    expected = thermometer(code)
    for j, (level, high) in enumerate(zip(levels, expected)):
        if abs(level) <= RAIL_MARGIN * supply:
            state = False
        elif abs(level - supply) <= RAIL_MARGIN * supply:
            state = True
        else:
            raise MeasurementError(
                f"{source}: en{j} = {level:.4g} V is not within 10 % of 0 or {supply:.4g} V")
        if state != high:
            raise MeasurementError(
                f"{source}: en{j} is {'high' if state else 'low'} but code {code} "
                f"wants it {'high' if high else 'low'}")


def check_enables(directory, supply, required_codes=()):
    """Check every enables_codeKK.txt in directory and return the codes seen.

    At least one file must exist, and each code in required_codes must have one.
    """
    directory = Path(directory)
    codes = []
    for path in sorted(directory.glob("enables_code*.txt")):
        match = re.fullmatch(r"enables_code(\d\d)\.txt", path.name)
        if not match:
            raise MeasurementError(f"{path}: name does not read enables_codeKK.txt")
        code = int(match.group(1))
        names = [f"en{j}" for j in range(CELLS)]
        data = read_wrdata(path, columns=names)
        if len(next(iter(data.values()))) != 1:
            raise MeasurementError(f"{path}: expected one operating-point row")
        if any(np.iscomplexobj(data[name]) for name in names):
            raise MeasurementError(f"{path}: enables are complex, not an operating point")
        check_enable_levels([float(data[name][0]) for name in names], code, supply, str(path))
        codes.append(code)
    if not codes:
        raise MeasurementError(f"{directory}: no enables_codeKK.txt file")
    missing = sorted(set(required_codes) - set(codes))
    if missing:
        raise MeasurementError(
            f"{directory}: no enables file for code(s) {', '.join(f'{c:02d}' for c in missing)}")
    return codes
