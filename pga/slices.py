# ==============================================================================
# slices.py -- drawn copies of the transconductor cells
# ==============================================================================
"""Devices of the two drawn copies of every transconductor cell.

Each cell of the array is two gm_cell copies placed point-symmetric about
the array centre (pga/fingers.py gives their unit and driver fingers).  The
drawing reads every device's finger width and count from cells/gm_cell.spice
at the copy's parameters.
"""

import pathlib
import re
from dataclasses import dataclass

from pga.fingers import copies, finger_counts

CELL_NETLIST = pathlib.Path(__file__).resolve().parent.parent / "cells" / "gm_cell.spice"


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    width: str
    length: str
    fingers: str

    def size(self, fingers: int, drivers: int = 1) -> tuple[float, int]:
        """Finger width in um and finger count in a copy of these parameters."""
        width = evaluate(self.width, fingers, drivers)
        count = evaluate(self.fingers, fingers, drivers)
        if abs(count - round(count)) > 1e-9 or round(count) < 1:
            raise ValueError(f"{self.name}: ng = {count:g} at fingers = {fingers}, drivers = {drivers}")
        return width / round(count), round(count)

    @property
    def length_um(self) -> float:
        return evaluate(self.length, 1)


def evaluate(expression: str, fingers: int, drivers: int = 1) -> float:
    text = expression.strip().strip("{}")
    text = re.sub(r"(\d(?:\.\d*)?)u\b", r"(\1)", text)
    if not re.fullmatch(r"(?:[\d.()*/+\- ]|fingers|drivers)+", text):
        raise ValueError(f"cannot evaluate {expression!r}")
    return float(eval(text, {"__builtins__": {}}, {"fingers": fingers, "drivers": drivers}))


def read_devices(path: pathlib.Path = CELL_NETLIST) -> list[Device]:
    devices = []
    inside = False
    for raw in path.read_text().splitlines():
        line = raw.split(";")[0].strip()
        if line.lower().startswith(".subckt gm_cell"):
            inside = True
        elif line.lower().startswith(".ends"):
            inside = False
        elif inside and line and line[0] in "xXmM":
            fields = line.split()
            keys = dict(field.split("=", 1) for field in fields[6:])
            devices.append(Device(fields[0], *fields[1:6], keys["w"], keys["l"], keys["ng"]))
    if not devices:
        raise ValueError(f"no device of gm_cell in {path}")
    return devices


# ------------------------------------------------------------------------------
# Copies
# ------------------------------------------------------------------------------


@dataclass(frozen=True)
class Part:
    """One drawn device: finger width in um and finger count."""

    width: float
    count: int


def plan(counts: list[int] | None = None, devices: list[Device] | None = None):
    """Per cell, per copy: {device name: Part}."""
    counts = finger_counts() if counts is None else counts
    devices = read_devices() if devices is None else devices
    return [
        [{device.name: Part(*device.size(units, drivers)) for device in devices}
         for units, drivers in copies(fingers)]
        for fingers in counts
    ]
