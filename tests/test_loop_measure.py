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
    dj, drift = loop_measure.limit_cycle_dj(edges, period, errors, [1, 1, -1, -1] * 4 + [1], 8)
    assert dj == pytest.approx(4e-12, abs=1e-15)
    assert drift == pytest.approx(0.0, abs=1e-18)


def test_limit_cycle_dj_is_taken_against_the_fixed_period():
    period = 200e-12
    edges = period * 1.001 * numpy.arange(41)
    dj, _ = loop_measure.limit_cycle_dj(edges, period, [0.0, 1e-12, 0.0, 1e-12], [1, -1, 1, -1], 2)
    assert dj == pytest.approx(40 * 0.001 * period, rel=1e-6)


def test_pattern_drift_of_a_ramp_in_both_directions():
    errors = numpy.arange(9) * 0.5e-12 + numpy.array([0.0, 1.0, 0.0, -1.0] * 2 + [0.0]) * 1e-12
    assert loop_measure.pattern_drift(errors, 4) == pytest.approx(0.5e-12)
    assert loop_measure.pattern_drift(errors[::-1], 4) == pytest.approx(-0.5e-12)


def test_limit_cycle_dj_refuses_a_drifting_window():
    errors = numpy.arange(9) * 0.5e-12 + numpy.array([0.0, 1.0, 0.0, -1.0] * 2 + [0.0]) * 1e-12
    with pytest.raises(ValueError, match="drifts"):
        loop_measure.limit_cycle_dj(numpy.arange(5) * 1e-10, 1e-10, errors, [1, -1] * 4 + [1], 4)


def test_limit_cycle_dj_refuses_decisions_of_one_sign():
    with pytest.raises(ValueError, match="reversals"):
        loop_measure.limit_cycle_dj(numpy.arange(5) * 1e-10, 1e-10, [0.0] * 9, [1] * 9, 4)


def test_limit_cycle_dj_refuses_a_v_shaped_trace_with_one_reversal():
    # The phase slews down to the threshold and back up: its drift over whole patterns is small, but it is a start
    # transient with one reversal and no limit cycle.
    cycles = numpy.arange(14)
    errors = numpy.abs(cycles - 7) * 0.4e-12
    decisions = numpy.where(cycles < 7, 1, -1)
    assert abs(loop_measure.pattern_drift(errors, 8)) < loop_measure.DRIFT_LIMIT
    with pytest.raises(ValueError, match="1 reversals"):
        loop_measure.limit_cycle_dj(numpy.arange(20) * 2e-10, 2e-10, errors, decisions, 8)


def test_limit_cycle_dj_refuses_a_pattern_longer_than_the_trace():
    # A 20-cycle pattern cannot be seen whole in a 14-cycle trace.
    errors = numpy.tile([1e-12, 0.0, -1e-12, 0.0], 4)[:14]
    decisions = numpy.tile([1, -1], 7)
    with pytest.raises(ValueError, match="pattern of 20"):
        loop_measure.limit_cycle_dj(numpy.arange(20) * 2e-10, 2e-10, errors, decisions, 20)


def test_limit_cycle_window_shorter_than_a_pattern_fails():
    with pytest.raises(ValueError):
        loop_measure.limit_cycle_dj(numpy.arange(5) * 1e-10, 1e-10, [0.0] * 8, [1, -1] * 4, 8)


def test_limit_cycle_dj_refuses_a_missing_edge():
    edges = numpy.delete(numpy.arange(10) * 200e-12, 4)
    with pytest.raises(ValueError, match="missing"):
        loop_measure.limit_cycle_dj(edges, 200e-12, [0.0, 0.0, 0.0, 0.0], [1, -1, 1, -1], 1)


@pytest.mark.parametrize("errors, decisions", [([0.0] * 4, [1, -1, 1]), ([0.0, numpy.nan, 0.0, 0.0], [1, -1, 1, -1]),
                                               ([0.0] * 4, [1, 0, 1, -1])])
