# ==============================================================================
# test_flow_report.py -- route violations and slack scripts of the flow
# ==============================================================================

import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT    = Path(__file__).resolve().parents[1]
CASES   = ROOT / "tests" / "cases" / "flow"
PDK     = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
FLOW    = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
LIBERTY = PDK / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib"
FIGURE  = re.compile(r"^(\w+) = (\S+)$")


def openroad(script, **variables):
    environment = dict(os.environ, FLOW_HOME=str(FLOW), **variables)
    return subprocess.run(
        ["openroad", "-no_init", "-no_splash", "-exit", str(script)],
        cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120)


def figures(result):
    found = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def make_db(tmp_path, markers, top="feedthrough"):
    path = tmp_path / f"{top}_{markers}.odb"
    result = openroad(CASES / "make_db.tcl",
                      CASE_NETLIST=str(CASES / f"{top}.v"),
                      CASE_TOP=top,
                      CASE_MARKERS=str(markers),
                      CASE_DB=str(path))
    assert result.returncode == 0, result.stdout + result.stderr
    return path


def slack(database, sdc, spef=CASES / "feedthrough.spef"):
    return openroad(ROOT / "flow" / "slack.tcl",
                    DECODER_CORNER="slow",
                    DECODER_LIBERTY=str(LIBERTY),
                    DECODER_ODB=str(database),
                    DECODER_SDC=str(sdc),
                    DECODER_SPEF=str(spef))


# ------------------------------------------------------------------------------
# Route violations
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("markers", [0, 3])
def test_violations_count_the_markers(tmp_path, markers):
    result = openroad(ROOT / "flow" / "violations.tcl",
                      DECODER_ODB=str(make_db(tmp_path, markers)))
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures(result) == {"route_violations": markers}


def test_violations_fail_without_detailed_route(tmp_path):
    result = openroad(ROOT / "flow" / "violations.tcl",
                      DECODER_ODB=str(make_db(tmp_path, "none")))
    assert result.returncode != 0
    assert figures(result) == {}


def test_violations_fail_on_missing_database(tmp_path):
    result = openroad(ROOT / "flow" / "violations.tcl",
                      DECODER_ODB=str(tmp_path / "absent.odb"))
    assert result.returncode != 0
    assert figures(result) == {}


# ------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------

def test_slack_known_answer(tmp_path):
    result = slack(make_db(tmp_path, 0), CASES / "feedthrough.sdc")
    assert result.returncode == 0, result.stdout + result.stderr
    values = figures(result)
    assert values["setup_slack_slow_ns"] == pytest.approx(3.0, abs=1e-3)
    assert values["hold_slack_slow_ns"] == pytest.approx(2.0, abs=1e-3)


@pytest.mark.parametrize("sdc", ["tight_first.sdc", "tight_last.sdc"])
def test_slack_takes_the_worst_output_in_either_place(tmp_path, sdc):
    result = slack(make_db(tmp_path, 0), CASES / sdc)
    assert result.returncode == 0, result.stdout + result.stderr
    values = figures(result)
    assert values["setup_slack_slow_ns"] == pytest.approx(2.5, abs=1e-3)
    assert values["hold_slack_slow_ns"] == pytest.approx(2.0, abs=1e-3)


def test_slack_fails_below_the_endpoint_count(tmp_path):
    result = slack(make_db(tmp_path, 0, "feedthrough_short"), CASES / "feedthrough.sdc",
                   CASES / "feedthrough_short.spef")
    assert result.returncode != 0
    assert "36 timed endpoints" in result.stdout + result.stderr
    assert figures(result) == {}


def test_slack_fails_when_nothing_is_timed(tmp_path):
    result = slack(make_db(tmp_path, 0), CASES / "clock_only.sdc")
    assert result.returncode != 0
    assert figures(result) == {}


@pytest.mark.parametrize("spef", ["garbled.spef", "absent.spef"])
def test_slack_fails_on_bad_parasitics(tmp_path, spef):
    result = slack(make_db(tmp_path, 0), CASES / "feedthrough.sdc", CASES / spef)
    assert result.returncode != 0
    assert figures(result) == {}
