import sys
from pathlib import Path

import numpy
import pytest

from nenfold import dcobench

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import dco as dco_bench  # noqa: E402

VDD = 0.7


def eight_phases(frequency, stop=3e-9, step=0.5e-12, lags=None):
    """Rail-to-rail square-ish taps with 1 ps edges; tap j lags t0 by lags[j] degrees."""
    lags = [45.0 * j for j in range(8)] if lags is None else lags
    time = numpy.arange(0, stop, step)
    wave = {"time": time}
    for j, lag in enumerate(lags):
        phase = 2 * numpy.pi * (frequency * time - lag / 360)
        wave[f"t{j}"] = VDD / 2 * (1 + numpy.clip(8 * numpy.sin(phase), -1, 1))
    return wave


# CODES

def test_band_thermometer_rises_with_band():
    assert [dcobench.logic_levels((band, 0, 0))[f"sb{k}"] for band in (0, 3, 7) for k in (0, 2, 3, 6)] == [
        0, 0, 0, 0,
        1, 1, 0, 0,
        1, 1, 1, 1]


def test_weight_bits_are_binary():
    levels = dcobench.logic_levels((0, 0b1010, 0b100101))
    assert [levels[f"sc{k}"] for k in range(4)] == [0, 1, 0, 1]
    assert [levels[f"sf{k}"] for k in range(6)] == [1, 0, 1, 0, 0, 1]


@pytest.mark.parametrize("code", [(8, 0, 0), (0, 16, 0), (0, 0, 64), (-1, 0, 0), (0, 1.5, 0), (True, 0, 0)])
def test_codes_outside_the_range_fail(code):
    with pytest.raises(ValueError):
        dcobench.logic_levels(code)


# STIMULUS AND WINDOWS

def test_pwl_edges_only_where_the_level_changes():
    assert dcobench.pwl([0, 1e-9, 2e-9], [0, 0, 1], VDD) == "pwl(0 0 2e-09 0 2.02e-09 0.7)"


def test_slots_follow_reset_and_start():
    starts, stop = dcobench.schedule([(0, 0, 0), (1, 0, 0)], [1e-9, 2e-9])
    offset = dcobench.RESET + dcobench.START
    assert starts == pytest.approx([offset, offset + 1e-9])
    assert stop == pytest.approx(offset + 3e-9)
    first, second = dcobench.windows(starts, stop, 0.3e-9)
    assert first == pytest.approx((offset + 0.3e-9, offset + 1e-9 - 2 * dcobench.EDGE))
    assert second[0] == pytest.approx(offset + 1.3e-9)


def test_slot_count_must_match_codes():
    with pytest.raises(ValueError):
        dcobench.schedule([(0, 0, 0)], [1e-9, 1e-9])
    with pytest.raises(ValueError):
        dcobench.schedule([], [])


# FREQUENCY AND LAGS

def test_frequency_of_known_signal():
    wave = eight_phases(5e9)
    assert dcobench.frequency_of(wave, (0.2e-9, 2.9e-9), VDD) == pytest.approx(5e9, rel=1e-3)


def test_lags_of_known_phases():
    lags = [0, 44, 91, 135, 180, 225, 268, 315]
    found = dcobench.lags_of(eight_phases(4e9, lags=lags), (0.1e-9, 2.9e-9), VDD)
    assert found == pytest.approx(lags, abs=0.05)


def test_short_window_fails():
    with pytest.raises(ValueError):
        dcobench.frequency_of(eight_phases(5e9), (0.2e-9, 0.45e-9), VDD)


def test_missing_tap_fails():
    wave = eight_phases(5e9)
    del wave["t5"]
    with pytest.raises(KeyError):
        dcobench.lags_of(wave, (0.1e-9, 2.9e-9), VDD)


# BAND AND COARSE CHOICE

def test_band_that_holds_five_gigahertz_in_either_order():
    bands = [(3.0e9, 4.0e9), (4.2e9, 5.2e9), (4.5e9, 5.8e9)]
    assert dcobench.target_band(bands) == 2
    assert dcobench.target_band(bands[::-1]) == 0


