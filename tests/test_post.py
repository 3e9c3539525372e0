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


def write_enables(directory, codes, supply=1.2, state=0):
    prefix = f"state{state}_" if state else ""
    for code in codes:
        levels = {f"en{j}": [supply if on else 0.0] for j, on in enumerate(thermometer(code))}
        levels.update({f"tap{n}": [supply if n == state else 0.0] for n in range(3)})
        write_wrdata(directory / f"enables_{prefix}code{code:02d}.txt", "vdd", [supply], levels)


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
# Codes 9 and 17 in coarse states 1 and 2 take TAP_DB and TAP_DEG on top of
# their state-0 gain and phase, and their S11 rises 0.5 dB a state.

SWEEP     = np.logspace(8, 10, 35)
GAIN_DB   = {code: -14 + 1.5 * code + (0.3 if code == 6 else 0.0) for code in range(18)}
PHASE_DEG = {code: 178 + 0.4 * code - (3.0 if code >= 9 else 0.0) for code in range(18)}
TAP_DB    = {(1, 9): -13.40, (1, 17): -13.70, (2, 9): -27.25, (2, 17): -26.85}
TAP_DEG   = {(1, 9):   2.0,  (1, 17):  -1.5,  (2, 9):   4.0,  (2, 17):   1.0}
LEVELS    = [(state, code) for state in (1, 2) for code in (9, 17)]


def synthetic_s(code, freq=SWEEP, state=0):
    decades = np.log10(freq / 2e9)
    s21_db = GAIN_DB[code] + TAP_DB.get((state, code), 0.0) - 2.0 * decades
    s21_deg = PHASE_DEG[code] + TAP_DEG.get((state, code), 0.0) - 60.0 * decades
    s11_db = -20 + 0.1 * code + 0.5 * state + 8.0 * decades
    s = np.empty((len(freq), 2, 2), dtype=complex)
    s[:, 0, 0] = 10 ** (s11_db / 20) * np.exp(1j * np.radians(30 + 10 * decades))
    s[:, 0, 1] = 0.02 * np.exp(-1j * np.radians(100 * decades + 90))
    s[:, 1, 0] = 10 ** (s21_db / 20) * np.exp(1j * np.radians(s21_deg))
    s[:, 1, 1] = 0.3 - 0.1j
    return s


def write_two_port(directory, name, s):
    for port in range(2):
        incident = np.zeros((len(SWEEP), 2))
        incident[:, port] = 1
        reflected = s[:, :, port]
        voltage = math.sqrt(Z0) * (incident + reflected)
        current = (incident - reflected) / math.sqrt(Z0)
        write_wrdata(directory / f"sp_{name}_port{port + 1}.txt", "frequency", SWEEP,
                     {"v1": voltage[:, 0], "i1": current[:, 0],
                      "v2": voltage[:, 1], "i2": current[:, 1]})


def write_sparam(directory, supply=1.2):
    write_enables(directory, range(18), supply)
    for code in range(18):
        write_two_port(directory, f"code{code:02d}", synthetic_s(code))
    for state, code in LEVELS:
        write_enables(directory, [code], supply, state)
        write_two_port(directory, f"state{state}_code{code:02d}", synthetic_s(code, state=state))


def stability(s):
    """Lowest K and highest |Delta| of one synthetic two-port, written out."""
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    k = (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * abs(s12 * s21))
    return k.min(), abs(delta).max()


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
    k_lows, delta_highs = zip(*(stability(synthetic_s(code)) for code in range(18)))
    assert figures["k_min"] == pytest.approx(min(k_lows), rel=1e-5)
    assert figures["delta_max"] == pytest.approx(max(delta_highs), rel=1e-5)


