# ==============================================================================
# test_post.py -- post scripts on synthesised bench folders
# ==============================================================================

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from pga.enables import thermometer

ROOT   = Path(__file__).resolve().parents[1]
CASES  = ROOT / "tests" / "cases"
TONE   = 2e9
PERIOD = 1 / TONE
Z0     = 100.0


# ------------------------------------------------------------------------------
# Bench folder helpers
# ------------------------------------------------------------------------------

def write_wrdata(path, scale_name, scale, vectors):
    """Write vectors as ngspice's wrdata does with wr_singlescale and wr_vecnames."""
    names, columns = [scale_name], [np.asarray(scale, dtype=float)]
    for name, values in vectors.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            columns += [values.real, values.imag]
        else:
            names.append(name)
            columns.append(values.astype(float))
    lines = [" " + " ".join(f"{name:<15}" for name in names)]
    lines += [" " + " ".join(f"{value: .8e}" for value in row) for row in np.column_stack(columns)]
    path.write_text("\n".join(lines) + "\n\n")


def swap_files(first, second):
    """Exchange the contents of two files, as a run that wrote each into the other."""
    text = first.read_text()
    first.write_text(second.read_text())
    second.write_text(text)


def write_enables(directory, codes, supply=1.2):
    for code in codes:
        levels = {f"en{j}": [supply if on else 0.0] for j, on in enumerate(thermometer(code))}
        write_wrdata(directory / f"enables_code{code:02d}.txt", "vdd", [supply], levels)


