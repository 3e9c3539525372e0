# ==============================================================================
# merge.py -- parallel fingers of an extracted netlist joined
# ==============================================================================
"""Join the parallel fingers of an extracted MOS netlist into one device each.

Magic extracts every gate finger of the drawn array as its own device, about
8,000 in all, which makes each RF bench many times slower than the schematic.
Fingers of one model on the same four nets (drain and source in either
order), with the same width, length and every other parameter that is not
summed, are joined into one device of their summed width, junction areas and
perimeters, with ng the number of fingers, so the PDK model sees the same
finger width.  Capacitors are kept as extracted.

    python3 -m pga.merge EXTRACTED MERGED
"""

import re
import sys
from collections import OrderedDict
from pathlib import Path

from pga import MeasurementError

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"^([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)([fpnum]?)$")
SUMMED = ("w", "ad", "as", "pd", "ps")


def value(text, where):
    match = NUMBER.match(text)
    if not match:
        raise MeasurementError(f"{where}: '{text}' is not a number")
    return float(match.group(1)) * SCALE[match.group(2)]


def parse_device(fields, where):
    if len(fields) < 6 or any("=" in field for field in fields[:6]):
        raise MeasurementError(f"{where}: a device needs four nets and a model")
    keys = OrderedDict()
    for field in fields[6:]:
        if "=" not in field:
            raise MeasurementError(f"{where}: '{field}' is not a parameter")
        key, text = field.split("=", 1)
        keys[key.lower()] = text
    for key in ("w", "l"):
        if key not in keys:
            raise MeasurementError(f"{where}: {fields[0]} has no {key}")
    if "m" in keys or value(keys.get("ng", "1"), where) != 1:
        raise MeasurementError(f"{where}: {fields[0]} is not a single finger")
    return fields[1:6], keys


def merge(lines, source="netlist"):
    """The netlist's lines with parallel MOS fingers joined."""
    before, others, after, devices = [], [], [], OrderedDict()
    state = "before"
    for number, raw in enumerate(lines, 1):
        line = raw.strip()
        where = f"{source}: line {number}"
        lowered = line.lower()
        if lowered.startswith(".subckt"):
            if state != "before":
                raise MeasurementError(f"{where}: a second .subckt")
            state = "inside"
            before.append(raw)
        elif lowered.startswith(".ends"):
            if state != "inside":
                raise MeasurementError(f"{where}: .ends without .subckt")
            state = "after"
            after.append(raw)
        elif state == "inside" and line[:1] in ("X", "x", "M", "m"):
            (drain, gate, source_net, bulk, model), keys = parse_device(line.split(), where)
            if source_net < drain:
                drain, source_net = source_net, drain
            # Every parameter that is not summed belongs to the group, so
            # fingers that differ in any of them are never joined.
            fixed = tuple(sorted((key, text) for key, text in keys.items() if key not in SUMMED))
            group = (model, drain, gate, source_net, bulk, keys["w"], fixed)
            devices.setdefault(group, []).append((keys, where))
        elif state == "inside":
            others.append(raw)
        else:
            (before if state == "before" else after).append(raw)
    if state != "after":
        raise MeasurementError(f"{source}: no complete .subckt")
    if not devices:
        raise MeasurementError(f"{source}: no MOS device")

    merged = []
    for index, (group, fingers) in enumerate(devices.items()):
        model, drain, gate, source_net, bulk, _, _ = group
        length = fingers[0][0]["l"]
        sums = {key: sum(value(keys.get(key, "0"), where) for keys, where in fingers) for key in SUMMED}
        parameters = " ".join(f"{key}={sums[key]:.6g}" for key in SUMMED)
        extra = " ".join(f"{key}={text}" for key, text in fingers[0][0].items()
                         if key not in SUMMED + ("l", "ng"))
        merged.append(f"X{index} {drain} {gate} {source_net} {bulk} {model} {parameters} "
                      f"l={length} ng={len(fingers)} {extra}".rstrip())
    return before + merged + others + after


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m pga.merge EXTRACTED MERGED", file=sys.stderr)
        return 2
    source, target = Path(argv[0]), Path(argv[1])
    try:
        if not source.is_file():
            raise MeasurementError(f"{source}: file is missing")
        lines = merge(source.read_text().splitlines(), str(source))
    except MeasurementError as error:
        print(f"merge: {error}", file=sys.stderr)
        return 1
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join(lines) + "\n")
    print(f"{target}: {sum(1 for line in lines if line[:1] == 'X')} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
