import cmath
import math
import os
import random
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
IDEAL = ROOT / "tests" / "cases" / "model_ideal.txt"
EVAL = ROOT / "tools" / "model_eval.sh"
QUADS = {"a": (0, 4), "b": (1, 5), "c": (2, 6)}


def read_params(path):
    params = {}
    for line in Path(path).read_text().splitlines():
        fields = line.split("#")[0].split()
        if fields:
            params[fields[0]] = float(fields[1])
    return params


def write_params(path, params):
    Path(path).write_text("".join(f"{name} {value!r}\n" for name, value in params.items()))
    return path


def complex_param(params, name):
    return complex(params[name + "_re"], params[name + "_im"])


def switching(params, path, n):
    period = 1 / params["flo"]
    plus, minus = QUADS[path]
    rise_plus, fall_plus = params[f"lo{plus}_rise"], params[f"lo{plus}_fall"]
    rise_minus, fall_minus = params[f"lo{minus}_rise"], params[f"lo{minus}_fall"]
    if n == 0:
        return (((fall_plus - rise_plus) % period) - ((fall_minus - rise_minus) % period)) / period
    w = 2 * math.pi * params["flo"]

    def edge(t):
        return cmath.exp(-1j * n * w * t)

    return (edge(rise_plus) - edge(fall_plus) - edge(rise_minus) + edge(fall_minus)) / (2j * math.pi * n)


def path_gain(params, path, k, code):
    g = complex_param(params, f"g_{path}_h{k}")
    if path != "b":
        for i in range(6):
            g += ((code >> i & 1) - (32 >> i & 1)) * complex_param(params, f"s_{path}_b{i}_h{k}")
    return g


RETURN = 40
IF_HZ = 5e6


def commutation(params, path, to_plus):
    period = 1 / params["flo"]
    plus, minus = QUADS[path]
    first = params[f"lo{plus}_rise"] if to_plus else params[f"lo{plus}_fall"]
    second = params[f"lo{minus}_fall"] if to_plus else params[f"lo{minus}_rise"]
    gap = (second - first + period / 2) % period - period / 2
    return first + gap / 2


def node(params, path):
    """The path node's conductance and capacitance, fitted to its four admittances."""
    flo = params["flo"]
    points = []
    for q in (1, 3):
        points.append((2 * math.pi * (q * flo + IF_HZ), complex_param(params, f"y_{path}_h{q}_p")))
        points.append((-2 * math.pi * (q * flo - IF_HZ), complex_param(params, f"y_{path}_h{q}_m").conjugate()))
    conductance = sum(y.real for _, y in points) / 4
    capacitance = sum(w * y.imag for w, y in points) / sum(w * w for w, _ in points)
    return conductance, capacitance


def v_if(params, k, code0, code90):
    """The model's equations, written again with complex numbers."""
    flo = params["flo"]
    period = 1 / flo
    current = {"a": path_gain(params, "a", k, code0), "b": path_gain(params, "b", k, 32),
               "c": path_gain(params, "c", k, code90)}
    z_x = {0: complex_param(params, "zx_h0"), 2: complex_param(params, "zx_h2_p"),
           -2: complex_param(params, "zx_h2_m").conjugate(), 4: complex_param(params, "zx_h4_p"),
           -4: complex_param(params, "zx_h4_m").conjugate()}
    reference = 4 * flo + IF_HZ
    for m in range(6, RETURN + 1, 2):
        z_x[m] = complex(z_x[4].real, z_x[4].imag * reference / (m * flo + IF_HZ))
        z_x[-m] = complex(z_x[4].real, z_x[4].imag * reference / (m * flo - IF_HZ)).conjugate()
    i_if = sum(switching(params, p, -k) * current[p] for p in "abc")
    for m in z_x:
        v_x = z_x[m] * sum(switching(params, p, m - k) * current[p] for p in "abc")
        for p in "abc":
            conductance, capacitance = node(params, p)
            sampled = sum(cmath.exp(1j * m * 2 * math.pi * flo * commutation(params, p, side)) for side in (True, False))
            i_if -= 2 * capacitance / period * sampled * v_x
            if m == 0:
                i_if -= complex(conductance, 2 * math.pi * IF_HZ * capacitance) * v_x
    return complex_param(params, "zt") * i_if


def run_eval(tmp_path, params_path, codes):
    codes_path = tmp_path / "codes.txt"
    codes_path.write_text("".join(f"{c0} {c90}\n" for c0, c90 in codes))
    result = subprocess.run([str(EVAL), str(params_path), str(codes_path)], capture_output=True, text=True,
                            env=dict(os.environ, SIGNOFF_DIR=str(tmp_path / "run")))
    rows = {}
    for line in result.stdout.splitlines():
        fields = line.split()
        assert fields[0] == "eval"
        values = [float(x) for x in fields[3:]]
        rows[int(fields[1]), int(fields[2])] = {1: complex(*values[0:2]), 3: complex(*values[2:4]),
                                                5: complex(*values[4:6])}
    return result.returncode, rows


