# ==============================================================================
# post.py -- figures of the sparam, compression, whole and loop benches
# ==============================================================================

import math
import os
import sys
from pathlib import Path

import numpy as np

from pga import MeasurementError
from pga.enables import HIGHEST_CODE, check_enables, decoder_supply
from pga.envelope import change_figures, read_change
from pga.loop import tian_loop_gain, unity_gain
from pga.ngspice_data import log_coarse, log_edges, log_tone, log_windows, read_log, read_wrdata
from pga.rf import (adjacent_steps, band_values, complex_at, dbm_from_amplitude,
                    interpolate_log, output_impedance, p1db_output_dbm, rollet,
                    s_matrix, wrap_degrees)
from pga.waveform import amplitude_in_window, sample_at, time_average

Z0           = 100.0
LOAD_OHM     = 100.0
LOAD_FARAD   = 200e-15
CODES        = range(HIGHEST_CODE + 1)
LOOP_CODES   = (0, HIGHEST_CODE)
CENTRE_HZ    = 2.0e9
BAND_HZ      = (1.6e9, 2.4e9)
STABILITY_HZ = (0.1e9, 10e9)
SETTLE_S     = 1.5e-9
BOLTZMANN    = 1.380649e-23
NOISE_KELVIN = 290.0

# coarse states: taps 13.5 dB apart, levels joined from code 17 to code 9
COARSE_STATES  = (0, 1, 2)
COARSE_STEP_DB = 13.5
JUNCTION_CODE  = 9
COARSE_CODES   = (JUNCTION_CODE, HIGHEST_CODE)


# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------

def read_sweep(path, columns):
    """An .ac result: frequency plus complex vectors."""
    data = read_wrdata(path, scale="frequency", columns=columns)
    for name in columns:
        if not np.iscomplexobj(data[name]):
            raise MeasurementError(f"{path}: vector {name} is real, an .ac result is complex")
    return data


def read_transient(path, columns):
    """A .tran result: time plus real vectors."""
    data = read_wrdata(path, scale="time", columns=columns)
    for name in columns:
        if np.iscomplexobj(data[name]):
            raise MeasurementError(f"{path}: vector {name} is complex, a transient is real")
    return data


def same_grid(first, second, path):
    if len(first) != len(second) or not np.allclose(first, second, rtol=1e-9, atol=0):
        raise MeasurementError(f"{path}: frequency points differ from its companion run")


# ------------------------------------------------------------------------------
# sparam
# ------------------------------------------------------------------------------

def two_port(directory, code, state=0):
    """Frequency and S-matrices of one code from its two excitation files."""
    runs = []
    prefix = f"state{state}_" if state else ""
    for port in (1, 2):
        path = Path(directory) / f"sp_{prefix}code{code:02d}_port{port}.txt"
        runs.append((path, read_sweep(path, ("v1", "i1", "v2", "i2"))))
    freq = runs[0][1]["frequency"]
    same_grid(freq, runs[1][1]["frequency"], runs[1][0])
    return freq, s_matrix(runs[0][1], runs[1][1], Z0)


def sparam_figures(directory):
    check_enables(directory, decoder_supply(), required_codes=CODES,
                  required_coarse=[(state, code) for state in COARSE_STATES[1:] for code in COARSE_CODES])

    gains, phases = {}, {}
    s11_peaks, k_lows, delta_highs = [], [], []
    gain_min = None
    for code in CODES:
        freq, s = two_port(directory, code)
        what = f"code {code:02d}"

        k, delta = rollet(s)
        s21_db = 20 * np.log10(np.abs(s[:, 1, 0]))
        s11_db = 20 * np.log10(np.abs(s[:, 0, 0]))

        gains[code], phases[code] = complex_at(freq, s[:, 1, 0], CENTRE_HZ, what)
        s11_peaks.append(band_values(freq, s11_db, *BAND_HZ, what).max())
        k_lows.append(band_values(freq, k, *STABILITY_HZ, what).min())
        delta_highs.append(band_values(freq, np.abs(delta), *STABILITY_HZ, what).max())
        if code == HIGHEST_CODE:
            gain_min = band_values(freq, s21_db, *BAND_HZ, what).min()
            zout = output_impedance(s[:, 1, 1], Z0, freq, LOAD_FARAD)
            zout_real = interpolate_log(freq, zout.real, CENTRE_HZ, what)
            zout_imag = interpolate_log(freq, zout.imag, CENTRE_HZ, what)

    steps = [step for _, step in adjacent_steps(gains, CODES)]
    phase_steps = [abs(wrap_degrees(step)) for _, step in adjacent_steps(phases, CODES)]

    figures = [
        ("gain_min_db",        gain_min),
        ("step_min_db",        min(steps)),
        ("step_max_db",        max(steps)),
        ("s11_max_db",         max(s11_peaks)),
        ("k_min",              min(k_lows)),
        ("delta_max",          max(delta_highs)),
        ("phase_step_max_deg", max(phase_steps)),
        ("zout_real_ohm",      zout_real),
        ("zout_imag_ohm",      zout_imag),
    ]
    figures += [(f"gain_code{code:02d}_db", gains[code]) for code in CODES]
    figures += [(f"phase_code{code:02d}_deg", float(wrap_degrees(phases[code]))) for code in CODES]
    return figures + coarse_figures(directory, gains, phases)


