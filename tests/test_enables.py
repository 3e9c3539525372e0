# ==============================================================================
# test_enables.py -- rail and thermometer check of the enables
# ==============================================================================

import pytest

from pga import MeasurementError
from pga.enables import check_enables, decoder_supply, thermometer

SUPPLY = 1.2


def write_enables(directory, code, levels):
    names = " ".join(f"en{j}" for j in range(18))
    values = " ".join(f"{level:.8e}" for level in levels)
    (directory / f"enables_code{code:02d}.txt").write_text(f" vdd {names}\n 1.2 {values}\n")


def levels_of(code, high=SUPPLY - 0.05, low=0.03):
    return [high if on else low for on in thermometer(code)]


def test_thermometer_word():
    assert thermometer(0) == [True] + [False] * 17
    assert thermometer(5) == [True] * 6 + [False] * 12
    assert thermometer(17) == [True] * 18
    assert thermometer(31) == [True] * 18


def test_correct_patterns_pass(tmp_path):
    for code in (0, 5, 17):
        write_enables(tmp_path, code, levels_of(code))
    assert check_enables(tmp_path, SUPPLY, required_codes=(0, 17)) == [0, 5, 17]


def test_half_rail_fails(tmp_path):
    levels = levels_of(5)
    levels[3] = 0.6
    write_enables(tmp_path, 5, levels)
    with pytest.raises(MeasurementError, match="en3 = 0.6 V is not within 10 %"):
        check_enables(tmp_path, SUPPLY)


def test_just_outside_margin_fails(tmp_path):
    levels = levels_of(2)
    levels[12] = 0.125
    write_enables(tmp_path, 2, levels)
    with pytest.raises(MeasurementError, match="en12"):
        check_enables(tmp_path, SUPPLY)


def test_wrong_pattern_fails(tmp_path):
    write_enables(tmp_path, 5, levels_of(4))
    with pytest.raises(MeasurementError, match="en5 is low but code 5 wants it high"):
        check_enables(tmp_path, SUPPLY)
    write_enables(tmp_path, 5, levels_of(6))
    with pytest.raises(MeasurementError, match="en6 is high but code 5 wants it low"):
        check_enables(tmp_path, SUPPLY)


def test_no_file_or_missing_code_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no enables_codeKK.txt"):
        check_enables(tmp_path, SUPPLY)
    write_enables(tmp_path, 0, levels_of(0))
    with pytest.raises(MeasurementError, match="no enables file for code.*17"):
        check_enables(tmp_path, SUPPLY, required_codes=(0, 17))


def test_missing_enable_vector_fails(tmp_path):
    (tmp_path / "enables_code00.txt").write_text(" vdd en0 en1\n 1.2 1.2 0\n")
    with pytest.raises(MeasurementError, match="missing vector.*en2"):
        check_enables(tmp_path, SUPPLY)


def test_supply_falls_back_to_vdd():
    assert decoder_supply({"SIGNOFF_VDDD": "1.08", "SIGNOFF_VDD": "1.32"}) == 1.08
    assert decoder_supply({"SIGNOFF_VDD": "1.32"}) == 1.32
    with pytest.raises(MeasurementError, match="neither SIGNOFF_VDDD nor SIGNOFF_VDD"):
        decoder_supply({})
    with pytest.raises(MeasurementError, match="not a number"):
        decoder_supply({"SIGNOFF_VDDD": "high"})


# ------------------------------------------------------------------------------
# Coarse states
# ------------------------------------------------------------------------------

def write_coarse(directory, state, code, taps, name=None):
    names = " ".join(f"en{j}" for j in range(18)) + " tap0 tap1 tap2"
    levels = levels_of(code) + taps
    values = " ".join(f"{level:.8e}" for level in levels)
    name = name or f"enables_state{state}_code{code:02d}.txt"
    (directory / name).write_text(f" vdd {names}\n 1.2 {values}\n")


def one_hot(state, high=SUPPLY - 0.05, low=0.03):
    return [high if n == state else low for n in range(3)]


def test_coarse_states_pass(tmp_path):
    write_coarse(tmp_path, 0, 17, one_hot(0), name="enables_code17.txt")
    for state in (1, 2):
        for code in (9, 17):
            write_coarse(tmp_path, state, code, one_hot(state))
    codes = check_enables(tmp_path, SUPPLY, required_codes=(17,),
                          required_coarse=((1, 9), (1, 17), (2, 9), (2, 17)))
    assert codes == [17]


def test_wrong_tap_fails(tmp_path):
    write_coarse(tmp_path, 1, 9, one_hot(2))
    with pytest.raises(MeasurementError, match="tap1 is low but state 1"):
        check_enables(tmp_path, SUPPLY)


def test_state_file_without_taps_fails(tmp_path):
    write_enables(tmp_path, 9, levels_of(9))
    (tmp_path / "enables_code09.txt").rename(tmp_path / "enables_state1_code09.txt")
    with pytest.raises(MeasurementError, match="missing vector tap0"):
        check_enables(tmp_path, SUPPLY)


def test_tap_between_rails_fails(tmp_path):
    write_coarse(tmp_path, 0, 5, [0.6, 0.0, 0.0], name="enables_code05.txt")
    with pytest.raises(MeasurementError, match="tap0 = 0.6"):
        check_enables(tmp_path, SUPPLY)


def test_missing_coarse_file_fails(tmp_path):
    write_coarse(tmp_path, 1, 9, one_hot(1))
    with pytest.raises(MeasurementError, match="state 2 code 17"):
        check_enables(tmp_path, SUPPLY, required_coarse=((1, 9), (2, 17)))


def test_state_beyond_the_taps_fails(tmp_path):
    write_coarse(tmp_path, 3, 9, [0.03, 0.03, 0.03])
    with pytest.raises(MeasurementError, match="state 3 has no tap select"):
        check_enables(tmp_path, SUPPLY)