def test_band_nearest_when_none_holds_five_gigahertz():
    assert dcobench.target_band([(3.0e9, 4.0e9), (4.1e9, 4.9e9)]) == 1
    assert dcobench.target_band([(5.2e9, 6.0e9), (3.0e9, 4.5e9)]) == 0


def test_garbled_bands_fail():
    with pytest.raises(ValueError):
        dcobench.target_band([(5e9, 4e9)])
    with pytest.raises(ValueError):
        dcobench.target_band([])


def test_coarse_near_target():
    # 5 GHz sits at weight 8.5 of 17 when the band is symmetric about it in log frequency.
    low = 5e9 / 1.15
    high = 5e9 * 1.15 ** ((dcobench.WEIGHT_FULL - 8.5) / 8.5)
    assert dcobench.coarse_near_target(low, high) == 8
    assert dcobench.coarse_near_target(5.5e9, 6e9) == 0
    assert dcobench.coarse_near_target(3e9, 4e9) == dcobench.COARSE_MAX - 1
    with pytest.raises(ValueError):
        dcobench.coarse_near_target(5e9, 4e9)


# RETRIES

def fake_runs(monkeypatch, failures):
    """spice.run that fails with the given messages in turn, then writes a two-row waveform."""
    decks = []

    def run(text, folder, name):
        decks.append(text)
        (folder / f"{name}.log").write_text("log")
        if len(decks) <= len(failures):
            raise dcobench.spice.SimulationError(failures[len(decks) - 1])
        (folder / "wave.txt").write_text("time t0\n0 0\n1e-9 0.7\n")
        return "Transient timepoints = 1234\n"

    monkeypatch.setattr(dcobench.spice, "run", run)
    monkeypatch.setattr(dcobench.spice, "parameters", lambda: {"vdd": VDD})
    monkeypatch.setattr(dcobench.spice, "header", lambda seed=None: "* header\n")
    monkeypatch.setattr(dcobench.spice, "include", lambda *names: "* leaves\n")
    monkeypatch.setattr(dcobench.spice, "parents", lambda *names: "* parents\n")
    return decks


def test_smaller_step_after_timestep_failure(tmp_path, monkeypatch):
    decks = fake_runs(monkeypatch, ["ngspice failed: doAnalyses: TRAN:  Timestep too small; time = 1e-9"])
    _, _, _, _, points = dcobench.simulate([(0, 0, 0)], [1e-9], tmp_path, "run")
    assert points == 1234
    assert "tran 1.5e-12 " in decks[0] and "tran 1e-12 " in decks[1]
    assert (tmp_path / "run.attempt1.log").exists()


def test_initial_condition_after_operating_point_failure(tmp_path, monkeypatch):
    decks = fake_runs(monkeypatch, ["ngspice failed: Error: Transient op failed, timestep too small"])
    dcobench.simulate([(0, 0, 0)], [1e-9], tmp_path, "run")
    assert " uic" not in decks[0]
    assert ".ic" in decks[1] and "tran 1.5e-12 " in decks[1] and decks[1].count(" uic") == 1


def test_initial_condition_after_the_first_time_point_fails(tmp_path, monkeypatch):
    failure = 'ngspice failed: doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with node "b1"'
    decks = fake_runs(monkeypatch, [failure])
    dcobench.simulate([(0, 0, 0)], [1e-9], tmp_path, "run")
    assert len(decks) == 2
    assert " uic" not in decks[0] and " uic" in decks[1] and "tran 1.5e-12 " in decks[1]


def test_other_failures_are_not_retried(tmp_path, monkeypatch):
    decks = fake_runs(monkeypatch, ["ngspice failed: Error: unknown subckt"])
    with pytest.raises(dcobench.spice.SimulationError):
        dcobench.simulate([(0, 0, 0)], [1e-9], tmp_path, "run")
    assert len(decks) == 1