def junction_steps(levels):
    """Code 17 of state n up to code 9 of state n - 1, for each n, from a level -> value map."""
    return [levels[state - 1, JUNCTION_CODE] - levels[state, HIGHEST_CODE]
            for state in COARSE_STATES[1:]]


def junction_figures(directory):
    """Junction steps at 2 GHz from the four levels that join the states."""
    levels = [(state - 1, JUNCTION_CODE) for state in COARSE_STATES[1:]]
    levels += [(state, HIGHEST_CODE) for state in COARSE_STATES[1:]]
    check_enables(directory, decoder_supply(), required_codes=[JUNCTION_CODE],
                  required_coarse=[level for level in levels if level[0] > 0])
    gains = {}
    for state, code in levels:
        freq, s = two_port(directory, code, state)
        gains[state, code], _ = complex_at(freq, s[:, 1, 0], CENTRE_HZ, f"state {state} code {code:02d}")
    junctions = junction_steps(gains)
    figures = [("junction_step_min_db", min(junctions)), ("junction_step_max_db", max(junctions))]
    figures += [(f"junction_state{state}_db", step) for state, step in zip(COARSE_STATES[1:], junctions)]
    return figures


def coarse_figures(directory, gains, phases):
    """Codes 9 and 17 in the lower coarse states against the same codes in state 0."""
    level_gain = {(0, code): gains[code] for code in CODES}
    level_phase = {(0, code): phases[code] for code in CODES}
    s11_peaks, k_lows, delta_highs = [], [], []
    for state in COARSE_STATES[1:]:
        for code in COARSE_CODES:
            freq, s = two_port(directory, code, state)
            what = f"state {state} code {code:02d}"
            k, delta = rollet(s)
            s11_db = 20 * np.log10(np.abs(s[:, 0, 0]))
            level_gain[state, code], level_phase[state, code] = complex_at(freq, s[:, 1, 0], CENTRE_HZ, what)
            s11_peaks.append(band_values(freq, s11_db, *BAND_HZ, what).max())
            k_lows.append(band_values(freq, k, *STABILITY_HZ, what).min())
            delta_highs.append(band_values(freq, np.abs(delta), *STABILITY_HZ, what).max())

    taps, errors = [], []
    for state in COARSE_STATES[1:]:
        for code in COARSE_CODES:
            tap = level_gain[state, code] - level_gain[0, code]
            taps.append((f"tap_state{state}_code{code:02d}_db", tap))
            errors.append(abs(tap + COARSE_STEP_DB * state))

    # a tap's error against the one above it, and the span of each state
    tap_error = {0: {code: 0.0 for code in COARSE_CODES}}
    for state in COARSE_STATES[1:]:
        tap_error[state] = {code: level_gain[state, code] - level_gain[0, code] + COARSE_STEP_DB * state
                            for code in COARSE_CODES}
    differences = [abs(tap_error[state][code] - tap_error[state - 1][code])
                   for state in COARSE_STATES[1:] for code in COARSE_CODES]
    spans = [level_gain[state, HIGHEST_CODE] - level_gain[state, JUNCTION_CODE] for state in COARSE_STATES]

    junctions = junction_steps(level_gain)
    junction_phases = [abs(wrap_degrees(phase)) for phase in junction_steps(level_phase)]

    figures = [
        ("coarse_tap_error_db",          max(errors)),
        ("tap_difference_max_db",        max(differences)),
        ("span_min_db",                  min(spans)),
        ("span_max_db",                  max(spans)),
        ("junction_step_min_db",         min(junctions)),
        ("junction_step_max_db",         max(junctions)),
        ("coarse_s11_max_db",            max(s11_peaks)),
        ("coarse_k_min",                 min(k_lows)),
        ("coarse_delta_max",             max(delta_highs)),
        ("junction_phase_step_max_deg",  max(junction_phases)),
    ]
    figures += taps
    figures += [(f"gain_state{state}_code{code:02d}_db", level_gain[state, code])
                for state in COARSE_STATES[1:] for code in COARSE_CODES]
    return figures


