import copy
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from logic_bench import cases, checks, walks  # noqa: E402
from logic_bench.catalog import CASES  # noqa: E402
from logic_bench.checks import GarbledTrace  # noqa: E402
from logic_bench.driver import Sample  # noqa: E402
from logic_bench.plant import PhaseDetector, load_figures  # noqa: E402
from nenfold.model.loop import State  # noqa: E402
from nenfold.model.pi_filter import ONE, Gear, PiFilter  # noqa: E402

PERIOD = 3.2e-9


# LOCK TIME

def test_lock_time_from_release():
    edges = [k * PERIOD for k in range(10)]
    assert checks.lock_time(edges, [0, 0, 0, 0, 1, 1, 0, 1, 1, 1], edges[1]) == pytest.approx(3 * PERIOD)


def test_lock_time_ignores_lock_before_release():
    edges = [k * PERIOD for k in range(6)]
    assert checks.lock_time(edges, [1, 0, 0, 0, 1, 1], edges[2]) == pytest.approx(2 * PERIOD)


def test_lock_time_none_without_lock():
    assert checks.lock_time([0.0, PERIOD, 2 * PERIOD], [0, 0, 0], 0.0) is None


@pytest.mark.parametrize("edges, flags", [
    ([0.0, PERIOD, PERIOD], [0, 0, 1]),                 # time standing still
    ([0.0, PERIOD, 2 * PERIOD], [0, 2, 1]),             # not a flag
    ([0.0, PERIOD, 2 * PERIOD], [0, 0.5, 1]),
    ([0.0, PERIOD], [0, 0, 1]),                         # lengths differ
    ([0.0, float("nan"), 2 * PERIOD], [0, 0, 1]),
])
def test_lock_time_garbled(edges, flags):
    with pytest.raises(GarbledTrace):
        checks.lock_time(edges, flags, 0.0)


def test_worst_lock_time_either_order():
    assert checks.worst_lock_time([2.1e-6, 3.5e-6]) == (3.5e-6, 1)
    assert checks.worst_lock_time([3.5e-6, 2.1e-6]) == (3.5e-6, 0)


def test_worst_lock_time_missing_lock_is_worst_either_order():
    assert checks.worst_lock_time([3.9e-6, None]) == (None, 1)
    assert checks.worst_lock_time([None, 3.9e-6]) == (None, 0)


@pytest.mark.parametrize("values", [[], [1e-6, "2"], [1e-6, -1e-6], [True]])
def test_worst_lock_time_garbled(values):
    with pytest.raises(GarbledTrace):
        checks.worst_lock_time(values)


# FLAGS

def test_first_edge_and_holds():
    flags = [0, 0, 1, 1, 1, 0, 1]
    assert checks.first_edge(flags, 1) == 2
    assert checks.first_edge(flags, 0, 2) == 5
    assert checks.first_edge(flags, 1, 7) is None
    assert checks.holds(flags, 1, 2, 4)
    assert not checks.holds(flags, 1, 2, 5)


def test_holds_needs_the_whole_span():
    with pytest.raises(GarbledTrace):
        checks.holds([1, 1, 1], 1, 0, 3)
    with pytest.raises(GarbledTrace):
        checks.holds([1, 1, 1], 1, 2, 1)


def test_flag_garbled():
    with pytest.raises(GarbledTrace):
        checks.first_edge([0, None, 1], 1)


# CODES

def test_fine_wraps_finds_a_wrap_in_either_direction():
    assert checks.fine_wraps([61, 63, 0, 62], [61, 61, 61, 61]) == [2]
    assert checks.fine_wraps([2, 0, 63, 1], [2, 2, 2, 2]) == [2]


def test_fine_wraps_passes_a_clamp_and_a_carry():
    assert checks.fine_wraps([63, 63, 40, 30], [61, 61, 30, 30]) == []


@pytest.mark.parametrize("fine, integral", [([64], [32]), ([-1], [32]), ([3], [32, 33]), ([3.5], [32])])
def test_fine_wraps_garbled(fine, integral):
    with pytest.raises(GarbledTrace):
        checks.fine_wraps(fine, integral)


def test_worst_code_error_either_order():
    assert checks.worst_code_error([56, 67, 60], [57.1, 68.9, 61.1]) == (pytest.approx(1.9), 1)
    assert checks.worst_code_error([60, 67, 56], [61.1, 68.9, 57.1]) == (pytest.approx(1.9), 1)
    assert checks.worst_code_error([67, 60], [68.9, 61.1])[1] == 0


def test_worst_code_error_garbled():
    with pytest.raises(GarbledTrace):
        checks.worst_code_error([56, None], [57.1, 68.9])
    with pytest.raises(GarbledTrace):
        checks.worst_code_error([], [])


# PROPORTIONAL PATH

