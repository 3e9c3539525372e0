# ==============================================================================
# slices.py -- drawn copies of the transconductor cells
# ==============================================================================
"""Split of every gm_cell into the two copies that the layout draws.

Each cell is drawn as two copies placed point-symmetric about the array
centre, so each copy holds half of every device's fingers, with its own
source nodes, cascode gate nets and enable inverter.  A device of a single
finger (the inverter) is halved in width instead.  Within a copy, the gate
drivers are split again between the p and n columns of the drawing.

Run as a script to write the flat netlist of gm_array that the layout
matches.
"""

import math
import pathlib
import re
import sys
from dataclasses import dataclass

from pga.fingers import finger_counts

CELL_NETLIST = pathlib.Path(__file__).resolve().parent.parent / "cells" / "gm_cell.spice"
PORTS = ("gp", "gn", "outp", "outn", "vcas", "en", "vdd", "vss")
COPIES = ("a", "b")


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

    def size(self, fingers: int) -> tuple[float, int]:
        """Finger width in um and finger count of a cell of the given weight."""
        width = evaluate(self.width, fingers)
        count = evaluate(self.fingers, fingers)
        if abs(count - round(count)) > 1e-9:
            raise ValueError(f"{self.name}: ng = {count:g} at fingers = {fingers}")
        return width / round(count), round(count)

    @property
    def length_um(self) -> float:
        return evaluate(self.length, 1)


def evaluate(expression: str, fingers: int) -> float:
    text = expression.strip().strip("{}")
    text = re.sub(r"(\d(?:\.\d*)?)u\b", r"(\1)", text)
    if not re.fullmatch(r"[\d.()*/+\- fingers]+", text):
        raise ValueError(f"cannot evaluate {expression!r}")
    return float(eval(text, {"__builtins__": {}}, {"fingers": fingers}))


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
# Split into copies and columns
# ------------------------------------------------------------------------------


def halves(count: int) -> tuple[int, int]:
    return math.ceil(count / 2), count // 2


@dataclass(frozen=True)
class Part:
    """One drawn device: finger width in um and finger count."""

    width: float
    count: int


def copy_parts(device: Device, fingers: int) -> tuple[Part, Part]:
    width, count = device.size(fingers)
    if count == 1:
        return Part(width / 2, 1), Part(width / 2, 1)
    first, second = halves(count)
    return Part(width, first), Part(width, second)


def column_parts(part: Part) -> tuple[Part | None, Part | None]:
    """Split of a copy's driver between the p and n columns."""
    if part.count == 1:
        return part, None
    first, second = halves(part.count)
    return Part(part.width, first), Part(part.width, second)


def plan(counts: list[int] | None = None, devices: list[Device] | None = None):
    """Per cell, per copy: {device name: Part}."""
    counts = finger_counts() if counts is None else counts
    devices = read_devices() if devices is None else devices
    cells = []
    for fingers in counts:
        copies = [{}, {}]
        for device in devices:
            for index, part in enumerate(copy_parts(device, fingers)):
                copies[index][device.name] = part
        cells.append(copies)
    return cells


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------


def node(name: str, prefix: str, cell: int) -> str:
    if name == "en":
        return f"en{cell}"
    if name in PORTS:
        return name
    return f"{prefix}_{name}"


def array_netlist(counts: list[int] | None = None, devices: list[Device] | None = None) -> str:
    counts = finger_counts() if counts is None else counts
    devices = read_devices() if devices is None else devices
    enables = " ".join(f"en{k}" for k in range(len(counts)))
    rule = "* " + "=" * 78
    lines = [
        rule,
        "* gm_array.spice -- transconductor array as drawn, two copies a cell",
        rule,
        "* Generated by pga/slices.py from the finger counts and gm_cell.",
        "",
        f".subckt gm_array gp gn outp outn vcas {enables} vdd vss",
    ]
    for cell, copies in enumerate(plan(counts, devices)):
        for suffix, parts in zip(COPIES, copies):
            prefix = f"c{cell}{suffix}"
            lines += ["", f"* cell {cell}, copy {suffix}, {counts[cell]} fingers a cell"]
            for device in devices:
                part = parts[device.name]
                terminals = " ".join(
                    node(net, prefix, cell) for net in (device.drain, device.gate, device.source, device.bulk)
                )
                lines.append(
                    f"{device.name}_{prefix} {terminals} {device.model} "
                    f"w={part.width * part.count:.4g}u l={device.length_um:.4g}u ng={part.count}"
                )
    lines += ["", ".ends gm_array", ""]
    return "\n".join(lines)


def main() -> int:
    target = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/gm_array.spice")
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(array_netlist())
    print(f"{target}: {len(finger_counts())} cells in two copies")
    return 0


if __name__ == "__main__":
    sys.exit(main())
