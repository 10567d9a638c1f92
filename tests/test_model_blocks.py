import sys
import threading
import time
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import model_blocks  # noqa: E402
from nenfold import spice  # noqa: E402

STATE = {**{f"p{j}": 0.35 for j in range(8)}, "vr": 0.6}


@pytest.fixture
def typical(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setenv("CORNER", "tt")


# RING NOISE

def test_noise_deck_steps_the_sources_unless_told_not_to(typical):
    stepped = model_blocks.ring_noise_deck((5, 7, 32), STATE)
    plain = model_blocks.ring_noise_deck((5, 7, 32), STATE, stepping=False)
    assert ".option noopiter gminsteps=0" in stepped
    assert "noopiter" not in plain and "gminsteps" not in plain
    assert stepped.replace(".option noopiter gminsteps=0", "") == plain


def fake_noise_runs(monkeypatch, failures):
    decks = []

    def run(text, folder, name):
        decks.append(text)
        (Path(folder) / f"{name}.log").write_text(f"attempt {len(decks)}")
        if len(decks) <= failures:
            raise spice.SimulationError("ngspice failed: Warning: source stepping failed")
        return "log"

    monkeypatch.setattr(model_blocks.spice, "run", run)
    monkeypatch.setattr(model_blocks.noise, "read_noise_raw", lambda path: ("frequency", "spectra"))
    monkeypatch.setattr(model_blocks.noise, "split_sources", lambda *arguments: {"n1": (1.0, 2.0)})
    return decks


def test_noise_phase_runs_again_with_source_stepping(tmp_path, typical, monkeypatch):
    decks = fake_noise_runs(monkeypatch, 1)
    assert model_blocks.ring_noise_phase(tmp_path, (5, 7, 32), STATE) == {"n1": (1.0, 2.0)}
    assert len(decks) == 2 and "noopiter" not in decks[0] and "noopiter" in decks[1]
    assert (tmp_path / "ring_noise.attempt1.log").read_text() == "attempt 1"


def test_noise_phase_fails_when_both_orders_fail(tmp_path, typical, monkeypatch):
    decks = fake_noise_runs(monkeypatch, 2)
    with pytest.raises(spice.SimulationError):
        model_blocks.ring_noise_phase(tmp_path, (5, 7, 32), STATE)
    assert len(decks) == 2


# DIVIDER DECK

def test_divider_deck_runs_its_periods_after_two_of_start_up(tmp_path, typical, monkeypatch):
    decks = []

    def run(text, folder, name):
        decks.append(text)
        raise spice.SimulationError("stop here")

    monkeypatch.setattr(model_blocks.spice, "run", run)
    with pytest.raises(spice.SimulationError):
        model_blocks.measure_divider(tmp_path, 13)
    stop = float([line for line in decks[0].split("\n") if line.startswith(".tran")][0].split()[2])
    period = 13 / (13 * model_blocks.F_REF)
    assert stop == pytest.approx(model_blocks.divider_bench.RAMP + 6.5 * period, rel=1e-5)


# TABLE SLOTS

def test_table_slots_settle_for_less_time_than_band_slots():
    assert model_blocks.slot_for(5e9) - model_blocks.slot_for(5e9, model_blocks.CODE_SETTLE) == pytest.approx(0.1e-9)
    assert model_blocks.slot_for(5e9) == pytest.approx(0.2e-9 + 1.4 / 5e9 + 40e-12)


# ORDER OF THE DECKS

def test_band_deck_starts_first_and_four_runs_at_most(tmp_path, monkeypatch):
    started, running, most = [], [], [0]
    lock = threading.Lock()

    def deck(name, seconds, result):
        def run(*arguments):
            with lock:
                started.append(name)
                running.append(name)
                most[0] = max(most[0], len(running))
            time.sleep(seconds)
            with lock:
                running.remove(name)
            return result
        return run

    frozen = [{"vr": 0.6}] * 2
    monkeypatch.setattr(model_blocks, "measure_bands", deck("bands", 0.4, ({5: 5e9}, 10)))
    monkeypatch.setattr(model_blocks, "measure_saff", deck("saff", 0.5, {"points": 1}))
    monkeypatch.setattr(model_blocks, "measure_divider", lambda folder, ratio: deck(f"n{ratio}", 0.1, {"points": 1})())
    monkeypatch.setattr(model_blocks, "measure_table", lambda *arguments: deck(arguments[-1], 0.1, ({}, 1e-12, 1))())
    monkeypatch.setattr(model_blocks, "measure_isf", deck("isf", 0.1, {"frozen": frozen, "points": 1}))
    monkeypatch.setattr(model_blocks, "measure_supply_noise", deck("supply", 0.01, (1.0, 2.0)))
    monkeypatch.setattr(model_blocks, "ring_noise_phase", deck("phase", 0.01, {}))
    monkeypatch.setattr(model_blocks, "measure_carry_seed",
                        lambda folder, band, boundaries, f_mid, seed: deck(f"seed{seed}", 0.01, ([[seed]], 1))())
    kicks = {"coarse_to_new": 1e-12, "coarse_to_old": 2e-12, "fine_up": 3e-13, "fine_down": -1e-13}
    deck_figures = {**kicks, "coarse_line_spread": 3e-12, "fine_line_spread": 7e-12, "quiescent_a": 1e-6,
                    "coarse_energy": 2e-13, "fine_energy": 5e-14, "changes": {"coarse": [1e-12], "fine": [3e-13]},
                    "points": 1}
    monkeypatch.setattr(model_blocks.dcobench, "slot_kick", deck("slot_kick", 0.01, deck_figures))
    found = model_blocks.measure_blocks(tmp_path)
    assert set(started[:4]) == {"bands", "saff", "n13", "n14"}
    assert started.index("table_low") > started.index("n16")
    assert most[0] == model_blocks.WORKERS
    assert sorted(found["divider"]) == ["13", "14", "15", "16"] and found["dco_points"] == 22
    assert found["dco"]["slot_kick"] == kicks
    lines = {name: value for name, value, _ in found["dco"]["slot_kick_lines"]}
    assert lines["slot_kick_ps"] == pytest.approx(2.0) and lines["code_line_spread_fine_ps"] == pytest.approx(7.0)
    assert [entry["seed"] for entry in found["dco"]["carry_seeds"]] == list(model_blocks.CARRY_SEEDS)
