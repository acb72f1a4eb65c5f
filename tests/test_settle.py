import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "tools"), str(ROOT / "tests" / "cases")]

import make_cases as cases  # noqa: E402
import settle  # noqa: E402

# last 1 ns sample outside 10 mV of final for 0.5 V exponentials of 100 ns and 200 ns
BIAS1_US = math.floor(100 * math.log(0.5 / 0.01)) / 1e3
BIAS2_US = math.floor(200 * math.log(0.5 / 0.01)) / 1e3


def run(capsys, *arguments):
    code = settle.main([str(argument) for argument in arguments])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def reading(out, name):
    label, value = out.strip().split(" = ")
    assert label == name
    return float(value)


@pytest.fixture
def start_up(tmp_path):
    return cases.settle_run(tmp_path / "settle.txt")


@pytest.fixture
def steady_file(tmp_path):
    return cases.steady_run(tmp_path / "steady.txt")


def settle_arguments(path, *nodes):
    return ["settle", path, "--nodes", *nodes, "--band", "0.01", "--final-window", "2e-7"]


def steady_arguments(path, *nodes):
    return ["steady", path, "--nodes", *nodes, "--start", "4e-7", "--stop", "6e-7", "--band", "0.01"]


@pytest.mark.parametrize("nodes", [
    ["v(xdut.bias1)", "v(xdut.bias2)"],
    ["v(xdut.bias2)", "v(xdut.bias1)"],
])
def test_settle_takes_the_slowest_node(start_up, capsys, nodes):
    code, out, _ = run(capsys, *settle_arguments(start_up, *nodes))
    assert code == 0
    assert reading(out, "settle_us") == pytest.approx(BIAS2_US, abs=0.002)

    code, out, _ = run(capsys, *settle_arguments(start_up, nodes[0]), "--name", "bias_settle_us")
    expected = BIAS1_US if nodes[0] == "v(xdut.bias1)" else BIAS2_US
    assert reading(out, "bias_settle_us") == pytest.approx(expected, abs=0.002)


def test_common_mode_node(start_up, capsys):
    code, out, _ = run(capsys, *settle_arguments(start_up, "cm:v(ifp),v(ifn)"))
    assert code == 0
    assert reading(out, "settle_us") == pytest.approx(math.floor(150 * math.log(40)) / 1e3, abs=0.002)

    code, out, _ = run(capsys, *settle_arguments(start_up, "v(ifp)"))
    assert code != 0
    assert out == ""


def test_unsettled_node_refused(start_up):
    command = [sys.executable, str(ROOT / "tools" / "settle.py")]
    command += settle_arguments(start_up, "v(xdut.bias1)", "v(xdut.creep)")
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "v(xdut.creep)" in result.stderr and "never settled" in result.stderr


def test_settle_refusals(start_up, capsys):
    missing = ["--nodes", "v(xdut.bias9)", "--band", "0.01", "--final-window", "2e-7"]
    too_long = ["--nodes", "v(xdut.bias1)", "--band", "0.01", "--final-window", "1.2e-6"]
    for arguments, message in ((missing, "no column"), (too_long, "half")):
        code, out, err = run(capsys, "settle", start_up, *arguments)
        assert code != 0
        assert out == ""
        assert message in err


def test_steady_voids_a_ramp(steady_file, capsys):
    code, out, err = run(capsys, *steady_arguments(steady_file, "v(xdut.flat)", "v(xdut.ramp)"))
    assert code != 0
    assert out == ""
    assert "v(xdut.ramp)" in err and "20.000 mV" in err


def test_steady_passes_flat_nodes(steady_file, capsys):
    code, out, _ = run(capsys, *steady_arguments(steady_file, "v(xdut.flat)", "cm:v(ifp),v(ifn)"))
    assert code == 0

    # 20 mV of 125 MHz ripple still tilts the fitted line by about 1.4 mV
    assert 0 < reading(out, "drift_mv") < 2
