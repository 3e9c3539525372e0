#!/usr/bin/env python3
# ==============================================================================
# plots.py -- datasheet curves from a sign-off run
# ==============================================================================

import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from pga import MeasurementError
from pga.enables import HIGHEST_CODE
from pga.model import LEVELS, nominal_level_db
from pga.post import BAND_HZ, CODES, read_transient, two_port
from pga.rf import rollet
from pga.ngspice_data import log_coarse, log_windows, read_log
from pga.runs import (LIMITS, bench_figures, bench_folder, bound, decoder_supply_at,
                      load_corners, load_rows, sample_folders)

TYPICAL     = "tt"
STEP_DB     = 1.5
MAX_BYTES   = 150 * 1024
DPI         = 100
FREQ_TICKS  = (0.1, 0.2, 0.5, 1, 2, 5, 10)
MARKERS     = "osv^Dx"

plt.rcParams.update({
    "font.size":        8,
    "axes.grid":        True,
    "grid.linewidth":   0.4,
    "grid.alpha":       0.5,
    "lines.linewidth":  1.0,
    "legend.fontsize":  7,
    "legend.frameon":   False,
})


# ------------------------------------------------------------------------------
# Common axes
# ------------------------------------------------------------------------------

def frequency_axis(axes):
    axes.set_xscale("log")
    axes.set_xticks(FREQ_TICKS)
    axes.set_xticklabels([f"{tick:g}" for tick in FREQ_TICKS])
    axes.set_xlim(FREQ_TICKS[0], FREQ_TICKS[-1])
    axes.set_xlabel("Frequency (GHz)")
    axes.axvspan(BAND_HZ[0] / 1e9, BAND_HZ[1] / 1e9, color="0.85", alpha=0.6, lw=0)


def band_limit(axes, value, label):
    axes.plot([BAND_HZ[0] / 1e9, BAND_HZ[1] / 1e9], [value, value],
              color="tab:red", ls="--", lw=1.2, label=label)


def code_colours():
    return plt.get_cmap("viridis")(np.linspace(0, 0.95, len(CODES)))


def code_colourbar(figure, axes):
    mapping = plt.cm.ScalarMappable(cmap="viridis",
                                    norm=plt.Normalize(0, HIGHEST_CODE / 0.95))
    bar = figure.colorbar(mapping, ax=axes, pad=0.02, fraction=0.05)
    bar.set_ticks([0, 4, 8, 12, 17])
    bar.set_label("Code")


def typical_sweeps(run):
    folder = bench_folder(run, "sparam", TYPICAL)
    sweeps = {code: two_port(folder, code) for code in CODES}
    return folder, sweeps


# ------------------------------------------------------------------------------
# Gain against frequency
# ------------------------------------------------------------------------------

def plot_gain(run, corners, rows):
    folder, sweeps = typical_sweeps(run)
    bench_figures("sparam", folder, decoder_supply_at(TYPICAL, corners))

    figure, axes = plt.subplots(figsize=(6.0, 3.4))
    for code, colour in zip(CODES, code_colours()):
        freq, s = sweeps[code]
        axes.plot(freq / 1e9, 20 * np.log10(np.abs(s[:, 1, 0])), color=colour)
    frequency_axis(axes)
    band_limit(axes, bound(rows, "peak_gain", "min"), "Limit at code 17")
    axes.set_ylabel("Gain |S21| (dB)")
    axes.legend(loc="lower center")
    code_colourbar(figure, axes)
    return figure


# ------------------------------------------------------------------------------
# Step error against code
# ------------------------------------------------------------------------------

def step_errors(figures):
    gains = [figures[f"gain_code{code:02d}_db"] for code in CODES]
    return np.diff(gains) - STEP_DB


