# ---------------------------------------------------------------------------
# test_crossing.py  g3 weights of the crossing search
# ---------------------------------------------------------------------------

import re
from pathlib import Path

import numpy as np
import pytest

INCLUDE = Path(__file__).resolve().parent.parent / "benches" / "crossing.inc"
SPAN = 0.024
STEP = 0.004


def fit_offsets():
    return np.arange(-SPAN, SPAN + STEP / 2, STEP)


def include_text():
    return INCLUDE.read_text()


def weights():
    text = include_text()
    match = re.search(r"^compose g3_weights values (.+)$", text, re.MULTILINE)
    assert match, "crossing.inc has no compose g3_weights line"
    numbers = [float(word.strip("()")) for word in match.group(1).split()]
    scale = re.search(r"^let g3_scale = 1 / \((\d+) \* ([0-9.]+)\^3\)$", text, re.MULTILINE)
    assert scale, "crossing.inc has no g3_scale line"
    return np.array(numbers) / (float(scale.group(1)) * float(scale.group(2)) ** 3)


def offsets():
    text = include_text()
    match = re.search(r"^\s*dc v\.xcross\.vpm (\S+) (\S+) (\S+)$", text, re.MULTILINE)
    assert match, "crossing.inc has no DC sweep of v.xcross.vpm"
    start, stop, step = (float(field) for field in match.groups())
    return np.arange(start, stop + step / 1e6, step)


# ------------------------------------------------------------------ sweep grid
def test_sweep_is_the_fit_grid():
    assert offsets() == pytest.approx(fit_offsets(), abs=1e-12)


def test_negative_weights_are_bracketed():
    # compose reads "a -b" as one difference
    line = re.search(r"^compose g3_weights values (.+)$", include_text(), re.MULTILINE).group(1)
    assert not re.search(r"(^|\s)-", line)


# ------------------------------------------------------------------ weights
def test_weights_are_the_pseudo_inverse_row():
    vandermonde = np.vander(fit_offsets(), 6)
    row = np.linalg.pinv(vandermonde)[2]
    assert weights() == pytest.approx(row, rel=1e-6, abs=1e-3 * np.abs(row).max())


@pytest.mark.parametrize("seed", range(5))
def test_weights_give_polyfit_cubic(seed):
    generator = np.random.default_rng(seed)
    x = fit_offsets()
    current = generator.normal(size=6) @ np.vander(x, 6).T + 1e-6 * generator.normal(size=13)
    expected = np.polyfit(x, current, 5)[-4]
    assert float(weights() @ current) == pytest.approx(expected, rel=1e-9)


def test_weights_recover_a_cubic():
    x = fit_offsets()
    current = 2e-3 + 0.05 * x - 3.0 * x**2 + 0.7 * x**3 + 40.0 * x**4 - 900.0 * x**5
    assert float(weights() @ current) == pytest.approx(0.7, rel=1e-9)
