import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "tools")]

import cal_reset  # noqa: E402


def test_figure_read():
    log = "x_outputs = 3\nchecks = 34\ncal_reset end\n"
    assert cal_reset.read_figure(log) == 3


def test_missing_output_fails():
    with pytest.raises(cal_reset.ResetTestError):
        cal_reset.read_figure("")


def test_missing_end_marker_fails():
    with pytest.raises(cal_reset.ResetTestError):
        cal_reset.read_figure("x_outputs = 0\n")


def test_missing_figure_fails():
    with pytest.raises(cal_reset.ResetTestError):
        cal_reset.read_figure("checks = 34\ncal_reset end\n")


def test_missing_simulator_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "work"))
    assert cal_reset.main() != 0
    assert capsys.readouterr().out == ""
