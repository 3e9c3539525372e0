# ==============================================================================
# test_noise.py -- standard noise figure from a .noise run
# ==============================================================================

import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from pga import MeasurementError
from pga.post import BOLTZMANN, noise_figure_db, noise_figures
from test_post import write_enables, write_wrdata

ROOT = Path(__file__).resolve().parents[1]
PAD  = ROOT / "tests" / "cases" / "noise" / "pad.sp"
FREQ = np.array([1.9e9, 2.0e9, 2.1e9])


def source_density(factor, kelvin=290.0, ohm=100.0):
    return np.full(3, math.sqrt(factor * 4 * BOLTZMANN * kelvin * ohm))


# ------------------------------------------------------------------------------
# Known densities
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("factor", [1.0, 2.0, 6.3])
def test_density_over_source_at_290_kelvin(tmp_path, factor):
    path = tmp_path / "noise_input.txt"
    write_wrdata(path, "frequency", FREQ, {"inoise_spectrum": source_density(factor)})
    assert noise_figure_db(path) == pytest.approx(10 * math.log10(factor), abs=1e-6)


def test_reference_is_290_kelvin_not_the_bench_temperature(tmp_path):
    path = tmp_path / "noise_input.txt"
    write_wrdata(path, "frequency", FREQ, {"inoise_spectrum": source_density(1.0, kelvin=358.15)})
    assert noise_figure_db(path) == pytest.approx(10 * math.log10(358.15 / 290), abs=1e-6)


def test_value_is_read_at_two_gigahertz(tmp_path):
    path = tmp_path / "noise_input.txt"
    density = source_density(1.0) * np.array([2.0, 1.0, 4.0])
    write_wrdata(path, "frequency", FREQ, {"inoise_spectrum": density})
    assert noise_figure_db(path) == pytest.approx(0.0, abs=1e-6)


# ------------------------------------------------------------------------------
# Garbled runs
# ------------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        noise_figure_db(tmp_path / "noise_input.txt")


def test_wrong_vector_fails(tmp_path):
    path = tmp_path / "noise_input.txt"
    write_wrdata(path, "frequency", FREQ, {"onoise_spectrum": source_density(1.0)})
    with pytest.raises(MeasurementError, match="inoise_spectrum"):
        noise_figure_db(path)


def test_zero_density_fails(tmp_path):
    path = tmp_path / "noise_input.txt"
    write_wrdata(path, "frequency", FREQ, {"inoise_spectrum": np.zeros(3)})
    with pytest.raises(MeasurementError, match="positive"):
        noise_figure_db(path)


def test_sweep_without_two_gigahertz_fails(tmp_path):
    path = tmp_path / "noise_input.txt"
    write_wrdata(path, "frequency", FREQ / 2, {"inoise_spectrum": source_density(1.0)})
    with pytest.raises(MeasurementError):
        noise_figure_db(path)


def test_bench_needs_its_enables(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDDD", "1.2")
    write_wrdata(tmp_path / "noise_input.txt", "frequency", FREQ,
                 {"inoise_spectrum": source_density(2.0)})
    with pytest.raises(MeasurementError, match="enables"):
        noise_figures(tmp_path)
    write_enables(tmp_path, [17])
    assert noise_figures(tmp_path) == [("nf_db", pytest.approx(10 * math.log10(2.0)))]


# ------------------------------------------------------------------------------
# ngspice case
# ------------------------------------------------------------------------------
# A matched 3 dB pad at T has a noise figure of 1 + T / 290 K, with the
# source moved to 290 K the same way as in the noise bench.

@pytest.mark.parametrize("celsius", [-40.0, 27.0, 85.0])
def test_matched_pad_in_ngspice(tmp_path, celsius):
    deck = PAD.read_text().replace(".control", f".temp {celsius}\n.control", 1)
    (tmp_path / "pad.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "pad.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    expected = 10 * math.log10(1 + (celsius + 273.15) / 290)
    assert noise_figure_db(tmp_path / "noise_input.txt") == pytest.approx(expected, abs=0.005)
