#!/usr/bin/env python3
# ==============================================================================
# datasheet_table.py -- electrical characteristics table from a sign-off run
# ==============================================================================

import argparse
import csv
import json
import math
import re
import sys
import textwrap
import tomllib
from pathlib import Path

ROOT        = Path(__file__).resolve().parents[1]
SPEC_LIMITS = ROOT / "signoff" / "pga.limits.toml"
OWN_LIMITS  = ROOT / "signoff" / "pga.toml"
HEADER      = ["row", "where", "value", "unit", "netlist"]
TYPICAL     = "tt"
WIDTH       = 80
STRETCH     = re.compile(r"^stretch row (\w+), (met|missed|not measured|measured)\b")

# The benches' netlists. signoff's values.csv says "schematic" for every
# figure, but the RF benches reach gm_array, which pga.toml gives its
# extraction, while the other blocks stay on their schematics.
NETLISTS = {
    "sparam":           "extracted core",
    "ladder":           "extracted core",
    "compression":      "extracted core",
    "noise":            "extracted core",
    "whole":            "extracted core",
    "changes":          "extracted core",
    "junction":         "extracted core",
    "cmfb_loop":        "extracted core",
    "model":            "model",
    "gm_cell":          "schematic",
    "bias_op":          "schematic",
    "startup":          "schematic",
    "vcas_loop":        "schematic",
    "logic_bench":      "RTL",
    "logic_reset":      "RTL and gates",
    "logic_flow":       "routed",
}

# column title, wrap width
COLUMNS = (
    ("Row",          40),
    ("Limit",        16),
    ("Typical (tt)", 13),
    ("Worst",        13),
    ("At",           11),
    ("Netlist",      14),
    ("Status",       13),
)


class TableError(Exception):
    """An input of the table is missing, garbled or from another run."""


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def load_rows(path):
    """The [[spec]] tables of a configuration or limits file, in order."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: file is missing")
    try:
        rows = tomllib.loads(path.read_text()).get("spec", [])
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{path}: {error}") from None
    if not rows:
        raise TableError(f"{path}: no [[spec]] row")
    for row in rows:
        for key in ("name", "figure", "about"):
            if key not in row:
                raise TableError(f"{path}: a [[spec]] row has no {key}")
    return rows


def read_values(path):
    """values.csv as row name -> list of (where, value, unit), in file order."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: file is missing")
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != HEADER:
        raise TableError(f"{path}: header is not {','.join(HEADER)}")
    if len(lines) < 2:
        raise TableError(f"{path}: header but no values")

    values, seen = {}, set()
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(HEADER):
            raise TableError(f"{path}: line {number} has {len(line)} fields, not {len(HEADER)}")
        row, where, text, unit, _ = line
        try:
            value = float(text)
        except ValueError:
            raise TableError(f"{path}: line {number}: value '{text}' is not a number") from None
        if not math.isfinite(value):
            raise TableError(f"{path}: line {number}: value is {text}")
        if not row or not where:
            raise TableError(f"{path}: line {number} has no row or no place")
        if (row, where) in seen:
            raise TableError(f"{path}: line {number}: {row} at {where} is given twice")
        seen.add((row, where))
        values.setdefault(row, []).append((where, value, unit))
    return values