def test_proportional_misses_one_cycle_late():
    decisions = {10: 1, 11: 0, 12: 1}
    integer = {10: 20, 11: 20, 12: 20}
    on_time = [(10, 27), (10, 28), (11, 12), (11, 13), (12, 27)]
    assert checks.proportional_misses(on_time, decisions, integer) == []
    late = [(10, 27), (10, 28), (11, 27), (11, 12), (12, 12), (12, 27)]
    assert checks.proportional_misses(late, decisions, integer) == [2, 4]


def test_proportional_misses_garbled():
    with pytest.raises(GarbledTrace):
        checks.proportional_misses([(13, 27)], {10: 1}, {10: 20})
    with pytest.raises(GarbledTrace):
        checks.proportional_misses([(10, 27)], {10: 2}, {10: 20})


def test_retime_misses():
    saff = {5: 1, 6: 0, 7: 0, 8: 1}
    assert checks.retime_misses(saff, {6: 1, 7: 0, 8: 0, 9: 1}) == []
    assert checks.retime_misses(saff, {6: 1, 7: 1, 8: 0, 9: 0}) == [6, 8]
    with pytest.raises(GarbledTrace):
        checks.retime_misses(saff, {20: 1})


# CALIBRATION RECORD

def test_searches_skip_the_idle_select():
    states = [(0, 0)] * 3 + [(1, 0)] * 4 + [(1, 1)] * 4 + [(0, 0)] * 2 + [(0, 1)] * 2 + [(2, 0), (2, 1)] + [(0, 0)] * 3
    assert checks.searches(states) == [(1, 3, 10), (0, 11, 14), (2, 15, 16)]


def test_searches_leave_out_an_unfinished_search():
    assert checks.searches([(1, 0), (1, 1), (1, 1)]) == []


# WALKS

@pytest.mark.parametrize("excess", [0, 2])
def test_span_walk_margin(excess):
    decisions = walks.span_walk(64, 2, 16, excess)
    samples, _ = walks.heights(decisions)
    assert len(decisions) == 64
    assert walks.span_margin(samples, 2) == excess
    assert walks.both_signs(decisions, 16)


def test_span_walk_mirrored_meets_the_low_side():
    decisions = walks.mirrored(walks.span_walk(64, 2, 16, 0))
    samples, _ = walks.heights(decisions)
    assert sum(samples) == 64 * min(samples) + 64 * 2


def test_span_walk_refuses_an_odd_excess():
    with pytest.raises(ValueError):
        walks.span_walk(64, 2, 16, 1)


def test_limit_run_holds_the_limit_exactly():
    start = PiFilter(4, 1, 3 * ONE, Gear(0, 0))
    for wanted in (127, 128):
        decisions, last = walks.limit_run(lambda: copy.deepcopy(start), walks.DOWN, wanted)
        pi, run = copy.deepcopy(start), []
        for decision in decisions:
            run.append(pi.at_limit)
            pi.update(decision)
        assert sum(run) == wanted and run[last] and not pi.at_limit
        first = run.index(True)
        assert all(run[first:first + wanted])


def test_limit_run_refuses_what_no_walk_gives():
    start = PiFilter(4, 1, 3 * ONE, Gear(0, 0))
    with pytest.raises(ValueError):
        walks.limit_run(lambda: copy.deepcopy(start), walks.DOWN, 63)


# PLANT AND DETECTOR

def test_plant_figures_load():
    figures = load_figures()
    assert figures.corner == "tt"
    assert set(figures.dividers) == {13, 14, 15, 16}
    band, coarse, fine = figures.dco.lock_code(16 * 312.5e6)
    assert 0 <= fine <= 63


def test_plant_figures_garbled(tmp_path):
    path = tmp_path / "plant.json"
    path.write_text('{"dco": {}, "code_delay": 6e-11}')
    with pytest.raises(KeyError):
        load_figures(path)


def test_detector_crossing_and_true_codes():
    detector = PhaseDetector((0.9, -0.45, 0.0), 0.0, 0.45, 64, 0)
    assert detector.true_codes() == pytest.approx([62, 65, 64])
    trims = [62, 65, 64]
    for select in range(3):
        assert detector.error(select, trims) == pytest.approx(0.0)
        assert detector.crossing(select, trims) == pytest.approx(trims[select])


def test_detector_answers_late_after_its_settling():
    detector = PhaseDetector((5.0, 0.0, 0.0), 0.0, 0.45, 64, 2)
    detector.record(0, 0, (0, 64, 64))
    detector.record(0, 0, (64, 64, 64))
    detector.record(0, 0, (64, 64, 64))
    assert detector.fire() == 0                 # still the trial at code 0, early
    detector.record(0, 0, (64, 64, 64))
    assert detector.fire() == 1
    detector.record(0, 1, (64, 64, 64))
    detector.record(0, 1, (64, 64, 64))
    detector.record(0, 1, (64, 64, 64))
    assert detector.fire() == 0                 # late, inverted by chop


def test_catalog_names_are_unique():
    names = [case.name for case in CASES]
    assert len(names) == len(set(names)) >= 10


# PHASE THROUGH A CARRY

