import numpy
import pytest

from nenfold import saff_measure

PS = 1e-12


def trapezoid(rise, fall, high=0.7, period=100 * PS, cycles=3, step=0.1 * PS):
    """Clock with linear edges of the given 0-100% durations, low first."""
    t = numpy.arange(0, cycles * period, step)
    phase = numpy.mod(t, period)
    start, top, drop = 10 * PS, 10 * PS + rise, period / 2
    v = numpy.interp(phase, [0, start, top, drop, drop + fall, period], [0, 0, high, high, 0, 0])
    return t, v


# EDGES AND LEVELS

def test_offsets_pair_each_clock_edge_with_its_nearest_reference_edge():
    dt, index = saff_measure.offsets([0.0, 10.0, 20.0], [1.0, 9.5, 21.0])
    assert dt == pytest.approx([1.0, -0.5, 1.0])
    assert list(index) == [0, 1, 2]


def test_offsets_keep_the_sign_of_an_early_clock():
    dt, _ = saff_measure.offsets([0.0, 10.0], [9.8])
    assert dt[0] == pytest.approx(-0.2)


@pytest.mark.parametrize("reference, clock", [([0.0], [1.0]), ([10.0, 0.0], [1.0]), ([0.0, 10.0], [numpy.nan]),
                                              ([0.0, 10.0], []), ("edges", [1.0])])
def test_offsets_refuse_garbled_edges(reference, clock):
    with pytest.raises(ValueError):
        saff_measure.offsets(reference, clock)


def test_levels_read_each_sample_time():
    t = numpy.array([0.0, 1.0, 2.0, 3.0])
    v = numpy.array([0.0, 0.7, 0.7, 0.0])
    assert list(saff_measure.levels(t, v, [0.25, 1.5, 2.75], 0.35)) == [0, 1, 0]


@pytest.mark.parametrize("t, v, times", [([0.0, 1.0], [0.0], [0.5]), ([0.0, 1.0], [0.0, numpy.nan], [0.5]),
                                         ([0.0, 1.0], [0.0, 0.7], [1.5]), ([], [], [0.5])])
def test_levels_refuse_garbled_input(t, v, times):
    with pytest.raises(ValueError):
        saff_measure.levels(t, v, times, 0.35)


def test_transition_times_tell_rise_from_fall():
    t, v = trapezoid(rise=10 * PS, fall=30 * PS)
    rise = saff_measure.transition_times(t, v, 0.07, 0.63, "rise")
    fall = saff_measure.transition_times(t, v, 0.07, 0.63, "fall")
    assert rise == pytest.approx(numpy.full(3, 8 * PS), abs=0.01 * PS)
    assert fall == pytest.approx(numpy.full(3, 24 * PS), abs=0.01 * PS)


def test_transition_times_drop_an_edge_that_turns_back():
    t = numpy.arange(0, 40) * PS
    v = numpy.interp(t, numpy.array([0, 2, 4, 6, 20, 30, 39]) * PS, [0, 0.2, 0.2, 0, 0, 0.7, 0.7])
    assert saff_measure.transition_times(t, v, 0.07, 0.63, "rise") == pytest.approx([8 * PS], abs=0.01 * PS)


def test_transition_times_fail_without_a_whole_edge():
    t = numpy.arange(0, 10) * PS
    with pytest.raises(ValueError):
        saff_measure.transition_times(t, numpy.full(10, 0.3), 0.07, 0.63)


def latch_nodes():
    """Clock edges at 0, 100 and 200 ps. outn falls 5 ps after the first, outp 8 ps after the second."""
    t = numpy.arange(0, 300, 0.5) * PS
    outn = numpy.interp(t, numpy.array([0, 3, 7, 60, 61, 299]) * PS, [0.7, 0.7, 0, 0, 0.7, 0.7])
    outp = numpy.interp(t, numpy.array([0, 104, 112, 160, 161, 299]) * PS, [0.7, 0.7, 0, 0, 0.7, 0.7])
    return t, outn, outp