def read_report(path):
    """report.json's verdict on each spec row, and its figures."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: file is missing")
    try:
        report = json.loads(path.read_text())
        spec = report["checks"]["spec"]
        items, notes, figures = spec["items"], spec["notes"], report["figures"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise TableError(f"{path}: not a signoff report with a spec check ({error})") from None

    verdicts = {}
    for item in items:
        status = item.get("status")
        if status not in ("pass", "fail"):
            raise TableError(f"{path}: row {item.get('name')} has status {status}")
        verdicts[item["name"]] = "met" if status == "pass" else "missed"
    for note in notes:
        match = STRETCH.match(note)
        if match:
            verdicts[match.group(1)] = match.group(2)
        elif note.startswith("stretch row"):
            raise TableError(f"{path}: cannot read the note '{note}'")
    return verdicts, figures


# ------------------------------------------------------------------------------
# Figures of a row
# ------------------------------------------------------------------------------

def margin(spec, value):
    """How far a value lies inside its limits, negative outside."""
    inside = [value - spec["min"]] if "min" in spec else []
    inside += [spec["max"] - value] if "max" in spec else []
    return min(inside)


def worst(spec, entries):
    """The (where, value) with the least margin, or None for a row with no limit."""
    if "min" not in spec and "max" not in spec:
        return None
    place, value, _ = min(entries, key=lambda entry: margin(spec, entry[1]))
    return place, value


def typical(entries):
    for place, value, _ in entries:
        if place == TYPICAL:
            return value
    return None


def netlist(spec):
    bench = spec["figure"].split(".")[0]
    if bench not in NETLISTS:
        raise TableError(f"row {spec['name']}: bench {bench} has no netlist in the table")
    return NETLISTS[bench]


def status(spec, entries, verdicts, figures):
    """The verdict of report.json, checked against the values of the same run."""
    name = spec["name"]
    if name not in verdicts:
        raise TableError(f"report.json has no verdict on row {name}")
    verdict = verdicts[name]
    if not entries:
        if verdict == "met":
            raise TableError(f"report.json says row {name} is met, but values.csv has no value")
        verdict = "not measured"
    else:
        figure = figures.get(f"spec.{name}")
        if figure is None or not any(math.isclose(figure, value, rel_tol=1e-6, abs_tol=1e-15)
                                     for _, value, _ in entries):
            raise TableError(f"row {name}: report.json's figure {figure} is not among the values "
                             f"of values.csv, so the two are not from the same run")
    return f"{verdict} (stretch)" if spec.get("stretch") else verdict


# ------------------------------------------------------------------------------
# Text
# ------------------------------------------------------------------------------

def number(value, unit):
    text = f"{value:.6g}"
    return f"{text} {unit}" if unit else text


def limit_text(spec):
    unit = spec.get("unit", "")
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {number(high, unit)}"
    if low is not None:
        return f"at least {number(low, unit)}"
    if high is not None:
        return f"at most {number(high, unit)}"
    return "no limit"


def escape(text):
    return re.sub(r"([\\|*`])", r"\\\1", text)


def row_cells(spec, values, verdicts, figures):
    entries = values.get(spec["name"], [])
    unit = spec.get("unit", "")
    for place, _, csv_unit in entries:
        if csv_unit != unit:
            raise TableError(f"row {spec['name']} at {place}: unit '{csv_unit}' in values.csv, "
                             f"'{unit}' in the limits")
    verdict = status(spec, entries, verdicts, figures)

    if not entries:
        measured = ["not measured", "", ""]
    else:
        tt_value = typical(entries)
        picked = worst(spec, entries)
        measured = ["" if tt_value is None else number(tt_value, unit),
                    "" if picked is None else number(picked[1], unit),
                    "" if picked is None else picked[0]]
    return [escape(spec["about"]), limit_text(spec), *measured, netlist(spec), verdict]


def grid_table(rows):
    """A reStructuredText grid table with the COLUMNS' titles and wrap widths."""
    widths = [width for _, width in COLUMNS]
    wrapped_rows = []
    for cells in [[title for title, _ in COLUMNS]] + rows:
        wrapped_rows.append([textwrap.wrap(cell, width, break_on_hyphens=False) or [""]
                             for cell, width in zip(cells, widths)])
    widths = [max(width, *(len(line) for row in wrapped_rows for line in row[column]))
              for column, width in enumerate(widths)]

    def rule(mark):
        return "+" + "+".join(mark * (width + 2) for width in widths) + "+"

    lines = [rule("-")]
    for position, wrapped in enumerate(wrapped_rows):
        height = max(len(cell) for cell in wrapped)
        for index in range(height):
            parts = [(cell[index] if index < len(cell) else "").ljust(width)
                     for cell, width in zip(wrapped, widths)]
            lines.append("| " + " | ".join(parts) + " |")
        lines.append(rule("=" if position == 0 else "-"))
    return "\n".join(lines)


# model figures per corner: printed name, column title, format
MODEL_FIGURES = (
    ("gain_error_db",       "Gain gap (dB)",        "{:.3f}"),
    ("oip3_dbm",            "OIP3 (dBm)",           "{:+.2f}"),
    ("p1db_dbm",            "P1dB model (dBm)",     "{:+.2f}"),
    ("p1db_transistor_dbm", "P1dB circuit (dBm)",   "{:+.2f}"),
    ("acpr_dbc",            "ACPR (dBc)",           "{:.1f}"),
    ("nf_db",               "NF (dB)",              "{:.2f}"),
)


def printed_figures(path):
    """The "name = value" lines of a command bench's log."""
    if not path.is_file():
        raise TableError(f"{path}: command log is missing")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            try:
                figures[name.strip()] = float(value)
            except ValueError:
                raise TableError(f"{path}: '{line}' does not end in a number") from None
    return figures