def test_limit_cycle_dj_refuses_garbled_traces(errors, decisions):
    with pytest.raises(ValueError):
        loop_measure.limit_cycle_dj(numpy.arange(5) * 1e-10, 1e-10, errors, decisions, 1)


def test_reversals_counted():
    assert loop_measure.reversals([1, 1, -1, -1, 1]) == 2
    assert loop_measure.reversals([-1]) == 0
    with pytest.raises(ValueError):
        loop_measure.reversals([])


# THRESHOLD SEEN

def test_threshold_seen_with_a_known_hysteresis():
    # The detector flips to +1 at 1 ps coming from the early side and to -1 at -1 ps coming from the late side.
    errors = numpy.array([-2.0, -0.5, 0.5, 1.5, 0.5, -0.5, -1.5, -0.5, 0.5, 1.2]) * 1e-12
    decisions, last = [], -1
    for error in errors:
        last = 1 if (last < 0 and error >= 1e-12) or (last > 0 and error >= -1e-12) else -1
        decisions.append(last)
    found = loop_measure.threshold_seen(errors, decisions)
    assert found["from_early"] == pytest.approx((0.5e-12, 1.2e-12))
    assert found["from_late"] == pytest.approx((-1.5e-12, -0.5e-12))
    assert loop_measure.bracket_middle(found["from_early"]) == pytest.approx(0.85e-12)


def test_threshold_seen_swaps_with_the_sign_of_the_trace():
    errors = numpy.array([-2.0, -0.5, 0.5, 1.5, 0.5, -0.5, -1.5]) * 1e-12
    decisions = [-1, -1, -1, 1, 1, 1, -1]
    plain = loop_measure.threshold_seen(errors, decisions)
    mirrored = loop_measure.threshold_seen(-errors, [-value for value in decisions])
    assert mirrored["from_early"] == pytest.approx(tuple(-value for value in plain["from_late"][::-1]))
    assert mirrored["from_late"] == pytest.approx(tuple(-value for value in plain["from_early"][::-1]))


def test_threshold_seen_leaves_an_unset_side_open():
    found = loop_measure.threshold_seen([-1e-12, -2e-12, -3e-12], [-1, -1, -1])
    assert found["from_early"] == (pytest.approx(-2e-12), None)
    assert found["from_late"] == (None, None)
    assert loop_measure.bracket_middle(found["from_late"]) is None


@pytest.mark.parametrize("errors, decisions", [([0.0], [1]), ([0.0, 1e-12], [1]), ([0.0, numpy.nan], [1, -1]),
                                               ([0.0, 1e-12], [1, 2])])
def test_threshold_seen_refuses_bad_input(errors, decisions):
    with pytest.raises(ValueError):
        loop_measure.threshold_seen(errors, decisions)


# COUNTS PER REFERENCE CYCLE

def ring(frequency, start, stop, phase=0.0):
    return numpy.arange(start + phase / frequency, stop, 1 / frequency)


def test_locked_ring_counts_n_in_every_cycle():
    reference = 5e-9 + numpy.arange(27) * PERIOD
    for phase in (0.0, 0.02, 0.5, 0.97):
        edges = ring(16 / PERIOD, 0.0, reference[-1] + 1e-9, phase)
        assert loop_measure.reference_cycle_counts(edges, reference) == [16] * 26
        assert loop_measure.cycle_count_errors(edges, reference, 16) == 0


def test_ring_fast_by_0_4_percent_gives_count_errors():
    # Over 26 cycles the ring gains 1.66 edges, so one or two cycles count 17, whatever its phase.
    reference = 5e-9 + numpy.arange(27) * PERIOD
    for phase in (0.0, 0.3, 0.6, 0.9):
        edges = ring(16 * 1.004 / PERIOD, 0.0, reference[-1] + 1e-9, phase)
        counts = loop_measure.reference_cycle_counts(edges, reference)
        assert set(counts) <= {16, 17} and counts.count(17) in (1, 2)
        assert loop_measure.cycle_count_errors(edges, reference, 16) in (1, 2)
        slow = ring(16 / 1.004 / PERIOD, 0.0, reference[-1] + 1e-9, phase)
        assert set(loop_measure.reference_cycle_counts(slow, reference)) <= {15, 16}
        assert loop_measure.cycle_count_errors(slow, reference, 16) in (1, 2)


