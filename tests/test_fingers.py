# ==============================================================================
# test_fingers.py -- finger counts of the transconductor array
# ==============================================================================

import pytest

from pga import fingers


def test_counts_are_even_and_fill_the_array():
    counts = fingers.finger_counts()
    assert len(counts) == fingers.CELLS
    assert sum(counts) == fingers.ARRAY_FINGERS
    assert all(count % fingers.QUANTUM == 0 and count > 0 for count in counts)


def test_predicted_steps_stay_near_the_nominal_step():
    loading = fingers.DISABLED_CONDUCTANCE / fingers.LOAD_CONDUCTANCE
    steps = fingers.steps_db(fingers.finger_counts(), loading)
    assert len(steps) == fingers.CELLS - 1
    assert min(steps) > 1.3
    assert max(steps) < 1.7


def test_loading_moves_fingers_from_the_top_cell_to_the_bottom():
    # The last cell's step grows as its disabled load goes away, so it needs
    # fewer fingers, and cell 0 needs more against seventeen disabled cells.
    plain = fingers.finger_counts(loading=0.0)
    loaded = fingers.finger_counts()
    assert loaded[-1] < plain[-1]
    assert loaded[0] > plain[0]


def test_plain_counts_follow_the_weights():
    plain = fingers.finger_counts(loading=0.0)
    steps = fingers.steps_db(plain)
    assert all(abs(step - fingers.STEP_DB) < 0.3 for step in steps)


def test_known_steps_of_a_small_array():
    # Two cells of 10 and 2 fingers without loading step by 20 log10(1.2).
    assert fingers.steps_db([10, 2]) == pytest.approx([1.5836], abs=1e-4)
    # With loading 0.01 per disabled finger, code 0 is held down by 2 fingers.
    assert fingers.steps_db([10, 2], 0.01) == pytest.approx([1.7556], abs=1e-4)


def test_a_cell_without_fingers_is_refused(monkeypatch):
    monkeypatch.setattr(fingers, "ARRAY_FINGERS", 20)
    with pytest.raises(ValueError):
        fingers.finger_counts()
