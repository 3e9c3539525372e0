# ==============================================================================
# test_rf.py -- S-matrix, stability, steps and compression point
# ==============================================================================

import math

import numpy as np
import pytest

from pga import MeasurementError
from pga.rf import (adjacent_steps, band_values, complex_at, dbm_from_amplitude,
                    output_impedance, p1db_output_dbm, rollet, s_matrix, wrap_degrees)

Z0 = 100.0


def excitations_from_s(s, z0=Z0):
    """Port voltages and currents of the two runs that give a known S (a = unit)."""
    runs = []
    for port in range(2):
        incident = np.zeros((len(s), 2), dtype=complex)
        incident[:, port] = 1
        reflected = np.einsum("fij,fj->fi", s, incident)
        voltage = math.sqrt(z0) * (incident + reflected)
        current = (incident - reflected) / math.sqrt(z0)
        runs.append({"v1": voltage[:, 0], "i1": current[:, 0],
                     "v2": voltage[:, 1], "i2": current[:, 1]})
    return runs


# ------------------------------------------------------------------------------
# Two-port
# ------------------------------------------------------------------------------

def test_series_resistor_from_circuit_currents():
    # Each run: 1 V source behind Z0 at the driven port, Z0 at the other, R in series.
    resistance = 100.0
    loop = 1.0 / (2 * Z0 + resistance)
    drive = {"v": np.array([1 - Z0 * loop]), "i": np.array([loop])}
    load = {"v": np.array([Z0 * loop]), "i": np.array([-loop])}
    run1 = {"v1": drive["v"], "i1": drive["i"], "v2": load["v"], "i2": load["i"]}
    run2 = {"v1": load["v"], "i1": load["i"], "v2": drive["v"], "i2": drive["i"]}

    s = s_matrix(run1, run2, Z0)[0]
    assert s == pytest.approx(np.array([[1 / 3, 2 / 3], [2 / 3, 1 / 3]]), abs=1e-12)
    k, delta = rollet(s[None])
    assert k[0] == pytest.approx(1.0)
    assert delta[0] == pytest.approx(-1 / 3)


def test_amplifier_s_matrix_k_and_delta():
    known = np.array([[[0.2, 0.05j], [3.0, -0.3]]])
    s = s_matrix(*excitations_from_s(known))
    assert s == pytest.approx(known, abs=1e-12)

    # Delta = -0.06 - 0.15j, K = (1 - 0.04 - 0.09 + 0.0261) / (2 * 0.15)
    k, delta = rollet(s)
    assert delta[0] == pytest.approx(-0.06 - 0.15j)
    assert k[0] == pytest.approx(0.8961 / 0.3)


def test_dependent_excitations_fail():
    known = np.array([[[0.2, 0.05], [3.0, -0.3]]])
    run1, _ = excitations_from_s(known)
    with pytest.raises(MeasurementError, match="not independent"):
        s_matrix(run1, run1)


def test_unilateral_k_undefined():
    with pytest.raises(MeasurementError, match="K is undefined"):
        rollet(np.array([[[0.1, 0.0], [2.0, 0.1]]]))


# ------------------------------------------------------------------------------
# Sweep interpolation
# ------------------------------------------------------------------------------

def test_output_impedance_with_the_load_capacitance_taken_off():
    freq = np.array([1e9, 2e9, 4e9])
    omega = 2 * np.pi * freq
    stage = 300.0 - 40.0j
    port = 1 / (1 / stage + 1j * omega * 200e-15)
    s22 = (port - Z0) / (port + Z0)
    assert output_impedance(s22, Z0, freq, 200e-15) == pytest.approx(np.full(3, stage))
    assert output_impedance(s22, Z0, freq) == pytest.approx(port)


def test_open_output_fails():
    with pytest.raises(MeasurementError, match="open"):
        output_impedance(np.array([0.2, 1.0]), Z0, np.array([1e9, 2e9]))


def test_complex_at_interpolates_db_and_phase_in_log_frequency():
    freq = np.array([1e9, 4e9])
    response = np.array([10 ** (0 / 20) * np.exp(1j * np.radians(170)),
                         10 ** (-12 / 20) * np.exp(1j * np.radians(-150))])
    magnitude_db, phase_deg = complex_at(freq, response, 2e9)
    assert magnitude_db == pytest.approx(-6.0)
    assert phase_deg == pytest.approx(190.0)


def test_band_values_adds_both_edges():
    freq = np.array([1e9, 2e9, 3e9])
    values = np.array([0.0, -10.0, 20.0])
    band = band_values(freq, values, 1.5e9, 2.5e9)
    low = -10 * math.log(1.5) / math.log(2)
    high = -10 + 30 * math.log(1.25) / math.log(1.5)
    assert sorted(band) == pytest.approx(sorted([low, -10.0, high]))


