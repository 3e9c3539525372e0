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


TAPS = 3


def check_tap_levels(levels, state, supply, source="enables"):
    """Fail unless the tap selects sit near a rail and exactly tap[state] is high."""
    for n, level in enumerate(levels):
        if abs(level) <= RAIL_MARGIN * supply:
            high = False
        elif abs(level - supply) <= RAIL_MARGIN * supply:
            high = True
        else:
            raise MeasurementError(
                f"{source}: tap{n} = {level:.4g} V is not within 10 % of 0 or {supply:.4g} V")
        if high != (n == state):
            raise MeasurementError(
                f"{source}: tap{n} is {'high' if high else 'low'} but state {state} "
                f"wants it {'high' if n == state else 'low'}")


def check_enables(directory, supply, required_codes=(), required_coarse=()):
    """Check every enables file in directory and return the state-0 codes seen.

    enables_codeKK.txt is code KK in coarse state 0 and enables_stateN_codeKK.txt
    code KK in state N; the tap selects are checked wherever a file has them,
    and a state file must have them. At least one file must exist, each code in
    required_codes needs a state-0 file and each (state, code) pair in
    required_coarse a state file.
    """
    directory = Path(directory)
    codes, coarse = [], []
    for path in sorted(directory.glob("enables_*code*.txt")):
        match = re.fullmatch(r"enables_(?:state(\d)_)?code(\d\d)\.txt", path.name)
        if not match:
            raise MeasurementError(f"{path}: name does not read enables_[stateN_]codeKK.txt")
        state = int(match.group(1)) if match.group(1) else None
        if state is not None and state >= TAPS:
            raise MeasurementError(f"{path}: state {state} has no tap select")
        code = int(match.group(2))
        names = [f"en{j}" for j in range(CELLS)]
        data = read_wrdata(path)
        missing = [name for name in names if name not in data]
        if missing:
            raise MeasurementError(f"{path}: missing vector {missing[0]}")
        if len(next(iter(data.values()))) != 1:
            raise MeasurementError(f"{path}: expected one operating-point row")
        if any(np.iscomplexobj(data[name]) for name in data):
            raise MeasurementError(f"{path}: enables are complex, not an operating point")
        check_enable_levels([float(data[name][0]) for name in names], code, supply, str(path))

        taps = [f"tap{n}" for n in range(TAPS)]
        if any(name in data for name in taps) or state is not None:
            absent = [name for name in taps if name not in data]
            if absent:
                raise MeasurementError(f"{path}: missing vector {absent[0]}")
            check_tap_levels([float(data[name][0]) for name in taps], state or 0, supply, str(path))
        if state is None:
            codes.append(code)
        else:
            coarse.append((state, code))
    if not codes and not coarse:
        raise MeasurementError(f"{directory}: no enables_codeKK.txt file")
    missing = sorted(set(required_codes) - set(codes))
    if missing:
        raise MeasurementError(
            f"{directory}: no enables file for code(s) {', '.join(f'{c:02d}' for c in missing)}")
    missing = sorted(set(required_coarse) - set(coarse))
    if missing:
        raise MeasurementError(
            f"{directory}: no enables file for " + ", ".join(f"state {s} code {c:02d}" for s, c in missing))
    return codes
