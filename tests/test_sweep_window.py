# ---------------------------------------------------------------------------
# test_sweep_window.py  Codes the sweep bench simulates around the crossings
# ---------------------------------------------------------------------------
# The DC runs are replaced by straight and bent lines in the code, so these
# tests check only which codes are asked for and which crossings come out.

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import sweep  # noqa: E402


class FakeSweep:
    """sweep_codes with g3 and the decision as functions of the code."""

    def __init__(self, g3, decision):
        self.g3, self.decision, self.calls = g3, decision, []

    def __call__(self, vdd, km, ka, codes, tag, core=True, held=None):
        self.calls.append(list(codes))
        codes = np.array(codes, dtype=float)
        # decision = -((p2 - m2) - 2 (p1 - m1)) with m2 = p1 = m1 = 0
        state = {"p2": -self.decision(codes), "m2": 0 * codes, "p1": 0 * codes, "m1": 0 * codes}
        return (self.g3(codes) if core else None), state, {}


def crossings(codes, g3, state):
    return sweep.crossing(codes, g3), sweep.crossing(codes, sweep.decision_of(state))


@pytest.mark.parametrize("core, sensed", [(22.41, 21.5), (19.83, 16.43), (46.15, 43.05), (0.4, 2.7)])
def test_sample_window_holds_both_crossings(monkeypatch, core, sensed):
    fake = FakeSweep(lambda c: 3e-3 * (c - core) + 2e-5 * (c - core) ** 2, lambda c: -6e-8 * (c - sensed))
    monkeypatch.setattr(sweep, "sweep_codes", fake)
    codes, g3, state = sweep.sample_window(1.8, 1.0, 1.0)
    assert list(codes) == list(range(codes[0], codes[-1] + 1)), "the fine codes must be a run"
    core_points, sensor_points = crossings(codes, g3, state)
    assert core_points == [pytest.approx(core, abs=0.05)]
    assert sensor_points == [pytest.approx(sensed, abs=1e-9)]
    # the coarse pass, then far fewer codes than the 17 to 25 of a window of 8 each side
    assert fake.calls[0] == [0, 16, 32, 48, 63]
    assert sum(len(call) for call in fake.calls[1:]) <= 12


def test_sample_window_widens_toward_a_missed_crossing(monkeypatch):
    # a bend that the coarse pass's straight line misplaces by about three codes
    fake = FakeSweep(lambda c: np.where(c < 20, 1e-3 * (c - 23), 8e-3 * (c - 20) - 3e-3), lambda c: -6e-8 * (c - 18.3))
    monkeypatch.setattr(sweep, "sweep_codes", fake)
    codes, g3, state = sweep.sample_window(1.8, 1.0, 1.0)
    core_points, sensor_points = crossings(codes, g3, state)
    assert len(fake.calls) > 2, "the first fine pass should have missed the core's crossing"
    assert core_points == [pytest.approx(20.375, abs=1e-9)]
    assert sensor_points == [pytest.approx(18.3, abs=1e-9)]


def test_sample_window_without_crossing_sweeps_every_code(monkeypatch):
    fake = FakeSweep(lambda c: 1e-3 * (c + 10), lambda c: -1e-8 * (c + 10))
    monkeypatch.setattr(sweep, "sweep_codes", fake)
    codes, _, _ = sweep.sample_window(1.8, 1.0, 1.0)
    assert list(codes) == list(range(64))


@pytest.mark.parametrize("core, sensed", [(22.41, 21.5), (46.15, 43.05), (21.03, 20.84), (41.05, 39.18)])
def test_sensor_window_holds_the_sensed_crossing(monkeypatch, core, sensed):
    fake = FakeSweep(lambda c: 0 * c, lambda c: -6e-8 * (c - sensed))
    monkeypatch.setattr(sweep, "sweep_codes", fake)
    codes, state = sweep.sensor_window(1.8, 1.0, 1.0, [core])
    assert sweep.crossing(codes, sweep.decision_of(state)) == [pytest.approx(sensed, abs=1e-9)]
    assert round(core) in codes


def test_coarse_crossings_of_a_parabola_are_exact():
    codes = [0, 16, 32, 48, 63]
    values = [2e-5 * (c - 19.8) * (c + 130) for c in codes]
    assert sweep.coarse_crossings(codes, values) == [pytest.approx(19.8, abs=1e-9)]


def test_coarse_crossings_of_two_codes_are_the_line_between_them():
    # the spacing of 16 codes counts, not the index
    assert sweep.coarse_crossings([16, 32], [-1.0, 3.0]) == [pytest.approx(20.0, abs=1e-12)]
