"""Tests of the model's parameter reading, mismatch draw and figures."""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import model_agree  # noqa: E402
import model_cal  # noqa: E402
import model_params  # noqa: E402
from hr import MeasureError  # noqa: E402

FLO = 120e6
ROOT = Path(__file__).resolve().parent.parent
TT_120 = ROOT / "tests" / "cases" / "model_params" / "druhm_tt_120.txt"


def nominal_die():
    """A die with every entry set, all complex entries 1 + 0.1j times their index."""
    die = {}
    for index, name in enumerate(model_params.parameter_names()):
        die[name] = 0.001 * (index + 1)
    die["flo"] = FLO
    for line in range(8):
        die[f"lo{line}_rise"] = line / (8 * FLO)
        die[f"lo{line}_fall"] = ((line + 4) % 8) / (8 * FLO)
    die["offset_v"] = 0.0
    return die


def moved(die, scale):
    other = dict(die)
    for name in model_cal.complex_names():
        turned = complex(die[f"{name}_re"], die[f"{name}_im"]) * (1 + scale) * complex(math.cos(scale), math.sin(scale))
        other[f"{name}_re"], other[f"{name}_im"] = turned.real, turned.imag
    for name in model_cal.edge_names():
        other[name] = (die[name] + scale * 1e-12) % (1 / FLO)
    other["offset_v"] = scale * 1e-3
    return other


def test_zero_sigma_run_fails():
    # R3: a mismatch run that drew nothing must not pass as a die spread
    die = nominal_die()
    with pytest.raises(MeasureError, match="zero mismatch sigma"):
        model_cal.sigmas(die, [dict(die), dict(die), dict(die)])


def test_sigma_of_two_samples():
    die = nominal_die()
    spread, table = model_cal.sigmas(die, [moved(die, 0.01), moved(die, -0.01)])
    # two samples at +-1% have a sample sigma of 1.414%
    assert spread["g_a_h3:gain"] == pytest.approx(0.01 * math.sqrt(2), rel=1e-3)
    assert spread["g_a_h3:phase"] == pytest.approx(0.01 * math.sqrt(2), rel=1e-3)
    assert spread["lo1_rise"] == pytest.approx(0.01e-12 * math.sqrt(2), rel=1e-3)
    assert table.shape == (2, len(model_cal.labels()))


def test_draw_keeps_the_covariance():
    die = nominal_die()
    samples = [moved(die, scale) for scale in (0.02, -0.01, 0.005, -0.015)]
    _, table = model_cal.sigmas(die, samples)
    base = model_cal.value(die, "g_b_h3")
    gains = [(model_cal.value(model_cal.draw(die, table, index), "g_b_h3") / base - 1).real for index in range(2000)]
    expected = np.std([0.02, -0.01, 0.005, -0.015], ddof=1)
    assert np.std(gains) == pytest.approx(expected, rel=0.1)
    # every path moves together here, as the samples did
    again = model_cal.draw(die, table, 7)
    assert (model_cal.value(again, "g_a_h1") / model_cal.value(die, "g_a_h1")
            == pytest.approx(model_cal.value(again, "g_c_h5") / model_cal.value(die, "g_c_h5")))
    assert model_cal.draw(die, table, 7) == again


def seed_lines(hr3):
    return [f"seed {index} 32 32 {value} {value - 10} {value - 20} 12" for index, value in enumerate(hr3)]


def test_tenth_percentile_is_the_21st_lowest():
    hr3 = [60.0 + index * 0.1 for index in range(200)]
    figures = dict(model_cal.percentile_figures(seed_lines(hr3), 200))
    assert figures["hr3_p10_db"] == pytest.approx(62.0)
    assert figures["hr3_worst_db"] == pytest.approx(60.0)
    assert figures["hr5_p10_db"] == pytest.approx(52.0)
    backwards = dict(model_cal.percentile_figures(seed_lines(hr3[::-1]), 200))
    assert backwards["hr3_p10_db"] == pytest.approx(62.0)


def test_missing_or_garbled_seed_fails():
    lines = seed_lines([60.0] * 200)
    with pytest.raises(MeasureError, match="199 of 200"):
        model_cal.percentile_figures(lines[:-1], 200)
    with pytest.raises(MeasureError, match="garbled"):
        model_cal.percentile_figures(lines[:-1] + ["seed 199 32 32 sixty 1 1 1"], 200)


def hr5_mode_lines(hr3, hr5):
    return [f"seed_hr5 {index} 36 28 {low} {high} {high - 25} 19" for index, (low, high) in enumerate(zip(hr3, hr5))]


