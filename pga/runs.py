# ==============================================================================
# runs.py -- bench folders and corners of a sign-off run
# ==============================================================================

import os
import re
import tomllib
from pathlib import Path

from pga import MeasurementError
from pga import post

ROOT     = Path(__file__).resolve().parents[1]
LIMITS   = ROOT / "signoff" / "pga.limits.toml"
SAMPLE   = re.compile(r"^(\w+?)[_ ]sample[_ ](\d+)$")
EXTRACTS = "* gm_array, extracted by the project"


# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

def read_limits(path=LIMITS):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: limits file is missing")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise MeasurementError(f"{path}: {error}") from None


def load_corners(path=LIMITS):
    """The [[corner]] tables of a limits file, by name, in their order."""
    corners = {corner["name"]: corner for corner in read_limits(path).get("corner", [])}
    if not corners:
        raise MeasurementError(f"{path}: no [[corner]] table")
    return corners


def load_rows(path=LIMITS):
    """The [[spec]] tables of a limits file, by name."""
    rows = {row["name"]: row for row in read_limits(path).get("spec", [])}
    if not rows:
        raise MeasurementError(f"{path}: no [[spec]] table")
    return rows


def bound(rows, name, key):
    """A row's min or max, which must be there."""
    if name not in rows or key not in rows[name]:
        raise MeasurementError(f"the limits have no {key} on row {name}")
    return float(rows[name][key])


def corner_of(where):
    """The corner of a place such as 'ss_hot', 'tt sample 9' or 'tt_sample_9'."""
    match = SAMPLE.match(where)
    return match.group(1) if match else where


def sample_number(folder):
    match = SAMPLE.match(Path(folder).name)
    return int(match.group(2)) if match else None


def decoder_supply_at(corner, corners):
    """The enables' supply at a corner, its vddd parameter or else its vdd."""
    if corner not in corners:
        raise MeasurementError(f"corner {corner} is not in the limits ({', '.join(corners)})")
    entry = corners[corner]
    supply = entry.get("params", {}).get("vddd", entry.get("vdd"))
    if not isinstance(supply, (int, float)) or not supply > 0:
        raise MeasurementError(f"corner {corner} has no positive vddd or vdd")
    return float(supply)


# ------------------------------------------------------------------------------
# Bench folders
# ------------------------------------------------------------------------------

def bench_folder(run, bench, where):
    """run/spec/BENCH/WHERE, which must exist."""
    folder = Path(run) / "spec" / bench / where.replace(" ", "_")
    if not folder.is_dir():
        raise MeasurementError(f"{folder}: run folder is missing")
    return folder


def sample_folders(run, bench, corner):
    """The mismatch samples of a bench at a corner, by sample number."""
    parent = Path(run) / "spec" / bench
    folders = [folder for folder in parent.glob(f"{corner}_sample_*")
               if folder.is_dir() and sample_number(folder) is not None]
    return sorted(folders, key=sample_number)


def bench_figures(bench, folder, supply):
    """The post script's figures of one run folder, as a dict.

    The post script reads the enables' supply from SIGNOFF_VDDD, as signoff
    sets it, so the variable is set for the call and restored after it.
    """
    saved = os.environ.get("SIGNOFF_VDDD")
    os.environ["SIGNOFF_VDDD"] = repr(supply)
    try:
        return dict(post.run(bench, folder))
    finally:
        if saved is None:
            del os.environ["SIGNOFF_VDDD"]
        else:
            os.environ["SIGNOFF_VDDD"] = saved


def array_netlist(folder):
    """'extracted core' when the run simulated the drawn array's extraction, else 'schematic'."""
    path = Path(folder) / "cells.spice"
    if not path.is_file():
        raise MeasurementError(f"{path}: netlist of the run is missing")
    with path.open(errors="replace") as cells:
        for line in cells:
            if line.strip() == EXTRACTS:
                return "extracted core"
    return "schematic"
