# ==============================================================================
# test_model.py -- gain, distortion and noise model
# ==============================================================================

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from pga import MeasurementError

from pga.model import (BOLTZMANN, CODES, LEVELS, ModelError, OddSurface, Stage, acpr_dbc,
                       array_terms, coarse_gain_error_db, figures, fit_surface, stage_at_code,
                       gain_error_db, gains_db, level_gains_db, noise_figure_db,
                       nominal_level_db, oip3_dbm, p1db, read_characterisation, s21,
                       step_errors_db, wiring_capacitance)
from pga.model_bench import check_taps
from pga.model_bench import main as model_bench_main

KNOWN   = Path(__file__).resolve().parent / "cases" / "model" / "known"
FINGERS = [10] * 18
PA      = 1 / 100 + 2j * math.pi * 2e9 * 200e-15


def known(directory=KNOWN, wiring=0.0):
    return read_characterisation(directory, FINGERS, wiring)


def cubic_stage(a3, gm=0.05, total=0.02, span=10.0):
    empty = OddSurface(terms=[], coefficients=np.array([]), scale=(span, span))
    cubic = OddSurface(terms=[(3, 0)], coefficients=np.array([a3 * span ** 3]), scale=(span, span))
    return Stage(gm=gm, total=total, gate=1.0, pin=1.0, array=cubic, load=empty)


def dbm(amplitude):
    return 10 * math.log10(amplitude ** 2 / 200 / 1e-3)


# ------------------------------------------------------------------------------
# Small-signal gain
# ------------------------------------------------------------------------------

def test_code_zero_sees_every_disabled_cell():
    # one cell of eighteen on: 1/18 of 50 mS, and 17/18 of the 3 mS of a disabled array
    share = 1 / 18
    total = share * 1e-3 + (1 - share) * 3e-3 + 5e-3 + PA
    expected = -2 * 0.5 * share * 0.05 / total
    assert s21(known(), 0)[1] == pytest.approx(expected, rel=1e-9)


def test_code_seventeen_has_no_disabled_cell():
    expected = -2 * 0.5 * 0.05 / (1e-3 + 5e-3 + PA)
    assert s21(known(), 17)[1] == pytest.approx(expected, rel=1e-9)


def test_wiring_capacitance_is_counted_once():
    # the measured admittances already hold the wiring, so code 17 must give
    # back the all-on array's own admittance however much wiring is split off
    for wiring in (0.0, 100e-15):
        model = known(wiring=wiring)
        gm, admittance = array_terms(model, 17)
        assert admittance[1] == pytest.approx(1e-3, rel=1e-12)
        gm, admittance = array_terms(model, -1)
        assert admittance[1] == pytest.approx(3e-3, rel=1e-12)


def test_gain_error_takes_the_worst_code_in_either_order():
    model = {code: float(code) for code in CODES}
    reference = {code: float(code) + (0.25 if code == 3 else 0.1) for code in CODES}
    backwards = dict(reversed(list(reference.items())))
    assert gain_error_db(model, reference) == pytest.approx((0.25, 3))
    assert gain_error_db(model, backwards) == pytest.approx((0.25, 3))
    reference[12] = 12 - 0.4
    assert gain_error_db(model, reference) == pytest.approx((0.4, 12))


def test_gain_error_needs_every_code():
    model = {code: 0.0 for code in CODES}
    with pytest.raises(ModelError, match="code"):
        gain_error_db(model, {code: 0.0 for code in CODES if code != 9})


def test_steps_of_equal_cells_follow_the_enabled_share():
    errors = dict(step_errors_db(known()))
    gains = gains_db(known())
    assert sorted(errors) == list(CODES[1:])
    assert errors[1] == pytest.approx(gains[1] - gains[0] - 1.5)
    # more enabled cells and fewer disabled ones: every step is a gain
    assert all(gains[code] > gains[code - 1] for code in CODES[1:])


# ------------------------------------------------------------------------------
# Coarse states
# ------------------------------------------------------------------------------

def test_each_state_cascades_its_tap():
    model = known()
    for state in (1, 2):
        for code in (0, 9, 17):
            ratio = s21(model, code, state)[1] / s21(model, code)[1]
            assert 20 * math.log10(abs(ratio)) == pytest.approx(-13.5 * state, abs=1e-9)


def test_gain_map_holds_thirty_six_levels():
    gains = level_gains_db(known())
    assert len(gains) == len(LEVELS) == 36
    assert min(gains) == (0, 9) and (1, 8) not in gains and (2, 0) in gains
    assert nominal_level_db(0, 17) == 12.0
    assert nominal_level_db(2, 0) == -40.5
    # the junction from code 9 of state 0 down to code 17 of state 1 is a fine step
    assert nominal_level_db(0, 9) - nominal_level_db(1, 17) == pytest.approx(1.5)
    assert gains[(0, 17)] - gains[(2, 17)] == pytest.approx(27.0, abs=1e-9)


