# ==============================================================================
# test_runs.py -- corners and folders of a sign-off run
# ==============================================================================

import os

import pytest

from pga import MeasurementError
from pga.runs import (array_netlist, bench_figures, bench_folder, corner_of,
                      decoder_supply_at, load_corners, sample_folders)


@pytest.mark.parametrize("where, corner", [
    ("tt", "tt"), ("ss_hot", "ss_hot"), ("tt sample 9", "tt"), ("ff_cold_sample_12", "ff_cold"),
])
def test_corner_of_a_place(where, corner):
    assert corner_of(where) == corner


def test_supply_of_each_corner():
    corners = load_corners()
    assert decoder_supply_at("tt", corners) == 1.20
    assert decoder_supply_at("ss_cold", corners) == 1.08
    assert decoder_supply_at("ff_cold", corners) == 1.32
    with pytest.raises(MeasurementError, match="nokit"):
        decoder_supply_at("nokit", corners)


def test_samples_in_number_order(tmp_path):
    for number in (10, 2, 1):
        (tmp_path / "spec" / "sparam" / f"tt_sample_{number}").mkdir(parents=True)
    (tmp_path / "spec" / "sparam" / "tt").mkdir()
    names = [folder.name for folder in sample_folders(tmp_path, "sparam", "tt")]
    assert names == ["tt_sample_1", "tt_sample_2", "tt_sample_10"]
    assert bench_folder(tmp_path, "sparam", "tt sample 2").name == "tt_sample_2"
    with pytest.raises(MeasurementError, match="missing"):
        bench_folder(tmp_path, "sparam", "ss_hot")


def test_netlist_of_a_run(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text("* The cells of bench sparam\n* gm_array, extracted by the project\n")
    assert array_netlist(tmp_path) == "extracted core"
    cells.write_text("* The cells of bench sparam\n* gm_array\n")
    assert array_netlist(tmp_path) == "schematic"
    cells.unlink()
    with pytest.raises(MeasurementError, match="missing"):
        array_netlist(tmp_path)


def test_supply_is_restored_after_a_failed_post(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDDD", "0.9")
    with pytest.raises(MeasurementError):
        bench_figures("compression", tmp_path, 1.2)
    assert os.environ["SIGNOFF_VDDD"] == "0.9"
    monkeypatch.delenv("SIGNOFF_VDDD")
    with pytest.raises(MeasurementError):
        bench_figures("compression", tmp_path, 1.2)
    assert "SIGNOFF_VDDD" not in os.environ