# ------------------------------------------------------------------------------
# compression
# ------------------------------------------------------------------------------

def compression_figures(directory):
    check_enables(directory, decoder_supply())

    log_path = directory / "run.log"
    lines = read_log(log_path)
    tone = log_tone(lines, log_path)
    windows = log_windows(lines, path=log_path)
    data = read_transient(directory / "compression_tran.txt", ("vin", "vout"))
    time = data["time"]

    pin, pout = [], []
    for window in windows:
        span = (tone, window["start"], window["stop"])
        pin.append(dbm_from_amplitude(amplitude_in_window(time, data["vin"], *span), LOAD_OHM))
        pout.append(dbm_from_amplitude(amplitude_in_window(time, data["vout"], *span), LOAD_OHM))
    p1db, gain_small = p1db_output_dbm(pin, pout)

    figures = [("p1db_dbm", p1db), ("gain_small_db", gain_small)]
    for window, power_in, power_out in zip(windows, pin, pout):
        figures.append((f"pin_w{window['index']}_dbm", power_in))
        figures.append((f"pout_w{window['index']}_dbm", power_out))
    return figures


# ------------------------------------------------------------------------------
# whole
# ------------------------------------------------------------------------------

def reference_gain_db(path, tone):
    """20 log10 |vout/vin| at the sweep point that is exactly the tone."""
    data = read_sweep(path, ("vin", "vout"))
    match = np.flatnonzero(np.abs(data["frequency"] - tone) <= 1e-9 * tone)
    if len(match) != 1:
        raise MeasurementError(f"{path}: no sweep point at exactly {tone:.6g} Hz")
    point = match[0]
    return 20 * math.log10(abs(data["vout"][point] / data["vin"][point]))


def whole_figures(directory):
    log_path = directory / "run.log"
    lines = read_log(log_path)
    tone = log_tone(lines, log_path)
    windows = log_windows(lines, with_code=True, path=log_path)
    edges = log_edges(lines, log_path)
    missing = [window["index"] for window in windows if window["index"] not in edges]
    if missing:
        raise MeasurementError(f"{log_path}: no 'edge' line for window(s) {missing}")

    # Every window names its coarse word; state 3 is clamped to state 2.
    words = log_coarse(lines, log_path)
    missing = [window["index"] for window in windows if window["index"] not in words]
    if missing:
        raise MeasurementError(f"{log_path}: no 'coarse' line for window(s) {missing}")
    for window in windows:
        window["level"] = (min(words[window["index"]], COARSE_STATES[-1]), min(window["code"], HIGHEST_CODE))

    levels = sorted({window["level"] for window in windows})
    check_enables(directory, decoder_supply(),
                  required_codes=[code for state, code in levels if state == 0],
                  required_coarse=[level for level in levels if level[0] > 0])
    reference = {}
    for state, code in levels:
        prefix = f"state{state}_" if state else ""
        reference[state, code] = reference_gain_db(directory / f"whole_ref_{prefix}code{code:02d}.txt", tone)

    columns = ("vin", "vout", "ivdd", "ivddd", "vcas", "vocm", "tap0", "tap1", "tap2")
    data = read_transient(directory / "whole_tran.txt", columns)
    time = data["time"]
    check_taps_settled(data, windows, edges, words, decoder_supply(), log_path)
    changes = read_changes(data, tone, windows, edges)

    errors, settling = [], []
    for window in windows:
        span = (tone, window["start"], window["stop"])
        gain = 20 * math.log10(amplitude_in_window(time, data["vout"], *span)
                               / amplitude_in_window(time, data["vin"], *span))
        errors.append(gain - reference[window["level"]])
        settled = edges[window["index"]] + SETTLE_S
        settling.append([1e3 * (sample_at(time, data[name], settled)
                                - sample_at(time, data[name], window["stop"]))
                         for name in ("vcas", "vocm")])

    figures = [
        ("amp_error_db",       max(abs(error) for error in errors)),
        ("idd_ma",             1e3 * time_average(time, data["ivdd"] + data["ivddd"])),
        ("iddd_ua",            1e6 * time_average(time, data["ivddd"])),
        ("vocm_settle_max_mv", max(abs(vocm) for _, vocm in settling)),
        ("vcas_settle_max_mv", max(abs(vcas) for vcas, _ in settling)),
    ]
    for window, error, (vcas, vocm) in zip(windows, errors, settling):
        index = window["index"]
        figures += [(f"amp_error_w{index}_db", error),
                    (f"vcas_settle_w{index}_mv", vcas),
                    (f"vocm_settle_w{index}_mv", vocm)]

    # The envelope rows read the coarse changes; the fine ones are printed.
    # Reset leaves state 2 before the first edge.
    previous, coarse = COARSE_STATES[-1], {}
    for window in windows:
        state = window["level"][0]
        if state != previous:
            coarse[window["index"]] = changes[window["index"]]
        previous = state
    if not coarse:
        raise MeasurementError(f"{log_path}: no coarse change among the windows")
    figures += [(f"coarse_{name}", value) for name, value in change_figures(coarse)[:4]]
    figures += change_figures(changes, prefix="w")[4:]
    return figures


