import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import dco  # noqa: E402
from nenfold import dcobench  # noqa: E402

# Band ends (GHz) printed by the oscillator bench, tt at ef5e493 and ff with the shunt option
MEASURED = {
    "tt": [(1.906, 2.49), (2.261, 2.959), (2.684, 3.52), (3.189, 4.189), (3.788, 4.984), (4.493, 5.909),
           (5.305, 6.957), (6.206, 8.095)],
    "ff": [(3.22, 4.221), (3.768, 4.948), (4.4, 5.79), (5.126, 6.758), (5.95, 7.857), (6.88, 9.076),
           (7.893, 10.39), (8.967, 11.76)],
}
CODES = [(band, coarse, fine) for band in range(8) for coarse, fine in ((0, 0), (15, 63))]


@pytest.fixture
def corner(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)

    def set_corner(name):
        monkeypatch.setenv("CORNER", name)
    return set_corner


def test_own_corner_and_crossings(corner, monkeypatch):
    corner("tt")
    assert dco.own_corner() == "tt"
    corner("ff")
    monkeypatch.setenv("SIGNOFF_VDD", "0.665")
    assert dco.own_corner() is None
    monkeypatch.delenv("SIGNOFF_VDD")
    monkeypatch.setenv("SIGNOFF_TEMP", "125")
    assert dco.own_corner() is None


def test_range_slot_of_known_estimates(corner):
    corner("tt")
    slots = dco.range_slots(CODES)
    window = 1.25 / (0.9 * 1.9e9)
    assert slots[0] == pytest.approx(0.2e-9 + window + 40e-12)
    assert slots[1] == pytest.approx(0.2e-9 + window / 1.3 + 40e-12)
    assert slots[2] == pytest.approx(0.2e-9 + window / 1.18 + 40e-12)
    assert max(slots) < dco.RANGE_SLOTS[0]


@pytest.mark.parametrize("name", sorted(MEASURED))
def test_every_window_holds_nine_edges_of_the_measured_band_ends(corner, name):
    corner(name)
    slots = dco.range_slots(CODES)
    frequencies = [f * 1e9 for ends in MEASURED[name] for f in ends]
    periods = [(slot - dco.RANGE_SETTLE - 2 * dcobench.EDGE) * f for slot, f in zip(slots, frequencies)]
    assert min(periods) > 1.125
    assert max(periods) < 1.6


def test_crossing_takes_the_long_slots(corner, monkeypatch):
    corner("ff")
    monkeypatch.setenv("SIGNOFF_VDD", "0.665")
    assert dco.range_slots(CODES) is None
    corner("nokit")
    assert dco.range_slots(CODES) is None


def test_short_slots_run_again_long_when_a_window_has_too_few_edges(tmp_path, corner, monkeypatch):
    corner("tt")
    given = []

    def run(codes, slots, settle, folder, name, steps):
        given.append(slots)
        (Path(folder) / "range.log").write_text("log")
        if len(given) == 1:
            raise ValueError("5 tap edges in the window, need at least 9")
        return "long"

    monkeypatch.setattr(dco, "Run", run)
    assert dco.range_run(tmp_path, range(0, 4)) == "long"
    assert given[0] == dco.range_slots(CODES[:8])
    assert given[1] == [1.4e-9] * 8
    assert (tmp_path / "short_range.log").exists()
