# ==============================================================================
# test_plots.py -- datasheet curves from synthetic run folders
# ==============================================================================

import importlib.util
from pathlib import Path

import pytest

from test_post import write_compression, write_sparam

ROOT    = Path(__file__).resolve().parents[1]
CORNERS = {"tt": 1.20, "ss_hot": 1.08, "ss_cold": 1.08, "ff_cold": 1.32}

spec = importlib.util.spec_from_file_location("plots", ROOT / "scripts" / "plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)


def bench(run, name, corner="tt"):
    folder = run / "spec" / name / corner
    folder.mkdir(parents=True)
    return folder


def corner_sparam(run, corner):
    folder = bench(run, "sparam", corner)
    write_sparam(folder, CORNERS[corner])
    return folder


def draw(run, output, *names):
    return plots.main([str(run), "--output", str(output), "--only", *names])


# ------------------------------------------------------------------------------
# Synthetic runs
# ------------------------------------------------------------------------------

def test_sparam_plots(tmp_path):
    run = tmp_path / "run"
    for corner in CORNERS:
        corner_sparam(run, corner)
    assert draw(run, tmp_path, "gain_sweep", "step_error", "match_stability") == 0
    for name in ("gain_sweep", "step_error", "match_stability"):
        size = (tmp_path / f"{name}.png").stat().st_size
        assert 0 < size < 150 * 1024


def write_levels(run, corner, skip=None):
    lines = []
    for state, code in plots.LEVELS:
        name = f"level_s{state}_code{code:02d}_db"
        if name != skip:
            lines.append(f"{name} = {plots.nominal_level_db(state, code) - 0.3:.6g}")
    (bench(run, "model", corner) / "command.log").write_text("\n".join(lines) + "\n")


def test_gain_map_plot(tmp_path):
    run = tmp_path / "run"
    for corner in CORNERS:
        write_levels(run, corner)
    assert draw(run, tmp_path, "gain_map") == 0
    assert 0 < (tmp_path / "gain_map.png").stat().st_size < 150 * 1024


def test_gain_map_without_a_level_fails(tmp_path, capsys):
    run = tmp_path / "run"
    for corner in CORNERS:
        write_levels(run, corner, skip="level_s1_code12_db" if corner == "ss_cold" else None)
    assert draw(run, tmp_path, "gain_map") == 1
    assert "level_s1_code12_db" in capsys.readouterr().err
    assert not (tmp_path / "gain_map.png").exists()


def test_compression_plot(tmp_path):
    run = tmp_path / "run"
    folder = bench(run, "compression") / "compression"
    folder.mkdir()
    write_compression(folder)
    assert draw(run, tmp_path, "compression") == 0
    assert (tmp_path / "compression.png").stat().st_size < 150 * 1024


# ------------------------------------------------------------------------------
# Missing and garbled inputs
# ------------------------------------------------------------------------------

def test_folder_that_is_not_a_run_fails(tmp_path, capsys):
    assert draw(tmp_path, tmp_path, "compression") == 1
    assert "no spec/" in capsys.readouterr().err


def test_missing_corner_fails(tmp_path, capsys):
    run = tmp_path / "run"
    for corner in ("tt", "ss_hot", "ss_cold"):
        corner_sparam(run, corner)
    assert draw(run, tmp_path, "step_error") == 1
    assert "ff_cold: run folder is missing" in capsys.readouterr().err
    assert not (tmp_path / "step_error.png").exists()


def test_missing_sweep_fails(tmp_path, capsys):
    run = tmp_path / "run"
    folder = bench(run, "sparam")
    write_sparam(folder)
    (folder / "sp_code05_port2.txt").unlink()
    assert draw(run, tmp_path, "gain_sweep") == 1
    assert "sp_code05_port2.txt: file is missing" in capsys.readouterr().err


def test_garbled_transient_fails(tmp_path, capsys):
    run = tmp_path / "run"
    folder = bench(run, "compression") / "compression"
    folder.mkdir()
    write_compression(folder)
    path = folder / "compression_tran.txt"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert draw(run, tmp_path, "compression") == 1
    assert "cannot parse" in capsys.readouterr().err


@pytest.mark.parametrize("name", ["gain_sweep", "whole_transient"])
def test_empty_run_fails(tmp_path, name):
    (tmp_path / "run" / "spec").mkdir(parents=True)
    assert draw(tmp_path / "run", tmp_path, name) == 1
