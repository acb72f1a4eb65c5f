import cmath
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "tools")]

import model_agree  # noqa: E402
from floor import TRIM_STEP  # noqa: E402
from hr import MeasureError  # noqa: E402

MODEL = [0.004 + 0.001j, -0.002 + 0.003j, 0.0005 - 0.0035j]


def test_rotation_alone_leaves_no_residual():
    turned = [cmath.exp(1j * 2.1) * m for m in MODEL]
    assert model_agree.vector_residuals(MODEL, turned) == pytest.approx([0, 0, 0], abs=1e-9)


def test_one_step_at_one_code():
    # one trim step added at the first code only, with the common rotation of
    # -0.7 rad; the fit spreads a little of it over the other codes
    turned = [cmath.exp(-0.7j) * m for m in MODEL]
    turned[0] += TRIM_STEP * 1j
    residuals = model_agree.vector_residuals(MODEL, turned)
    assert 0.6 < residuals[0] < 1.0
    assert max(residuals[1:]) < 0.4


def test_a_sign_swap_is_not_a_rotation():
    # the second vector mirrored: no rotation can bring it back
    swapped = [MODEL[0], MODEL[1].conjugate(), MODEL[2]]
    assert max(model_agree.vector_residuals(MODEL, swapped)) > 3


def test_order_of_the_runs_does_not_matter():
    other = [m * (1 + 0.05j) + 2e-4 for m in MODEL]
    assert model_agree.vector_residuals(MODEL, other) == pytest.approx(model_agree.vector_residuals(other, MODEL))


@pytest.mark.parametrize("model, transistors", [(MODEL, MODEL[:2]), (MODEL[:1], MODEL[:1]), ([0j, 0j], [1e-3, 1e-3])])
def test_bad_inputs_fail(model, transistors):
    with pytest.raises(MeasureError):
        model_agree.vector_residuals(model, transistors)