def test_coarse_gain_error_takes_the_worst_level():
    model = known()
    reference = {(state, code): 20 * math.log10(abs(s21(model, code, state)[1]))
                 for state in (1, 2) for code in (9, 17)}
    assert coarse_gain_error_db(model, reference) == pytest.approx(0.0, abs=1e-9)
    reference[(2, 9)] += 0.2
    reference[(1, 17)] -= 0.35
    assert coarse_gain_error_db(model, reference) == pytest.approx(0.35, abs=1e-9)
    del reference[(2, 17)]
    with pytest.raises(ModelError, match="reference gain missing"):
        coarse_gain_error_db(model, reference)


def test_figures_keep_the_old_names_and_add_the_levels():
    model = known()
    reference = gains_db(model)
    coarse = {(state, code): 0.0 for state in (1, 2) for code in (9, 17)}
    names = [name for name, _ in figures(model, reference, coarse)]
    old = ["gain_error_db", "gain_error_code", "step_error_min_db", "step_error_max_db",
           "phase_step_max_deg", "oip3_dbm", "nf_db"]
    old += [f"{kind}_code{code:02d}_db" for code in CODES for kind in ("gain", "reference")]
    assert names[:len(old)] == old
    levels = [name for name in names if name.startswith("level_")]
    assert len(levels) == 36 and "level_s0_code09_db" in levels and "level_s2_code00_db" in levels
    assert "level_s1_code08_db" not in levels
    assert "coarse_gain_error_db" in names and "reference_s2_code17_db" in names
    assert len(names) == len(set(names))


def write_taps(path, levels, enables=None):
    names = ["tap0", "tap1", "tap2"] + ([f"en{cell}" for cell in range(18)] if enables else [])
    values = list(levels) + (list(enables) if enables else [])
    path.write_text("level " + " ".join(names) + "\n" + " ".join(["0"] + [f"{v:g}" for v in values]) + "\n")


def test_tap_selects_must_be_one_hot_on_the_state(tmp_path):
    path = tmp_path / "enables.txt"
    write_taps(path, (0.0, 1.2, 0.0))
    check_taps(path, 1, 1.2)
    with pytest.raises(MeasurementError, match="tap1"):
        check_taps(path, 2, 1.2)
    write_taps(path, (0.0, 1.2, 0.6))
    with pytest.raises(MeasurementError, match="tap2"):
        check_taps(path, 1, 1.2)


def test_tap_check_also_checks_the_code(tmp_path):
    path = tmp_path / "enables.txt"
    write_taps(path, (0.0, 0.0, 1.2), [1.2 if cell <= 9 else 0.0 for cell in range(18)])
    check_taps(path, 2, 1.2, 9)
    with pytest.raises(MeasurementError, match="en10"):
        check_taps(path, 2, 1.2, 10)


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

def test_noise_figure_of_known_densities():
    model = known()
    source = 4 * BOLTZMANN * 290.0 * 100 * 0.25
    # 2 nV over the two 1 ohm meters, corrected for the array's 1 mS and the load's 5 mS
    array = (2e-9 * abs(1 + 2e-3) / 2) ** 2
    load = (2e-9 * abs(1 + 1e-2) / 2) ** 2
    current = 0.05 ** 2 * (1e-18 + source) + array + load
    expected = 10 * math.log10(current / (0.05 ** 2 * source))
    assert noise_figure_db(model, 17) == pytest.approx(expected, rel=1e-9)


# ------------------------------------------------------------------------------
# Large-signal curves
# ------------------------------------------------------------------------------

def test_fit_recovers_a_known_surface():
    model = known()
    table = model.array_surface[1]
    surface = fit_surface(table[:, 0], table[:, 1], table[:, 2], order=5)
    assert surface.linear() == pytest.approx((0.05, 0.0), abs=1e-9)
    assert surface.value(0.2, 0.5) == pytest.approx(-0.02 * 0.008 + 0.001 * 0.5 * 0.04, abs=1e-9)
    assert surface.value(0.2, 0.5, nonlinear_only=False) == pytest.approx(
        0.01 - 0.02 * 0.008 + 0.001 * 0.5 * 0.04, abs=1e-9)


def test_each_code_blends_the_cells_curves_by_share():
    # code 2 has three of eighteen equal cells on
    surface = stage_at_code(known(), 2).array
    on, off = 3 / 18, 15 / 18
    expected = on * (-0.02 * 0.2 ** 3 + 0.001 * 0.5 * 0.2 ** 2) + off * (-0.002 * 0.5 ** 3)
    assert surface.value(0.2, 0.5) == pytest.approx(expected, abs=1e-9)


