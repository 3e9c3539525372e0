#!/usr/bin/env python3
# ==============================================================================
# crossings.py -- short benches at the corner crossings
# ==============================================================================

import argparse
import math
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT        = Path(__file__).resolve().parents[1]
CONFIG      = "crossings/crossings.toml"
LIMIT_FILES = ("signoff/pga.limits.toml", "signoff/pga.toml")
DOCUMENT    = "doc/crossings.rst"
LOGS        = "build/crossings"

# bench, block, figures
BENCHES = (
    ("gm_cell",     "gm_cell",     ("leak_ratio", "vds_margin_state1_mv")),
    ("bias_op",     "bias",        ("iref_ua", "loop_ua", "gm_r", "vgn_v", "vcas_v",
                                    "vds_margin_mv", "cascode_swing_margin_mv",
                                    "pass_margin_mv")),
    ("vcas_loop",   "bias",        ("phase_margin_deg",)),
    ("startup",     "bias",        ("ibias_ratio", "kick_error")),
    ("cmfb_loop",   "cmfb, load",  ("phase_margin_deg",)),
    ("sparam",      "pga_core",    ("gain_min_db", "s11_max_db", "k_min", "delta_max",
                                    "step_min_db", "step_max_db")),
    ("compression", "pga_core",    ("p1db_dbm",)),
)

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S*)\s*$")
VERDICT     = re.compile(r"^row (\w+), (met|missed) on ")
NUMBER      = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


# ------------------------------------------------------------------------------
# Printed figures
# ------------------------------------------------------------------------------

def parse_figures(text):
    """Every "name = value" line, as name -> list of the printed strings."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            figures.setdefault(match.group(1), []).append(match.group(2))
    return figures


def parse_verdicts(text):
    """signoff's own verdict on each row it printed, as row -> set of verdicts."""
    verdicts = {}
    for line in text.splitlines():
        match = VERDICT.match(line)
        if match:
            verdicts.setdefault(match.group(1), set()).add(match.group(2))
    return verdicts


def read_value(printed):
    """The figure as a float, or None with the reason it can't be read."""
    if not printed:
        return None, "not printed"
    values = []
    for text in printed:
        if not NUMBER.match(text):
            return None, f"printed as '{text}'"
        value = float(text)
        if not math.isfinite(value):
            return None, f"printed as '{text}'"
        values.append(value)
    if len(set(values)) > 1:
        return None, f"printed {len(values)} times with different values"
    return values[0], ""


# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------

def load_limits(paths):
    """figure -> (row, min, max, unit) from the corner rows of the given files.

    Mismatch rows, stretch rows and rows restricted to named corners do not
    apply at a crossing, so they are left out.
    """
    limits = {}
    for path in paths:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
        for row in table.get("spec", []):
            if row.get("samples") or row.get("stretch") or row.get("corners"):
                continue
            if "min" not in row and "max" not in row:
                continue
            figure = row["figure"]
            if figure in limits:
                raise ValueError(f"{path}: figure {figure} has two corner rows")
            limits[figure] = (row["name"], row.get("min"), row.get("max"), row.get("unit", ""))
    return limits


def limit_text(limit):
    if limit is None:
        return "no row"
    _, low, high, unit = limit
    unit = f" {unit}" if unit else ""
    if low is not None and high is not None:
        return f"{low:g} to {high:g}{unit}"
    if low is not None:
        return f"at least {low:g}{unit}"
    return f"at most {high:g}{unit}"


def judge(printed, limit, verdicts, void=""):
    """(value text, verdict) of one figure, the verdict being signoff's own."""
    if void:
        return "", f"failed, {void}"
    value, reason = read_value(printed)
    if value is None:
        return "", f"failed, {reason}"
    shown = f"{value:.4g}"
    if limit is None:
        return shown, "recorded"
    verdict = verdicts.get(limit[0], set())
    if len(verdict) != 1:
        return shown, "failed, signoff gave no single verdict"
    return shown, next(iter(verdict))


