import numpy
import pytest

from nenfold import divider_measure

PERIOD = 200e-12


def divided(ratio, periods, delay=30e-12):
    """Input edges every PERIOD and one divider edge every ratio input edges, delay after its input edge."""
    edges = PERIOD * numpy.arange(ratio * (periods + 2) + 1)
    markers = edges[::ratio] + delay
    return edges, markers[markers < edges[-1]]


def pulse_train(widths_and_heights, step=1e-12):
    """Trapezoid pulses of the given width and height, 100 ps apart, 10 ps edges."""
    t = numpy.arange(0.0, 100e-12 * (len(widths_and_heights) + 1), step)
    v = numpy.zeros_like(t)
    for index, (width, height) in enumerate(widths_and_heights):
        start = 100e-12 * (index + 0.5)
        rise = numpy.clip((t - start) / 10e-12, 0, 1)
        fall = numpy.clip((t - start - width) / 10e-12, 0, 1)
        v = numpy.maximum(v, height * (rise - fall))
    return t, v


# RATIO ERRORS

def test_right_ratio_gives_no_error():
    edges, markers = divided(13, 6)
    assert divider_measure.ratio_errors(edges, markers, 13, start=markers[0] - 1e-12, periods=6) == 0


def test_missed_swallow_is_caught():
    # Cell 1 missing its swallow gives 12 input edges a period, while cell 2 still gives three periods.
    edges, markers = divided(12, 6)
    assert divider_measure.ratio_errors(edges, markers, 13, start=markers[0] - 1e-12, periods=6) >= 6


def test_factor_of_two_is_caught_both_ways():
    edges, markers = divided(8, 12)
    assert divider_measure.ratio_errors(edges, markers, 16, start=markers[0] - 1e-12, periods=6) >= 6
    edges, markers = divided(32, 3)
    assert divider_measure.ratio_errors(edges, markers, 16, start=markers[0] - 1e-12, periods=6) >= 6


def test_start_up_periods_are_skipped():
    edges, markers = divided(16, 8)
    markers = numpy.sort(numpy.append(markers, markers[0] + 3 * PERIOD))
    assert divider_measure.ratio_errors(edges, markers, 16, start=markers[0] - 1e-12, periods=6) == 2
    assert divider_measure.ratio_errors(edges, markers, 16, start=markers[2] - 1e-12, periods=6) == 0


def test_missing_periods_count_as_errors():
    edges, markers = divided(16, 6)
    assert divider_measure.ratio_errors(edges, markers[:3], 16, start=markers[0] - 1e-12, periods=6) == 4
    assert divider_measure.ratio_errors(edges, [], 16, start=edges[5], periods=6) == 6


def test_garbled_counts_fail():
    edges, markers = divided(13, 6)
    with pytest.raises(ValueError):
        divider_measure.ratio_errors([], markers, 13, start=markers[0], periods=6)
    with pytest.raises(ValueError):
        divider_measure.ratio_errors(edges[::-1], markers, 13, start=markers[0], periods=6)
    with pytest.raises(ValueError):
        divider_measure.ratio_errors(numpy.append(edges, numpy.nan), markers, 13, start=markers[0], periods=6)
    with pytest.raises(ValueError):
        divider_measure.ratio_errors(edges, markers, 13, start=edges[-1] + 1e-9, periods=6)
    with pytest.raises(ValueError):
        divider_measure.ratio_errors(edges, markers, 13, start=markers[0], periods=0)


# WORST COUNT AND FREQUENCY SEARCH

def test_worst_count_in_both_orders():
    assert divider_measure.worst_count([3, 3, 2, 3], 3) == 2
    assert divider_measure.worst_count([4, 4, 4, 6], 4) == 6
    assert divider_measure.worst_count([6, 4, 4, 4], 4) == 6
    with pytest.raises(ValueError):
        divider_measure.worst_count([], 3)
    with pytest.raises(ValueError):
        divider_measure.worst_count([3, 2.5], 3)


def test_frequency_search_stops_at_first_failure():
    frequencies = [6e9, 8e9, 10e9, 12e9]
    assert divider_measure.highest_passing(frequencies, [True, True, False, True]) == 8e9
    assert divider_measure.highest_passing(frequencies, [True, True, True, True]) == 12e9
    assert divider_measure.highest_passing(frequencies, [False, True, True, True]) == 0.0
    assert divider_measure.lowest_passing(frequencies, [True, False, True, True]) == 10e9
    assert divider_measure.lowest_passing(frequencies, [True, True, True, False]) == 0.0
    with pytest.raises(ValueError):
        divider_measure.highest_passing([8e9, 6e9], [True, True])
    with pytest.raises(ValueError):
        divider_measure.highest_passing(frequencies, [True, True])


# EDGES

def test_edge_delay_takes_the_latest_cause():
    causes = [0.0, 100e-12, 200e-12, 300e-12]
    assert divider_measure.edge_delay(causes, [130e-12, 325e-12]) == pytest.approx([30e-12, 25e-12])
    with pytest.raises(ValueError):
        divider_measure.edge_delay([50e-12, 100e-12], [20e-12])
    with pytest.raises(ValueError):
        divider_measure.edge_delay([], [20e-12])


def test_transition_times_of_a_known_ramp():
    t = numpy.linspace(0.0, 200e-12, 2001)
    rise = numpy.clip((t - 20e-12) / 40e-12, 0, 1)
    fall = numpy.clip((t - 120e-12) / 20e-12, 0, 1)
    v = 0.7 * (rise - fall)
    assert divider_measure.transition_times(t, v, 0.07, 0.63, "rise") == pytest.approx([32e-12], abs=1e-14)
    assert divider_measure.transition_times(t, v, 0.07, 0.63, "fall") == pytest.approx([16e-12], abs=1e-14)
    with pytest.raises(ValueError):
        divider_measure.transition_times(t, v, 0.63, 0.07)
    with pytest.raises(ValueError):
        divider_measure.transition_times(t, 0.0 * v, 0.07, 0.63)


def test_runt_pulses_are_counted():
    t, v = pulse_train([(40e-12, 0.7), (40e-12, 0.3), (40e-12, 0.7), (5e-12, 0.7)])
    assert divider_measure.runt_pulses(t, v, 0.14, 0.56) == 2
    t, v = pulse_train([(40e-12, 0.7)] * 3)
    assert divider_measure.runt_pulses(t, v, 0.14, 0.56) == 0
    with pytest.raises(ValueError):
        divider_measure.runt_pulses(t[:-1], v, 0.14, 0.56)


# SUPPLY

def test_average_power_of_a_known_current():
    t = numpy.linspace(0.0, 1e-9, 1001)
    current = numpy.where(t < 0.5e-9, -1e-3, -3e-3)
    assert divider_measure.average_power(t, current, 0.7, 0.0, 1e-9) == pytest.approx(1.4e-3, rel=1e-2)
    assert divider_measure.average_power(t, current, 0.7, 0.6e-9, 1e-9) == pytest.approx(2.1e-3, rel=1e-6)
    with pytest.raises(ValueError):
        divider_measure.average_power(t, current, 0.7, 0.5e-9, 2e-9)
    with pytest.raises(ValueError):
        divider_measure.average_power(t, numpy.append(current[1:], numpy.nan), 0.7, 0.0, 1e-9)