# ------------------------------------------------------------------------------
# changes
# ------------------------------------------------------------------------------

def read_changes(data, tone, windows, edges):
    """Envelope figures of every window's change, as index -> Change."""
    return {window["index"]: read_change(data["time"], data["vin"], data["vout"], tone,
                                         edges[window["index"]], window["stop"])
            for window in windows}


def changes_figures(directory):
    log_path = directory / "run.log"
    lines = read_log(log_path)
    tone = log_tone(lines, log_path)
    windows = log_windows(lines, with_code=True, path=log_path)
    edges = log_edges(lines, log_path)
    words = log_coarse(lines, log_path)
    missing = [window["index"] for window in windows
               if window["index"] not in edges or window["index"] not in words]
    if missing:
        raise MeasurementError(f"{log_path}: no 'edge' or 'coarse' line for window(s) {missing}")

    columns = ("vin", "vout", "tap0", "tap1", "tap2")
    data = read_transient(directory / "changes_tran.txt", columns)
    check_taps_settled(data, windows, edges, words, decoder_supply(), log_path)
    return change_figures(read_changes(data, tone, windows, edges))


def check_taps_settled(data, windows, edges, words, supply, path):
    """Each window's tap selects one-hot on its coarse word, 2 ns after its edge."""
    for window in windows:
        state = min(words[window["index"]], COARSE_STATES[-1])
        instant = edges[window["index"]] + 2e-9
        for tap in COARSE_STATES:
            value = sample_at(data["time"], data[f"tap{tap}"], instant)
            level = supply if tap == state else 0.0
            if abs(value - level) > 0.1 * supply:
                raise MeasurementError(
                    f"{path}: tap{tap} = {value:.4g} V 2 ns after edge {window['index']}, "
                    f"not within 10 % of {level:.4g} V")


# ------------------------------------------------------------------------------
# cmfb_loop
# ------------------------------------------------------------------------------

def tian_loop(voltage_path, current_path, what):
    """Frequency, loop gain, unity-gain frequency and phase margin of a Tian probe's two runs."""
    voltage_run = read_sweep(voltage_path, ("va", "vb", "iprobe"))
    current_run = read_sweep(current_path, ("va", "vb", "iprobe"))
    same_grid(voltage_run["frequency"], current_run["frequency"], current_path)
    loop_gain = tian_loop_gain(voltage_run, current_run, what)
    crossing, margin = unity_gain(voltage_run["frequency"], loop_gain, what)
    return voltage_run["frequency"], loop_gain, crossing, margin


def cmfb_loop_figures(directory):
    check_enables(directory, decoder_supply(), required_codes=LOOP_CODES)

    margins, crossings = {}, {}
    for code in LOOP_CODES:
        _, _, crossings[code], margins[code] = tian_loop(
            directory / f"tian_code{code:02d}_v.txt", directory / f"tian_code{code:02d}_i.txt",
            f"code {code:02d}")

    figures = [("phase_margin_deg", min(margins.values()))]
    for code in LOOP_CODES:
        figures += [(f"phase_margin_code{code:02d}_deg", margins[code]),
                    (f"unity_gain_mhz_code{code:02d}", crossings[code] / 1e6)]
    return figures


# ------------------------------------------------------------------------------
# noise
# ------------------------------------------------------------------------------

def noise_figure_db(path, source_ohm=Z0, frequency=CENTRE_HZ):
    """Standard noise figure from the input-referred density of a .noise run.

    The source must sit at 290 K in the deck, so its own density is 4kT0R.
    """
    data = read_wrdata(path, scale="frequency", columns=("inoise_spectrum",))
    density = data["inoise_spectrum"]
    if np.iscomplexobj(density) or np.any(density <= 0):
        raise MeasurementError(f"{path}: inoise_spectrum is not a positive real density")
    volts = interpolate_log(data["frequency"], density, frequency, str(path))
    return 10 * math.log10(volts ** 2 / (4 * BOLTZMANN * NOISE_KELVIN * source_ohm))