def test_sparam_coarse_figures(tmp_path):
    write_sparam(tmp_path)
    result, figures = post("sparam", tmp_path)
    assert result.returncode == 0, result.stderr

    # taps against state 0, and their distance from 13.5 dB a state
    assert figures["tap_state1_code09_db"] == pytest.approx(-13.40, abs=1e-4)
    assert figures["tap_state1_code17_db"] == pytest.approx(-13.70, abs=1e-4)
    assert figures["tap_state2_code09_db"] == pytest.approx(-27.25, abs=1e-4)
    assert figures["tap_state2_code17_db"] == pytest.approx(-26.85, abs=1e-4)
    assert figures["coarse_tap_error_db"] == pytest.approx(0.25, abs=1e-4)
    assert figures["gain_state2_code17_db"] == pytest.approx(11.5 - 26.85, abs=1e-4)

    # Code 17 of state 1 (-2.20 dB) up to code 9 of state 0 (-0.50 dB), and
    # code 17 of state 2 (-15.35 dB) up to code 9 of state 1 (-13.90 dB).
    assert figures["junction_step_min_db"] == pytest.approx(1.45, abs=1e-4)
    assert figures["junction_step_max_db"] == pytest.approx(1.70, abs=1e-4)

    # 178.6 deg against 180.3 deg, and 180.6 deg against 182.8 deg
    assert figures["junction_phase_step_max_deg"] == pytest.approx(2.2, abs=1e-4)

    # spans from code 9 to 17 of 12.0, 11.7 and 12.4 dB in states 0 to 2;
    # tap errors +0.10 and -0.20 dB in state 1, -0.25 and +0.15 dB in state 2
    assert figures["span_min_db"] == pytest.approx(11.7, abs=1e-4)
    assert figures["span_max_db"] == pytest.approx(12.4, abs=1e-4)
    assert figures["tap_difference_max_db"] == pytest.approx(0.35, abs=1e-4)

    # state 2 code 17 has the highest S11, at the band's top
    assert figures["coarse_s11_max_db"] == pytest.approx(-17.3 + 8.0 * math.log10(1.2), abs=1e-4)
    assert figures["s11_max_db"] == pytest.approx(-18.3 + 8.0 * math.log10(1.2), abs=1e-4)

    k_lows, delta_highs = zip(*(stability(synthetic_s(code, state=state)) for state, code in LEVELS))
    assert figures["coarse_k_min"] == pytest.approx(min(k_lows), rel=1e-5)
    assert figures["coarse_delta_max"] == pytest.approx(max(delta_highs), rel=1e-5)
    assert figures["coarse_k_min"] > figures["k_min"]


def test_sparam_missing_state_sweep_fails(tmp_path):
    write_sparam(tmp_path)
    (tmp_path / "sp_state2_code17_port1.txt").unlink()
    assert_fails(*post("sparam", tmp_path), "sp_state2_code17_port1.txt: file is missing")


def test_sparam_missing_state_enables_fails(tmp_path):
    write_sparam(tmp_path)
    (tmp_path / "enables_state1_code09.txt").unlink()
    assert_fails(*post("sparam", tmp_path), "no enables file for state 1 code 09")


def test_sparam_wrong_tap_fails(tmp_path):
    write_sparam(tmp_path)
    write_enables(tmp_path, [17], state=1)
    (tmp_path / "enables_state1_code17.txt").rename(tmp_path / "enables_state2_code17.txt")
    assert_fails(*post("sparam", tmp_path), "tap1 is high but state 2 wants it low")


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
    levels.update(en2=[0.55], tap0=[1.2], tap1=[0.0], tap2=[0.0])
    write_wrdata(tmp_path / "enables_code03.txt", "vdd", [1.2], levels)
    assert_fails(*post("sparam", tmp_path), "en2 = 0.55 V is not within 10 %")


# ------------------------------------------------------------------------------
# junction
# ------------------------------------------------------------------------------
# The four levels either side of the junctions, from the synthetic two-ports
# above: code 17 of state 1 (-2.20 dB) up to code 9 of state 0 (-0.50 dB), and
# code 17 of state 2 (-15.35 dB) up to code 9 of state 1 (-13.90 dB).

JUNCTION_LEVELS = [(0, 9), (1, 9), (1, 17), (2, 17)]


def write_junction(directory, swap=False):
    for state, code in JUNCTION_LEVELS:
        write_enables(directory, [code], state=state)
        write_two_port(directory, f"state{state}_code{code:02d}" if state else f"code{code:02d}",
                       synthetic_s(code, state=state))
    if swap:
        for port in (1, 2):
            swap_files(directory / f"sp_code09_port{port}.txt", directory / f"sp_state1_code09_port{port}.txt")


