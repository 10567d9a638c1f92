import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import saff_loop  # noqa: E402


class Detector:
    """A stand-in for ramp_run: a detector whose decision turns at early_flip from the early side and late_flip from
    the late side, except that the named ramps read the other decision at their first point."""

    def __init__(self, early_flip, late_flip, begin_on_flip=()):
        self.flips = {"early": early_flip, "late": late_flip}
        self.begin_on_flip = set(begin_on_flip)
        self.calls = []

    def __call__(self, folder, name, placement, side, ramp_ps, tmax, correction=0.0):
        self.calls.append((name, side, list(ramp_ps)))
        own, other = (0, 1) if side == "early" else (1, 0)
        prefix = [15.0, -15.0] if own == 0 else [-15.0, 15.0]
        ramp = []
        for point in ramp_ps:
            ramp.append(point)
            flipped = point > self.flips[side] if side == "early" else point < self.flips[side]
            if flipped or (name in self.begin_on_flip and len(ramp) == 1):
                break
        dt = numpy.array(prefix + ramp) * 1e-12
        decisions = numpy.array([other, own] + [own] * (len(ramp) - 1) + [other])
        first = len(prefix)
        began = decisions[first] == other
        bracket = None if began else saff_loop.saff_measure.ramp_bracket(dt[first:], decisions[first:], side)
        return {"name": name, "side": side, "dt": dt, "plan": dt, "decisions": decisions,
                "resolve": numpy.full(dt.size, 20e-12), "clk_q": numpy.full(dt.size, 30e-12),
                "ramp": slice(first, dt.size), "bracket": bracket, "retime_clk_q": 40e-12, "ref_edge": 10e-12,
                "fb_edge": 10e-12, "t1_edge": 10e-12, "cpu_s": 1.0, "points": 10, "stopped": True}


@pytest.fixture
def bench(monkeypatch):
    def setup(detector):
        monkeypatch.setattr(saff_loop, "place", lambda folder, tmax: {"cpu_s": 1.0, "points": 10})
        monkeypatch.setattr(saff_loop, "ramp_run", detector)
        return detector
    return setup


def test_flips_from_both_sides_of_a_known_detector(bench, tmp_path):
    detector = bench(Detector(-0.25, -0.55))
    found = saff_loop.measure_detector(tmp_path, 1.6e-12)
    assert found["flip_from_early"] == pytest.approx(-0.25e-12, abs=0.05e-12)
    assert found["flip_from_late"] == pytest.approx(-0.55e-12, abs=0.05e-12)
    assert found["hysteresis"] == pytest.approx(0.3e-12, abs=0.1e-12)
    assert found["hysteresis"] > 0


def test_a_ramp_begun_on_the_flip_runs_again_from_further_out(bench, tmp_path):
    detector = bench(Detector(-0.3, -0.3, begin_on_flip={"early1"}))
    found = saff_loop.measure_detector(tmp_path, 1.6e-12)
    names = [name for name, _, _ in detector.calls]
    assert names[:3] == ["coarse", "early1", "late1"]
    again = next(points for name, _, points in detector.calls if name == "early2")
    early1 = next(points for name, _, points in detector.calls if name == "early1")
    assert again[:2] == pytest.approx([early1[0] - 3, early1[0] - 1])
    assert found["flip_from_early"] == pytest.approx(-0.3e-12, abs=0.05e-12)
    assert found["flip_from_late"] == pytest.approx(-0.3e-12, abs=0.05e-12)


def test_two_ramps_begun_on_the_flip_fail(bench, tmp_path):
    bench(Detector(-0.3, -0.3, begin_on_flip={"early1", "early2"}))
    with pytest.raises(ValueError, match="began on the flip"):
        saff_loop.measure_detector(tmp_path, 1.6e-12)


def test_flips_in_the_other_order_give_a_negative_hysteresis(bench, tmp_path):
    bench(Detector(-0.55, -0.25))
    found = saff_loop.measure_detector(tmp_path, 1.6e-12)
    assert found["flip_from_early"] == pytest.approx(-0.55e-12, abs=0.05e-12)
    assert found["flip_from_late"] == pytest.approx(-0.25e-12, abs=0.05e-12)
    assert found["hysteresis"] < 0


def test_a_late_ramp_begun_on_the_flip_runs_again_from_further_out(bench, tmp_path):
    detector = bench(Detector(-0.3, -0.3, begin_on_flip={"late1"}))
    found = saff_loop.measure_detector(tmp_path, 1.6e-12)
    again = next(points for name, _, points in detector.calls if name == "late2")
    assert [again[0] - again[2], again[1] - again[2]] == pytest.approx([3, 1])
    assert found["flip_from_late"] == pytest.approx(-0.3e-12, abs=0.05e-12)
