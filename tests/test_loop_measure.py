import numpy
import pytest

from nenfold import loop_measure

PERIOD = 3.2e-9


# PHASE ERROR

def test_phase_error_sign_and_size():
    reference = numpy.arange(5) * PERIOD
    fb = reference + numpy.array([10e-12, -5e-12, 0.0, 3e-12, -20e-12])
    assert loop_measure.phase_errors(reference, fb) == pytest.approx([10e-12, -5e-12, 0.0, 3e-12, -20e-12], abs=1e-18)


def test_phase_error_takes_the_nearest_fb_edge():
    reference = numpy.array([PERIOD, 2 * PERIOD])
    fb = numpy.array([0.2 * PERIOD, PERIOD + 7e-12, 2 * PERIOD - 4e-12, 2.9 * PERIOD])
    assert loop_measure.phase_errors(reference, fb) == pytest.approx([7e-12, -4e-12], abs=1e-18)


@pytest.mark.parametrize("reference, fb", [([], [1e-9]), ([1e-9], []), ([2e-9, 1e-9], [1e-9]), ([numpy.nan], [1e-9])])
def test_phase_error_refuses_bad_edges(reference, fb):
    with pytest.raises(ValueError):
        loop_measure.phase_errors(reference, fb)


# PERIODS PER CYCLE

def test_cycle_periods_follow_the_oscillator():
    reference = numpy.arange(3) * PERIOD
    first = numpy.arange(16) * 200e-12 + 1e-12
    second = PERIOD + numpy.arange(16) * 199e-12 + 1e-12
    periods = loop_measure.cycle_periods(numpy.concatenate([first, second]), reference)
    assert periods == pytest.approx([200e-12, 199e-12], rel=1e-9)


def test_cycle_periods_refuse_an_empty_cycle():
    with pytest.raises(ValueError):
        loop_measure.cycle_periods([1e-12, 2e-12, 3e-12], [0.0, PERIOD, 2 * PERIOD])


# CORRECTIONS

def test_judged_corrections_keep_only_moves():
    up = [True, True, False, False]
    codes = [10, 10, 11, 10]
    periods = [200e-12, 200e-12, 199.9e-12, 200e-12]
    decisions, before, after = loop_measure.judged_corrections(up, codes, periods)
    assert decisions == [1, -1]
    assert before == [200e-12, 199.9e-12]
    assert after == [199.9e-12, 200e-12]


def test_judged_corrections_report_a_wrong_move():
    from nenfold import measure
    up = [True, False]
    codes = [10, 11]
    periods = [200e-12, 200.1e-12]
    assert measure.wrong_corrections(*loop_measure.judged_corrections(up, codes, periods)) == 1


def test_judged_corrections_refuse_unequal_lengths():
    with pytest.raises(ValueError):
        loop_measure.judged_corrections([True], [1, 2], [1.0, 2.0])


# POWER

def test_average_power_of_a_known_current():
    time = numpy.linspace(0, 10e-9, 101)
    current = numpy.where(time < 5e-9, -10e-3, -20e-3)
    assert loop_measure.average_power(time, current, 0.7, 0.0, 5e-9) == pytest.approx(7e-3, rel=0.02)
    assert loop_measure.average_power(time, current, 0.7, 5e-9, 10e-9) == pytest.approx(14e-3, rel=0.02)


def test_average_power_refuses_a_window_outside_the_record():
    time = numpy.linspace(0, 10e-9, 11)
    with pytest.raises(ValueError):
        loop_measure.average_power(time, -numpy.ones(11), 0.7, 5e-9, 20e-9)


def test_average_power_refuses_nan():
    time = numpy.linspace(0, 10e-9, 11)
    current = -numpy.ones(11)
    current[3] = numpy.nan
    with pytest.raises(ValueError):
        loop_measure.average_power(time, current, 0.7, 0.0, 10e-9)


# REVERSALS

def test_reversals_judged_and_right():
    decisions = [1, 1, -1, -1, 1, 1, -1, -1, 1]
    periods = [200.0, 199.9, 199.8, 199.9, 200.0, 199.9, 199.8, 199.9, 200.0]
    judged, wrong, both = loop_measure.reversal_corrections(decisions, periods)
    assert (judged, wrong, both) == (3, 0, True)