def test_junction_figures(tmp_path):
    write_junction(tmp_path)
    result, figures = post("junction", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["junction_step_min_db"] == pytest.approx(1.45, abs=1e-4)
    assert figures["junction_step_max_db"] == pytest.approx(1.70, abs=1e-4)
    assert figures["junction_state1_db"] == pytest.approx(1.70, abs=1e-4)
    assert figures["junction_state2_db"] == pytest.approx(1.45, abs=1e-4)


def test_junction_levels_in_the_other_order(tmp_path):
    # state 0 and state 1 code 9 written into each other's files
    write_junction(tmp_path, swap=True)
    result, figures = post("junction", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["junction_state1_db"] == pytest.approx(-13.90 + 2.20, abs=1e-4)
    assert figures["junction_state2_db"] == pytest.approx(-0.50 + 15.35, abs=1e-4)
    assert figures["junction_step_min_db"] == pytest.approx(-11.70, abs=1e-4)
    assert figures["junction_step_max_db"] == pytest.approx(14.85, abs=1e-4)


def test_junction_missing_level_fails(tmp_path):
    write_junction(tmp_path)
    (tmp_path / "sp_state2_code17_port2.txt").unlink()
    assert_fails(*post("junction", tmp_path), "sp_state2_code17_port2.txt: file is missing")


def test_junction_garbled_sweep_fails(tmp_path):
    write_junction(tmp_path)
    path = tmp_path / "sp_state1_code09_port1.txt"
    lines = path.read_text().splitlines()
    lines[4] = lines[4].replace("e", "q", 1)
    path.write_text("\n".join(lines))
    assert_fails(*post("junction", tmp_path), "sp_state1_code09_port1.txt: line 5 column 1")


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
# decoder's delay, and vcas and vocm then relax with a 1 ns time constant. A
# window's level is its coarse word, clamped to 2, with its code clamped to 17.
# The references fall 13.2 dB a state, so a window measured against the wrong
# state is off by at least 13 dB.

WHOLE_CODES  = [4, 17, 0, 31, 9, 13]
WHOLE_COARSE = [0, 1, 0, 2, 3, 0]
WHOLE_LEVELS = [(min(word, 2), min(code, 17)) for word, code in zip(WHOLE_COARSE, WHOLE_CODES)]
ERROR_DB     = [0.10, -0.30, 0.20, 0.05, -0.60, 0.00]


def reference_db(state, code):
    return -12 + 1.5 * code - 13.2 * state


def write_reference(directory, state, code, offset_db=0.0):
    prefix = f"state{state}_" if state else ""
    freq = np.array([1.9e9, 2e9, 2.1e9])
    vin = np.full(3, 0.1 + 0.02j)
    gain = 10 ** ((reference_db(state, code) + offset_db) / 20) * np.exp(-1j * np.radians([50, 60, 70]))
    write_wrdata(directory / f"whole_ref_{prefix}code{code:02d}.txt", "frequency", freq,
                 {"vin": vin, "vout": vin * gain})


def write_whole(directory, vocm_mv=(-30.0,) * 6, vcas_mv=(4.0,) * 6, bumps_db=(0.0,) * 6):
    """bumps_db[i] lifts the output for 0.5 ns from 0.5 ns after edge i."""
    for state, code in sorted(set(WHOLE_LEVELS)):
        write_enables(directory, [code], state=state)
        write_reference(directory, state, code)

    stop = 5e-9 * len(WHOLE_CODES) + 1e-9
    time = uneven_time(stop)
    delayed = np.clip(((time - 1.2e-9) // 5e-9).astype(int), 0, len(WHOLE_CODES) - 1)
    gain_db = np.array([reference_db(*level) + error for level, error in zip(WHOLE_LEVELS, ERROR_DB)])
    since = time - 1e-9 - 5e-9 * delayed
    bump = np.where((since >= 0.5e-9) & (since < 1e-9), np.asarray(bumps_db)[delayed], 0.0)
    vin = 0.03 * np.sin(2 * math.pi * TONE * time)
    vout = 10 ** ((gain_db[delayed] + bump) / 20) * 0.03 * np.sin(2 * math.pi * TONE * time + 1.0)
    relax = np.exp(-(time - 1.2e-9 - 5e-9 * delayed) / 1e-9)
    states = np.array([min(word, 2) for word in WHOLE_COARSE])[delayed]
    states[time < 1.2e-9] = 2
    write_wrdata(directory / "whole_tran.txt", "time", time, {
        "vin": vin, "vout": vout,
        "ivdd": 0.020 + 0.002 * np.sin(2 * math.pi * TONE * time),
        "ivddd": 0.002 * time / stop,
        "vcas": 0.62 + 1e-3 * np.asarray(vcas_mv)[delayed] * relax,
        "vocm": 0.55 + 1e-3 * np.asarray(vocm_mv)[delayed] * relax,
        **{f"tap{tap}": np.where(states == tap, 1.2, 0.0) for tap in range(3)},
    })

    log = ["tone 2e+09"]
    for index, code in enumerate(WHOLE_CODES):
        start = 1e-9 + 5e-9 * index
        log += [f"edge {index} {start:g}", f"window {index} {code} {start + 2e-9:g} {start + 5e-9:g}"]
    log += [f"coarse {index} {word}" for index, word in enumerate(WHOLE_COARSE)]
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


@pytest.mark.parametrize("coarse_bump", [1, 5])
def test_whole_envelope_rows_read_coarse_changes(tmp_path, coarse_bump):
    # A 3 dB bump after a coarse change that raises the gain reaches the
    # coarse rows. The data's own steps blur the bump's 0.5 ns by a few
    # picoseconds, hence the 0.2 dB tolerance. A 10 dB hole
    # after window 4's change, which only moves the word from 2 to its clamp
    # 3, is printed for its window alone.
    bumps = [0.0] * 6
    bumps[coarse_bump], bumps[4] = 3.0, -10.0
    write_whole(tmp_path, bumps_db=bumps)
    result, figures = post("whole", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["coarse_overshoot_max_db"] == pytest.approx(3.0, abs=0.2)
    assert figures[f"w{coarse_bump}_overshoot_db"] == pytest.approx(3.0, abs=0.2)
    assert figures["w4_dip_db"] == pytest.approx(10.0, abs=0.2)
    assert figures["coarse_dip_max_db"] < 0.05
    assert figures["coarse_settle_max_db"] == pytest.approx(0.0, abs=0.01)
    assert figures["coarse_pin_departure_max_db"] == pytest.approx(0.0, abs=0.01)


def test_whole_tap_select_not_settled_fails(tmp_path):
    write_whole(tmp_path)
    path = tmp_path / "whole_tran.txt"
    lines = path.read_text().splitlines()
    names = lines[0].split()
    rows = [line.split() for line in lines[1:] if line.strip()]
    column = names.index("tap1")
    for row in rows:
        if 12.5e-9 <= float(row[0]) <= 14.5e-9:
            row[column] = "6.0e-01"
    path.write_text("\n".join([lines[0]] + [" " + " ".join(row) for row in rows]) + "\n")
    assert_fails(*post("whole", tmp_path), "tap1 = 0.6 V 2 ns after edge 2")


def test_whole_missing_reference_fails(tmp_path):
    write_whole(tmp_path)
    (tmp_path / "whole_ref_code13.txt").unlink()
    assert_fails(*post("whole", tmp_path), "whole_ref_code13.txt: file is missing")


def test_whole_reference_is_the_level(tmp_path):
    # State-0 references of codes 17 and 9 that no window has, 5 dB off, must
    # be left alone by windows 1, 3 and 4, which are in states 1 and 2.
    write_whole(tmp_path)
    write_enables(tmp_path, [9, 17])
    write_reference(tmp_path, 0, 17, offset_db=5.0)
    write_reference(tmp_path, 0, 9, offset_db=5.0)
    result, figures = post("whole", tmp_path)
    assert result.returncode == 0, result.stderr
    for index in (1, 3, 4):
        assert figures[f"amp_error_w{index}_db"] == pytest.approx(ERROR_DB[index], abs=2e-3)


def test_whole_word_3_is_state_2(tmp_path):
    # Window 4 has word 3 and code 9, so it is measured against state 2 code 9.
    write_whole(tmp_path)
    write_reference(tmp_path, 2, 9, offset_db=1.0)
    result, figures = post("whole", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["amp_error_w4_db"] == pytest.approx(ERROR_DB[4] - 1.0, abs=2e-3)
    assert figures["amp_error_db"] == pytest.approx(1.60, abs=2e-3)

    (tmp_path / "whole_ref_state2_code09.txt").unlink()
    assert_fails(*post("whole", tmp_path), "whole_ref_state2_code09.txt: file is missing")


def test_whole_missing_state_reference_fails(tmp_path):
    write_whole(tmp_path)
    (tmp_path / "whole_ref_state1_code17.txt").unlink()
    assert_fails(*post("whole", tmp_path), "whole_ref_state1_code17.txt: file is missing")


def test_whole_missing_state_enables_fails(tmp_path):
    write_whole(tmp_path)
    (tmp_path / "enables_state2_code17.txt").unlink()
    assert_fails(*post("whole", tmp_path), "no enables file for state 2 code 17")


def test_whole_missing_coarse_fails(tmp_path):
    write_whole(tmp_path)
    log = tmp_path / "run.log"
    log.write_text(log.read_text().replace("coarse 2 ", "coarse_ 2 "))
    assert_fails(*post("whole", tmp_path), "no 'coarse' line for window(s) [2]")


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
# changes
# ------------------------------------------------------------------------------
# Edges at 1, 4, 9 and 14 ns load state 1 code 17, state 0 code 9, state 1
# code 17 and state 0 code 0 from reset's state 2 code 0. Each level holds
# from 0.2 ns after its edge; overshoot_db[i] lifts the output for 0.5 ns from
# 0.3 ns after edge i, and pin_db[i] lowers the pin for the same time.

CHANGE_EDGES = [1e-9, 4e-9, 9e-9, 14e-9]
CHANGE_WORDS = [(1, 17), (0, 9), (1, 17), (0, 0)]


def write_changes(directory, overshoot_db=(0.0,) * 4, pin_db=(0.0,) * 4):
    stop = 19e-9
    time = uneven_time(stop)
    levels = [reference_db(2, 0)] + [reference_db(*word) for word in CHANGE_WORDS]
    index = np.searchsorted(np.array(CHANGE_EDGES) + 0.2e-9, time, side="right")
    since = time - np.array([0.0] + CHANGE_EDGES)[index]
    pulse = (index > 0) & (since >= 0.5e-9) & (since < 1e-9)
    lift = np.where(pulse, np.array([0.0, *overshoot_db])[index], 0.0)
    drop = np.where(pulse, np.array([0.0, *pin_db])[index], 0.0)
    states = np.array([2] + [state for state, _ in CHANGE_WORDS])[index]
    vin = 10 ** (-drop / 20) * 0.03 * np.sin(2 * math.pi * TONE * time)
    vout = 10 ** ((np.array(levels)[index] + lift) / 20) * 0.03 * np.sin(2 * math.pi * TONE * time + 0.5)
    write_wrdata(directory / "changes_tran.txt", "time", time, {
        "vin": vin, "vout": vout,
        **{f"tap{tap}": np.where(states == tap, 1.2, 0.0) for tap in range(3)},
    })
    stops = CHANGE_EDGES[1:] + [stop]
    log = ["tone 2e+09"]
    for number, (edge, end, (state, code)) in enumerate(zip(CHANGE_EDGES, stops, CHANGE_WORDS)):
        log += [f"edge {number} {edge:g}", f"window {number} {code} {edge:g} {end:g}",
                f"coarse {number} {state}"]
    (directory / "run.log").write_text("\n".join(log) + "\n")


def test_changes_clean(tmp_path):
    write_changes(tmp_path)
    result, figures = post("changes", tmp_path)
    assert result.returncode == 0, result.stderr
    for name in ("overshoot_max_db", "pin_departure_max_db", "settle_max_db", "dip_max_db"):
        assert figures[name] == pytest.approx(0.0, abs=0.02)


@pytest.mark.parametrize("worst", [0, 1])
def test_changes_take_the_worst_change(tmp_path, worst):
    # overshoot of 4 dB and pin drop of 2 dB on one change that raises the
    # gain, smaller elsewhere
    overshoot, pin = [0.5, 1.0, 0.8, 0.5], [0.3, 0.4, 0.2, 0.1]
    overshoot[worst], pin[worst] = 4.0, 2.0
    write_changes(tmp_path, overshoot, pin)
    result, figures = post("changes", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["overshoot_max_db"] == pytest.approx(4.0, abs=0.2)
    assert figures["pin_departure_max_db"] == pytest.approx(2.0, abs=0.2)
    assert figures[f"change{worst}_overshoot_db"] == pytest.approx(4.0, abs=0.2)


def test_changes_garbled_transient_fails(tmp_path):
    write_changes(tmp_path)
    path = tmp_path / "changes_tran.txt"
    lines = path.read_text().splitlines()
    lines[200] = lines[200].replace("e-", "x-", 1)
    path.write_text("\n".join(lines))
    assert_fails(*post("changes", tmp_path), "line 201 column 1 (time): cannot parse")


def test_changes_missing_coarse_fails(tmp_path):
    write_changes(tmp_path)
    log = tmp_path / "run.log"
    log.write_text(log.read_text().replace("coarse 2 ", "coarse_ 2 "))
    assert_fails(*post("changes", tmp_path), "no 'edge' or 'coarse' line for window(s) [2]")


def test_changes_wrong_tap_fails(tmp_path):
    # The log says state 0 after edge 1 while the taps stay on state 1.
    write_changes(tmp_path)
    log = tmp_path / "run.log"
    log.write_text(log.read_text().replace("coarse 1 0", "coarse 1 1"))
    assert_fails(*post("changes", tmp_path), "2 ns after edge 1")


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
# ladder
# ------------------------------------------------------------------------------
# Nine points from 1.6 to 2.4 GHz, with x running from -1 to 1 across them.
# State s sits 13.5 s dB plus its tap error below state 0 at the gates.
# The summing node is 1e-4 S in parallel with SWITCH_FF[s], fed through 1 kohm
# from 1 V, and the off path lets through 42 dB less than the on path.

LADDER_FREQ = np.linspace(1.6e9, 2.4e9, 9)
SWITCH_FF   = {0: 80.0, 1: 95.0, 2: 88.0}
PATH_ON     = 0.45 - 0.1j


def write_ladder(directory, path_hz=2.4e9):
    x = (LADDER_FREQ - 2e9) / 0.4e9
    error_db = {0: 0.0, 1: 0.12 + 0.05 * x ** 2, 2: -0.20 + 0.08 * x}
    for state in (0, 1, 2):
        gate_db = 6.0 - 0.3 * x - 13.5 * state - error_db[state]
        vgate = 10 ** (gate_db / 20) * np.exp(-1j * (0.2 + 0.1 * state + 0.4 * x))
        admittance = 1e-4 + 2j * math.pi * LADDER_FREQ * SWITCH_FF[state] * 1e-15
        vdrive = np.full(len(LADDER_FREQ), 1.0 + 0.0j)
        write_wrdata(directory / f"ladder_state{state}.txt", "frequency", LADDER_FREQ,
                     {"vgate": vgate, "vsum": vdrive / (1 + 1e3 * admittance), "vdrive": vdrive})
    off = PATH_ON * 10 ** (-42 / 20) * np.exp(0.7j)
    for state, vload in ((0, PATH_ON), (1, off)):
        write_wrdata(directory / f"ladder_path{state}.txt", "frequency", [path_hz], {"vload": [vload]})


def test_ladder_figures(tmp_path):
    write_ladder(tmp_path)
    result, figures = post("ladder", tmp_path)
    assert result.returncode == 0, result.stderr

    # errors at 2 GHz, spreads over the nine points
    assert figures["tap1_error_db"] == pytest.approx(0.12, abs=1e-6)
    assert figures["tap2_error_db"] == pytest.approx(-0.20, abs=1e-6)
    assert figures["tap_error_db"] == pytest.approx(0.20, abs=1e-6)
    assert figures["tap1_flatness_db"] == pytest.approx(0.05, abs=1e-6)
    assert figures["tap2_flatness_db"] == pytest.approx(0.16, abs=1e-6)
    assert figures["flatness_db"] == pytest.approx(0.16, abs=1e-6)

    assert figures["isolation_db"] == pytest.approx(42.0, abs=1e-6)

    for state, farad in SWITCH_FF.items():
        assert figures[f"switch_capacitance_state{state}_ff"] == pytest.approx(farad, rel=1e-6)
    assert figures["switch_capacitance_ff"] == pytest.approx(95.0, rel=1e-6)
    assert figures["switch_capacitance_spread_ff"] == pytest.approx(15.0, rel=1e-6)


def test_ladder_path_at_wrong_frequency_fails(tmp_path):
    write_ladder(tmp_path, path_hz=2.0e9)
    assert_fails(*post("ladder", tmp_path), "ladder_path0.txt: expected one point at 2.4e+09 Hz")


def test_ladder_path_with_two_points_fails(tmp_path):
    write_ladder(tmp_path)
    write_wrdata(tmp_path / "ladder_path1.txt", "frequency", [2.4e9, 2.5e9], {"vload": [4e-3 + 1e-3j] * 2})
    assert_fails(*post("ladder", tmp_path), "ladder_path1.txt: expected one point at 2.4e+09 Hz")


def test_ladder_state_on_another_grid_fails(tmp_path):
    write_ladder(tmp_path)
    data = (tmp_path / "ladder_state2.txt").read_text().replace("2.40000000e+09", "2.50000000e+09")
    (tmp_path / "ladder_state2.txt").write_text(data)
    assert_fails(*post("ladder", tmp_path), "ladder_state2.txt: frequency points differ")


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def test_unknown_bench_and_missing_folder(tmp_path):
    result, figures = post("distortion", tmp_path)
    assert result.returncode != 0 and "usage" in result.stderr and figures == {}
    result, figures = post("sparam", tmp_path / "absent")
    assert_fails(result, figures, "SIGNOFF_DIR is not set to a run folder")
