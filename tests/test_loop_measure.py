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
