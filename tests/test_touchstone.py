# ==============================================================================
# test_touchstone.py -- Touchstone writer and reader
# ==============================================================================

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from pga import MeasurementError
from pga.touchstone import read_touchstone, write_touchstone
from test_post import SWEEP, synthetic_s, write_sparam

ROOT = Path(__file__).resolve().parents[1]
FREQ = np.array([1.6e9, 2.0e9, 2.4e9])

spec = importlib.util.spec_from_file_location("touchstone_files", ROOT / "scripts" / "touchstone.py")
touchstone_files = importlib.util.module_from_spec(spec)
spec.loader.exec_module(touchstone_files)


def known_s():
    """Three S-matrices with S21 unlike S12, so a swapped column order shows."""
    s = np.empty((3, 2, 2), dtype=complex)
    s[:, 0, 0] = [0.2, -0.1j, 0.05 + 0.05j]
    s[:, 1, 0] = [2j, 4.0, -3.0]
    s[:, 0, 1] = [1e-3, 2e-3j, -1e-3]
    s[:, 1, 1] = [0.5, 0.4 - 0.3j, -0.6j]
    return s


# ------------------------------------------------------------------------------
# Known matrix
# ------------------------------------------------------------------------------

def test_known_matrix_reads_back(tmp_path):
    path = tmp_path / "known.s2p"
    write_touchstone(path, FREQ, known_s(), 100.0, ["known case"])
    freq, s, z0 = read_touchstone(path)
    assert z0 == 100.0
    assert np.allclose(freq, FREQ, rtol=1e-12)
    assert np.allclose(s, known_s(), rtol=1e-7, atol=1e-12)


def test_option_line_and_column_order(tmp_path):
    path = tmp_path / "known.s2p"
    write_touchstone(path, FREQ, known_s(), 100.0, ["known case"])
    lines = path.read_text().splitlines()
    assert lines[0] == "! known case"
    assert "# GHZ S MA R 100" in lines

    data = [line.split() for line in lines if line and line[0] not in "!#"]
    assert len(data) == 3
    first = [float(word) for word in data[0]]
    assert first[0] == pytest.approx(1.6)
    assert first[1:3] == pytest.approx([0.2, 0.0], abs=1e-9)
    assert first[3:5] == pytest.approx([2.0, 90.0])
    assert first[5:7] == pytest.approx([1e-3, 0.0], abs=1e-9)
    assert first[7:9] == pytest.approx([0.5, 0.0], abs=1e-9)
    third = [float(word) for word in data[2]]
    assert abs(third[4]) == pytest.approx(180.0)


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def test_wrong_shape_fails(tmp_path):
    with pytest.raises(MeasurementError, match="shape"):
        write_touchstone(tmp_path / "bad.s2p", FREQ, known_s()[:2])


def test_unsorted_frequencies_fail(tmp_path):
    with pytest.raises(MeasurementError, match="increasing"):
        write_touchstone(tmp_path / "bad.s2p", FREQ[::-1], known_s())


def test_nan_fails(tmp_path):
    s = known_s()
    s[1, 1, 0] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        write_touchstone(tmp_path / "bad.s2p", FREQ, s)


@pytest.mark.parametrize("text", [
    "",
    "# GHZ S MA R 100\n",
    "2.0 0.1 0 1 0 0.1 0 0.1 0\n# GHZ S MA R 100\n",
    "# HZ S MA R 100\n2.0 0.1 0 1 0 0.1 0 0.1 0\n",
    "# GHZ S RI R 100\n2.0 0.1 0 1 0 0.1 0 0.1 0\n",
    "# GHZ S MA R 100\n2.0 0.1 0 1 0 0.1 0 0.1\n",
    "# GHZ S MA R 100\n2.0 0.1 0 1 0 0.1 0 0.1 x\n",
])
def test_garbled_file_fails(tmp_path, text):
    path = tmp_path / "garbled.s2p"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        read_touchstone(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        read_touchstone(tmp_path / "absent.s2p")


# ------------------------------------------------------------------------------
# Files of every code from a sparam folder
# ------------------------------------------------------------------------------

def test_every_code_from_a_run_folder(tmp_path):
    folder = tmp_path / "tt"
    folder.mkdir()
    write_sparam(folder)
    (folder / "cells.spice").write_text("* The cells of bench sparam\n* gm_array, extracted by the project\n")
    output = tmp_path / "touchstone"
    assert touchstone_files.main([str(folder), str(output)]) == 0

    files = sorted(path.name for path in output.iterdir())
    assert files == [f"jewelstep_pga_code{code:02d}.s2p" for code in range(18)]
    freq, s, z0 = read_touchstone(output / "jewelstep_pga_code06.s2p")
    assert z0 == 100.0
    assert np.allclose(freq, SWEEP, rtol=1e-8)
    assert np.allclose(s, synthetic_s(6), rtol=1e-6, atol=1e-9)
    text = (output / "jewelstep_pga_code06.s2p").read_text()
    assert "corner tt" in text and "array extracted" in text


def test_run_folder_without_netlist_fails(tmp_path, capsys):
    folder = tmp_path / "tt"
    folder.mkdir()
    write_sparam(folder)
    assert touchstone_files.main([str(folder), str(tmp_path / "touchstone")]) == 1
    assert "cells.spice" in capsys.readouterr().err
