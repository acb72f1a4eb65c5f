import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "tools")]

import cal_flow_report  # noqa: E402

ROUTE_LOG = """\
[INFO DRT-0199]   Number of violations = 717.
[INFO DRT-0199]   Number of violations = 2.
[INFO ANT-0002] Found 0 net violations.
[INFO ANT-0001] Found 0 pin violations.
[INFO ANT-0002] Found 1 net violations.
[INFO ANT-0001] Found 1 pin violations.
"""

DRC_REPORT = """\
violation type: Short
	srcs: net12 net40
	bbox = ( 10.1, 20.2 ) - ( 10.3, 20.4 ) on Layer met1
violation type: Metal Spacing
	srcs: net7 net8
	bbox = ( 30.1, 20.2 ) - ( 30.3, 20.4 ) on Layer met2
"""


def sta_log(corner, setup, hold):
    return ("Startpoint: sample[2]\n"
            "cal_sta setup %s %s\ncal_sta hold %s %s\ncal_sta end\n"
            % (corner, setup, corner, hold))


@pytest.fixture
def run(tmp_path):
    (tmp_path / "5_route_drc.rpt").write_text(DRC_REPORT)
    (tmp_path / "5_2_route.log").write_text(ROUTE_LOG)
    (tmp_path / "slow.log").write_text(sta_log("slow", "5.5209", "0.4920"))
    (tmp_path / "fast.log").write_text(sta_log("fast", "18.3722", "0.1487"))
    return tmp_path


def arguments(folder):
    return ["--drc-report", str(folder / "5_route_drc.rpt"),
            "--route-log", str(folder / "5_2_route.log"),
            "--sta-log", str(folder / "slow.log"),
            "--sta-log", str(folder / "fast.log")]


def test_known_run_read(run, capsys):
    assert cal_flow_report.main(arguments(run)) == 0
    assert capsys.readouterr().out.splitlines() == [
        "violations = 3", "setup_slack_ns = 5.521", "hold_slack_ns = 0.149"]


def test_clean_run_read(run, capsys):
    (run / "5_route_drc.rpt").write_text("")
    (run / "5_2_route.log").write_text(
        ROUTE_LOG.replace("= 2.", "= 0.").replace("Found 1 net", "Found 0 net"))
    assert cal_flow_report.main(arguments(run)) == 0
    assert capsys.readouterr().out.splitlines()[0] == "violations = 0"


@pytest.mark.parametrize("name", ["5_route_drc.rpt", "5_2_route.log", "fast.log"])
def test_missing_report_fails(run, capsys, name):
    (run / name).unlink()
    assert cal_flow_report.main(arguments(run)) != 0
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("name, text", [
    ("5_route_drc.rpt", "violation type: Short\n"),
    ("5_route_drc.rpt", "\x00\x17 binary\n"),
    ("5_2_route.log", "[INFO DRT-0199]   Number of violations = 2.\n"),
    ("5_2_route.log", "Found 0 net violations.\n"),
    ("fast.log", "cal_sta setup fast 18.3722\ncal_sta hold fast 0.1487\n"),
    ("fast.log", sta_log("fast", "nan", "0.1487")),
    ("fast.log", sta_log("fast", "1e+30", "0.1487")),
    ("fast.log", "cal_sta end\n"),
])
def test_garbled_report_fails(run, capsys, name, text):
    (run / name).write_text(text)
    assert cal_flow_report.main(arguments(run)) != 0
    assert capsys.readouterr().out == ""