def post(bench, directory):
    environ = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environ.update(SIGNOFF_DIR=str(directory), SIGNOFF_VDD="1.2", SIGNOFF_VDDD="1.2",
                   SIGNOFF_CORNER="tt", SIGNOFF_TEMP="27")
    result = subprocess.run([sys.executable, "-m", "pga.post", bench], cwd=ROOT, env=environ,
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result, figures


def assert_fails(result, figures, message):
    assert result.returncode != 0
    assert message in result.stderr
    assert figures == {}


def uneven_time(stop, seed=3):
    steps = np.random.default_rng(seed).uniform(0.2, 1.8, int(stop / PERIOD * 120)) * PERIOD / 100
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(time[time < stop - PERIOD / 1000], stop)


# ------------------------------------------------------------------------------
# sparam
# ------------------------------------------------------------------------------
# Gains at 2 GHz step by 1.5 dB, except code 6, which sits 0.3 dB high. Every
# magnitude in dB and phase is linear in log frequency, so the interpolation
# between sweep points is exact. The phase wraps through 180 deg between codes.

SWEEP    = np.logspace(8, 10, 35)
GAIN_DB  = {code: -14 + 1.5 * code + (0.3 if code == 6 else 0.0) for code in range(18)}
PHASE_DEG = {code: 178 + 0.4 * code - (3.0 if code >= 9 else 0.0) for code in range(18)}


def synthetic_s(code, freq=SWEEP):
    decades = np.log10(freq / 2e9)
    s21_db = GAIN_DB[code] - 2.0 * decades
    s21_deg = PHASE_DEG[code] - 60.0 * decades
    s11_db = -20 + 0.1 * code + 8.0 * decades
    s = np.empty((len(freq), 2, 2), dtype=complex)
    s[:, 0, 0] = 10 ** (s11_db / 20) * np.exp(1j * np.radians(30 + 10 * decades))
    s[:, 0, 1] = 0.02 * np.exp(-1j * np.radians(100 * decades + 90))
    s[:, 1, 0] = 10 ** (s21_db / 20) * np.exp(1j * np.radians(s21_deg))
    s[:, 1, 1] = 0.3 - 0.1j
    return s


def write_sparam(directory):
    write_enables(directory, range(18))
    for code in range(18):
        s = synthetic_s(code)
        for port in range(2):
            incident = np.zeros((len(SWEEP), 2))
            incident[:, port] = 1
            reflected = s[:, :, port]
            voltage = math.sqrt(Z0) * (incident + reflected)
            current = (incident - reflected) / math.sqrt(Z0)
            write_wrdata(directory / f"sp_code{code:02d}_port{port + 1}.txt", "frequency", SWEEP,
                         {"v1": voltage[:, 0], "i1": current[:, 0],
                          "v2": voltage[:, 1], "i2": current[:, 1]})


def test_sparam_figures(tmp_path):
    write_sparam(tmp_path)
    result, figures = post("sparam", tmp_path)
    assert result.returncode == 0, result.stderr

    assert figures["gain_min_db"] == pytest.approx(GAIN_DB[17] - 2.0 * math.log10(1.2), abs=1e-4)
    assert figures["step_min_db"] == pytest.approx(1.2, abs=1e-4)
    assert figures["step_max_db"] == pytest.approx(1.8, abs=1e-4)
    assert figures["s11_max_db"] == pytest.approx(-18.3 + 8.0 * math.log10(1.2), abs=1e-4)
    assert figures["phase_step_max_deg"] == pytest.approx(2.6, abs=1e-4)
    assert figures["gain_code06_db"] == pytest.approx(-4.7, abs=1e-4)
    assert figures["phase_code05_deg"] == pytest.approx(-180.0, abs=1e-4) or \
        figures["phase_code05_deg"] == pytest.approx(180.0, abs=1e-4)
    assert figures["phase_code10_deg"] == pytest.approx(179.0, abs=1e-4)

    # Output impedance at 2 GHz from S22 = 0.3 - 0.1j, less the PA's 200 fF.
    # 2 GHz lies between sweep points, so the interpolation costs 0.1 %.
    port = Z0 * (1.3 - 0.1j) / (0.7 + 0.1j)
    stage = 1 / (1 / port - 2j * math.pi * 2e9 * 200e-15)
    assert figures["zout_real_ohm"] == pytest.approx(stage.real, rel=2e-3)
    assert figures["zout_imag_ohm"] == pytest.approx(stage.imag, rel=2e-3)

    # Stability figures, with K and Delta written out from the synthetic S.
    k_lows, delta_highs = [], []
    for code in range(18):
        s = synthetic_s(code)
        s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
        delta = s11 * s22 - s12 * s21
        k = (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * abs(s12 * s21))
        k_lows.append(k.min())
        delta_highs.append(abs(delta).max())
    assert figures["k_min"] == pytest.approx(min(k_lows), rel=1e-5)
    assert figures["delta_max"] == pytest.approx(max(delta_highs), rel=1e-5)


def test_sparam_missing_sweep_fails(tmp_path):
    write_sparam(tmp_path)
    (tmp_path / "sp_code11_port2.txt").unlink()
    assert_fails(*post("sparam", tmp_path), "sp_code11_port2.txt: file is missing")


def test_sparam_garbled_sweep_fails(tmp_path):
    write_sparam(tmp_path)
    path = tmp_path / "sp_code04_port1.txt"
    lines = path.read_text().splitlines()
    lines[7] = lines[7][:40]
    path.write_text("\n".join(lines))
    assert_fails(*post("sparam", tmp_path), "sp_code04_port1.txt: line 8 has 3 values under a header of 9 names")


def test_sparam_half_rail_enable_fails(tmp_path):
    write_sparam(tmp_path)
    levels = {f"en{j}": [1.2 if j <= 3 else 0.0] for j in range(18)}
    levels["en2"] = [0.55]
    write_wrdata(tmp_path / "enables_code03.txt", "vdd", [1.2], levels)
    assert_fails(*post("sparam", tmp_path), "en2 = 0.55 V is not within 10 %")


# ------------------------------------------------------------------------------
# compression
# ------------------------------------------------------------------------------
# A clipped cubic, vout = 4 (x - x^3/3) for |x| <= 1 and 8/3 sign(x) beyond, is
# driven in 1 dB steps of 3 ns, measured over the last 2 ns of each step.

def clipped_cubic(x):
    return np.where(np.abs(x) <= 1, x - x ** 3 / 3, np.sign(x) * 2 / 3)


def write_compression(directory, steps=30):
    write_enables(directory, [17])
    pin = -20.0 + np.arange(steps)
    amplitude = np.sqrt(2 * Z0 * 1e-3 * 10 ** (pin / 10))
    time = uneven_time(3e-9 * steps)
    step = np.minimum((time // 3e-9).astype(int), steps - 1)
    vin = amplitude[step] * np.sin(2 * math.pi * TONE * time + 0.4)
    write_wrdata(directory / "compression_tran.txt", "time", time,
                 {"vin": vin, "vout": 4 * clipped_cubic(vin) + 0.05})
    log = ["Circuit: * compression", "tone 2e+09"]
    log += [f"window {index} {3e-9 * index + 1e-9:g} {3e-9 * (index + 1):g}" for index in range(steps)]
    (directory / "run.log").write_text("\n".join(log) + "\n")
    return pin


def test_compression_figures(tmp_path):
    pin = write_compression(tmp_path)
    result, figures = post("compression", tmp_path)
    assert result.returncode == 0, result.stderr

    # 1 - a^2/4 = 10^(-1/20) for the cubic's fundamental a - a^3/4
    amplitude = math.sqrt(4 * (1 - 10 ** (-1 / 20)))
    p1db = 10 * math.log10((4 * amplitude * 10 ** (-1 / 20)) ** 2 / (2 * Z0) / 1e-3)
    assert figures["p1db_dbm"] == pytest.approx(p1db, abs=0.05)
    assert figures["gain_small_db"] == pytest.approx(20 * math.log10(4), abs=0.01)
    assert figures["pin_w0_dbm"] == pytest.approx(pin[0], abs=0.01)
    assert figures["pout_w0_dbm"] == pytest.approx(pin[0] + 12.04, abs=0.01)
    assert len([name for name in figures if name.startswith("pout_w")]) == len(pin)


def test_compression_without_tone_fails(tmp_path):
    write_compression(tmp_path)
    log = tmp_path / "run.log"
    log.write_text(log.read_text().replace("tone 2e+09", "tone"))
    assert_fails(*post("compression", tmp_path), "'tone' should hold 1 number")


def test_compression_short_sweep_fails(tmp_path):
    write_compression(tmp_path, steps=12)
    assert_fails(*post("compression", tmp_path), "gain never falls by 1 dB")


# ------------------------------------------------------------------------------
# whole
# ------------------------------------------------------------------------------
# Six windows of 5 ns. The transient gain of window i is its reference gain plus
# ERROR_DB[i]. Gain, vcas and vocm change 0.2 ns after each edge, as behind the
# decoder's delay, and vcas and vocm then relax with a 1 ns time constant.

WHOLE_CODES = [4, 17, 0, 31, 9, 13]
ERROR_DB    = [0.10, -0.30, 0.20, 0.05, -0.60, 0.00]
REF_DB      = {code: -12 + 1.5 * code for code in range(18)}


def write_whole(directory, vocm_mv=(-30.0,) * 6, vcas_mv=(4.0,) * 6):
    codes = sorted({min(code, 17) for code in WHOLE_CODES})
    write_enables(directory, codes)
    freq = np.array([1e9, 1.5e9, 2e9, 2.5e9])
    for code in codes:
        vin = np.full(4, 0.1 + 0.02j)
        gain = 10 ** (REF_DB[code] / 20) * np.exp(-1j * np.radians([40, 50, 60, 70]))
        write_wrdata(directory / f"whole_ref_code{code:02d}.txt", "frequency", freq,
                     {"vin": vin, "vout": vin * gain})

    stop = 5e-9 * len(WHOLE_CODES) + 1e-9
    time = uneven_time(stop)
    delayed = np.clip(((time - 1.2e-9) // 5e-9).astype(int), 0, len(WHOLE_CODES) - 1)
    gain_db = np.array([REF_DB[min(code, 17)] + error for code, error in zip(WHOLE_CODES, ERROR_DB)])
    vin = 0.03 * np.sin(2 * math.pi * TONE * time)
    vout = 10 ** (gain_db[delayed] / 20) * 0.03 * np.sin(2 * math.pi * TONE * time + 1.0)
    relax = np.exp(-(time - 1.2e-9 - 5e-9 * delayed) / 1e-9)
    write_wrdata(directory / "whole_tran.txt", "time", time, {
        "vin": vin, "vout": vout,
        "ivdd": 0.020 + 0.002 * np.sin(2 * math.pi * TONE * time),
        "ivddd": 0.002 * time / stop,
        "vcas": 0.62 + 1e-3 * np.asarray(vcas_mv)[delayed] * relax,
        "vocm": 0.55 + 1e-3 * np.asarray(vocm_mv)[delayed] * relax,
    })

    log = ["tone 2e+09"]
    for index, code in enumerate(WHOLE_CODES):
        start = 1e-9 + 5e-9 * index
        log += [f"edge {index} {start:g}", f"window {index} {code} {start + 2e-9:g} {start + 5e-9:g}"]
    (directory / "run.log").write_text("\n".join(log) + "\n")


def test_whole_figures(tmp_path):
    write_whole(tmp_path)
    result, figures = post("whole", tmp_path)
    assert result.returncode == 0, result.stderr

    assert figures["amp_error_db"] == pytest.approx(0.60, abs=2e-3)
    for index, error in enumerate(ERROR_DB):
        assert figures[f"amp_error_w{index}_db"] == pytest.approx(error, abs=2e-3)
    assert figures["idd_ma"] == pytest.approx(21.0, abs=0.01)

    settle = math.exp(-1.3) - math.exp(-4.8)
    for index in range(len(WHOLE_CODES)):
        assert figures[f"vcas_settle_w{index}_mv"] == pytest.approx(4.0 * settle, abs=1e-3)
        assert figures[f"vocm_settle_w{index}_mv"] == pytest.approx(-30.0 * settle, abs=1e-3)
    assert figures["vocm_settle_max_mv"] == pytest.approx(30.0 * settle, abs=1e-3)
    assert figures["vcas_settle_max_mv"] == pytest.approx(4.0 * settle, abs=1e-3)


@pytest.mark.parametrize("worst", [1, 4])
def test_whole_settling_takes_the_largest_departure(tmp_path, worst):
    vocm = [10.0, -20.0, 15.0, 5.0, -12.0, 8.0]
    vcas = [1.0, 2.0, -3.0, 0.5, 2.5, 1.5]
    vocm[worst], vcas[worst] = -70.0, -9.0
    write_whole(tmp_path, vocm, vcas)
    result, figures = post("whole", tmp_path)
    assert result.returncode == 0, result.stderr

    settle = math.exp(-1.3) - math.exp(-4.8)
    assert figures["vocm_settle_max_mv"] == pytest.approx(70.0 * settle, abs=1e-3)
    assert figures["vcas_settle_max_mv"] == pytest.approx(9.0 * settle, abs=1e-3)
    assert figures[f"vocm_settle_w{worst}_mv"] == pytest.approx(-70.0 * settle, abs=1e-3)


def test_whole_missing_reference_fails(tmp_path):
    write_whole(tmp_path)
    (tmp_path / "whole_ref_code17.txt").unlink()
    assert_fails(*post("whole", tmp_path), "whole_ref_code17.txt: file is missing")


def test_whole_missing_edge_fails(tmp_path):
    write_whole(tmp_path)
    log = tmp_path / "run.log"
    log.write_text(log.read_text().replace("edge 3 ", "edge_ 3 "))
    assert_fails(*post("whole", tmp_path), "no 'edge' line for window(s) [3]")


def test_whole_nan_current_fails(tmp_path):
    write_whole(tmp_path)
    path = tmp_path / "whole_tran.txt"
    lines = path.read_text().splitlines()
    fields = lines[100].split()
    fields[3] = "nan"
    lines[100] = " " + " ".join(fields)
    path.write_text("\n".join(lines))
    assert_fails(*post("whole", tmp_path), "line 101 column 4 (ivdd) is nan")


# ------------------------------------------------------------------------------
# cmfb_loop
# ------------------------------------------------------------------------------

def copy_tian_cases(directory):
    for path in sorted((CASES / "tian_loop").glob("tian_code*.txt")):
        (directory / path.name).write_text(path.read_text().split("\n", 1)[1])
    write_enables(directory, [0, 17])


def ideal_loop_margin(co):
    """Margin of the generated loop, from its equation on a dense grid."""
    freq = np.logspace(5, 11, 600001)
    h = 100 / (1 + 2j * math.pi * freq * 10e3 * co)
    zb = 100e3 / (1 + 2j * math.pi * freq * 100e3 * 1e-12)
    loop_gain = h * zb / (20e3 + zb)
    crossing = np.argmax(np.abs(loop_gain) < 1)
    return freq[crossing], 180 + math.degrees(np.angle(loop_gain[crossing]))


def test_cmfb_loop_figures(tmp_path):
    copy_tian_cases(tmp_path)
    result, figures = post("cmfb_loop", tmp_path)
    assert result.returncode == 0, result.stderr

    crossing00, margin00 = ideal_loop_margin(13e-15)
    crossing17, margin17 = ideal_loop_margin(40e-15)
    assert margin17 < margin00 - 10
    assert figures["phase_margin_code00_deg"] == pytest.approx(margin00, abs=0.2)
    assert figures["phase_margin_code17_deg"] == pytest.approx(margin17, abs=0.2)
    assert figures["phase_margin_deg"] == pytest.approx(margin17, abs=0.2)
    assert figures["unity_gain_mhz_code00"] == pytest.approx(crossing00 / 1e6, rel=2e-3)
    assert figures["unity_gain_mhz_code17"] == pytest.approx(crossing17 / 1e6, rel=2e-3)


def test_cmfb_loop_swapped_runs_fail(tmp_path):
    copy_tian_cases(tmp_path)
    swap_files(tmp_path / "tian_code17_v.txt", tmp_path / "tian_code17_i.txt")
    assert_fails(*post("cmfb_loop", tmp_path), "code 17: the voltage run does not hold vb - va at 1 V")


def test_cmfb_loop_without_enables_fails(tmp_path):
    copy_tian_cases(tmp_path)
    (tmp_path / "enables_code00.txt").unlink()
    assert_fails(*post("cmfb_loop", tmp_path), "no enables file for code(s) 00")


# ------------------------------------------------------------------------------
# vcas_loop
# ------------------------------------------------------------------------------
# A driver of gain -H(s) behind 2 kohm feeds a 50 pF load with 20 kohm to
# ground, and the load's voltage is fed back. The true loop gain is
# H Zb / (Ro + Zb).

VCAS_FREQ = np.logspace(3, 10, 141)


def vcas_driver(freq, gain, pole):
    return gain / (1 + 1j * freq / pole) / (1 + 1j * freq / 300e6)


def vcas_load(freq):
    return 20e3 / (1 + 2j * math.pi * freq * 20e3 * 50e-12)


def write_vcas_runs(directory, gain=40.0, pole=200e6, freq=VCAS_FREQ):
    h, zb, ro = vcas_driver(freq, gain, pole), vcas_load(freq), 2e3
    vb = -zb / (ro + zb * (1 + h))
    write_wrdata(directory / "tian_v.txt", "frequency", freq,
                 {"va": vb + 1, "vb": vb, "iprobe": vb / zb})
    vb = zb * ro / (ro + zb * (1 + h))
    write_wrdata(directory / "tian_i.txt", "frequency", freq,
                 {"va": vb, "vb": vb, "iprobe": -(1 + h) * vb / ro})


def ideal_vcas_loop(gain=40.0, pole=200e6):
    freq = np.logspace(3, 10, 700001)
    loop_gain = vcas_driver(freq, gain, pole) * vcas_load(freq) / (2e3 + vcas_load(freq))
    crossing = np.argmax(np.abs(loop_gain) < 1)
    return (freq[crossing], 180 + math.degrees(np.angle(loop_gain[crossing])),
            20 * math.log10(abs(loop_gain[0])))


def test_vcas_loop_figures(tmp_path):
    write_vcas_runs(tmp_path)
    result, figures = post("vcas_loop", tmp_path)
    assert result.returncode == 0, result.stderr

    crossing, margin, dc_db = ideal_vcas_loop()
    assert 30 < margin < 90
    assert figures["phase_margin_deg"] == pytest.approx(margin, abs=0.3)
    assert figures["unity_gain_mhz"] == pytest.approx(crossing / 1e6, rel=5e-3)
    assert figures["loop_gain_db"] == pytest.approx(dc_db, abs=0.01)
    assert figures["lowest_hz"] == pytest.approx(1e3)


def test_vcas_loop_swapped_runs_fail(tmp_path):
    write_vcas_runs(tmp_path)
    swap_files(tmp_path / "tian_v.txt", tmp_path / "tian_i.txt")
    assert_fails(*post("vcas_loop", tmp_path), "vcas: the voltage run does not hold vb - va at 1 V")


def test_vcas_loop_descending_sweep_fails(tmp_path):
    write_vcas_runs(tmp_path, freq=VCAS_FREQ[::-1])
    assert_fails(*post("vcas_loop", tmp_path), "scale frequency does not increase")


def test_vcas_loop_garbled_sweep_fails(tmp_path):
    write_vcas_runs(tmp_path)
    path = tmp_path / "tian_i.txt"
    lines = path.read_text().splitlines()
    lines[40] = lines[40][:30] + "x" + lines[40][31:]
    path.write_text("\n".join(lines))
    result, figures = post("vcas_loop", tmp_path)
    assert result.returncode != 0
    assert "tian_i.txt" in result.stderr
    assert figures == {}


def test_vcas_loop_without_crossing_fails(tmp_path):
    write_vcas_runs(tmp_path, gain=1e9, pole=1e9)
    assert_fails(*post("vcas_loop", tmp_path), "vcas: |T| never crosses 1")


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def test_unknown_bench_and_missing_folder(tmp_path):
    result, figures = post("distortion", tmp_path)
    assert result.returncode != 0 and "usage" in result.stderr and figures == {}
    result, figures = post("sparam", tmp_path / "absent")
    assert_fails(result, figures, "SIGNOFF_DIR is not set to a run folder")