def test_band_outside_sweep_fails():
    freq = np.array([1e9, 2e9])
    with pytest.raises(MeasurementError, match="above the sweep"):
        band_values(freq, np.zeros(2), 1.6e9, 2.4e9)


def test_wrap_degrees():
    assert wrap_degrees([180, -180, 190, -190, 540, 0]) == pytest.approx([180, 180, -170, 170, 180, 0])


# ------------------------------------------------------------------------------
# Code steps
# ------------------------------------------------------------------------------

GAINS = {code: -14 + 1.5 * code for code in range(18)}
GAINS[6] += 0.3


def test_steps_in_either_order():
    forward = adjacent_steps(sorted(GAINS.items()))
    backward = adjacent_steps(sorted(GAINS.items(), reverse=True))
    shuffled = adjacent_steps({code: GAINS[code] for code in (9, 3, 17, 0, 6, 12, 1, 2, 4, 5,
                                                               7, 8, 10, 11, 13, 14, 15, 16)})
    assert forward == backward == shuffled
    steps = dict(forward)
    assert min(steps.values()) == pytest.approx(1.2) and min(steps, key=steps.get) == 7
    assert max(steps.values()) == pytest.approx(1.8) and max(steps, key=steps.get) == 6
    assert sorted(steps) == list(range(1, 18))


def test_steps_missing_or_duplicate_code_fails():
    pairs = sorted(GAINS.items())
    with pytest.raises(MeasurementError, match=r"code\(s\) \[4\] missing"):
        adjacent_steps([pair for pair in pairs if pair[0] != 4])
    with pytest.raises(MeasurementError, match="code 9 is given twice"):
        adjacent_steps(pairs + [(9, 0.0)])
    with pytest.raises(MeasurementError, match="unexpected"):
        adjacent_steps(pairs + [(18, 0.0)])


# ------------------------------------------------------------------------------
# Compression
# ------------------------------------------------------------------------------

def cubic_sweep(gain, step_db=0.5):
    """Input and output powers of y = gain (x - x^3/3) driven by sines below clipping.

    The fundamental of a sine of amplitude a is gain (a - a^3/4).
    """
    pin = np.arange(-30.0, 7.0, step_db)
    amplitude_in = np.sqrt(2 * Z0 * 1e-3 * 10 ** (pin / 10))
    assert amplitude_in.max() < 1
    amplitude_out = gain * (amplitude_in - amplitude_in ** 3 / 4)
    pout = 10 * np.log10(amplitude_out ** 2 / (2 * Z0) / 1e-3)
    return pin, pout


def cubic_p1db_dbm(gain):
    # 1 - a^2/4 = 10^(-1/20)
    amplitude = math.sqrt(4 * (1 - 10 ** (-1 / 20)))
    return dbm_from_amplitude(gain * amplitude * 10 ** (-1 / 20), Z0)


def test_p1db_of_cubic_amplifier():
    gain = 4.0
    pin, pout = cubic_sweep(gain)
    p1db, gain_small = p1db_output_dbm(pin, pout)
    assert gain_small == pytest.approx(20 * math.log10(gain), abs=0.01)
    assert p1db == pytest.approx(cubic_p1db_dbm(gain), abs=0.02)
    assert cubic_p1db_dbm(gain) == pytest.approx(14.42, abs=0.01)


@pytest.mark.parametrize("change, message", [
    (lambda pin, pout: (pin, pin + 12.0), "never falls by 1 dB"),
    (lambda pin, pout: (pin[::-1], pout[::-1]), "does not increase"),
    (lambda pin, pout: (pin[:3], pout[:3]), "at least 4"),
    (lambda pin, pout: (pin, np.where(pin > 0, np.nan, pout)), "NaN"),
    (lambda pin, pout: (pin[-8:], pout[-8:]), "does not start small-signal"),
])
def test_p1db_rejects_bad_sweeps(change, message):
    pin, pout = change(*cubic_sweep(4.0))
    with pytest.raises(MeasurementError, match=message):
        p1db_output_dbm(pin, pout)


def test_dbm_of_amplitude():
    assert dbm_from_amplitude(math.sqrt(0.2), 100) == pytest.approx(0.0)
    assert dbm_from_amplitude(1.0, 100) == pytest.approx(10 * math.log10(5))
    with pytest.raises(MeasurementError, match="not positive"):
        dbm_from_amplitude(0.0)
