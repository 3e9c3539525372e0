# ==============================================================================
# test_layout_slices.py -- devices of the drawn cell copies
# ==============================================================================

import pytest

from pga.fingers import copies, finger_counts
from pga.slices import Part, evaluate, plan, read_devices


def test_expressions():
    assert evaluate("{1u*fingers}", 8) == pytest.approx(8.0)
    assert evaluate("{0.6u*drivers}", 8, 3) == pytest.approx(1.8)
    assert evaluate("0.13u", 1) == pytest.approx(0.13)
    with pytest.raises(ValueError):
        evaluate("{__import__('os')}", 1)


def test_cell_devices():
    names = {device.name for device in read_devices()}
    assert {"xinp", "xinn", "xcrp", "xcrn", "xenbp", "xdonp"} <= names


def test_cascodes_of_a_half_are_alike():
    # A disabled half splits its current evenly only if its always-on and
    # crossed cascodes match, and the switched one stands in for the crossed.
    devices = {device.name: device for device in read_devices()}
    for half in "pn":
        sizes = {(devices[name + half].width, devices[name + half].length, devices[name + half].fingers)
                 for name in ("xon", "xsw", "xcr")}
        assert len(sizes) == 1


def test_copies_share_fingers():
    assert copies(10) == [(5, 3), (5, 2)]
    assert copies(96) == [(48, 24), (48, 24)]
    with pytest.raises(ValueError):
        copies(7)


def test_driver_without_finger_is_refused():
    devices = {device.name: device for device in read_devices()}
    with pytest.raises(ValueError):
        devices["xdonp"].size(5, 0)


def test_plan_keeps_every_width():
    counts = finger_counts()
    devices = {device.name: device for device in read_devices()}
    cells = plan(counts)
    for name in ("xinp", "xcrn", "xdswp"):
        drawn = sum(part.width * part.count for copies_of_cell in cells for part in
                    (copy[name] for copy in copies_of_cell))
        whole = 0.0
        for fingers in counts:
            for units, drivers in copies(fingers):
                width, count = devices[name].size(units, drivers)
                whole += width * count
        assert drawn == pytest.approx(whole, rel=1e-9)
    # unit fingers are 1 um, so the input devices hold the array's fingers
    inputs = sum(copy["xinp"].count for copies_of_cell in cells for copy in copies_of_cell)
    assert inputs == sum(counts)


def test_fixed_devices():
    cells = plan()
    assert all(copy["xenbp"] == Part(0.5, 2) for copies_of_cell in cells for copy in copies_of_cell)


def test_plan_has_two_copies_a_cell():
    cells = plan()
    assert len(cells) == len(finger_counts())
    assert all(len(copies_of_cell) == 2 for copies_of_cell in cells)


def test_nor_inputs_share_one_device():
    # each NOR is drawn as one two-finger device per type
    cells = plan()
    pairs = (("xnan", "xnab"), ("xnbn", "xnba"), ("xpaa", "xpab"), ("xpbb", "xpba"))
    for copy in (copy for copies_of_cell in cells for copy in copies_of_cell):
        for first, second in pairs:
            assert copy[first] == copy[second]
            assert copy[first].count == 2
