import shutil
from pathlib import Path

import pytest

from saarl import flow_report

CASES = Path(__file__).parent / "cases"


def copy_case(name, tmp_path):
    work = tmp_path / name
    shutil.copytree(CASES / name, work)
    return work, work / flow_report.LOGS


def test_clean_run_gives_its_figures():
    values = flow_report.figures(CASES / "flow_met")
    assert values["route_violations"] == 0
    assert values["setup_slack_ns"] == pytest.approx(0.5)
    assert values["hold_slack_ns"] == pytest.approx(0.125)
    assert values["setup_slack_slow_ns"] == pytest.approx(0.5)
    assert values["hold_slack_slow_ns"] == pytest.approx(1.0)


def test_worst_corner_is_taken_either_way():
    # Setup is worst at the slow corner in one case and at the fast one in the other, and hold
    # the opposite way round.
    met = flow_report.figures(CASES / "flow_met")
    missed = flow_report.figures(CASES / "flow_missed")
    assert met["setup_slack_ns"] == pytest.approx(met["setup_slack_slow_ns"])
    assert met["hold_slack_ns"] == pytest.approx(met["hold_slack_fast_ns"])
    assert missed["setup_slack_ns"] == pytest.approx(-0.25)
    assert missed["hold_slack_ns"] == pytest.approx(-0.05)


def test_violations_add_drc_errors_and_antenna_nets():
    values = flow_report.figures(CASES / "flow_missed")
    assert values["route_drc_errors"] == 3
    assert values["route_antenna_nets"] == 2
    assert values["route_violations"] == 5


def test_main_prints_the_rows_figures(capsys):
    assert flow_report.main(["flow_report", str(CASES / "flow_missed")]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert int(printed["route_violations"]) == 5
    assert float(printed["setup_slack_ns"]) == pytest.approx(-0.25)
    assert float(printed["hold_slack_ns"]) == pytest.approx(-0.05)


def test_garbled_report_fails(capsys):
    with pytest.raises(flow_report.FlowReportError):
        flow_report.figures(CASES / "flow_garbled")
    assert flow_report.main(["flow_report", str(CASES / "flow_garbled")]) == 1
    assert capsys.readouterr().out == ""


def test_missing_report_fails(tmp_path):
    work, logs = copy_case("flow_met", tmp_path)
    (logs / "5_2_route.json").unlink()
    with pytest.raises(flow_report.FlowReportError):
        flow_report.figures(work)


def test_missing_run_fails(tmp_path):
    assert flow_report.main(["flow_report", str(tmp_path)]) == 1


# The first of the two antenna lines changes alone, so that the key reads 4 and 0.
@pytest.mark.parametrize("report, old, new, message", [
    ("6_report.json", "setup__ws__corner:slow", "setup__ws__corner:ss", "has no"),
    ("6_report.json", "hold__ws__corner:fast", "hold__ws__corner:ff", "has no"),
    ("5_2_route.json", "route__drc_errors\"", "route__drc\"", "has no"),
    ("6_report.json", "corner:fast\": 0.125", "corner:fast\": \"N/A\"", "not a number"),
    ("5_2_route.json", "violating__nets\": 0", "violating__nets\": 4", "twice"),
])
def test_damaged_report_fails(tmp_path, report, old, new, message):
    work, logs = copy_case("flow_met", tmp_path)
    path = logs / report
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(flow_report.FlowReportError, match=message):
        flow_report.figures(work)