def plot_steps(run, corners, rows):
    codes = list(CODES)[1:]
    figure, axes = plt.subplots(figsize=(6.0, 3.4))

    largest = 0.7
    samples = sample_folders(run, "sparam", TYPICAL)
    for number, folder in enumerate(samples):
        figures = bench_figures("sparam", folder, decoder_supply_at(TYPICAL, corners))
        errors = step_errors(figures)
        largest = max(largest, np.abs(errors).max() + 0.1)
        label = f"{TYPICAL} mismatch, {len(samples)} samples" if number == 0 else None
        axes.plot(codes, errors, color="0.7", lw=0.6, label=label)

    for index, corner in enumerate(corners):
        folder = bench_folder(run, "sparam", corner)
        figures = bench_figures("sparam", folder, decoder_supply_at(corner, corners))
        errors = step_errors(figures)
        largest = max(largest, np.abs(errors).max() + 0.1)
        axes.plot(codes, errors, marker=MARKERS[index % len(MARKERS)], ms=4, mfc="none",
                  label=corner)

    for name, key in (("step_min", "min"), ("step_max", "max")):
        axes.axhline(bound(rows, name, key) - STEP_DB, color="tab:red", ls="--", lw=1.2,
                     label="Limits" if key == "min" else None)
    axes.set_xticks(codes)
    axes.set_xlim(codes[0] - 0.5, codes[-1] + 0.5)
    axes.set_ylim(-largest, largest)
    axes.set_xlabel("Code (step from the code below, 2 GHz)")
    axes.set_ylabel("Step error (dB)")
    axes.legend(loc="lower center", ncol=3)
    return figure


# ------------------------------------------------------------------------------
# Input match and stability
# ------------------------------------------------------------------------------

def plot_match(run, corners, rows):
    folder, sweeps = typical_sweeps(run)
    bench_figures("sparam", folder, decoder_supply_at(TYPICAL, corners))
    freq = sweeps[0][0]

    s11_db, k, delta = [], [], []
    for code in CODES:
        code_freq, s = sweeps[code]
        if len(code_freq) != len(freq) or not np.allclose(code_freq, freq, rtol=1e-9, atol=0):
            raise MeasurementError(f"{folder}: code {code:02d} is swept on other frequencies")
        code_k, code_delta = rollet(s)
        s11_db.append(20 * np.log10(np.abs(s[:, 0, 0])))
        k.append(code_k)
        delta.append(np.abs(code_delta))
    s11_db, k, delta = np.array(s11_db), np.array(k), np.array(delta)

    figure, (match, stability) = plt.subplots(1, 2, figsize=(7.5, 3.2))
    for number, trace in enumerate(s11_db):
        match.plot(freq / 1e9, trace, color="0.7", lw=0.5,
                   label="Each code" if number == 0 else None)
    match.plot(freq / 1e9, s11_db.max(axis=0), color="tab:blue", lw=1.4,
               label="Largest over the codes")
    frequency_axis(match)
    band_limit(match, bound(rows, "input_match", "max"), "Limit")
    match.set_ylabel("|S11| (dB)")
    match.legend(loc="lower left")

    stability.plot(freq / 1e9, k.min(axis=0), color="tab:blue", lw=1.4,
                   label="K, least over the codes")
    stability.plot(freq / 1e9, delta.max(axis=0), color="tab:orange", lw=1.4,
                   label="|Delta|, largest over the codes")
    stability.axhline(bound(rows, "stability_k", "min"), color="tab:red", ls="--", lw=1.2,
                      label="Limit of K")
    stability.axhline(bound(rows, "stability_delta", "max"), color="tab:red", ls=":", lw=1.2,
                      label="Limit of |Delta|")
    frequency_axis(stability)
    stability.set_yscale("log")
    stability.set_ylabel("K, |Delta|")
    stability.legend(loc="upper right")
    figure.tight_layout()
    return figure


# ------------------------------------------------------------------------------
# Compression at code 17
# ------------------------------------------------------------------------------