def test_resolve_times_take_the_first_falling_node_and_flag_no_decision():
    t, outn, outp = latch_nodes()
    delays = saff_measure.resolve_times(t, outn, outp, numpy.array([0, 100, 200]) * PS, 0.35, 50 * PS)
    assert delays[:2] == pytest.approx([5 * PS, 8 * PS], abs=0.01 * PS)
    assert numpy.isinf(delays[2])


def test_resolve_times_ignore_rising_nodes():
    t, outn, outp = latch_nodes()
    delays = saff_measure.resolve_times(t, outn, outp, [55 * PS], 0.35, 40 * PS)
    assert numpy.isinf(delays[0])


def test_resolve_times_fail_past_the_end_of_the_waveform():
    t, outn, outp = latch_nodes()
    with pytest.raises(ValueError):
        saff_measure.resolve_times(t, outn, outp, [280 * PS], 0.35, 50 * PS)


# DECISION CURVE

def test_flip_offset_lies_halfway_between_the_last_early_and_first_late_point():
    dt = [-2.0, -1.0, 0.0, 1.0, 2.0]
    assert saff_measure.flip_offset(dt, [0, 0, 1, 1, 1]) == pytest.approx(-0.5)
    assert saff_measure.flip_offset(dt[::-1], [1, 1, 1, 0, 0]) == pytest.approx(-0.5)
    assert saff_measure.flip_bracket(dt, [0, 0, 1, 1, 1]) == pytest.approx(1.0)


@pytest.mark.parametrize("decisions", [[1, 1, 0, 0, 0], [0, 1, 0, 1, 1], [0, 0, 0, 0, 0], [0, 0, 2, 1, 1],
                                       [0, 0, numpy.nan, 1, 1], [0, 0, 1, 1]])
def test_flip_offset_refuses_a_swapped_or_broken_curve(decisions):
    with pytest.raises(ValueError):
        saff_measure.flip_offset([-2.0, -1.0, 0.0, 1.0, 2.0], decisions)


def test_late_span_bounds_the_slow_decisions_in_either_order():
    dt = numpy.array([-20.0, -2.0, -1.0, -0.5, 0.0, 0.5, 20.0])
    resolve = numpy.array([10.0, 10.5, 25.0, numpy.inf, 30.0, 12.0, 10.2])
    low, high = saff_measure.late_span(dt, resolve, -0.25, 10.0)
    assert (low, high) == pytest.approx((-1.5, 0.25))
    assert saff_measure.late_span(dt[::-1], resolve[::-1], -0.25, 10.0) == pytest.approx((low, high))


def test_late_span_shrinks_to_the_flip_when_nothing_is_late():
    dt = [-2.0, -1.0, 1.0, 2.0]
    assert saff_measure.late_span(dt, [10.0, 11.0, 11.0, 10.0], 0.3, 5.0) == pytest.approx((0.3, 0.3))


@pytest.mark.parametrize("resolve", [[30.0, 10.0, 10.0, 10.0], [10.0, numpy.nan, 10.0, 10.0], [10.0, 10.0, 10.0],
                                     [numpy.inf] * 4, [10.0, -1.0, 10.0, 10.0]])
def test_late_span_refuses_unbounded_or_garbled_times(resolve):
    with pytest.raises(ValueError):
        saff_measure.late_span([-2.0, -1.0, 1.0, 2.0], resolve, 0.0, 5.0)


def test_window_counts_wrong_decisions_on_the_side_of_the_offset():
    assert saff_measure.window(1.0, 0.8, 1.2) == pytest.approx(1.2)
    assert saff_measure.window(-1.0, -1.2, -0.8) == pytest.approx(1.2)
    assert saff_measure.window(0.1, -0.5, 0.5) == pytest.approx(1.0)


def test_window_refuses_a_flip_outside_its_span():
    with pytest.raises(ValueError):
        saff_measure.window(2.0, -0.5, 0.5)