def test_phase_errors_take_the_nearest_fb_edge_with_its_sign():
    ref = [0.0, 100.0, 200.0]
    fb = [3.0, 98.0, 160.0, 205.0]
    assert checks.phase_errors(fb, ref) == [3.0, -2.0, 5.0]
    assert checks.phase_errors([-4.0, 97.0, 210.0], ref) == [-4.0, -3.0, 10.0]


def test_phase_errors_refuse_a_garbled_trace():
    with pytest.raises(checks.GarbledTrace):
        checks.phase_errors([5.0, 3.0], [0.0])
    with pytest.raises(checks.GarbledTrace):
        checks.phase_errors([1.0], [0.0])
    with pytest.raises(checks.GarbledTrace):
        checks.phase_errors([1.0, float("nan")], [0.0])


def test_carry_edges_give_the_index_and_sign_of_each_step():
    assert checks.carry_edges([6, 6, 7, 7, 7, 6, 6]) == [(2, 1), (5, -1)]
    assert checks.carry_edges([3, 3, 3]) == []
    with pytest.raises(checks.GarbledTrace):
        checks.carry_edges([6, 8])
    with pytest.raises(checks.GarbledTrace):
        checks.carry_edges([6, 6.5])


def test_excursions_split_at_the_carries_in_either_order():
    errors = [0, 1, 0, 9, 1, 0, 0, 4, 0, 0]
    assert checks.excursions(errors, [(3, 1), (7, 1)], 1) == [9, 4]
    assert checks.excursions(errors[::-1], [(2, -1), (6, -1)], 1) == [4, 9]
    with pytest.raises(checks.GarbledTrace):
        checks.excursions(errors, [], 1)


def test_swings_before_take_only_the_samples_ahead_of_each_carry():
    errors = [0, 2, 1, 9, 1, 5, 0, 4, 0, 0]
    assert checks.swings_before(errors, [(3, 1), (7, 1)], 2) == [1, 5]
    assert checks.swings_before(errors[::-1], [(3, -1), (7, -1)], 2) == [4, 8]
    with pytest.raises(checks.GarbledTrace):
        checks.swings_before(errors, [(0, 1)], 2)


# MODEL STARTS FROM THE LOGIC'S STATE

def recorded_bench(ups):
    return SimpleNamespace(samples=[Sample(cycle, cycle * PERIOD, 0, up, 0, None) for cycle, up in enumerate(ups)])


REGISTERS = {4: {"band": 5, "coarse": 3, "integral": 61 * ONE + 188, "accumulator": 12},
             5: {"band": 5, "coarse": 4, "integral": 29 * ONE + 188, "accumulator": 140}}


@pytest.mark.parametrize("ups, up, applied", [([0, 0, 0, 0, 1, 0], 0, 1), ([0, 0, 0, 0, 0, 1], 1, -1)])
def test_logic_state_takes_the_edge_before_for_the_registers_and_the_applied_decision(ups, up, applied):
    state = cases.logic_state(recorded_bench(ups), REGISTERS, 5, -1.5e-12)
    assert (state.band, state.coarse, state.integral) == (5, 3, pytest.approx(61 + 188 / ONE))
    assert state.accumulator == 140
    assert state.phase_error == -1.5e-12
    assert (state.up, state.applied) == (up, applied)


def test_logic_state_refuses_a_missing_or_shifted_record():
    with pytest.raises(KeyError):
        cases.logic_state(recorded_bench([0] * 6), {5: REGISTERS[5]}, 5, 0.0)
    shifted = recorded_bench([0] * 6)
    shifted.samples[5] = shifted.samples[4]
    with pytest.raises(GarbledTrace):
        cases.logic_state(shifted, REGISTERS, 5, 0.0)


def model_start(coarse=3, integral=61 * ONE + 188, accumulator=140, phase_error=-1.5e-12, decision=-1):
    return SimpleNamespace(starts=[(5, coarse, integral, accumulator)], phase_errors=[phase_error],
                           decisions=[decision])


LOGIC_START = State(5, 3, 61 + 188 / ONE, 140, -1.5e-12, 0, 1)
SHOWN = {"coarse": 3, "integer": 61}


def test_started_as_takes_a_model_start_on_the_logic_state():
    assert cases.started_as(LOGIC_START, model_start(phase_error=-1.53e-12), SHOWN)[0]


@pytest.mark.parametrize("trace, shown", [
    (model_start(coarse=4), SHOWN),
    (model_start(integral=61 * ONE + 187), SHOWN),
    (model_start(accumulator=141), SHOWN),
    (model_start(phase_error=-1.6e-12), SHOWN),
    (model_start(phase_error=1.5e-12), SHOWN),                  # sign swapped
    (model_start(decision=1), SHOWN),
    (model_start(), {"coarse": 3, "integer": 60}),              # CODES does not show the registers read
    (model_start(), {"coarse": 2, "integer": 61}),
])
def test_started_as_refuses_every_field_that_differs(trace, shown):
    assert not cases.started_as(LOGIC_START, trace, shown)[0]
