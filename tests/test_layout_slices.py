# ==============================================================================
# test_layout_slices.py -- split of the cells into drawn copies
# ==============================================================================

import re

import pytest

from pga.fingers import finger_counts
from pga.slices import Part, array_netlist, copy_parts, evaluate, plan, read_devices


def test_expressions():
    assert evaluate("{1u*fingers}", 8) == pytest.approx(8.0)
    assert evaluate("{fingers/2}", 10) == pytest.approx(5.0)
    assert evaluate("0.13u", 1) == pytest.approx(0.13)
    with pytest.raises(ValueError):
        evaluate("{__import__('os')}", 1)


def test_cell_devices():
    names = {device.name for device in read_devices()}
    assert {"xinp", "xinn", "xcrp", "xcrn", "xenbp", "xdonp"} <= names


def test_copies_share_fingers():
    devices = {device.name: device for device in read_devices()}
    first, second = copy_parts(devices["xinp"], 10)
    assert (first.count, second.count) == (5, 5)
    first, second = copy_parts(devices["xdonp"], 10)
    assert first.count + second.count == devices["xdonp"].size(10)[1]
    assert first.count - second.count in (0, 1)


def test_single_finger_is_halved_in_width():
    devices = {device.name: device for device in read_devices()}
    width, count = devices["xenbp"].size(10)
    first, second = copy_parts(devices["xenbp"], 10)
    assert count == 1
    assert first == second == Part(width / 2, 1)


def test_netlist_keeps_every_width():
    counts = finger_counts()
    devices = read_devices()
    netlist = array_netlist(counts, devices)
    for device in devices:
        total = sum(
            float(match) for match in re.findall(rf"^{device.name}_c\d+[ab] .* w=([\d.e+-]+)u", netlist, re.M)
        )
        expected = sum(device.size(fingers)[0] * device.size(fingers)[1] for fingers in counts)
        assert total == pytest.approx(expected, rel=1e-6)


def test_plan_has_two_copies_a_cell():
    cells = plan()
    assert len(cells) == len(finger_counts())
    assert all(len(copies) == 2 for copies in cells)