def test_late_span_can_draw_the_resolve_time_between_the_outermost_late_point_and_its_neighbour():
    dt = numpy.array([-20.0, -2.0, -1.0, -0.5, 0.0, 0.5, 20.0])
    resolve = numpy.array([10.0, 10.5, 25.0, numpy.inf, 30.0, 12.0, 10.2])
    low, high = saff_measure.late_span(dt, resolve, -0.25, 10.0, interpolate=True)
    assert low == pytest.approx(-1.0 - 5.0 / 14.5)
    assert high == pytest.approx(0.5 * 10.0 / 18.0)
    assert saff_measure.late_span(dt[::-1], resolve[::-1], -0.25, 10.0, interpolate=True) == pytest.approx((low, high))


# RAMPS OF ONE DECISION

def test_ramp_bracket_from_the_early_side():
    dt = [-3.0, -2.0, -1.0, -0.9, -0.8, -0.7]
    assert saff_measure.ramp_bracket(dt, [0, 0, 0, 0, 1, 1], "early") == pytest.approx((-0.9, -0.8))


def test_ramp_bracket_from_the_late_side():
    dt = [2.0, 1.0, 0.2, 0.1, 0.0]
    assert saff_measure.ramp_bracket(dt, [1, 1, 1, 0, 0], "late") == pytest.approx((0.2, 0.1))


def test_ramp_bracket_takes_the_own_decision_nearest_the_flip_when_offsets_scatter():
    assert saff_measure.ramp_bracket([-1.0, -0.55, -0.6, -0.4], [0, 0, 0, 1], "early") == pytest.approx((-0.55, -0.4))
    assert saff_measure.ramp_bracket([1.0, 0.55, 0.6, 0.4], [1, 1, 1, 0], "late") == pytest.approx((0.55, 0.4))


@pytest.mark.parametrize("dt, decisions, side", [
    ([-2.0, -1.0, 0.0], [0, 0, 0], "early"),                  # never flips
    ([2.0, 1.0, 0.0], [1, 1, 1], "late"),                     # never flips
    ([-2.0, -1.0, 0.0], [1, 1, 1], "early"),                  # starts on the other side
    ([-2.0, -1.0, 0.0], [0, 1, 1], "late"),                   # the early side's ramp read as a late one
    ([-1.0, 0.0, -0.5], [0, 0, 1], "early"),                  # flips behind its own decision
    ([-2.0, -1.0, 0.0], [0, 2, 1], "early"),                  # garbled decision
    ([-2.0, numpy.nan, 0.0], [0, 0, 1], "early"),             # garbled offset
    ([-2.0, -1.0], [0, 0, 1], "early"),                       # lengths differ
    ([], [], "early"),                                        # missing
    ([-2.0, -1.0, 0.0], [0, 0, 1], "middle"),                 # no such side
])
def test_ramp_bracket_refuses_a_ramp_that_does_not_bracket_a_flip(dt, decisions, side):
    with pytest.raises(ValueError):
        saff_measure.ramp_bracket(dt, decisions, side)


def test_side_flip_takes_the_interval_that_every_ramp_leaves_open():
    middle, width = saff_measure.side_flip([(-1.0, -0.2), (-0.6, -0.5)], "early")
    assert (middle, width) == pytest.approx((-0.55, 0.1))
    assert saff_measure.side_flip([(-0.6, -0.5), (-1.0, -0.2)], "early") == pytest.approx((middle, width))
    middle, width = saff_measure.side_flip([(0.9, -1.7), (-1.4, -1.6)], "late")
    assert (middle, width) == pytest.approx((-1.5, 0.2))
    assert saff_measure.side_flip([(-1.4, -1.6), (0.9, -1.7)], "late") == pytest.approx((middle, width))


@pytest.mark.parametrize("brackets, side", [
    ([(-1.0, -0.8), (-0.5, -0.4)], "early"),                  # two ramps that disagree
    ([(-0.8, -1.0)], "early"),                                # a late-side bracket read as early
    ([(-1.0, -0.8)], "late"),                                 # an early-side bracket read as late
    ([], "early"),                                            # no ramp
    ([(-1.0,)], "early"),                                     # garbled
    ([(-1.0, numpy.nan)], "early"),                           # garbled
])
def test_side_flip_refuses_missing_garbled_or_disagreeing_brackets(brackets, side):
    with pytest.raises(ValueError):
        saff_measure.side_flip(brackets, side)