def test_counts_keep_edges_off_the_window_boundaries():
    # Oscillator edges exactly on the reference edges, with 1 ps of jitter, still count 16 in every cycle.
    reference = 5e-9 + numpy.arange(11) * PERIOD
    edges = ring(16 / PERIOD, 0.0, reference[-1] + 1e-9)
    jitter = numpy.random.default_rng(1).normal(0, 1e-12, edges.size)
    assert loop_measure.cycle_count_errors(numpy.sort(edges + jitter), reference, 16) == 0


def test_counts_see_a_missing_oscillator_edge():
    reference = 5e-9 + numpy.arange(11) * PERIOD
    edges = ring(16 / PERIOD, 0.0, reference[-1] + 1e-9, 0.4)
    middle = numpy.flatnonzero(edges > reference[5] + PERIOD / 2)[0]
    assert loop_measure.reference_cycle_counts(numpy.delete(edges, middle), reference)[5] == 15


@pytest.mark.parametrize("oscillator, reference", [
    (numpy.arange(100) * 2e-10, [3e-9]),                              # one reference edge
    (numpy.arange(100) * 2e-10, [1e-9, 19.9e-9]),                     # no period of edges after the last window
    (numpy.arange(100) * 2e-10, [3e-9, 2e-9]),                        # reference edges out of order
    ([1e-9, numpy.nan, 2e-9], [1e-9, 2e-9]),                          # not a number
    ([], [1e-9, 2e-9]),                                               # no oscillator edge
])
def test_counts_refuse_bad_input(oscillator, reference):
    with pytest.raises(ValueError):
        loop_measure.reference_cycle_counts(oscillator, reference)


def test_count_errors_refuse_a_bad_ratio():
    with pytest.raises(ValueError):
        loop_measure.cycle_count_errors(numpy.arange(100) * 2e-10, [3e-9, 6e-9], 0)


# POOLED CORRECTIONS

def test_pooled_corrections_add_the_runs():
    first = ([1, -1, 1, -1, 1, -1], [200.0, 200.0, 200.1, 200.0, 200.1, 200.0])       # 4 judged, right
    second = ([1, 1, -1, -1, 1, 1], [200.0, 199.9, 199.8, 199.9, 200.0, 200.1])      # 2 judged, one wrong
    third = ([-1, 1, -1, 1], [200.1, 200.1, 200.0, 200.1])                          # 2 judged, right
    assert loop_measure.pooled_reversals([first, second, third]) == (8, 1, {-1, 1})
    assert loop_measure.pooled_wrong_corrections([first, second, third]) == 1
    assert loop_measure.pooled_wrong_corrections([third, second, first]) == 1


def test_pooled_corrections_refuse_too_few_reversals():
    first = ([1, -1, 1, -1, 1, -1], [200.0, 200.0, 200.1, 200.0, 200.1, 200.0])
    with pytest.raises(ValueError, match="4 reversals"):
        loop_measure.pooled_wrong_corrections([first])


def test_pooled_corrections_refuse_reversals_of_one_sign():
    # Eight reversals, every one from -1 to +1.
    run = ([-1, 1, 1], [200.1, 200.0, 199.9])
    assert loop_measure.pooled_reversals([run] * 8) == (8, 0, {1})
    with pytest.raises(ValueError, match="one sign|signs"):
        loop_measure.pooled_wrong_corrections([run] * 8)


@pytest.mark.parametrize("runs", [[], [([1, -1, 1], [1.0, 1.0])], [([1, 3, 1], [1.0, 1.0, 1.0])]])
def test_pooled_corrections_refuse_bad_runs(runs):
    with pytest.raises(ValueError):
        loop_measure.pooled_reversals(runs)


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


