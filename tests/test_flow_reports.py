# ------------------------------------------------------------------------------
# test_flow_reports.py    Tests of the flow's report reading
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

from flow import reports
from flow.reports import ReportError

CASES = Path(__file__).parent / "cases"
TIMING = (CASES / "flow_timing.txt").read_text()
POWER = (CASES / "flow_power.txt").read_text()
ROUTE = (CASES / "flow_route.json").read_text()


def path(start, slack):
    mark = "VIOLATED" if slack < 0 else "MET"
    return (f"Startpoint: {start} (input port clocked by CLK)\n"
            f"Endpoint: core.step[0]$_DFFE_NN0P_\n"
            f"             {slack:.4f}   slack ({mark})\n\n")


# ==============================================================================
# Timing
# ==============================================================================

def test_known_timing():
    worst = reports.timing(TIMING)
    assert worst["setup"].slack == pytest.approx(-0.0217, abs=1e-6)
    assert worst["setup"].start == "CMP"
    assert worst["setup"].end == "core.dp_state[7]$_DFFE_NN0P_"
    assert worst["hold"].slack == pytest.approx(0.3831, abs=1e-6)
    assert worst["hold"].end == "DONE"


@pytest.mark.parametrize("order", [[1.5, 0.2], [0.2, 1.5]])
def test_worst_of_unequal_slacks(order):
    text = "".join(path(f"IN{index}", slack) for index, slack in enumerate(order)) + "worst slack max 0.2000\n"
    worst = reports.worst_path(text, "max")
    assert worst.slack == pytest.approx(0.2)
    assert worst.start == f"IN{order.index(0.2)}"


@pytest.mark.parametrize("order", [[-0.3, 0.1], [0.1, -0.3]])
def test_worst_of_signed_slacks(order):
    text = "".join(path(f"IN{index}", slack) for index, slack in enumerate(order)) + "worst slack min -0.3000\n"
    assert reports.worst_path(text, "min").slack == pytest.approx(-0.3)


def test_missing_hold_section_fails():
    with pytest.raises(ReportError, match="hold"):
        reports.timing(TIMING.split("== hold")[0])


def test_no_path_fails():
    with pytest.raises(ReportError, match="no path"):
        reports.timing("== setup\nworst slack max INF\n== hold\nworst slack min INF\n")


def test_garbled_slack_line_fails():
    with pytest.raises(ReportError, match="no endpoint or slack"):
        reports.timing(TIMING.replace("-0.0217   slack (VIOLATED)", "-0.02l7   slack (VIOLATED)"))


def test_sign_against_mark_fails():
    with pytest.raises(ReportError, match="marked"):
        reports.timing(TIMING.replace("-0.0217   slack (VIOLATED)", "0.0217   slack (VIOLATED)"))


def test_worst_slack_disagreeing_fails():
    with pytest.raises(ReportError, match="differs"):
        reports.timing(TIMING.replace("worst slack max -0.0217", "worst slack max 0.0217"))


# ==============================================================================
# Power, area and routing
# ==============================================================================

def test_known_power():
    power = reports.power(POWER)
    assert power["Total"] == pytest.approx(75.015, abs=1e-3)
    assert power["Clock"] == pytest.approx(15.0, abs=1e-3)
    assert power["Sequential"] == pytest.approx(50.01, abs=1e-3)


def test_missing_total_fails():
    text = "\n".join(line for line in POWER.splitlines() if not line.startswith("Total"))
    with pytest.raises(ReportError, match="Total"):
        reports.power(text)


def test_groups_not_adding_up_fails():
    with pytest.raises(ReportError, match="add up"):
        reports.power(POWER.replace("1.500000e-05  20.0%", "3.000000e-05  20.0%"))


def test_known_area():
    assert reports.area(POWER) == {"cell": 5250.87, "core": 10095.32, "die": 19081.28}


def test_missing_area_fails():
    with pytest.raises(ReportError, match="core"):
        reports.area(POWER.replace("core area", "cor area"))


def test_known_route_violations():
    assert reports.route_violations(ROUTE) == 3


@pytest.mark.parametrize("text", ["", "{\"detailedroute__route__drc_errors__iter:0\": 5}",
                                  "{\"detailedroute__route__drc_errors\": \"N/A\"}",
                                  "{\"detailedroute__route__drc_errors\": -1}"])
def test_bad_route_metrics_fail(text):
    with pytest.raises(ReportError):
        reports.route_violations(text)


# ==============================================================================
# Bench
# ==============================================================================

def test_bench_without_flow_prints_nothing(tmp_path, monkeypatch, capsys):
    from flow import run
    monkeypatch.delenv("FLOW_HOME", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert run.main() != 0
    assert capsys.readouterr().out == ""