def test_reversal_with_the_period_moving_the_wrong_way():
    decisions = [1, 1, -1, -1, 1, 1]
    periods = [200.0, 199.9, 199.8, 199.9, 200.0, 200.1]
    # At k = 2 the slow-down reversal lengthens the period (right); at k = 4 the speed-up one lengthens it (wrong).
    assert loop_measure.reversal_corrections(decisions, periods) == (2, 1, True)
    swapped = [-value for value in decisions]
    assert loop_measure.reversal_corrections(swapped, periods) == (2, 1, True)


def test_reversal_with_no_period_move_is_wrong():
    assert loop_measure.reversal_corrections([1, -1, -1], [200.0, 200.0, 200.0]) == (1, 1, False)


def test_repeated_decisions_are_not_judged():
    assert loop_measure.reversal_corrections([1, 1, 1, 1], [200.0, 199.0, 201.0, 198.0]) == (0, 0, False)


@pytest.mark.parametrize("decisions, periods", [([], []), ([1, 0, -1], [1.0, 1.0, 1.0]), ([1, -1], [1.0]),
                                                ([1, -1, 1], [1.0, numpy.nan, 1.0])])
def test_reversals_refuse_bad_input(decisions, periods):
    with pytest.raises(ValueError):
        loop_measure.reversal_corrections(decisions, periods)


# LIMIT-CYCLE DJ

def test_limit_cycle_dj_of_a_known_pattern():
    period = 200e-12
    offsets = numpy.array([0.0, 1.0, 2.0, 3.0, 2.0, 1.0, 0.0, -1.0] * 4) * 1e-12
    edges = 1e-9 + period * numpy.arange(offsets.size) + offsets
    errors = [0.0, 2e-12, 3e-12, 2e-12, 0.0, -2e-12, -3e-12, -2e-12] * 2 + [0.0]
    dj, drift, both = loop_measure.limit_cycle_dj(edges, period, errors, [1, 1, -1, -1] * 4, 8)
    assert dj == pytest.approx(4e-12, abs=1e-15)
    assert drift == pytest.approx(0.0, abs=1e-18) and both


def test_limit_cycle_dj_is_taken_against_the_fixed_period():
    period = 200e-12
    edges = period * 1.001 * numpy.arange(41)
    dj, _, _ = loop_measure.limit_cycle_dj(edges, period, [0.0, 1e-12], [1, -1], 1)
    assert dj == pytest.approx(40 * 0.001 * period, rel=1e-6)


def test_limit_cycle_drift_and_one_sign():
    errors = numpy.arange(9) * 0.5e-12 + numpy.array([0.0, 1.0, 0.0, -1.0] * 2 + [0.0]) * 1e-12
    _, drift, both = loop_measure.limit_cycle_dj(numpy.arange(5) * 1e-10, 1e-10, errors, [1] * 9, 4)
    assert drift == pytest.approx(0.5e-12) and not both
    _, drift, _ = loop_measure.limit_cycle_dj(numpy.arange(5) * 1e-10, 1e-10, errors[::-1], [1] * 9, 4)
    assert drift == pytest.approx(-0.5e-12)


def test_limit_cycle_window_shorter_than_a_pattern_fails():
    with pytest.raises(ValueError):
        loop_measure.limit_cycle_dj(numpy.arange(5) * 1e-10, 1e-10, [0.0] * 8, [1, -1] * 4, 8)


def test_limit_cycle_dj_refuses_a_missing_edge():
    edges = numpy.delete(numpy.arange(10) * 200e-12, 4)
    with pytest.raises(ValueError):
        loop_measure.limit_cycle_dj(edges, 200e-12, [0.0, 0.0], [1, -1], 1)


# SETTLED LOCK

def test_settled_lock_needs_flag_bound_and_both_signs():
    flag = [0] * 10 + [1] * 32
    errors = [50e-12] * 10 + [2e-12, -2e-12] * 16
    decisions = [1] * 10 + [1, -1] * 16
    assert loop_measure.settled_lock(flag, errors, decisions, 8e-12) == 1
    assert loop_measure.settled_lock(flag[:-1] + [0], errors, decisions, 8e-12) == 0
    assert loop_measure.settled_lock(flag, errors[:-1] + [7e-12], decisions, 8e-12) == 0
    assert loop_measure.settled_lock(flag, errors, [1] * 42, 8e-12) == 0
    assert loop_measure.settled_lock(flag, errors, [-1] * 42, 8e-12) == 0


def test_settled_lock_refuses_a_short_record():
    with pytest.raises(ValueError):
        loop_measure.settled_lock([1] * 10, [0.0] * 10, [1, -1] * 5, 8e-12)