def void_reason(stdout, bench, corner):
    """signoff voids a run on any ngspice error, and so does this report."""
    for line in stdout.splitlines():
        if line.startswith(f"{bench} {corner}: ngspice:"):
            return "ngspice error"
    return ""


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run_bench(signoff, config, bench, corner, keep):
    """One `signoff sim` run, with its logs kept in keep."""
    command = [signoff, "sim", config, bench, "--corner", corner, "--samples", "0"]
    print("==", " ".join(command), flush=True)

    # A run that stops before signoff empties its folder must not leave the
    # previous crossing's logs to be read, so both folders go first.
    runs = ROOT / "build" / "signoff" / f"{Path(config).stem}.sim.{bench}"
    shutil.rmtree(runs, ignore_errors=True)
    shutil.rmtree(keep, ignore_errors=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(result.stdout, end="", flush=True)

    # signoff empties the bench's folder on every run, so the logs are kept
    folder = runs / "spec" / bench / corner
    keep.mkdir(parents=True)
    (keep / "signoff.out").write_text(result.stdout + result.stderr)
    for log in ("run.log", "post.log"):
        if (folder / log).is_file():
            shutil.copy(folder / log, keep / log)


def read_run(keep, bench, corner):
    """Figures, signoff's verdicts, void reason and netlist note of one kept run."""
    text = ""
    for log in ("run.log", "post.log"):
        if (keep / log).is_file():
            text += (keep / log).read_text(errors="replace")
    out = (keep / "signoff.out").read_text(errors="replace") if (keep / "signoff.out").is_file() else ""
    netlist = ""
    for line in out.splitlines():
        match = re.match(r"Not a sign-off\. (.*?);", line)
        if match:
            netlist = match.group(1)
    return parse_figures(text), parse_verdicts(out), void_reason(out, bench, corner), netlist


def corner_conditions(config):
    """name -> conditions of the corners that the configuration adds."""
    with open(ROOT / config, "rb") as handle:
        table = tomllib.load(handle)
    corners = {}
    for corner in table.get("corner", []):
        passives = corner.get("res", "typ")
        if {corner.get("cap", passives), corner.get("hbt", passives)} != {passives}:
            passives = f"res {passives}, cap {corner.get('cap')}, hbt {corner.get('hbt')}"
        corners[corner["name"]] = (corner["process"], corner["vdd"], corner["temp"], passives)
    return corners


# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------

def grid(header, rows):
    """An rst simple table."""
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    line = lambda cells: "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return "\n".join([rule, line(header), rule, *[line(row) for row in rows], rule])


def document(corners, results, netlists, commit, reduced):
    condition_rows = [(name, process, f"{vdd:.2f} V", f"{temp} C", passives)
                      for name, (process, vdd, temp, passives) in corners.items()]
    result_rows = [(bench, corner, figure, value, limit, verdict)
                   for bench, corner, figure, value, limit, verdict in results]
    misses = [row for row in result_rows if row[5] not in ("met", "recorded")]
    bench_rows = [(bench, block, netlists.get(bench, "not run")) for bench, block, _ in BENCHES
                  if any(row[0] == bench for row in result_rows)]

    text = [
        ".. ==============================================================================",
        ".. crossings.rst -- short benches at the corner crossings",
        ".. ==============================================================================",
        ".. Generated by scripts/crossings.py (make crossings). Edit the script, not this file.",
        "",
        "Corner crossings",
        "================",
        "",
        "The four locked corners pair slow transistors with low supply and worst-case",
        "passives, and fast transistors with high supply, cold and best-case passives.",
        "The specification's ranges allow other combinations, and each block's shortest",
        "bench is run once at each of them with `signoff sim` on the configuration",
        "crossings/crossings.toml, which adds these corners to the sign-off configuration.",
        "These runs are not part of CI.",
        f"The runs were made on commit {commit}.",
        "",
        "1 Conditions",
        "------------",
        "",
        "The crossings are listed in the table below. Passives name the rppd, MIM and",
        "HBT model corners together.",
        "",
        grid(("Crossing", "Process", "Supply", "Temperature", "Passives"), condition_rows),
        "",
        "The benches and the netlists that signoff simulated are given below.",
        "",
        grid(("Bench", "Block", "Netlists"), bench_rows),
        "",
    ]
    if reduced:
        text += [f"Only part of the set was run: {reduced}.", ""]
    text += [
        "2 Results",
        "---------",
        "",
        "Each verdict is the one that `signoff sim` printed for the corner row that",
        "names the figure. A figure without a row is recorded only, and a figure that",
        "could not be read or has no verdict is a failure.",
        "",
        grid(("Bench", "Crossing", "Figure", "Value", "Limit", "Verdict"), result_rows),
        "",
        "3 Misses",
        "--------",
        "",
    ]
    if misses:
        text += ["The figures below missed their row or could not be read.", "",
                 grid(("Bench", "Crossing", "Figure", "Value", "Limit", "Verdict"), misses), ""]
    else:
        text += ["Every figure with a row met it, and every recorded figure was read.", ""]
    return "\n".join(text)


def commit_name():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                              capture_output=True, text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return f"{head} with local changes" if dirty else head


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the short benches at the corner crossings.")
    parser.add_argument("--signoff", default="signoff")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--output", default=DOCUMENT)
    parser.add_argument("--bench", action="append", help="run only these benches")
    parser.add_argument("--corner", action="append", help="run only these crossings")
    parser.add_argument("--from-logs", action="store_true",
                        help="write the document from the logs of the last run, simulating nothing")
    args = parser.parse_args(argv)

    corners = corner_conditions(args.config)
    limits = load_limits([ROOT / path for path in LIMIT_FILES])
    names = [bench for bench, _, _ in BENCHES]
    benches = [entry for entry in BENCHES if not args.bench or entry[0] in args.bench]
    chosen = [name for name in corners if not args.corner or name in args.corner]
    unknown = (set(args.corner or []) - set(corners)) | (set(args.bench or []) - set(names))
    if unknown:
        print(f"crossings: unknown bench or crossing {', '.join(sorted(unknown))}", file=sys.stderr)
        return 2
    reduced = []
    if args.bench:
        reduced.append("benches " + ", ".join(bench for bench, _, _ in benches))
    if args.corner:
        reduced.append("crossings " + ", ".join(chosen))

    logs = ROOT / LOGS
    if args.from_logs:
        stamp = logs / "commit"
        commit = stamp.read_text().strip() if stamp.is_file() else "unknown"
    else:
        commit = commit_name()
        logs.mkdir(parents=True, exist_ok=True)
        (logs / "commit").write_text(commit + "\n")

    results, netlists = [], {}
    for corner in chosen:
        for bench, _, figures in benches:
            keep = logs / bench / corner
            if not args.from_logs:
                run_bench(args.signoff, args.config, bench, corner, keep)
            printed, verdicts, void, netlist = read_run(keep, bench, corner)
            netlists.setdefault(bench, netlist or "not reported")
            for figure in figures:
                limit = limits.get(f"{bench}.{figure}")
                value, verdict = judge(printed.get(figure, []), limit, verdicts, void)
                results.append((bench, corner, figure, value, limit_text(limit), verdict))

    results.sort(key=lambda row: names.index(row[0]))
    output = ROOT / args.output
    output.write_text(document({name: corners[name] for name in chosen}, results, netlists,
                               commit, "; ".join(reduced)))
    failed = [row for row in results if row[5] not in ("met", "recorded")]
    print(f"crossings: {len(results)} figures, {len(failed)} missed or failed; wrote {args.output}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