def hr_db(row, k):
    return 20 * math.log10(abs(row[1]) / abs(row[k]))


def without_virtual_ground(params):
    return {name: (0.0 if name.startswith(("y_", "zx_")) else value) for name, value in params.items()}


# known answers

def test_ideal_575_hr3_by_hand(tmp_path):
    params = without_virtual_ground(read_params(IDEAL))
    status, rows = run_eval(tmp_path, write_params(tmp_path / "p.txt", params), [(32, 32)])
    assert status == 0
    deg = math.pi / 180
    fundamental = abs(5 + 7 * cmath.exp(-1j * 45 * deg) + 5 * cmath.exp(-1j * 90 * deg))
    third = abs(5 + 7 * cmath.exp(-1j * 135 * deg) + 5 * cmath.exp(-1j * 270 * deg))
    assert hr_db(rows[32, 32], 3) == pytest.approx(20 * math.log10(3 * fundamental / third), abs=0.01)
    assert abs(rows[32, 32][1]) == pytest.approx(1000 * 2 / math.pi * 0.88e-3 * fundamental, rel=1e-6)


def test_swapped_middle_path_changes_hr3(tmp_path):
    params = without_virtual_ground(read_params(IDEAL))
    swapped = dict(params)
    for k in (1, 3, 5):
        swapped[f"g_b_h{k}_re"] = -params[f"g_b_h{k}_re"]
    _, rows = run_eval(tmp_path, write_params(tmp_path / "p.txt", params), [(32, 32)])
    _, rows_swapped = run_eval(tmp_path, write_params(tmp_path / "q.txt", swapped), [(32, 32)])
    assert abs(hr_db(rows_swapped[32, 32], 3) - hr_db(rows[32, 32], 3)) > 20


def test_trim_moves_the_side_path(tmp_path):
    params = without_virtual_ground(read_params(IDEAL))
    _, rows = run_eval(tmp_path, write_params(tmp_path / "p.txt", params), [(32, 32), (33, 32), (32, 33)])
    # c_a[-3] of the ideal quad is 2j / (3 pi), and quad C lags by 3 x 90 deg at 3 fLO
    step = 2 / (3 * math.pi) * 1000 * 0.005 * 5 * 0.88e-3
    assert rows[33, 32][3] - rows[32, 32][3] == pytest.approx(cmath.rect(step, math.pi / 2), abs=step * 1e-6)
    assert rows[32, 33][3] - rows[32, 32][3] == pytest.approx(cmath.rect(step, math.pi / 2 + 3 * math.pi / 2),
                                                              abs=step * 1e-6)


def test_equations_with_every_term(tmp_path):
    params = read_params(IDEAL)
    generator = random.Random(11)
    period = 1 / params["flo"]
    for name in params:
        if name.startswith(("g_", "s_", "y_", "zx_", "zt")):
            params[name] = params[name] * generator.uniform(0.8, 1.2) + generator.gauss(0, 0.1) * abs(
                params[name.replace("_im", "_re")])
            # a path node is capacitive, and the virtual ground above 4 fLO too
            if name.startswith("y_") and name.endswith("_im"):
                params[name] = abs(params[name])
            if name.startswith("zx_h4") and name.endswith("_im"):
                params[name] = -abs(params[name])
        elif name.startswith("lo") and name != "lo0_rise":
            params[name] = (params[name] + generator.gauss(0, 0.02 * period)) % period
    codes = [(32, 32), (0, 63), (63, 0), (17, 45)]
    status, rows = run_eval(tmp_path, write_params(tmp_path / "p.txt", params), codes)
    assert status == 0
    for code0, code90 in codes:
        for k in (1, 3, 5):
            expected = v_if(params, k, code0, code90)
            assert rows[code0, code90][k] == pytest.approx(expected, abs=abs(expected) * 1e-9)


# bad parameter files

def test_missing_file_fails(tmp_path):
    status, rows = run_eval(tmp_path, tmp_path / "absent.txt", [(32, 32)])
    assert status != 0 and not rows


@pytest.mark.parametrize("edit", ["garbled", "unknown", "repeated", "missing", "edge"])
def test_bad_file_fails(tmp_path, edit):
    text = IDEAL.read_text()
    if edit == "garbled":
        text = text.replace("zt_re 1000", "zt_re 1000x")
    elif edit == "unknown":
        text += "zt_scale 2\n"
    elif edit == "repeated":
        text += "tone_v 0.1\n"
    elif edit == "missing":
        text = text.replace("noise_v", "# noise_v")
    else:
        text = text.replace("lo1_rise 1.04166666667e-09", "lo1_rise 9e-09")
    assert text != IDEAL.read_text()
    path = tmp_path / "bad.txt"
    path.write_text(text)
    status, rows = run_eval(tmp_path, path, [(32, 32)])
    assert status != 0 and not rows


def test_bad_code_line_fails(tmp_path):
    status, rows = run_eval(tmp_path, IDEAL, [(32, 32), (64, 1)])
    assert status != 0 and not rows
