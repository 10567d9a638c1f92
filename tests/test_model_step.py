import numpy
import pytest

from nenfold.model import step

PERIOD = 3.2e-9
PS = 1e-12


def response(first_zero, overshoot, length=30):
    """A step response from -16 ps that rises linearly to cross zero after first_zero cycles, overshoots to
    overshoot and comes back to zero two cycles later, then stays there."""
    rise = numpy.linspace(-16, 0, first_zero + 1)[:-1]
    tail = [0.0, overshoot, overshoot / 2, 0.0]
    errors = numpy.concatenate([rise, tail, numpy.zeros(length - first_zero - len(tail))])
    return errors * PS


def test_step_figures_of_a_known_response():
    errors = response(8, 6.0)
    figures = step.step_figures(errors, PERIOD, 16 * PS)
    assert figures["time_to_zero"] == pytest.approx(8 * PERIOD)
    # Outside a 4 ps band last at cycle 9 (6 ps), so settled from cycle 10 on.
    assert figures["settling_time"] == pytest.approx(10 * PERIOD)
    assert figures["peak_to_peak"] == pytest.approx(22 * PS)


def test_zero_crossing_is_interpolated_between_cycles():
    errors = numpy.array([-16.0, -8.0, 4.0, 0.0, 0.0]) * PS
    assert step.time_to_zero(errors, PERIOD) == pytest.approx((1 + 8 / 12) * PERIOD)


def test_model_error_is_relative_to_the_reference_in_both_orders():
    slow, fast = response(10, 6.0), response(8, 6.0)
    # time to zero 10 against 8 cycles, settling 12 against 10, peak to peak 22 and 22
    assert step.model_error_pct(slow, fast, PERIOD, 16 * PS) == pytest.approx(25.0)
    assert step.model_error_pct(fast, slow, PERIOD, 16 * PS) == pytest.approx(20.0)


def test_model_error_picks_the_worst_figure():
    reference = response(8, 6.0)
    bigger_swing = response(8, 10.0)
    # peak to peak 26 against 22 leads settling 11 against 10 either way; the zero crossing is equal
    assert step.model_error_pct(bigger_swing, reference, PERIOD, 16 * PS) == pytest.approx(100 * 4 / 22)
    assert step.model_error_pct(reference, bigger_swing, PERIOD, 16 * PS) == pytest.approx(100 * 4 / 26)


def test_identical_responses_agree():
    errors = response(9, 5.0)
    assert step.model_error_pct(errors, errors.copy(), PERIOD, 16 * PS) == 0.0


@pytest.mark.parametrize("model", [numpy.full(20, numpy.nan), [1.0, 2.0], "step", numpy.zeros((5, 2))])
def test_garbled_response_fails(model):
    with pytest.raises(ValueError):
        step.model_error_pct(model, response(8, 6.0), PERIOD, 16 * PS)


def test_response_that_never_crosses_or_settles_fails():
    with pytest.raises(ValueError):
        step.time_to_zero(numpy.full(10, -16 * PS), PERIOD)
    unsettled = response(8, 6.0)
    unsettled[-1] = 9 * PS
    with pytest.raises(ValueError):
        step.settling_time(unsettled, PERIOD, 16 * PS)


# RECOVERY ABOUT THE LOCK POINT

def stepped(lock, rate, cycles=11, step_cycle=2, jump=-10.0):
    """Phase errors at lock until step_cycle, then a jump that is made up at rate ps a cycle."""
    errors = [lock] * step_cycle + [lock + jump + rate * k for k in range(cycles - step_cycle)]
    return numpy.array(errors) * PS


def test_recovery_of_a_known_response():
    found = step.recovery(stepped(-3.0, 0.5), 2, 8)
    assert found["lock_point"] == pytest.approx(-3 * PS)
    assert found["response"][0] == pytest.approx(-10 * PS)
    assert found["recovered"] == pytest.approx(4 * PS)


def test_recovery_error_is_relative_to_the_reference_in_both_orders():
    fast, slow = stepped(0.0, 0.5), stepped(-2.0, 0.4)
    assert step.recovery_error_pct(slow, fast, 2, 8) == pytest.approx(20.0)
    assert step.recovery_error_pct(fast, slow, 2, 8) == pytest.approx(25.0)