def test_hr5_mode_takes_each_harmonic_21st_lowest():
    hr3 = [50.0 + index * 0.05 for index in range(200)]
    hr5 = [70.0 + index * 0.1 for index in range(200)]
    for order in (1, -1):
        # HR3 falls where HR5 rises in the second order, so each column is ranked alone
        figures = dict(model_cal.hr5_mode_figures(hr5_mode_lines(hr3, hr5[::order]), 200))
        assert figures["hr5_mode_p10_db"] == pytest.approx(72.0)
        assert figures["hr3_hr5_mode_p10_db"] == pytest.approx(51.0)
        assert figures["hr5_mode_median_db"] == pytest.approx(79.95)
        assert figures["hr5_mode_worst_db"] == pytest.approx(70.0)
        assert figures["hr3_hr5_mode_median_db"] == pytest.approx(54.975)
        assert figures["hr5_mode_before_p10_db"] == pytest.approx(47.0)
        assert figures["hr5_mode_measurements_max"] == 19


def test_each_mode_reads_its_own_lines():
    hr3_mode = seed_lines([60.0 + index * 0.1 for index in range(200)])
    hr5_mode = hr5_mode_lines([50.0] * 200, [75.0 + index * 0.1 for index in range(200)])
    with pytest.raises(MeasureError, match="0 of 200"):
        model_cal.hr5_mode_figures(hr3_mode, 200)
    with pytest.raises(MeasureError, match="0 of 200"):
        model_cal.percentile_figures(hr5_mode, 200)
    for lines in (hr3_mode + hr5_mode, hr5_mode + hr3_mode):
        assert dict(model_cal.percentile_figures(lines, 200))["hr3_p10_db"] == pytest.approx(62.0)
        assert dict(model_cal.hr5_mode_figures(lines, 200))["hr5_mode_p10_db"] == pytest.approx(77.0)


def test_missing_or_garbled_hr5_mode_line_fails():
    lines = hr5_mode_lines([50.0] * 200, [75.0] * 200)
    with pytest.raises(MeasureError, match="199 of 200"):
        model_cal.hr5_mode_figures(lines[:-1], 200)
    with pytest.raises(MeasureError, match="garbled seed_hr5"):
        model_cal.hr5_mode_figures(lines[:-1] + ["seed_hr5 199 36 28 50 seventy-five 50 19"], 200)
    with pytest.raises(MeasureError, match="garbled seed_hr5"):
        model_cal.hr5_mode_figures(lines[:-1] + ["seed_hr5 199 36 28 50 75 50"], 200)
    with pytest.raises(MeasureError, match="reported twice"):
        model_cal.hr5_mode_figures(lines + [lines[5]], 200)
    with pytest.raises(MeasureError, match="not finite"):
        model_cal.hr5_mode_figures(lines[:-1] + ["seed_hr5 199 36 28 50 nan 50 19"], 200)


def search_bench(tmp_path, *options):
    listing = tmp_path / "dies.txt"
    listing.write_text(f"{TT_120}\n")
    return subprocess.run(["bash", str(ROOT / "tools" / "model_cal_tb.sh"), f"+list={listing}", "+seed=3", *options],
                          capture_output=True, text=True, env=dict(os.environ, SIGNOFF_DIR=str(tmp_path / "run")))


def test_hr5_mode_search_nulls_hr5(tmp_path):
    # the tt, 120 MHz nominal die: the HR3 search leaves HR5 near 56 dBc, the HR5 search near 75 dBc
    hr3_mode = search_bench(tmp_path, "+hr5=0")
    hr5_mode = search_bench(tmp_path, "+hr5=1")
    assert hr3_mode.returncode == 0 and hr5_mode.returncode == 0, hr3_mode.stderr + hr5_mode.stderr
    hr3_fields = hr3_mode.stdout.split()
    hr5_fields = hr5_mode.stdout.split()
    assert hr3_fields[:2] == ["seed", "0"] and hr5_fields[:2] == ["seed_hr5", "0"]
    assert float(hr3_fields[4]) > 65 and float(hr3_fields[5]) < 60
    assert float(hr5_fields[5]) > 70 and float(hr5_fields[4]) < 60
    # the nominal column is the searched harmonic at code 32, 32
    assert float(hr3_fields[6]) < 50 < float(hr5_fields[6])


def test_search_bench_refuses_another_mode(tmp_path):
    result = search_bench(tmp_path, "+hr5=2")
    assert result.returncode != 0 and not result.stdout.strip()


def test_agreement_takes_the_largest_error():
    figures = dict(model_agree.agreement([40.0, 35.0, 30.0], [41.0, 32.5, 30.5]))
    assert figures == {"err_db": 2.5, "hr3_min_db": 30.5, "hr3_max_db": 41.0}
    swapped = dict(model_agree.agreement([41.0, 32.5, 30.5], [40.0, 35.0, 30.0]))
    assert swapped["err_db"] == 2.5 and swapped["hr3_max_db"] == 40.0


