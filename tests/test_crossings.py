# ==============================================================================
# test_crossings.py -- figures and verdicts of the crossing runs
# ==============================================================================

import importlib.util
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "crossings"

spec = importlib.util.spec_from_file_location("crossings", ROOT / "scripts" / "crossings.py")
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)


@pytest.fixture
def limits():
    return crossings.load_limits([CASES / "limits.toml"])


def figures(name):
    return crossings.parse_figures((CASES / name).read_text())


# ------------------------------------------------------------------------------
# Parsing
# ------------------------------------------------------------------------------

def test_echo_and_measure_lines_are_read():
    printed = figures("startup_run.log")
    assert printed["ibias_ratio"] == ["0.999999"]
    assert printed["vcas_before_v"] == ["9.118300e-01"]
    assert crossings.read_value(printed["vcas_before_v"]) == (pytest.approx(0.91183), "")
    assert "TEMP" not in printed and "TNOM" not in printed


def test_garbled_values_are_not_read():
    printed = figures("garbled_run.log")
    for name in ("leak_ratio", "gm_state1_ms", "gm_state0_ms", "idc_state1_ua", "absent"):
        value, reason = crossings.read_value(printed.get(name, []))
        assert value is None and reason


# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------

def test_only_corner_rows_are_limits(limits):
    assert limits["sparam.gain_min_db"] == ("peak_gain", 10, None, "dB")
    assert limits["sparam.step_max_db"] == ("step_max", None, 2.0, "dB")
    assert limits["startup.ibias_ratio"] == ("startup", 0.95, 1.05, "")
    assert "sparam.phase_step_max_deg" not in limits
    assert "whole.idd_ma" not in limits


def test_limit_text(limits):
    assert crossings.limit_text(limits["sparam.gain_min_db"]) == "at least 10 dB"
    assert crossings.limit_text(limits["sparam.s11_max_db"]) == "at most -10 dB"
    assert crossings.limit_text(limits["startup.ibias_ratio"]) == "0.95 to 1.05"
    assert crossings.limit_text(None) == "no row"


# ------------------------------------------------------------------------------
# Verdicts
# ------------------------------------------------------------------------------

def verdicts():
    return crossings.parse_verdicts((CASES / "sparam_signoff.out").read_text())


def test_signoff_verdicts_are_taken_as_printed(limits):
    printed = figures("sparam_post.log")
    assert crossings.judge(printed["s11_max_db"], limits["sparam.s11_max_db"], verdicts()) == ("-10.91", "met")
    assert crossings.judge(printed["gain_min_db"], limits["sparam.gain_min_db"], verdicts()) == \
        ("9.816", "missed")
    assert crossings.judge(printed["step_max_db"], limits["sparam.step_max_db"], verdicts()) == \
        ("2.35", "missed")


def test_row_without_a_verdict_fails(limits):
    printed = figures("startup_run.log")
    assert crossings.judge(printed["ibias_ratio"], limits["startup.ibias_ratio"], verdicts()) == \
        ("1", "failed, signoff gave no single verdict")
    both = {"startup": {"met", "missed"}}
    assert crossings.judge(["1.0"], limits["startup.ibias_ratio"], both)[1].startswith("failed")


def test_figure_without_a_row_is_recorded():
    assert crossings.judge(["0.62"], None, {}) == ("0.62", "recorded")


def test_garbled_or_missing_log_fails(limits):
    printed = figures("garbled_run.log")
    for name in ("leak_ratio", "gm_state1_ms", "idc_state1_ua", "gain_min_db"):
        value, verdict = crossings.judge(printed.get(name, []), limits["sparam.gain_min_db"], verdicts())
        assert value == "" and verdict.startswith("failed")
    value, verdict = crossings.judge(crossings.parse_figures("").get("leak_ratio", []), None, {})
    assert verdict.startswith("failed")


def test_void_run_fails_even_with_figures(limits):
    printed = figures("sparam_post.log")
    stdout = "sparam ff_hot_low: ngspice: Error: no such function as foo,; see run.log\n"
    void = crossings.void_reason(stdout, "sparam", "ff_hot_low")
    assert void
    assert crossings.judge(printed["s11_max_db"], limits["sparam.s11_max_db"], verdicts(),
                           void)[1].startswith("failed")
    assert crossings.void_reason("sparam ff_hot_low: gain_min_db=9.8\n", "sparam", "ff_hot_low") == ""


def test_document_lists_failures_as_misses():
    corners = {"ff_hot_low": ("ff", 1.08, 85, "bcs")}
    results = [("sparam", "ff_hot_low", "s11_max_db", "-10.91", "at most -10 dB", "met"),
               ("gm_cell", "ff_hot_low", "leak_ratio", "", "at most 0.005", "failed, not printed")]
    text = crossings.document(corners, results, {"sparam": "Schematic of pga_core"}, "abc1234", "")
    misses = text.split("3 Misses")[1]
    assert "failed, not printed" in misses
    assert "s11_max_db" not in misses
    assert "Generated by scripts/crossings.py" in text


# ------------------------------------------------------------------------------
# Kept runs
# ------------------------------------------------------------------------------

def test_kept_void_run_fails(limits):
    printed, found, void, netlist = crossings.read_run(CASES / "kept_void", "sparam", "ss_bcs_cold")
    assert printed["gain_min_db"] == ["9.81585"]
    assert netlist == "Schematic of input_net, gm_array"
    assert crossings.judge(printed["gain_min_db"], limits["sparam.gain_min_db"], found, void)[1] == \
        "failed, ngspice error"


def test_missing_run_folder_fails(limits):
    printed, found, void, netlist = crossings.read_run(CASES / "no_such_run", "sparam", "tt_cold")
    assert printed == {} and found == {} and netlist == ""
    assert crossings.judge(printed.get("gain_min_db", []), limits["sparam.gain_min_db"], found, void) == \
        ("", "failed, not printed")