def test_third_order_intercept_of_a_cubic():
    gm, total, a3 = 0.05, 0.02, -0.02
    intercept = math.sqrt(4 / 3 * gm / abs(a3))
    expected = dbm(gm * intercept / total)
    assert oip3_dbm(cubic_stage(a3, gm, total), tone_gate_v=0.001) == pytest.approx(expected, abs=0.05)


def test_compression_point_of_a_cubic():
    gm, total, a3 = 0.05, 0.02, -0.02
    # 1 dB compression of i = gm v + a3 v^3 at v^2 = 0.145 gm / |a3|
    amplitude = math.sqrt(0.145 * gm / abs(a3))
    expected = dbm(gm * amplitude / total * 10 ** (-1 / 20))
    found, gain = p1db(cubic_stage(a3, gm, total), start_emf=0.01, step_db=0.05, steps=1000)
    assert found == pytest.approx(expected, abs=0.05)
    assert gain == pytest.approx(20 * math.log10(gm / total), abs=0.01)


def test_expansion_has_no_compression_point():
    with pytest.raises(Exception):
        p1db(cubic_stage(+0.02), steps=60)


def test_swing_beyond_the_curves_fails():
    stage = cubic_stage(-0.02, total=0.2, span=0.5)
    stage.solve(0.4)
    with pytest.raises(ModelError, match="gate swing"):
        stage.solve(0.6)
    with pytest.raises(ModelError, match="output swing"):
        cubic_stage(-0.001, span=0.5).solve(0.45)


def test_adjacent_channel_grows_two_decibels_a_decibel():
    stage = cubic_stage(-0.02)
    low, high = acpr_dbc(stage, output_dbm=-20), acpr_dbc(stage, output_dbm=-10)
    assert high - low == pytest.approx(20, abs=0.5)
    assert high < -20


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def test_wiring_capacitance_from_a_netlist():
    netlist = """* extracted
.subckt other outp outn
C9 outp outn 1p
.ends
.subckt gm_array gp gn outp outn vcas vdd vss
Cw0 outp outn 2e-15
Cw1 outp vss 4e-15
Cw2 gp outn 6f
Cw3 gp gn 8e-15
.ends gm_array
"""
    assert wiring_capacitance(netlist) == pytest.approx(2e-15 + 2e-15 + 3e-15)


def test_netlist_without_the_array_fails():
    with pytest.raises(ModelError, match="gm_array"):
        wiring_capacitance(".subckt load outp outn\n.ends\n")


@pytest.mark.parametrize("name", ["input_transfer_tap0.txt", "input_transfer_tap2.txt",
                                  "array_output_state0.txt",
                                  "load_dc.txt", "array_dc_state0.txt", "array_noise_state1.txt"])
def test_missing_characterisation_fails(tmp_path, name):
    shutil.copytree(KNOWN, tmp_path, dirs_exist_ok=True)
    (tmp_path / name).unlink()
    with pytest.raises(ModelError, match=name):
        known(tmp_path)


def test_garbled_characterisation_fails(tmp_path):
    shutil.copytree(KNOWN, tmp_path, dirs_exist_ok=True)
    path = tmp_path / "array_drive_state1.txt"
    lines = path.read_text().splitlines()
    lines[2] = lines[2].replace("5.000000000000e-02", "5.0e-0x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ModelError, match="array_drive_state1.txt"):
        known(tmp_path)


def test_frequency_grids_must_agree(tmp_path):
    shutil.copytree(KNOWN, tmp_path, dirs_exist_ok=True)
    path = tmp_path / "load_output.txt"
    path.write_text(path.read_text().replace("2.100000000000e+09", "2.200000000000e+09"))
    with pytest.raises(ModelError, match="load_output.txt"):
        known(tmp_path)


def test_tap_grids_must_agree(tmp_path):
    shutil.copytree(KNOWN, tmp_path, dirs_exist_ok=True)
    path = tmp_path / "input_transfer_tap1.txt"
    path.write_text(path.read_text().replace("2.100000000000e+09", "2.200000000000e+09"))
    with pytest.raises(ModelError, match="input_transfer_tap1.txt"):
        known(tmp_path)


def test_finger_counts_must_cover_every_cell():
    with pytest.raises(ModelError, match="finger"):
        read_characterisation(KNOWN, [10] * 17, 0.0)


def test_model_bench_unknown_part_is_refused():
    assert model_bench_main(["noise"]) == 2
    assert model_bench_main(["model", "compression"]) == 2
