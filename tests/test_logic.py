import subprocess
import sys

import pytest

from cutloss.logic import LogicError, figures, require, route_violations

from conftest import CASES

LOGIC = CASES.parents[1] / "py/cutloss/logic.py"


def test_figures_take_the_last_value():
    found = figures("failures = 3\nmismatch at edge 128\nfailures = 0\nchecked = 1024\n")
    assert found == {"failures": 0.0, "checked": 1024.0}


def test_flow_figures():
    found = require((CASES / "logic/figures.txt").read_text(), ["setup_slack_slow_ns", "route_violations"])
    assert found["hold_slack_fast_ns"] == pytest.approx(0.137)


def test_missing_figure():
    with pytest.raises(LogicError, match="missing figure route_violations"):
        require((CASES / "logic/figures_short.txt").read_text(), ["setup_slack_slow_ns", "route_violations"])


def test_garbled_figure():
    with pytest.raises(LogicError, match="route_violations is not a number"):
        figures((CASES / "logic/figures_garbled.txt").read_text())


@pytest.mark.parametrize("case, count", [("route", 0), ("route_open", 2)])
def test_last_route_iteration(case, count):
    assert route_violations((CASES / f"logic/{case}.log").read_text()) == count


def test_route_log_without_count():
    with pytest.raises(LogicError, match="no violation count"):
        route_violations((CASES / "logic/route_none.log").read_text())


def test_require_command_fails_on_missing_figure():
    result = subprocess.run([sys.executable, str(LOGIC), "require", str(CASES / "logic/figures_short.txt"),
                             "route_violations"], capture_output=True, text=True)
    assert result.returncode == 1
    assert "missing figure route_violations" in result.stderr
