# ==============================================================================
# test_ramp_record.py -- figures and misses of the whole-core ramp record
# ==============================================================================

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("ramp_record", ROOT / "scripts" / "ramp_record.py")
ramp_record = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ramp_record)

STARTED = {"idd_on_ma": "27.7283", "idd_ratio": "1", "loop_ratio": "0.999999",
           "reference_ratio": "1", "vcas_error_mv": "0", "vgn_error_mv": "-0.0005",
           "vocm_error_mv": "0", "vpg_error_mv": "0.0002", "settled_us": "2.71879"}


def keep(tmp_path, figures, out="Not a sign-off. Schematic of bias; runs in build\n"):
    folder = tmp_path / "tt"
    folder.mkdir()
    lines = [f"{name} = {value}" for name, value in figures.items()]
    (folder / "run.log").write_text("Doing analysis at TEMP = 27\n" + "\n".join(lines) + "\n")
    (folder / "signoff.out").write_text(out)
    return folder


def test_started_core_has_no_failure(tmp_path):
    values, failures, netlist = ramp_record.corner_figures(keep(tmp_path, STARTED), "tt")
    assert failures == []
    assert values["idd_ratio"] == 1.0 and values["settled_us"] == pytest.approx(2.71879)
    assert netlist == "Schematic of bias"


@pytest.mark.parametrize("name, value", [("loop_ratio", "0.985"), ("idd_ratio", "1.02"),
                                         ("vocm_error_mv", "-6.5"), ("vcas_error_mv", "5.2")])
def test_departure_from_on_state_fails(tmp_path, name, value):
    _, failures, _ = ramp_record.corner_figures(keep(tmp_path, STARTED | {name: value}), "tt")
    assert len(failures) == 1 and failures[0].startswith(f"tt: {name} is")


def test_missing_and_garbled_figures_fail(tmp_path):
    figures = dict(STARTED, vgn_error_mv="nan")
    del figures["reference_ratio"]
    values, failures, _ = ramp_record.corner_figures(keep(tmp_path, figures), "tt")
    assert values["reference_ratio"] is None and values["vgn_error_mv"] is None
    assert sorted(failures) == ["tt: reference_ratio not printed",
                                "tt: vgn_error_mv printed as 'nan'"]


def test_void_run_fails(tmp_path):
    out = "ramp tt: ngspice: Error: no such vector en0; see run.log\n"
    _, failures, _ = ramp_record.corner_figures(keep(tmp_path, STARTED, out), "tt")
    assert failures == ["tt: ngspice error"]


def test_document_lists_misses(tmp_path):
    values, _, _ = ramp_record.corner_figures(keep(tmp_path, STARTED), "tt")
    text = ramp_record.document({"tt": values}, ["tt: loop_ratio is 0.9850"], "Schematic", "abc1234")
    assert "commit abc1234" in text and "- tt: loop_ratio is 0.9850" in text
    assert "reached its on state" not in text
