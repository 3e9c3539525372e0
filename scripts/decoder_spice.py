#!/usr/bin/env python3
# ==============================================================================
# decoder_spice.py -- gain decoder netlist from Yosys JSON to SPICE
# ==============================================================================

import argparse
import json
import re
import sys
from pathlib import Path

TOP = "gain_decoder"
SUPPLY = {"VDD": "vddd", "VSS": "vss"}

# Ports in the order of the subcircuit line, which every deck instance follows
PORTS = [
    ("clk",   "input",  1),
    ("rst_n", "input",  1),
    ("gain",  "input",  5),
    ("att",   "input",  2),
    ("en",    "output", 18),
    ("tap",   "output", 3),
]


class NetlistError(Exception):
    pass


# ------------------------------------------------------------------------------
# Kit cells
# ------------------------------------------------------------------------------

def read_kit_ports(path):
    """Port order of every .subckt in the kit's SPICE library."""
    text = Path(path).read_text()
    text = re.sub(r"\n\+", " ", text)
    ports = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            ports[fields[1]] = fields[2:]
    if not ports:
        raise NetlistError(f"no .subckt lines in {path}")
    return ports


# ------------------------------------------------------------------------------
# Net names
# ------------------------------------------------------------------------------

def spice_name(name):
    name = name.lstrip("\\")
    name = re.sub(r"\[(\d+)\]", r"_\1", name)
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def check_ports(module, expected=PORTS):
    """Fail unless the module has exactly the expected ports in that order."""
    found = [(name, info["direction"], len(info["bits"]))
             for name, info in module["ports"].items()]
    if found != list(expected):
        def text(ports):
            return ", ".join(f"{name} {direction} {width}" for name, direction, width in ports)
        raise NetlistError(f"ports of {TOP} are [{text(found)}], "
                           f"expected [{text(expected)}]")


def port_bits(module):
    """Pin name for every bit of every module port, in declaration order."""
    pins = []
    for port, info in module["ports"].items():
        bits = info["bits"]
        for index, bit in enumerate(bits):
            pin = port if len(bits) == 1 else f"{port}{index}"
            if not isinstance(bit, int):
                raise NetlistError(f"port bit {pin} is the constant {bit}")
            pins.append((pin, bit, info["direction"]))
    return pins


def name_nets(module, pins):
    names = {}
    for pin, bit, _ in pins:
        if bit in names:
            raise NetlistError(f"ports {names[bit]} and {pin} share one net")
        names[bit] = pin

    # Public wires
    for wire in sorted(module["netnames"]):
        info = module["netnames"][wire]
        if info.get("hide_name", 0):
            continue
        bits = info["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, int) and bit not in names:
                base = spice_name(wire)
                names[bit] = base if len(bits) == 1 else f"{base}_{index}"

    taken = set(names.values())
    if len(taken) != len(names):
        raise NetlistError("two nets map to one SPICE name")
    return names


# ------------------------------------------------------------------------------
# Conversion
# ------------------------------------------------------------------------------

def convert(design, kit_ports, script_name):
    if TOP not in design["modules"]:
        raise NetlistError(f"module {TOP} is missing from the JSON netlist")
    module = design["modules"][TOP]
    check_ports(module)
    pins = port_bits(module)
    names = name_nets(module, pins)

    def net(bit):
        if not isinstance(bit, int):
            raise NetlistError(f"constant {bit} left on a cell pin")
        if bit not in names:
            names[bit] = f"net{bit}"
        return names[bit]

    # Instances
    lines = []
    used = set()
    count = {}
    for cell_name in sorted(module["cells"]):
        cell = module["cells"][cell_name]
        kind = cell["type"]
        if kind not in kit_ports:
            raise NetlistError(f"cell {cell_name} is of type {kind}, not a kit cell")
        used.add(kind)
        short = kind.removeprefix("sg13g2_")
        number = count.get(short, 0)
        count[short] = number + 1
        instance = f"x{short}_{number}"

        nodes = []
        for pin in kit_ports[kind]:
            if pin in SUPPLY:
                nodes.append(SUPPLY[pin])
                continue
            bits = cell["connections"].get(pin)
            if bits is None:
                if cell["port_directions"].get(pin, "output") != "output":
                    raise NetlistError(f"input {pin} of {cell_name} is open")
                nodes.append(f"open_{instance}_{pin.lower()}")
                continue
            if len(bits) != 1:
                raise NetlistError(f"pin {pin} of {cell_name} is {len(bits)} bits wide")
            nodes.append(net(bits[0]))

        unknown = set(cell["connections"]) - set(kit_ports[kind])
        if unknown:
            raise NetlistError(f"{cell_name} connects pins {sorted(unknown)} "
                               f"that {kind} does not have")
        lines.append(f"{instance} {' '.join(nodes)} {kind}")

    if not lines:
        raise NetlistError(f"module {TOP} has no cells")

    # Output text
    rule = "* " + "=" * 78
    header = [
        rule,
        f"* {TOP}.spice -- generated by {script_name}, do not edit",
        rule,
        "",
    ]
    ports = [pin for pin, _, _ in pins] + ["vddd", "vss"]
    body = [f".subckt {TOP} {' '.join(ports)}", *lines, f".ends {TOP}", ""]
    return "\n".join(header + body), sorted(used)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(
        description="Convert the gain decoder netlist from Yosys JSON to SPICE.")
    parser.add_argument("--json", required=True, help="Yosys write_json output")
    parser.add_argument("--kit", required=True, help="kit standard-cell SPICE library")
    parser.add_argument("--spice", required=True, help="SPICE netlist to write")
    parser.add_argument("--cells", required=True, help="list of used cells to write")
    args = parser.parse_args()

    try:
        design = json.loads(Path(args.json).read_text())
        kit_ports = read_kit_ports(args.kit)
        text, used = convert(design, kit_ports, "scripts/decoder_spice.py")
    except (OSError, ValueError, KeyError, NetlistError) as error:
        print(f"decoder_spice: {error}", file=sys.stderr)
        return 1

    Path(args.spice).write_text(text)
    Path(args.cells).write_text("".join(f"{name}\n" for name in used))
    return 0


if __name__ == "__main__":
    sys.exit(main())
