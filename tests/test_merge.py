# ==============================================================================
# test_merge.py -- parallel fingers of an extracted netlist
# ==============================================================================

from pathlib import Path

import pytest

from pga import MeasurementError
from pga.merge import main, merge

CASES = Path(__file__).parent / "cases" / "merge"


def devices(lines):
    return [line.split() for line in lines if line.startswith("X")]


def test_parallel_fingers_join_whatever_their_orientation():
    lines = merge((CASES / "fingers.spice").read_text().splitlines())
    joined = devices(lines)
    assert len(joined) == 2
    first = dict(field.split("=") for field in joined[0][6:])
    assert joined[0][1:5] == ["a", "g", "b", "vss"]
    assert float(first["w"]) == pytest.approx(3e-6)
    assert float(first["as"]) == pytest.approx(0.6e-12)
    assert float(first["pd"]) == pytest.approx(3e-6)
    assert first["ng"] == "3" and first["l"] == "0.13u" and first["pre_layout"] == "0"
    second = dict(field.split("=") for field in joined[1][6:])
    assert float(second["w"]) == pytest.approx(0.5e-6) and second["ng"] == "1"


def test_fingers_that_differ_in_another_parameter_stay_apart():
    lines = [".subckt x a g b",
             "X0 a g b b sg13_lv_nmos w=1u l=0.13u pre_layout=0",
             "X1 b g a b sg13_lv_nmos w=1u l=0.13u pre_layout=1",
             "X2 a g b b sg13_lv_nmos l=0.13u w=1u pre_layout=0",
             ".ends"]
    joined = devices(merge(lines))
    assert len(joined) == 2
    assert sorted(device[-1] for device in joined) == ["pre_layout=0", "pre_layout=1"]
    assert sorted(device[-2] for device in joined) == ["ng=1", "ng=2"]


def test_capacitors_and_ports_stay():
    lines = merge((CASES / "fingers.spice").read_text().splitlines())
    assert lines[1].startswith(".subckt pair")
    assert "C0 a vss 1.5e-15" in lines and "C1 g vss 2e-15" in lines
    assert lines[-1].startswith(".ends")


def test_garbled_device_fails():
    with pytest.raises(MeasurementError, match="line 4"):
        merge((CASES / "garbled.spice").read_text().splitlines())


def test_multi_finger_device_is_refused():
    lines = [".subckt x a g", "X0 a g a a sg13_lv_nmos w=2u l=0.13u ng=2", ".ends"]
    with pytest.raises(MeasurementError, match="single finger"):
        merge(lines)


def test_unfinished_subcircuit_fails():
    with pytest.raises(MeasurementError, match="no complete"):
        merge([".subckt x a g", "X0 a g a a sg13_lv_nmos w=1u l=0.13u"])


def test_missing_file_fails(tmp_path, capsys):
    assert main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    assert "file is missing" in capsys.readouterr().err