def test_gives_up_after_the_smallest_step(tmp_path, monkeypatch):
    failure = "ngspice failed: doAnalyses: TRAN:  Timestep too small"
    decks = fake_runs(monkeypatch, [failure] * len(dcobench.STEPS))
    with pytest.raises(dcobench.spice.SimulationError):
        dcobench.simulate([(0, 0, 0)], [1e-9], tmp_path, "run")
    assert len(decks) == len(dcobench.STEPS)


def test_seed_and_mismatch_reach_the_deck(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setenv("CORNER", "tt")
    text = dcobench.deck([(0, 0, 0)], [1e-9], mismatch=1, seed=3)[0]
    assert text.count(".option seed=") == 1 and ".option seed=3" in text
    assert ".param mismatch=1" in text


# SLOT PLAN

def test_long_settle_only_after_a_large_jump_or_a_band_change():
    codes = [(5, 0, 0), (5, 15, 63), (5, 6, 0), (5, 6, 63), (5, 6, 31), (4, 6, 31)]
    slots, settles = dcobench.slot_plan(codes, [0.3e-9] * 6, 0.1e-9, 0.2e-9, 64)
    assert settles == pytest.approx([0.1e-9, 0.2e-9, 0.2e-9, 0.1e-9, 0.1e-9, 0.2e-9])
    assert slots[1] == pytest.approx(0.5e-9 + 2 * dcobench.EDGE)


def test_jump_of_exactly_the_limit_is_small():
    _, settles = dcobench.slot_plan([(5, 2, 0), (5, 0, 0), (5, 4, 1)], [0.3e-9] * 3, 0.1e-9, 0.2e-9, 64)
    assert settles == pytest.approx([0.1e-9, 0.1e-9, 0.2e-9])


def test_slot_plan_refuses_bad_input():
    with pytest.raises(ValueError):
        dcobench.slot_plan([(5, 0, 0)], [0.3e-9, 0.3e-9], 0.1e-9, 0.2e-9, 64)
    with pytest.raises(ValueError):
        dcobench.slot_plan([(5, 16, 0)], [0.3e-9], 0.1e-9, 0.2e-9, 64)
    with pytest.raises(ValueError):
        dcobench.slot_plan([], [], 0.1e-9, 0.2e-9, 64)


def test_windows_take_a_settle_for_each_slot():
    starts, stop = dcobench.schedule([(0, 0, 0), (1, 0, 0)], [1e-9, 1e-9])
    first, second = dcobench.windows(starts, stop, [0.1e-9, 0.3e-9])
    assert first[0] == pytest.approx(starts[0] + 0.1e-9)
    assert second[0] == pytest.approx(starts[1] + 0.3e-9)
    with pytest.raises(ValueError):
        dcobench.windows(starts, stop, [0.1e-9])


def test_steps_given_to_simulate_replace_the_default(tmp_path, monkeypatch):
    failure = "ngspice failed: doAnalyses: TRAN:  Timestep too small"
    decks = fake_runs(monkeypatch, [failure])
    with pytest.raises(dcobench.spice.SimulationError):
        dcobench.simulate([(0, 0, 0)], [1e-9], tmp_path, "run", steps=(3e-12,))
    assert len(decks) == 1 and "tran 3e-12 " in decks[0]


def test_tap_frequency_of_known_signal():
    wave = eight_phases(5e9)
    assert dcobench.tap_frequency_of(wave, (0.2e-9, 0.45e-9), VDD) == pytest.approx(5e9, rel=1e-3)


def test_operating_point_held_at_the_reset_state_unless_the_ring_starts_latched(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setenv("CORNER", "tt")
    plain = dcobench.deck([(0, 0, 0)], [1e-9])[0]
    latched = dcobench.deck([(0, 0, 0)], [1e-9], latched=True, reset_at=0.8e-9)[0]
    assert ".ic v(xdco.p0)=0 v(xdco.p1)=0 v(xdco.p2)=0 v(xdco.p3)=0 v(xdco.p4)=0.63 " in plain
    assert " uic" not in plain and "Vsrst srst 0 pwl(0 0 2e-11 0 " in plain
    assert ".ic v(xdco.p0)=0 v(xdco.p1)=0.63 v(xdco.p2)=0 " in latched
    assert " uic" in latched and "Vsrst srst 0 pwl(0 0 8e-10 0 " in latched


# FINE CARRY ROWS

def test_carry_rows_take_three_sigma_when_it_is_worse():
    carries = [0.5, 0.7, 0.9, 1.1]
    spread = 3 * numpy.std(carries, ddof=1)
    for order in (carries, carries[::-1]):
        rows = dco_bench.carry_figures(order)
        assert rows["fine_carry_min_lsb"] == pytest.approx(0.8 - spread) == pytest.approx(0.0254, abs=1e-4)
        assert rows["fine_carry_max_lsb"] == pytest.approx(0.8 + spread) == pytest.approx(1.5746, abs=1e-4)
        assert rows["fine_carry_seed_min_lsb"] == pytest.approx(0.5)
        assert rows["fine_carry_seed_max_lsb"] == pytest.approx(1.1)
        assert rows["fine_carry_mean_minus_3sigma_lsb"] == rows["fine_carry_min_lsb"]


def test_carry_rows_take_the_worst_seed_when_it_is_worse():
    carries = [0.8] * 11 + [0.2] + [0.8] * 11 + [1.4]
    for order in (carries, carries[::-1]):
        rows = dco_bench.carry_figures(order)
        assert rows["fine_carry_min_lsb"] == pytest.approx(0.2)
        assert rows["fine_carry_max_lsb"] == pytest.approx(1.4)
        assert rows["fine_carry_mean_minus_3sigma_lsb"] > 0.2
        assert rows["fine_carry_mean_plus_3sigma_lsb"] < 1.4


@pytest.mark.parametrize("carries", [[], [0.8], [0.8, numpy.nan], [0.8, "one"], [[0.8, 0.9], [1.0, 1.1]]])
def test_carry_rows_refuse_garbled_seeds(carries):
    with pytest.raises(ValueError):
        dco_bench.carry_figures(carries)


# CODE BUFFERS

def test_gate_loads_counted_from_the_netlist():
    assert [dcobench.gate_fins(line) for line in ("c0", "c3", "c3b", "f0", "f5", "f5b")] == [144, 1152, 1152, 16, 256,
                                                                                           256]
    with pytest.raises(ValueError):
        dcobench.gate_fins("c4")


def test_every_weighty_line_has_the_fanouts_of_c3():
    for line, (first, second, third, pre, complement, true) in dcobench.CODE_BUFFERS.items():
        load = dcobench.gate_fins(line)
        assert 2 * first <= 32
        if load >= 128:
            assert load / (2 * true) == pytest.approx(1, abs=0.05)
            assert (load + 2 * true) / (2 * complement) == pytest.approx(1.2, abs=0.05)
            assert complement / pre == pytest.approx(2, abs=0.1)
            assert pre / third == pytest.approx(2.8, abs=0.2)
            assert third / second == pytest.approx(3.3, abs=0.4)


def test_code_lines_take_their_sizes_and_band_lines_the_default(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setenv("CORNER", "tt")
    text = dcobench.deck([(0, 0, 0)], [1e-9])[0]
    assert ("Xbufc3 sc3 c3 c3b vcode vss codebuf fins_in=16 fins_second=52 fins_third=172 fins_pre=480 "
            "fins_outb=960 fins_out=576\n") in text
    assert ("Xbuff0 sf0 f0 f0b vcode vss codebuf fins_in=1 fins_second=1 fins_third=2 fins_pre=7 fins_outb=13 "
            "fins_out=8\n") in text
    assert "Xbufb1 sb0 bt0 b1 vcode vss codebuf\n" in text and "Xbufr srst rst rstx vcode vss codebuf\n" in text