def plot_compression(run, corners, rows):
    folder = bench_folder(run, "compression", TYPICAL) / "compression"
    figures = bench_figures("compression", folder, decoder_supply_at(TYPICAL, corners))
    windows = log_windows(read_log(folder / "run.log"), path=folder / "run.log")
    pin = np.array([figures[f"pin_w{window['index']}_dbm"] for window in windows])
    pout = np.array([figures[f"pout_w{window['index']}_dbm"] for window in windows])
    p1db = figures["p1db_dbm"]
    p1db_in = float(np.interp(p1db, pout, pin))

    figure, axes = plt.subplots(figsize=(5.0, 3.4))
    axes.plot(pin, pout, marker="o", ms=3, label="Code 17, 2 GHz")
    axes.plot(pin, pin + figures["gain_small_db"], color="0.5", ls=":",
              label=f"Small-signal gain {figures['gain_small_db']:.2f} dB")
    axes.plot([p1db_in], [p1db], marker="s", ms=6, mfc="none", color="tab:red",
              ls="none", label=f"P1dB {p1db:+.2f} dBm out")
    axes.set_xlabel("Input power (dBm, 100 ohm)")
    axes.set_ylabel("Output power (dBm, 100 ohm)")
    axes.legend(loc="lower right")
    return figure


# ------------------------------------------------------------------------------
# Whole circuit in transient
# ------------------------------------------------------------------------------

def plot_whole(run, corners, rows):
    folder = bench_folder(run, "whole", TYPICAL)
    figures = bench_figures("whole", folder, decoder_supply_at(TYPICAL, corners))
    lines = read_log(folder / "run.log")
    windows = log_windows(lines, with_code=True, path=folder / "run.log")
    words = log_coarse(lines, folder / "run.log")
    data = read_transient(folder / "whole_tran.txt", ("vout",))
    time_ns = data["time"] * 1e9
    vout_mv = data["vout"] * 1e3

    figure, axes = plt.subplots(figsize=(7.0, 3.0))
    axes.plot(time_ns, vout_mv, color="tab:blue", lw=0.4)
    top = 1.5 * np.abs(vout_mv).max()
    for window in windows:
        start, stop = window["start"] * 1e9, window["stop"] * 1e9
        axes.axvspan(start, stop, color="0.85", alpha=0.6, lw=0)
        code, word = window["code"], words[window["index"]]
        name = f"code {code}" if code <= HIGHEST_CODE else f"code {code} (17)"
        name = (f"state {word}" if word <= 2 else f"state {word} (2)") + "\n" + name
        error = figures[f"amp_error_w{window['index']}_db"]
        axes.text((start + stop) / 2, 0.93 * top, f"{name}\nerror {error:+.2f} dB",
                  ha="center", va="top", fontsize=6.5)
    axes.set_ylim(-top, top)
    axes.set_xlim(time_ns[0], time_ns[-1])
    axes.set_xlabel("Time (ns)")
    axes.set_ylabel("Differential output (mV)")
    return figure


# ------------------------------------------------------------------------------
# Model against the transistors
# ------------------------------------------------------------------------------

def printed_figures(path):
    """The "name = value" lines that a command bench printed."""
    if not path.is_file():
        raise MeasurementError(f"{path}: command log is missing")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            try:
                figures[name.strip()] = float(value)
            except ValueError:
                raise MeasurementError(f"{path}: '{line}' does not end in a number") from None
    return figures


