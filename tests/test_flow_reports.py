"""Known-answer and bad-input tests of the flow report reader."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from measure import MeasureError
from measure.flow_reports import corner_slacks, drc_items, figures, route_violations, worst_slack

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "flow"


@pytest.fixture
def run(tmp_path):
    copy = tmp_path / "flow"
    shutil.copytree(CASE, copy)
    return copy


def test_known_run():
    values, parts = figures(CASE / "reports", CASE / "logs")
    # setup is worst at slow, hold at fast
    assert values["setup_slack_ns"] == pytest.approx(698.7203)
    assert values["hold_slack_ns"] == pytest.approx(0.0905)
    # 4 router entries, 2 slew and 1 fanout violations, 2 M1.b markers
    assert values["violations"] == 9
    assert parts["density"] == {"M1.j/k": 1, "GFil.g": 1}


@pytest.mark.parametrize("slow, fast, setup, hold", [
    ((5.0, 0.40), (7.0, 0.10), 5.0, 0.10),
    ((7.0, 0.10), (5.0, 0.40), 5.0, 0.10),
    ((3.0, -0.02), (4.0, 0.30), 3.0, -0.02),
])
def test_worst_over_corners_in_either_order(slow, fast, setup, hold):
    text = (f"slow setup {slow[0]}\nslow hold {slow[1]}\n"
            f"fast setup {fast[0]}\nfast hold {fast[1]}\n")
    slacks = corner_slacks(text)
    assert worst_slack(slacks, "setup") == setup
    assert worst_slack(slacks, "hold") == hold


def test_command_prints_three_figures():
    done = subprocess.run([sys.executable, "-m", "measure.flow_reports", "--reports", str(CASE / "reports"),
                           "--logs", str(CASE / "logs")], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == ["setup_slack_ns = 698.7203", "hold_slack_ns = 0.0905", "violations = 9"]


@pytest.mark.parametrize("text", [
    "slow setup 5.0\nslow hold 0.1\nfast setup 6.0\n",
    "slow setup 5.0\nslow hold 0.1\nfast setup 6.0\nfast hold none\n",
    "slow setup 5.0\nslow hold 0.1\nfast setup 6.0\nfast hold 0.1\nfast hold 0.2\n",
    "slow setup 5.0\nslow hold 0.1\nfast setup 6.0\nfast hold 0.1x\n",
    "slow setup 5.0\nslow hold 0.1\nfast setup nan\nfast hold 0.1\n",
    "worst slack max 5.0\n",
    "",
])
def test_bad_slack_table(text):
    with pytest.raises(MeasureError):
        slacks = corner_slacks(text)
        worst_slack(slacks, "setup")
        worst_slack(slacks, "hold")


def test_route_report():
    assert route_violations("") == 0
    assert route_violations((CASE / "reports" / "5_route_drc.rpt").read_text()) == 4
    with pytest.raises(MeasureError):
        route_violations("Metal Spacing\n\tbbox = (1.0, 2.0) - (1.1, 2.1) on Layer Metal2\n")


def test_density_rule_must_say_density():
    text = (CASE / "reports" / "6_drc.lyrdb").read_text()
    with pytest.raises(MeasureError):
        drc_items(text.replace("Min. global GatPoly density [%] = 15.00", "Min. GatPoly width = 0.13"))


@pytest.mark.parametrize("name", ["reports/6_corner_slack.rpt", "reports/5_route_drc.rpt",
                                  "reports/drt_antennas.log", "reports/6_drc.lyrdb",
                                  "logs/5_2_route.json", "logs/6_report.json"])
def test_missing_report(run, name):
    (run / name).unlink()
    with pytest.raises(MeasureError):
        figures(run / "reports", run / "logs")


@pytest.mark.parametrize("name, damage", [
    ("reports/6_drc.lyrdb", lambda text: text[: len(text) // 2]),
    ("reports/6_drc.lyrdb", lambda text: text.replace("'M1.b'", "'M9.z'")),
    ("reports/6_drc.lyrdb", lambda text: text.replace("<items>", "<markers>").replace("</items>", "</markers>")),
    ("reports/5_route_drc.rpt", lambda text: text[: len(text) // 2]),
    ("reports/5_route_drc.rpt", lambda text: text.replace("violation type:", "violation:")),
    ("reports/drt_antennas.log", lambda text: "Net: count[0]\n"),
    ("logs/5_2_route.json", lambda text: text[:-20]),
    ("logs/5_2_route.json", lambda text: text.replace('"detailedroute__route__drc_errors"', '"drc"')),
    ("logs/6_report.json", lambda text: text.replace('"finish__timing__drv__max_slew": 2', '"finish__timing__drv__max_slew": -1')),
    ("logs/6_report.json", lambda text: text.replace('"finish__timing__drv__max_cap": 0', '"finish__timing__drv__max_cap": "0"')),
])
def test_garbled_report(run, name, damage):
    path = run / name
    path.write_text(damage(path.read_text()))
    with pytest.raises(MeasureError):
        figures(run / "reports", run / "logs")


def test_command_fails_without_reports(tmp_path):
    done = subprocess.run([sys.executable, "-m", "measure.flow_reports", "--reports", str(tmp_path),
                           "--logs", str(tmp_path)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert done.stdout == ""
