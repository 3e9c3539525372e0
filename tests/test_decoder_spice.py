# ==============================================================================
# test_decoder_spice.py -- port order of the decoder's SPICE subcircuit
# ==============================================================================

import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "decoder_spice.py"
PDK    = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT    = PDK / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

sys.path.insert(0, str(SCRIPT.parent))
import decoder_spice  # noqa: E402

SUBCKT = (".subckt gain_decoder clk rst_n gain0 gain1 gain2 gain3 gain4 att0 att1 "
          + " ".join(f"en{index}" for index in range(18))
          + " tap0 tap1 tap2 vddd vss")

KIT_PORTS = {"sg13g2_inv_1": ["Y", "A", "VDD", "VSS"]}


# ------------------------------------------------------------------------------
# Test designs
# ------------------------------------------------------------------------------

def design(ports=decoder_spice.PORTS):
    """Yosys JSON of a decoder with the given ports and one inverter."""
    table = {}
    bit = 2
    for name, direction, width in ports:
        table[name] = {"direction": direction, "bits": list(range(bit, bit + width))}
        bit += width
    inverter = {
        "type": "sg13g2_inv_1",
        "port_directions": {"A": "input", "Y": "output"},
        "connections": {"A": table["clk"]["bits"][:1], "Y": [bit]},
    }
    module = {"ports": table, "cells": {"inverter": inverter}, "netnames": {}}
    return {"modules": {"gain_decoder": module}}


def subckt_line(text):
    lines = [line for line in text.splitlines() if line.startswith(".subckt")]
    assert len(lines) == 1
    return lines[0]


def reorder(names):
    by_name = {port[0]: port for port in decoder_spice.PORTS}
    return [by_name[name] for name in names]


# ------------------------------------------------------------------------------
# Conversion
# ------------------------------------------------------------------------------

def test_expected_ports_give_the_subckt_line():
    text, used = decoder_spice.convert(design(), KIT_PORTS, "test")
    assert subckt_line(text) == SUBCKT
    assert used == ["sg13g2_inv_1"]


@pytest.mark.parametrize("ports", [
    reorder(["clk", "rst_n", "att", "gain", "en", "tap"]),
    reorder(["clk", "rst_n", "gain", "att", "tap", "en"]),
    reorder(["clk", "rst_n", "gain", "en", "att", "tap"]),
], ids=["att_first", "tap_first", "att_after_en"])
def test_reordered_ports_fail(ports):
    with pytest.raises(decoder_spice.NetlistError, match="expected"):
        decoder_spice.convert(design(ports), KIT_PORTS, "test")


def test_missing_tap_fails():
    ports = [port for port in decoder_spice.PORTS if port[0] != "tap"]
    with pytest.raises(decoder_spice.NetlistError, match="expected"):
        decoder_spice.convert(design(ports), KIT_PORTS, "test")


def test_narrow_att_fails():
    ports = [(name, direction, 1 if name == "att" else width)
             for name, direction, width in decoder_spice.PORTS]
    with pytest.raises(decoder_spice.NetlistError, match="att input 1"):
        decoder_spice.convert(design(ports), KIT_PORTS, "test")


def test_tap_as_input_fails():
    ports = [(name, "input" if name == "tap" else direction, width)
             for name, direction, width in decoder_spice.PORTS]
    with pytest.raises(decoder_spice.NetlistError, match="tap input 3"):
        decoder_spice.convert(design(ports), KIT_PORTS, "test")


# ------------------------------------------------------------------------------
# Command line on the kit's library
# ------------------------------------------------------------------------------

def run(tmp_path, netlist):
    source = tmp_path / "gain_decoder.json"
    source.write_text(json.dumps(netlist))
    return subprocess.run(
        [sys.executable, str(SCRIPT), "--json", str(source), "--kit", str(KIT),
         "--spice", str(tmp_path / "gain_decoder.spice"),
         "--cells", str(tmp_path / "cells.txt")],
        capture_output=True, text=True, timeout=60)


def test_command_writes_the_subckt_line(tmp_path):
    result = run(tmp_path, design())
    assert result.returncode == 0, result.stderr
    assert subckt_line((tmp_path / "gain_decoder.spice").read_text()) == SUBCKT
    assert (tmp_path / "cells.txt").read_text() == "sg13g2_inv_1\n"


def test_command_fails_on_old_ports(tmp_path):
    ports = [port for port in decoder_spice.PORTS if port[0] not in ("att", "tap")]
    result = run(tmp_path, design(ports))
    assert result.returncode != 0
    assert "expected" in result.stderr
    assert not (tmp_path / "gain_decoder.spice").exists()