def noise_figures(directory):
    check_enables(directory, decoder_supply(), required_codes=(HIGHEST_CODE,))
    return [("nf_db", noise_figure_db(directory / "noise_input.txt"))]


# ------------------------------------------------------------------------------
# vcas_loop
# ------------------------------------------------------------------------------

def vcas_loop_figures(directory):
    freq, loop_gain, crossing, margin = tian_loop(directory / "tian_v.txt",
                                                  directory / "tian_i.txt", "vcas")
    return [("phase_margin_deg", margin),
            ("unity_gain_mhz",   crossing / 1e6),
            ("loop_gain_db",     20 * math.log10(abs(loop_gain[0]))),
            ("lowest_hz",        freq[0])]


# ------------------------------------------------------------------------------
# ladder
# ------------------------------------------------------------------------------

ISOLATION_HZ   = 2.4e9


def ladder_figures(directory):
    directory = Path(directory)
    runs = {}
    for state in COARSE_STATES:
        path = directory / f"ladder_state{state}.txt"
        runs[state] = read_sweep(path, ("vgate", "vsum", "vdrive"))
        same_grid(runs[0]["frequency"], runs[state]["frequency"], path)
    freq = runs[0]["frequency"]
    gate_db = {state: 20 * np.log10(np.abs(run["vgate"])) for state, run in runs.items()}

    figures, errors, spans = [], [], []
    for state in COARSE_STATES[1:]:
        error = gate_db[0] - gate_db[state] - COARSE_STEP_DB * state
        at_centre = interpolate_log(freq, error, CENTRE_HZ, f"state {state}")
        span = band_values(freq, error, *BAND_HZ, f"state {state}")
        errors.append(abs(at_centre))
        spans.append(span.max() - span.min())
        figures += [(f"tap{state}_error_db", at_centre), (f"tap{state}_flatness_db", spans[-1])]

    # summing node: 1 kohm from a 1 V drive into the node's own admittance
    capacitance = []
    for state, run in runs.items():
        admittance = (run["vdrive"] - run["vsum"]) / 1e3 / run["vsum"]
        susceptance = interpolate_log(freq, admittance.imag, CENTRE_HZ, f"state {state}")
        capacitance.append(susceptance / (2 * math.pi * CENTRE_HZ) * 1e15)
    figures += [(f"switch_capacitance_state{state}_ff", value)
                for state, value in zip(COARSE_STATES, capacitance)]

    paths = {}
    for state in (0, 1):
        path = directory / f"ladder_path{state}.txt"
        data = read_sweep(path, ("vload",))
        if len(data["frequency"]) != 1 or not np.isclose(data["frequency"][0], ISOLATION_HZ, rtol=1e-6):
            raise MeasurementError(f"{path}: expected one point at {ISOLATION_HZ:g} Hz")
        paths[state] = abs(data["vload"][0])
    if paths[1] <= 0:
        raise MeasurementError("off path load voltage is zero")

    figures += [
        ("tap_error_db",            max(errors)),
        ("flatness_db",             max(spans)),
        ("isolation_db",            20 * math.log10(paths[0] / paths[1])),
        ("switch_capacitance_ff",   max(capacitance)),
        ("switch_capacitance_spread_ff", max(capacitance) - min(capacitance)),
    ]
    return figures


# ------------------------------------------------------------------------------
# enables alone, for decks that print their own figures
# ------------------------------------------------------------------------------

def enables_figures(directory):
    codes = check_enables(directory, decoder_supply())
    return [("enable_files", float(len(codes)))]


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

BENCHES = {
    "sparam":      sparam_figures,
    "compression": compression_figures,
    "whole":       whole_figures,
    "changes":     changes_figures,
    "cmfb_loop":   cmfb_loop_figures,
    "noise":       noise_figures,
    "vcas_loop":   vcas_loop_figures,
    "enables":     enables_figures,
    "ladder":      ladder_figures,
    "junction":    junction_figures,
}


def run(bench, directory):
    """All figures of a bench as (name, value) pairs, every value finite."""
    figures = BENCHES[bench](Path(directory))
    for name, value in figures:
        if value is None or not math.isfinite(value):
            raise MeasurementError(f"figure {name} is {value}")
    return figures


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m pga.post {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    bench = argv[0]
    directory = os.environ.get("SIGNOFF_DIR")
    if not directory or not Path(directory).is_dir():
        print(f"{bench}: SIGNOFF_DIR is not set to a run folder", file=sys.stderr)
        return 1
    try:
        figures = run(bench, directory)
    except MeasurementError as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
