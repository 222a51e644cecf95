"""Flow report reader tests"""
import re
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))
import figures  # noqa: E402

CASES = ROOT / "tests" / "cases"


def case(name):
    return (CASES / name).read_text()


def swapped(text):
    paths = re.split(r"(?m)^(?=Startpoint: )", text)
    assert len(paths) == 3 and paths[0] == ""
    return paths[2] + paths[1]


@pytest.mark.parametrize("order", ["as_written", "swapped"])
def test_setup_worst_of_violated_and_met(order):
    text = case("flow_slow_setup.rpt")
    if order == "swapped":
        text = swapped(text)
    assert figures.worst_slack(text, "slow", "max") == pytest.approx(-0.2967, abs=1e-6)


@pytest.mark.parametrize("order", ["as_written", "swapped"])
def test_hold_worst_of_met_and_violated(order):
    text = case("flow_fast_hold.rpt")
    if order == "swapped":
        text = swapped(text)
    assert figures.worst_slack(text, "fast", "min") == pytest.approx(-0.1228, abs=1e-6)


def test_met_paths_only():
    met = re.split(r"(?m)^(?=Startpoint: )", case("flow_fast_hold.rpt"))[1]
    assert figures.worst_slack(met, "fast", "min") == pytest.approx(0.1085, abs=1e-6)


def test_violation_rounding_to_zero_stays_negative():
    text = case("flow_fast_hold.rpt").replace("-0.1228   slack (VIOLATED)", "-0.0000   slack (VIOLATED)")
    assert figures.worst_slack(text, "fast", "min") == pytest.approx(-1e-4)


@pytest.mark.parametrize("corner, path_type", [("fast", "max"), ("slow", "min")])
def test_wrong_corner_or_check_fails(corner, path_type):
    with pytest.raises(figures.ReportError):
        figures.worst_slack(case("flow_slow_setup.rpt"), corner, path_type)


@pytest.mark.parametrize("name", ["flow_truncated.rpt", "flow_no_paths.rpt"])
def test_garbled_report_fails(name):
    with pytest.raises(figures.ReportError):
        figures.worst_slack(case(name), "fast", "min")


@pytest.mark.parametrize("old, new", [("27.7304   slack (MET)", "27.73O4   slack (MET)"),
                                      ("27.7304   slack (MET)", "-27.7304   slack (MET)"),
                                      ("-0.2967   slack (VIOLATED)", "0.2967   slack (VIOLATED)")])
def test_unreadable_or_contradicting_slack_fails(old, new):
    text = case("flow_slow_setup.rpt")
    assert old in text
    with pytest.raises(figures.ReportError):
        figures.worst_slack(text.replace(old, new), "slow", "max")


def test_route_violations_add_drc_and_antennas():
    assert figures.route_violations(case("flow_route.json")) == 5


@pytest.mark.parametrize("text", [case("flow_route_missing.json"), case("flow_route.json")[:60], "[3, 2]",
                                  '{"detailedroute__route__drc_errors": "N/A",'
                                  ' "detailedroute__antenna__violating__nets": 0}'])
def test_route_metrics_missing_or_garbled_fail(text):
    with pytest.raises(figures.ReportError):
        figures.route_violations(text)


def folder(tmp_path):
    # Lay out a run's reports from the cases
    reports, logs = tmp_path / "reports", tmp_path / "logs"
    reports.mkdir()
    logs.mkdir()
    for corner in ("slow", "fast"):
        for check, source in (("setup", "flow_slow_setup.rpt"), ("hold", "flow_fast_hold.rpt")):
            text = case(source)
            text = re.sub(r"(?m)^Corner: \w+", f"Corner: {corner}", text)
            (reports / f"lna_seq_{corner}_{check}.rpt").write_text(text)
    shutil.copy(CASES / "flow_route.json", logs / "5_2_route.json")
    return reports, logs


def test_main_prints_each_corner(tmp_path, capsys):
    reports, logs = folder(tmp_path)
    assert figures.main(["figures.py", str(reports), str(logs)]) == 0
    figures_printed = [line for line in capsys.readouterr().out.splitlines() if " = " in line]
    assert figures_printed == ["setup_slack_ns = -0.297", "hold_slack_ns = -0.123",
                               "setup_slack_ns = -0.297", "hold_slack_ns = -0.123",
                               "route_violations = 5"]


@pytest.mark.parametrize("missing, printed", [("reports/lna_seq_fast_hold.rpt", 3), ("logs/5_2_route.json", 4)])
def test_main_fails_on_missing_report(tmp_path, capsys, missing, printed):
    reports, logs = folder(tmp_path)
    (tmp_path / missing).unlink()
    assert figures.main(["figures.py", str(reports), str(logs)]) == 1
    figures_printed = [line for line in capsys.readouterr().out.splitlines() if " = " in line]
    assert len(figures_printed) == printed
