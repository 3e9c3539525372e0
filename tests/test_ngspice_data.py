# ==============================================================================
# test_ngspice_data.py -- wrdata reader and log parser
# ==============================================================================

import numpy as np
import pytest

from pga import MeasurementError
from pga.ngspice_data import log_coarse, log_edges, log_tone, log_windows, read_wrdata

AC_FILE = """\
 frequency       v1              v1              i1              i1              v(b)           
 1.00000000e+08  9.85987310e-04  3.13849508e-02  1.99802803e-02 -6.27699017e-04  9.99014013e-01 
 3.16227766e+08  9.77314730e-03  9.83749607e-02  1.98045371e-02 -1.96749921e-03  9.90226853e-01 

"""


def write(tmp_path, text, name="data.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


# ------------------------------------------------------------------------------
# Reader
# ------------------------------------------------------------------------------

def test_complex_pairs_and_real_columns(tmp_path):
    data = read_wrdata(write(tmp_path, AC_FILE), scale="frequency", columns=("v1", "i1", "v(b)"))
    assert list(data) == ["frequency", "v1", "i1", "v(b)"]
    assert data["frequency"][1] == pytest.approx(3.16227766e8)
    assert data["v1"][0] == pytest.approx(9.85987310e-04 + 3.13849508e-02j)
    assert data["i1"][1] == pytest.approx(1.98045371e-02 - 1.96749921e-03j)
    assert not np.iscomplexobj(data["v(b)"])


def test_one_row_after_op(tmp_path):
    data = read_wrdata(write(tmp_path, " a  en0  en1\n 0.5 1.2 0.0\n"))
    assert data["en0"][0] == 1.2 and data["en1"][0] == 0.0


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (" frequency v1\n", "no data rows"),
    (" time v1 v2\n 0 1 2\n 1 1\n", "line 3 has 2 values"),
    (" time v1\n 0 1\n 1 1.2.3\n", "cannot parse '1.2.3'"),
    (" time v1\n 0 1\n 1 nan\n", "is nan"),
    (" time v1\n 0 1\n 1 -inf\n", "is -inf"),
    (" time v1\n 0 1\n 2 1\n 2 1\n", "does not increase at line 4"),
    (" time v1\n 0 1\n 2 1\n 1 1\n", "does not increase"),
    (" time v1 v1 v1\n 0 1 2 3\n", "more than two columns"),
    (" time v1 v2 v1\n 0 1 2 3\n", "twice apart"),
])
def test_garbled_file_fails(tmp_path, text, message):
    path = write(tmp_path, text, "sp_code03_port1.txt")
    with pytest.raises(MeasurementError, match=message) as error:
        read_wrdata(path)
    assert "sp_code03_port1.txt" in str(error.value)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="sp_code00_port2.txt: file is missing"):
        read_wrdata(tmp_path / "sp_code00_port2.txt")


def test_wrong_scale_and_missing_vector(tmp_path):
    path = write(tmp_path, AC_FILE)
    with pytest.raises(MeasurementError, match="scale is 'frequency', expected 'time'"):
        read_wrdata(path, scale="time")
    with pytest.raises(MeasurementError, match="missing vector.*i2"):
        read_wrdata(path, columns=("v1", "i2"))


# ------------------------------------------------------------------------------
# Log lines
# ------------------------------------------------------------------------------

LOG = """\
Circuit: * compression bench
tone 2e+09
window 1 3e-09 6e-09
window 0 0 3e-09
edge 0 1e-10
edge 1 3.1e-09
gain_db = 12.0
Note: Simulation executed from .control section
"""


def test_log_records():
    lines = LOG.splitlines()
    assert log_tone(lines) == 2e9
    windows = log_windows(lines)
    assert [w["index"] for w in windows] == [0, 1]
    assert (windows[1]["start"], windows[1]["stop"]) == (3e-9, 6e-9)
    assert log_edges(lines) == {0: 1e-10, 1: 3.1e-9}


def test_windows_with_codes():
    windows = log_windows(["window 3 31 1e-9 4e-9"], with_code=True)
    assert windows == [{"index": 3, "start": 1e-9, "stop": 4e-9, "code": 31}]


@pytest.mark.parametrize("lines, message", [
    (["window 0 1e-9"], "should hold 3"),
    (["window 0 1e-9 x"], "not a number"),
    (["window 0 2e-9 1e-9"], "stops before it starts"),
    (["window 0 0 1e-9", "window 0 1e-9 2e-9"], "given twice"),
    (["window 0.5 0 1e-9"], "not a whole number"),
    (["Note: nothing here"], "no 'window' lines"),
])
def test_bad_windows_fail(lines, message):
    with pytest.raises(MeasurementError, match=message):
        log_windows(lines)


def test_tone_missing_or_conflicting():
    with pytest.raises(MeasurementError, match="no 'tone FREQ' line"):
        log_tone(["window 0 0 1"])
    with pytest.raises(MeasurementError, match="conflicting"):
        log_tone(["tone 2e9", "tone 1.8e9"])


def test_coarse_words():
    lines = ["window 0 4 5e-09 8e-09", "coarse 1 3", "coarse 0 0", "coarse_db = 13.5", "coarses 2"]
    assert log_coarse(lines) == {0: 0, 1: 3}
    assert log_coarse(["window 0 4 5e-09 8e-09"]) == {}


@pytest.mark.parametrize("lines, message", [
    (["coarse 0 0", "coarse 0 2"], "coarse word 0 is given twice"),
    (["coarse 0 0", "coarse 1"], "'coarse 1' should hold 2 number"),
    (["coarse 4 x"], "not a number"),
    (["coarse 4 1.5"], "not a whole number"),
])
def test_bad_coarse_words_fail(lines, message):
    with pytest.raises(MeasurementError, match=message):
        log_coarse(lines)