def write_run(folder, bit5_step):
    """A run log and LO table as benches/model_params.sp writes them."""
    values = {"flo": FLO, "offset_v": 1e-3}
    for bit in ("32", "0", "1", "2", "3", "4", "5"):
        for path in "abc":
            for k in (1, 3, 5):
                base = {"a": 1e-3, "b": 1.4e-3, "c": 1e-3}[path] / k
                change = 0.0
                if path != "b" and bit != "32":
                    change = -bit5_step if bit == "5" else 0.005e-3 * 2 ** int(bit)
                values[f"g{bit}_{path}_h{k}_re"] = base + change
                values[f"g{bit}_{path}_h{k}_im"] = 0.0
    for path in "abc":
        for q in (1, 3):
            for side in "pm":
                values[f"y_{path}_h{q}_{side}_re"] = 1e-4
                values[f"y_{path}_h{q}_{side}_im"] = 2e-4
    for name in ["zx_h0", "zt"] + [f"zx_h{m}_{side}" for m in (2, 4) for side in "pm"]:
        values[f"{name}_re"] = 10.0
        values[f"{name}_im"] = -1.0
    (folder / "run.log").write_text("".join(f"{name} = {value:.9g}\n" for name, value in values.items()))

    period = 1 / FLO
    t = np.linspace(0, 21 / (8 * FLO), 4001)
    header = "time " + " ".join(f"v(lo{k})" for k in range(8))
    rows = []
    for time in t:
        levels = [1.8 if ((time - k * period / 8) % period) < period / 2 else 0.0 for k in range(8)]
        rows.append(" ".join(f"{x:.6e}" for x in [time] + levels))
    (folder / "lo_edges.txt").write_text(header + "\n" + "\n".join(rows) + "\n")


def test_block_parameters_signs_and_edges(tmp_path):
    write_run(tmp_path, bit5_step=0.16e-3)
    values = model_params.block_parameters(tmp_path / "run.log", tmp_path / "lo_edges.txt", 1.8)
    # bits 0 to 4 are set from code 32, bit 5 is cleared, so its step is nominal minus changed
    assert values["s_a_b0_h1_re"] == pytest.approx(0.005e-3)
    assert values["s_c_b4_h3_re"] == pytest.approx(0.08e-3)
    assert values["s_a_b5_h5_re"] == pytest.approx(0.16e-3)
    assert values["g_b_h3_re"] == pytest.approx(1.4e-3 / 3)
    period = 1 / FLO
    assert values["lo0_rise"] == pytest.approx(0.0, abs=period / 400)
    assert values["lo2_rise"] == pytest.approx(2 * period / 8, abs=period / 400)
    assert values["lo5_fall"] == pytest.approx(period / 8, abs=period / 400)
    model_params.write(dict(values, noise_v=1e-4), tmp_path / "die.txt", "test")
    assert model_params.read(tmp_path / "die.txt")["s_a_b5_h5_re"] == pytest.approx(0.16e-3)


def test_parameter_file_refuses_bad_entries(tmp_path):
    write_run(tmp_path, bit5_step=0.16e-3)
    values = model_params.block_parameters(tmp_path / "run.log", tmp_path / "lo_edges.txt", 1.8)
    values["noise_v"] = 1e-4
    model_params.write(values, tmp_path / "die.txt", "test")
    text = (tmp_path / "die.txt").read_text()
    (tmp_path / "twice.txt").write_text(text + "flo 4e7\n")
    with pytest.raises(MeasureError, match="given twice"):
        model_params.read(tmp_path / "twice.txt")
    (tmp_path / "short.txt").write_text(text.replace("zt_re", "# zt_re"))
    with pytest.raises(MeasureError, match="missing zt_re"):
        model_params.read(tmp_path / "short.txt")
    (tmp_path / "garbled.txt").write_text(text.replace("flo 120000000", "flo fast"))
    with pytest.raises(MeasureError, match="not a number"):
        model_params.read(tmp_path / "garbled.txt")
    with pytest.raises(MeasureError, match="no value for g32_a_h1_re"):
        (tmp_path / "run.log").write_text("flo = 1.2e8\n")
        model_params.block_parameters(tmp_path / "run.log", tmp_path / "lo_edges.txt", 1.8)


def test_spice_init_takes_the_sign_off_settings(tmp_path, monkeypatch):
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=4\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    lines = model_params.spice_init().splitlines()
    assert lines == ["set ngbehavior=hsa", "set num_threads=4", "set num_threads=1"]


def test_spice_init_alone_keeps_one_thread(monkeypatch):
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    assert model_params.spice_init() == "set num_threads=1\n"


def test_spice_init_fails_on_a_missing_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path / "absent"))
    with pytest.raises(MeasureError):
        model_params.spice_init()