def plot_model(run, corners, rows):
    figure, axes = plt.subplots(figsize=(6.0, 3.0))
    for index, corner in enumerate(corners):
        path = bench_folder(run, "model", corner) / "command.log"
        figures = printed_figures(path)
        try:
            gaps = [figures[f"gain_code{code:02d}_db"] - figures[f"reference_code{code:02d}_db"]
                    for code in CODES]
        except KeyError as missing:
            raise MeasurementError(f"{path}: figure {missing} is missing") from None
        axes.plot(list(CODES), gaps, marker=MARKERS[index % len(MARKERS)], ms=4, mfc="none",
                  label=corner)
    limit = bound(rows, "model_gain", "max")
    for sign in (-1, 1):
        axes.axhline(sign * limit, color="tab:red", ls="--", lw=1.2,
                     label="Limit" if sign > 0 else None)
    axes.set_xticks(list(CODES))
    axes.set_ylim(-1.5 * limit, 1.5 * limit)
    axes.set_xlabel("Code")
    axes.set_ylabel("Model less transistors at 2 GHz (dB)")
    axes.legend(loc="lower center", ncol=5)
    return figure


# ------------------------------------------------------------------------------
# Gain map over the coarse states
# ------------------------------------------------------------------------------

def plot_gain_map(run, corners, rows):
    nominal = [nominal_level_db(state, code) for state, code in LEVELS]
    order = np.argsort(nominal)
    nominal = np.array(nominal)[order]

    figure, axes = plt.subplots(figsize=(6.0, 3.4))
    for index, corner in enumerate(corners):
        path = bench_folder(run, "model", corner) / "command.log"
        figures = printed_figures(path)
        try:
            gains = [figures[f"level_s{state}_code{code:02d}_db"] for state, code in LEVELS]
        except KeyError as missing:
            raise MeasurementError(f"{path}: figure {missing} is missing") from None
        axes.plot(nominal, np.array(gains)[order], marker=MARKERS[index % len(MARKERS)], ms=3,
                  mfc="none", label=corner)
    axes.plot(nominal, nominal, color="0.5", ls=":", label="Nominal")
    for state in (1, 2):
        junction = (nominal_level_db(state - 1, 9) + nominal_level_db(state, 17)) / 2
        axes.axvline(junction, color="0.7", lw=0.6)
    axes.set_xticks(np.arange(-40.5, 12.1, 7.5))
    axes.set_xlabel("Level, nominal gain (dB)")
    axes.set_ylabel("Model gain at 2 GHz (dB)")
    axes.legend(loc="upper left")
    return figure


# ------------------------------------------------------------------------------
# Plot list
# ------------------------------------------------------------------------------
# Each plot is a function of the run folder, the corners and the limit rows
# that returns a figure, written to NAME.png in the output folder.

PLOTS = {
    "gain_sweep":      plot_gain,
    "step_error":      plot_steps,
    "match_stability": plot_match,
    "compression":     plot_compression,
    "whole_transient": plot_whole,
    "model_gain":      plot_model,
    "gain_map":        plot_gain_map,
}


def save(figure, path):
    figure.savefig(path, dpi=DPI, bbox_inches="tight", metadata={"Software": None})
    plt.close(figure)
    size = path.stat().st_size
    if size > MAX_BYTES:
        raise MeasurementError(f"{path}: {size // 1024} kB, more than {MAX_BYTES // 1024} kB")
    return size


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet curves from a sign-off run")
    parser.add_argument("run", type=Path, help="sign-off run folder, such as build/signoff/pga")
    parser.add_argument("--output", type=Path, default=Path("doc"), help="folder for the PNGs")
    parser.add_argument("--limits", type=Path, default=LIMITS, help="limits file with the corners")
    parser.add_argument("--only", nargs="+", choices=PLOTS, metavar="NAME",
                        help=f"these plots alone ({', '.join(PLOTS)})")
    args = parser.parse_args(argv)

    try:
        if not (args.run / "spec").is_dir():
            raise MeasurementError(f"{args.run}: not a sign-off run folder, it has no spec/")
        corners = load_corners(args.limits)
        rows = load_rows(args.limits)
        args.output.mkdir(parents=True, exist_ok=True)
        for name in args.only or PLOTS:
            path = args.output / f"{name}.png"
            size = save(PLOTS[name](args.run, corners, rows), path)
            print(f"{path}: {size / 1024:.0f} kB")
    except MeasurementError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