def test_recovery_does_not_depend_on_the_lock_point():
    assert step.recovery_error_pct(stepped(-4.0, 0.5), stepped(1.0, 0.5), 2, 8) == pytest.approx(0.0, abs=1e-9)


def test_recovery_away_from_the_lock_point_fails():
    with pytest.raises(ValueError, match="not back"):
        step.recovery(stepped(0.0, -0.5), 2, 8)
    with pytest.raises(ValueError, match="not back"):
        step.recovery_error_pct(stepped(0.0, 0.5), stepped(0.0, 0.0), 2, 8)


@pytest.mark.parametrize("errors, step_cycle, cycles", [(stepped(0.0, 0.5)[:9], 2, 8), (stepped(0.0, 0.5), 0, 8),
                                                        (numpy.array([0.0, numpy.nan] * 6), 2, 8),
                                                        (stepped(0.0, 0.5), 2, 0)])
def test_recovery_refuses_bad_input(errors, step_cycle, cycles):
    with pytest.raises(ValueError):
        step.recovery(errors, step_cycle, cycles)


# RECOVERY THROUGH THE LOCK POINT

def through(lock, jump=1.6, rate=-0.5, cycles=11, step_cycle=2):
    """Phase errors at lock until step_cycle, then a jump made up at rate ps a cycle, through the lock point."""
    return stepped(lock, rate, cycles, step_cycle, jump)


def test_response_error_of_a_known_offset():
    # The reference jumps 1.6 ps and comes back at 0.5 ps a cycle, so its largest excursion is 1.6 ps; 0.16 ps more at
    # one cycle is 10 percent, whatever the lock points.
    reference = through(-1.0)
    model = reference.copy()
    model[2:] += numpy.array([0.0, 0.05, 0.16, 0.1, 0.0, -0.08, 0.0, 0.0, 0.0]) * PS
    assert step.response_error_pct(model, reference, 2, 8) == pytest.approx(10.0)
    assert step.response_error_pct(through(-3.0), through(2.0), 2, 8) == pytest.approx(0.0, abs=1e-9)


def test_response_error_is_relative_to_the_reference_in_both_orders():
    # Differences of 0 to 1.6 ps: 100 percent of the small step's excursion, 50 of the large one's.
    small, large = through(0.0, jump=1.6), through(0.0, jump=3.2, rate=-1.0)
    assert step.response_error_pct(large, small, 2, 8) == pytest.approx(100.0)
    assert step.response_error_pct(small, large, 2, 8) == pytest.approx(50.0)


def test_response_error_takes_the_cycles_up_to_end_only():
    reference = through(0.0)
    model = reference.copy()
    model[9:] += 0.38 * PS
    assert step.response_error_pct(model, reference, 2, 8) == 0.0
    # Over cycles 2 to 9 the reference reaches 1.9 ps from its lock point, at cycle 9.
    assert step.response_error_pct(model, reference, 2, 9) == pytest.approx(20.0)


def test_return_cycle_follows_the_first_turn_after_the_step():
    decisions = numpy.array([-1, -1, 1, 1, 1, 1, -1, -1, 1, 1])
    assert step.return_cycle(decisions, 2) == 7
    assert step.return_cycle(numpy.array([-1, -1, 1, 1, 1, 1]), 2) is None
    assert step.return_cycle(numpy.array([1, 1, -1, -1, 1]), 2) == 5


def test_passes_back_needs_the_sign_to_turn():
    assert step.passes_back(through(0.0), 2)
    assert not step.passes_back(through(0.0, rate=-0.1), 2)
    assert not step.passes_back(through(0.0, rate=0.5), 2)


@pytest.mark.parametrize("model, reference, end", [
    (through(0.0)[:10], through(0.0), 8),                               # unequal lengths
    (through(0.0), through(0.0, jump=0.0, rate=0.0), 8),                # a reference that does not move
    (through(0.0), through(0.0), 3),                                    # window of one cycle
    (through(0.0), through(0.0), 11),                                   # past the trace
    (numpy.array([0.0, numpy.nan] * 5 + [0.0]), through(0.0), 8),       # not a number
])
def test_response_error_refuses_bad_input(model, reference, end):
    with pytest.raises(ValueError):
        step.response_error_pct(model, reference, 2, end)
