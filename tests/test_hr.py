import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "tools"), str(ROOT / "tests" / "cases")]

import hr  # noqa: E402
import make_cases as cases  # noqa: E402

GAIN_DB = 20 * math.log10(cases.TONE / 0.02)


def window(*extra):
    return ["--fif", "5e6", "--start", "4e-7", "--periods", "1", "--emf", "0.02", *extra]


def figures(text):
    pairs = (line.split(" = ") for line in text.splitlines())
    return {name: float(value) for name, value in pairs}


def measure(capsys, fund, h3, *extra):
    code = hr.main(["--fund", str(fund), "--h3", str(h3), *window(*extra)])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


@pytest.fixture
def runs(tmp_path):
    return {
        "fund": cases.if_run(tmp_path / "fund.txt", cases.TONE, phase=0.7),
        "h3_40": cases.if_run(tmp_path / "h3_40.txt", cases.TONE / 100, phase=-1.1),
        "h3_60": cases.if_run(tmp_path / "h3_60.txt", cases.TONE / 1000, phase=2.5),
    }


# known answers through the command line

@pytest.mark.parametrize("run, expected", [("h3_40", 40.0), ("h3_60", 60.0)])
def test_known_answers(runs, run, expected):
    command = [sys.executable, str(ROOT / "tools" / "hr.py"), "--fund", str(runs["fund"]), "--h3", str(runs[run])]
    result = subprocess.run(command + window(), capture_output=True, text=True, check=True)
    values = figures(result.stdout)
    assert list(values) == ["gain_db", "hr3_db", "if_phase_deg", "h3_phase_deg"]
    assert values["hr3_db"] == pytest.approx(expected, abs=0.1)
    assert values["gain_db"] == pytest.approx(GAIN_DB, abs=0.1)
    assert values["if_phase_deg"] == pytest.approx(math.degrees(0.7), abs=0.1)


def test_other_bins_do_not_leak(runs):
    names, data = hr.read_table(runs["fund"])
    assert names == ["time", "v(ifp)", "v(ifn)", "i(vdd)"]
    assert data.shape == (601, 4)

    t = data[:, 0]
    interferers = hr.column(names, data, "v(ifp)") - hr.column(names, data, "v(ifn)")
    interferers -= cases.cosine(t, cases.FIF, cases.TONE, 0.7)
    assert abs(hr.coherent_amplitude(t, interferers, cases.FIF, 4e-7, 1)) < 1e-8
    assert abs(hr.coherent_amplitude(t, interferers, 125e6, 4e-7, 25)) == pytest.approx(0.3, rel=1e-6)


def test_swapped_runs_change_sign(runs, capsys):
    code, out, _ = measure(capsys, runs["h3_40"], runs["fund"])
    assert code == 0
    assert figures(out)["hr3_db"] == pytest.approx(-40.0, abs=0.1)


def test_swapped_polarity_moves_phase(runs, capsys):
    _, straight, _ = measure(capsys, runs["fund"], runs["h3_40"])
    code, swapped, _ = measure(capsys, runs["fund"], runs["h3_40"], "--plus", "v(ifn)", "--minus", "v(ifp)")
    straight, swapped = figures(straight), figures(swapped)
    assert code == 0
    assert swapped["gain_db"] == pytest.approx(straight["gain_db"], abs=1e-4)
    assert swapped["hr3_db"] == pytest.approx(straight["hr3_db"], abs=1e-4)
    turn = (swapped["if_phase_deg"] - straight["if_phase_deg"]) % 360
    assert turn == pytest.approx(180.0, abs=0.01)


def test_double_amplitude_reads_6db(runs, tmp_path, capsys):
    double = cases.if_run(tmp_path / "double.txt", 2 * cases.TONE, phase=0.7)
    _, single, _ = measure(capsys, runs["fund"], runs["h3_40"])
    _, doubled, _ = measure(capsys, double, runs["h3_40"])
    single, doubled = figures(single), figures(doubled)
    assert doubled["gain_db"] - single["gain_db"] == pytest.approx(6.02, abs=0.01)
    assert doubled["hr3_db"] - single["hr3_db"] == pytest.approx(6.02, abs=0.01)


def test_h5_and_prefix(runs, capsys):
    code, out, _ = measure(capsys, runs["fund"], runs["h3_40"], "--h5", str(runs["h3_60"]), "--prefix", "flo120_")
    values = figures(out)
    assert code == 0
    assert values["flo120_hr3_db"] == pytest.approx(40.0, abs=0.1)
    assert values["flo120_hr5_db"] == pytest.approx(60.0, abs=0.1)
    assert "flo120_h5_phase_deg" in values


# refusals

def test_noncoherent_window_refused(runs, capsys):
    for extra, reason in ((["--start", "4.005e-7"], "between samples"), (["--fif", "4.9e6"], "not a whole number")):
        code, out, err = measure(capsys, runs["fund"], runs["h3_40"], *extra)
        assert code != 0
        assert out == ""
        assert reason in err