def model_table(run, corners):
    """One line a corner of the model bench's figures."""
    titles = ["Corner"] + [title for _, title, _ in MODEL_FIGURES]
    rows = []
    for corner in corners:
        path = Path(run) / "spec" / "model" / corner / "command.log"
        figures = printed_figures(path)
        # The transistors' P1dB comes from the compression bench, a command
        # bench that runs beside the model's decks, or a plain deck before.
        if "p1db_transistor_dbm" not in figures:
            folder = Path(run) / "spec" / "compression" / corner
            log = folder / "command.log" if (folder / "command.log").is_file() else folder / "post.log"
            compression = printed_figures(log)
            if "p1db_dbm" in compression:
                figures["p1db_transistor_dbm"] = compression["p1db_dbm"]
        missing = [name for name, _, _ in MODEL_FIGURES if name not in figures]
        if missing:
            raise TableError(f"{path}: no figure {', '.join(missing)}")
        rows.append([corner] + [form.format(figures[name]) for name, _, form in MODEL_FIGURES])
    widths = [max(len(line[column]) for line in [titles] + rows) for column in range(len(titles))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(title.ljust(width) for title, width in zip(titles, widths)), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)) for row in rows]
    return "\n".join(lines + [rule])


def document(run, commit, spec_rows, own_rows, values, verdicts, figures, corners=()):
    known = {spec["name"] for spec in spec_rows + own_rows}
    strays = sorted(set(values) - known)
    if strays:
        raise TableError(f"values.csv has row(s) {', '.join(strays)} that no limits file holds")

    spec_table = grid_table([row_cells(spec, values, verdicts, figures) for spec in spec_rows])
    own_table = grid_table([row_cells(spec, values, verdicts, figures) for spec in own_rows])
    source = f"the sign-off run in {run} (commit {commit})"
    banner = ".. " + "=" * 78
    return "\n".join([
        banner,
        ".. datasheet_table.rst -- electrical characteristics from a sign-off run",
        banner,
        textwrap.fill(f"Generated by scripts/datasheet_table.py from {source}. "
                      "Edit the script, not this file.",
                      WIDTH, initial_indent=".. ", subsequent_indent=".. "),
        "",
        textwrap.fill(f"The table below gives every row of the specification from {source}. "
                      "Typical is the value at tt, and a row of the mismatch run has none. "
                      "Worst is the value nearest its limit over the corners, or over the "
                      "samples for a row of the mismatch run, and At names that corner or "
                      "sample. Netlist says whether a figure comes from the model, the "
                      "schematic, the extracted core (the drawn transconductor array's "
                      "extraction with every other block on its schematic), the RTL or the "
                      "routed decoder. Status is the verdict of the sign-off run.", WIDTH),
        "",
        spec_table,
        "",
        textwrap.fill("The project's own rows, which hold the blocks to their design "
                      "targets, are given in the table below from the same run.", WIDTH),
        "",
        own_table,
        "",
    ] + ([
        textwrap.fill("The model bench's figures at every corner are given in the table "
                      "below from the same run. The gain gap is the largest difference "
                      "between the model's gain and the transistors' at 2 GHz over the "
                      "eighteen codes. P1dB circuit is the compression transient that the "
                      "model bench runs beside the model. OIP3, ACPR and NF are the model's "
                      "own figures.", WIDTH),
        "",
        model_table(run, corners),
        "",
    ] if corners else []))


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="electrical characteristics from a sign-off run")
    parser.add_argument("run", type=Path, help="sign-off run folder, such as build/signoff/pga")
    parser.add_argument("--commit", required=True, help="commit that the run was made on")
    parser.add_argument("--output", type=Path, default=ROOT / "doc" / "datasheet_table.rst")
    parser.add_argument("--limits", type=Path, default=SPEC_LIMITS)
    parser.add_argument("--config", type=Path, default=OWN_LIMITS)
    args = parser.parse_args(argv)

    try:
        spec_rows = load_rows(args.limits)
        own_rows = load_rows(args.config)
        values = read_values(args.run / "spec" / "values.csv")
        verdicts, figures = read_report(args.run / "report.json")
        corners = [corner["name"] for corner in tomllib.loads(args.limits.read_text()).get("corner", [])]
        text = document(args.run, args.commit, spec_rows, own_rows, values, verdicts, figures, corners)
    except TableError as error:
        print(f"datasheet_table: {error}", file=sys.stderr)
        return 1
    args.output.write_text(text)
    print(f"{args.output}: {len(spec_rows)} specification rows, {len(own_rows)} own rows")
    return 0


if __name__ == "__main__":
    sys.exit(main())