# MEAN FREQUENCY OVER WHOLE CYCLES

def test_ring_fast_by_0_4_percent_over_ten_cycles_counts_an_error():
    # The per-cycle count can miss it over ten cycles (the ring gains 0.64 edges); the mean frequency cannot.
    reference = 5e-9 + numpy.arange(11) * PERIOD
    for phase in (0.0, 0.3, 0.6, 0.9):
        fast = ring(16 * 1.004 / PERIOD, 0.0, reference[-1] + 1e-9, phase)
        assert loop_measure.mean_frequency_error(fast, reference, 16, PERIOD) == pytest.approx(0.004, abs=1e-6)
        assert loop_measure.frequency_count_error(fast, reference, 16, PERIOD) == 1
        slow = ring(16 / 1.004 / PERIOD, 0.0, reference[-1] + 1e-9, phase)
        assert loop_measure.mean_frequency_error(slow, reference, 16, PERIOD) == pytest.approx(-0.004 / 1.004,
                                                                                                 abs=1e-6)
        assert loop_measure.frequency_count_error(slow, reference, 16, PERIOD) == 1


def locked_edges(reference, excursion):
    """Ring edges at N times the reference, their phase moved by excursion(time) seconds."""
    nominal = ring(16 / PERIOD, 0.0, reference[-1] + 1e-9, 0.4)
    return nominal + numpy.array([excursion(moment) for moment in nominal])


def test_limit_cycle_and_step_count_no_frequency_error():
    # A limit cycle of 1.4 ps peak to peak, then a 1.6 ps step taken up at 0.5 ps a cycle.
    reference = 5e-9 + numpy.arange(11) * PERIOD

    def excursion(moment):
        cycle = (moment - reference[0]) / PERIOD
        swing = 0.7e-12 * (1 - 4 * abs((cycle / 6) % 1 - 0.5))
        taken = min(max(cycle - 2, 0) * 0.5e-12, 1.6e-12)
        return swing + taken

    edges = locked_edges(reference, excursion)
    assert abs(loop_measure.mean_frequency_error(edges, reference, 16, PERIOD)) < 1e-4
    assert loop_measure.frequency_count_error(edges, reference, 16, PERIOD) == 0
    assert loop_measure.cycle_count_errors(edges, reference, 16) == 0


def test_frequency_error_is_twice_for_twice_the_offset():
    reference = 5e-9 + numpy.arange(11) * PERIOD
    one = loop_measure.mean_frequency_error(ring(16 * 1.002 / PERIOD, 0.0, reference[-1] + 1e-9), reference, 16,
                                            PERIOD)
    two = loop_measure.mean_frequency_error(ring(16 * 1.004 / PERIOD, 0.0, reference[-1] + 1e-9), reference, 16,
                                            PERIOD)
    assert two == pytest.approx(2 * one, rel=1e-3) and one > 0


@pytest.mark.parametrize("oscillator, reference, ratio, period", [
    (numpy.arange(100) * 2e-10, [3e-9], 16, PERIOD),                   # no whole cycle
    (numpy.arange(100) * 2e-10 + 4e-9, [3e-9, 6e-9], 16, PERIOD),       # edges start after the first cycle
    (numpy.arange(10) * 2e-10, [1e-9, 4e-9], 16, PERIOD),               # edges end before the last cycle
    ([1e-9, numpy.nan, 2e-9], [1e-9, 2e-9], 16, PERIOD),                # not a number
    (numpy.arange(100) * 2e-10, [3e-9, 6e-9], 0, PERIOD),               # no ratio
    (numpy.arange(100) * 2e-10, [3e-9, 6e-9], 16, -PERIOD),             # no period
])
def test_frequency_error_refuses_bad_input(oscillator, reference, ratio, period):
    with pytest.raises(ValueError):
        loop_measure.mean_frequency_error(oscillator, reference, ratio, period)