def damage(text, how):
    lines = text.splitlines(keepends=True)
    if how == "cut_mid_window":
        return "".join(lines[:502])
    if how == "cut_mid_row":
        return text[:-30]
    if how == "empty":
        return ""
    if how == "header_only":
        return lines[0]
    if how == "garbled":
        return text.replace(lines[450].split()[1], "1.0e-0x9")
    if how == "nan":
        return text.replace(lines[450].split()[2], "nan")
    if how == "nonuniform":
        return text.replace(lines[300].split()[0], "2.995000000e-07")
    raise ValueError(how)


@pytest.mark.parametrize("how, reason", [
    ("cut_mid_window", "before the window end"),
    ("cut_mid_row", "cut short"),
    ("empty", "empty"),
    ("header_only", "header only"),
    ("garbled", "garbled field '1.0e-0x9'"),
    ("nan", "non-finite"),
    ("nonuniform", "not uniform"),
    ("missing_column", "no column 'v(ifx)'"),
    ("missing_file", "cannot read"),
])
def test_bad_file_refused(runs, tmp_path, capsys, how, reason):
    fund, extra = tmp_path / "bad.txt", []
    if how == "missing_column":
        fund, extra = runs["fund"], ["--plus", "v(ifx)"]
    elif how == "missing_file":
        fund = tmp_path / "absent.txt"
    else:
        fund.write_text(damage(runs["fund"].read_text(), how))

    code, out, err = measure(capsys, fund, runs["h3_40"], *extra)
    assert code != 0
    assert out == ""
    assert len(err.strip().splitlines()) == 1
    assert reason in err


def test_silent_h3_run_refused(runs, tmp_path):
    silent = tmp_path / "silent.txt"
    t = cases.grid(6e-7)
    cases.write_table(silent, {"time": t, "v(ifp)": 0.63 + 0 * t, "v(ifn)": 0.63 + 0 * t})
    command = [sys.executable, str(ROOT / "tools" / "hr.py"), "--fund", str(runs["fund"]), "--h3", str(silent)]
    result = subprocess.run(command + window(), capture_output=True, text=True)
    assert result.returncode != 0
    assert "hr3_db" not in result.stdout
    assert "no tone" in result.stderr


# pairs of runs whose H3 tones have opposite signs

def test_pair_reads_h3_under_a_ramp(tmp_path):
    plus, minus = cases.pair_runs(tmp_path, cases.TONE, 2e-4, ramp=1e-3)
    common, signed = hr.split_pair(plus, minus, "v(ifp)", "v(ifn)", cases.FIF, 2)
    for fundamental, third in zip(common, signed):
        assert abs(third) == pytest.approx(2e-4, rel=1e-3)
        assert hr.degrees(third) == pytest.approx(math.degrees(-1.1), abs=0.1)
        assert hr.decibels(abs(fundamental) / abs(third)) == pytest.approx(20 * math.log10(cases.TONE / 2e-4), abs=0.5)

    # the same ramp under a lone 0.2 mV tone moves a plain read by several dB
    t = cases.grid(2e-7)
    lone = hr.coherent_amplitude(t, cases.cosine(t, cases.FIF, 2e-4) + 1e-3 * cases.FIF * t, cases.FIF, 0.0, 1)
    assert abs(hr.decibels(abs(lone) / 2e-4)) > 3


def test_swapped_pair_turns_h3_by_half_a_turn(tmp_path):
    plus, minus = cases.pair_runs(tmp_path, cases.TONE, 2e-4)
    _, straight = hr.split_pair(plus, minus, "v(ifp)", "v(ifn)", cases.FIF, 1)
    _, swapped = hr.split_pair(minus, plus, "v(ifp)", "v(ifn)", cases.FIF, 1)
    assert (hr.degrees(swapped[0]) - hr.degrees(straight[0])) % 360 == pytest.approx(180.0, abs=0.01)
    assert abs(swapped[0]) == pytest.approx(abs(straight[0]), rel=1e-9)


def test_pair_of_unequal_lengths(tmp_path):
    long_plus, _ = cases.pair_runs(tmp_path / "long", cases.TONE, 2e-4, stop=8e-7)
    _, short_minus = cases.pair_runs(tmp_path / "short", cases.TONE, 2e-4, stop=4e-7)
    _, signed = hr.split_pair(long_plus, short_minus, "v(ifp)", "v(ifn)", cases.FIF, 2)
    assert [abs(third) for third in signed] == pytest.approx([2e-4, 2e-4], rel=1e-3)


@pytest.mark.parametrize("stop, reason", [(5e-7, "not a whole number of periods"), (6e-7, "no sign-following tone")])
def test_pair_refusals(tmp_path, stop, reason):
    plus, _ = cases.pair_runs(tmp_path / "a", cases.TONE, 2e-4)
    other, _ = cases.pair_runs(tmp_path / "b", cases.TONE, 2e-4, stop=stop)
    with pytest.raises(hr.MeasureError, match=reason):
        hr.split_pair(plus, other, "v(ifp)", "v(ifn)", cases.FIF, 2)


def test_window_count_refused():
    with pytest.raises(hr.MeasureError, match="whole number"):
        hr.last_windows(cases.grid(6e-7), cases.FIF, 0)
