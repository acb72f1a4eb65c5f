import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "tools"), str(ROOT / "tests" / "cases")]

import floor  # noqa: E402
import make_cases as cases  # noqa: E402

THIRD = 2e-4


def run(capsys, *arguments):
    code = floor.main([str(argument) for argument in arguments])
    captured = capsys.readouterr()
    return code, dict(line.split(" = ") for line in captured.out.splitlines()), captured.err


@pytest.fixture
def runs(tmp_path):
    cases.pair_runs(tmp_path / "reference", cases.TONE, THIRD)
    cases.pair_runs(tmp_path / "moved", cases.TONE, THIRD, third_phase=-1.1 + 0.05)
    cases.pair_runs(tmp_path / "far", cases.TONE, THIRD, third_phase=-1.1 + 0.5)
    return tmp_path


@pytest.mark.parametrize("first, second", [("moved", "reference"), ("reference", "moved")])
def test_known_floor_in_either_order(runs, capsys, first, second):
    code, values, _ = run(capsys, "--run", runs / first, "--reference", runs / second)
    movement = 2 * THIRD * math.sin(0.025)
    assert code == 0
    assert float(values["h3_move_uv"]) == pytest.approx(movement * 1e6, rel=1e-3)
    assert float(values["floor_dbc"]) == pytest.approx(20 * math.log10(cases.TONE / movement), abs=0.01)
    assert float(values["hr3_db"]) == pytest.approx(float(values["hr3_reference_db"]), abs=1e-6)
    assert float(values["floor_steps"]) == pytest.approx(movement / cases.TONE / 0.00059, rel=1e-3)


def test_floor_too_high_fails(runs, capsys):
    code, values, err = run(capsys, "--run", runs / "far", "--reference", runs / "reference")
    assert code != 0
    assert 60 < float(values["floor_dbc"]) < float(values["hr3_db"]) + 10
    assert "less than 10 dB under" in err


def test_margin_decides(runs, capsys):
    # the far run's floor lies about 6 dB under its H3
    code, _, _ = run(capsys, "--run", runs / "far", "--reference", runs / "reference", "--margin", 5)
    assert code == 0
    code, _, _ = run(capsys, "--run", runs / "far", "--reference", runs / "reference", "--margin", 7)
    assert code != 0


@pytest.mark.parametrize("case, reason", [
    ("reference", "same H3 phasor"),
    ("absent", "cannot read"),
    ("longer", "windows differ"),
])
def test_refusals(runs, capsys, case, reason):
    cases.pair_runs(runs / "longer", cases.TONE, THIRD, stop=8e-7)
    other = runs / case
    code, values, err = run(capsys, "--run", other, "--reference", runs / "reference")
    assert code != 0 and not values
    assert reason in err
