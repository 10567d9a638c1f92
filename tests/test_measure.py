from pathlib import Path

import numpy
import pytest

from nenfold import measure, spice

CASES = Path(__file__).resolve().parent / "cases"
LEVEL = 0.35


# WAVEFORM BUILDERS

def clock(frequency, stop, delay=0.0, edge=20e-12, step=1e-12, high=0.7):
    """Trapezoid clock, 50 percent duty, whose rising edge reaches mid-swing at delay + k / frequency."""
    t = numpy.arange(0.0, stop, step)
    period = 1.0 / frequency
    phase = numpy.mod(t - delay + edge / 2, period)
    rise = numpy.clip(phase / edge, 0.0, 1.0)
    fall = numpy.clip((phase - period / 2) / edge, 0.0, 1.0)
    return t, high * (rise - fall)


def ideal_lags():
    return [45.0 * j for j in range(8)]


# CROSSINGS

def test_crossings_of_a_trapezoid():
    t = numpy.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    v = numpy.array([0.0, 0.2, 0.6, 0.6, 0.1, 0.0])
    assert measure.crossings(t, v, 0.4) == pytest.approx([1.5])
    assert measure.crossings(t, v, 0.4, "fall") == pytest.approx([3.4])


def test_crossings_keep_rise_and_fall_apart():
    t, v = clock(1e9, 3e-9, delay=300e-12)
    assert measure.crossings(t, v, LEVEL, "rise") == pytest.approx([0.3e-9, 1.3e-9, 2.3e-9], abs=1e-15)
    assert measure.crossings(t, v, LEVEL, "fall") == pytest.approx([0.8e-9, 1.8e-9, 2.8e-9], abs=1e-15)


def test_sample_on_the_level_is_one_crossing():
    t = numpy.arange(5.0)
    v = numpy.array([0.0, LEVEL, 0.7, LEVEL, 0.0])
    assert list(measure.crossings(t, v, LEVEL)) == [1.0]
    assert list(measure.crossings(t, v, LEVEL, "fall")) == [3.0]


def test_run_of_samples_on_the_level_is_one_crossing():
    t = numpy.arange(5.0)
    v = numpy.array([0.0, LEVEL, LEVEL, LEVEL, 0.7])
    assert list(measure.crossings(t, v, LEVEL)) == [1.0]
    assert measure.crossings(t, v, LEVEL, "fall").size == 0


def test_touching_the_level_is_no_crossing():
    t = numpy.arange(5.0)
    v = numpy.array([0.0, LEVEL, 0.0, LEVEL, 0.0])
    assert measure.crossings(t, v, LEVEL).size == 0
    assert measure.crossings(t, v, LEVEL, "fall").size == 0


def test_level_outside_the_swing_gives_no_crossing():
    t, v = clock(1e9, 3e-9)
    assert measure.crossings(t, v, 0.9).size == 0


@pytest.mark.parametrize("edge", ["both", "Rise", "", None])
def test_crossings_refuse_an_unknown_edge(edge):
    t, v = clock(1e9, 3e-9)
    with pytest.raises(ValueError):
        measure.crossings(t, v, LEVEL, edge)


@pytest.mark.parametrize("t, v, level", [
    ([], [], LEVEL),
    ([0.0], [0.0], LEVEL),
    ([0.0, 1.0, 2.0], [0.0, 0.7], LEVEL),
    ([0.0, 1.0, 2.0], [0.0, numpy.nan, 0.7], LEVEL),
    ([0.0, numpy.nan, 2.0], [0.0, 0.7, 0.0], LEVEL),
    ([0.0, 2.0, 1.0], [0.0, 0.7, 0.0], LEVEL),
    ([0.0, 1.0, 2.0], [0.0, 0.7, 0.0], numpy.nan),
    ([0.0, 1.0, 2.0], ["0", "high", "0"], LEVEL),
    ([[0.0, 1.0], [2.0, 3.0]], [[0.0, 0.7], [0.0, 0.7]], LEVEL),
    (None, None, LEVEL),
])
def test_crossings_refuse_garbled_input(t, v, level):
    with pytest.raises(ValueError):
        measure.crossings(t, v, level)


# FREQUENCY AND PERIODS

def test_frequency_of_a_clock():
    t, v = clock(4.8e9, 5e-9, delay=37e-12)
    assert measure.frequency(t, v, LEVEL) == pytest.approx(4.8e9, rel=1e-6)


def test_frequency_of_a_sine():
    t = numpy.arange(0.0, 4e-9, 0.5e-12)
    v = LEVEL + LEVEL * numpy.sin(2 * numpy.pi * 5e9 * t + 0.3)
    assert measure.frequency(t, v, LEVEL) == pytest.approx(5e9, rel=1e-5)


def stepped_clock():
    """4 GHz for 3 ns, then 5 GHz for 3 ns, with the rising edge at 3 ns shared."""
    t_slow, v_slow = clock(4e9, 3e-9)
    t_fast, v_fast = clock(5e9, 3e-9)
    return numpy.concatenate([t_slow, t_fast + 3e-9]), numpy.concatenate([v_slow, v_fast])


def test_frequency_follows_the_window():
    t, v = stepped_clock()
    assert measure.frequency(t, v, LEVEL, stop=2.9e-9) == pytest.approx(4e9, rel=1e-6)
    assert measure.frequency(t, v, LEVEL, start=3.1e-9) == pytest.approx(5e9, rel=1e-6)


def test_periods_of_a_stepped_clock():
    t, v = stepped_clock()
    found = measure.periods(t, v, LEVEL)
    assert found.size == 11 + 14
    assert found[:11] == pytest.approx([250e-12] * 11, abs=1e-15)
    assert found[11:] == pytest.approx([200e-12] * 14, abs=1e-15)


def test_frequency_needs_three_edges():
    t, v = clock(1e9, 2.9e-9, delay=0.5e-9)
    assert measure.crossings(t, v, LEVEL).size == 3
    assert measure.frequency(t, v, LEVEL) == pytest.approx(1e9, rel=1e-6)
    with pytest.raises(ValueError):
        measure.frequency(t, v, LEVEL, stop=2e-9)
    with pytest.raises(ValueError):
        measure.frequency(t, v, 0.9)


def test_periods_need_two_edges():
    t, v = clock(1e9, 2.9e-9, delay=0.5e-9)
    with pytest.raises(ValueError):
        measure.periods(t, v, LEVEL, stop=1e-9)


@pytest.mark.parametrize("start, stop", [(2e-9, 1e-9), (1e-9, 1e-9), (numpy.nan, None), ("soon", None)])
def test_window_must_be_sane(start, stop):
    t, v = clock(1e9, 5e-9)
    with pytest.raises(ValueError):
        measure.frequency(t, v, LEVEL, start, stop)
    with pytest.raises(ValueError):
        measure.periods(t, v, LEVEL, start, stop)


# PHASE LAG

@pytest.mark.parametrize("degrees", [0.0, 30.0, 90.0, 180.0, 330.0, 359.0])
def test_phase_lag_of_a_delayed_copy(degrees):
    t, reference = clock(1e9, 6e-9, delay=100e-12)
    _, signal = clock(1e9, 6e-9, delay=100e-12 + degrees / 360.0 * 1e-9)
    lag = measure.phase_lag_deg(t, reference, signal, LEVEL)
    assert 0.0 <= lag < 360.0
    assert lag == pytest.approx(degrees, abs=0.01)


def test_phase_lag_uses_the_rising_edge():
    t, reference = clock(1e9, 6e-9, delay=100e-12)
    _, signal = clock(1e9, 6e-9, delay=100e-12 + 30.0 / 360.0 * 1e-9)
    inverted = 0.7 - signal
    assert measure.phase_lag_deg(t, reference, inverted, LEVEL) == pytest.approx(210.0, abs=0.01)


def test_phase_lag_is_in_degrees_of_the_reference_period():
    t, reference = clock(4e9, 3e-9)
    _, signal = clock(4e9, 3e-9, delay=25e-12)
    assert measure.phase_lag_deg(t, reference, signal, LEVEL) == pytest.approx(36.0, abs=0.01)


def test_phase_lag_averages_across_zero():
    t, reference = clock(1e9, 9e-9, delay=100e-12, step=0.5e-12)
    _, early = clock(1e9, 9e-9, delay=100e-12 - 1e-12, step=0.5e-12)
    _, late = clock(1e9, 9e-9, delay=100e-12 + 1e-12, step=0.5e-12)
    signal = numpy.where(numpy.mod(t, 2e-9) < 1e-9, early, late)
    lag = measure.phase_lag_deg(t, reference, signal, LEVEL)
    assert min(lag, 360.0 - lag) == pytest.approx(0.0, abs=0.05)


def test_phase_lag_follows_the_window():
    t, reference = clock(1e9, 8e-9, delay=100e-12)
    _, first = clock(1e9, 8e-9, delay=100e-12 + 50e-12)
    _, second = clock(1e9, 8e-9, delay=100e-12 + 150e-12)
    signal = numpy.where(t < 4e-9, first, second)
    assert measure.phase_lag_deg(t, reference, signal, LEVEL, stop=4e-9) == pytest.approx(18.0, abs=0.01)
    assert measure.phase_lag_deg(t, reference, signal, LEVEL, start=4e-9) == pytest.approx(54.0, abs=0.01)


def test_phase_lag_refuses_bad_input():
    t, reference = clock(1e9, 4e-9)
    with pytest.raises(ValueError):
        measure.phase_lag_deg(t, reference, reference[:-1], LEVEL)
    with pytest.raises(ValueError):
        measure.phase_lag_deg(t, reference, numpy.zeros_like(reference), LEVEL)
    with pytest.raises(ValueError):
        measure.phase_lag_deg(t, reference, reference, LEVEL, start=3.5e-9)
    broken = reference.copy()
    broken[100] = numpy.nan
    with pytest.raises(ValueError):
        measure.phase_lag_deg(t, reference, broken, LEVEL)


def test_case_file_from_ngspice():
    wave = spice.read_wrdata(CASES / "pulse_wave.txt")
    t, reference, signal = wave["time"], wave["v(ref)"], wave["v(sig)"]
    assert measure.crossings(t, reference, LEVEL) == pytest.approx([0.2e-9, 1.2e-9, 2.2e-9], abs=1e-15)
    assert measure.frequency(t, reference, LEVEL) == pytest.approx(1e9, rel=1e-9)
    assert measure.phase_lag_deg(t, reference, signal, LEVEL) == pytest.approx(30.0, abs=1e-3)
    assert measure.phase_lag_deg(t, signal, reference, LEVEL) == pytest.approx(330.0, abs=1e-3)


# EIGHT-PHASE SPACING

def test_ideal_phases_have_no_error():
    assert measure.spacing_error_deg(ideal_lags()) == pytest.approx(0.0, abs=1e-12)
    assert measure.lag_error_deg(ideal_lags()) == pytest.approx(0.0, abs=1e-12)


def test_one_late_phase():
    lags = ideal_lags()
    lags[3] += 3.0
    assert measure.spacing_error_deg(lags) == pytest.approx(3.0)
    assert measure.lag_error_deg(lags) == pytest.approx(3.0)


def test_spacing_closes_from_p7_to_p0():
    lags = ideal_lags()
    lags[7] -= 5.0
    assert measure.spacing_error_deg(lags) == pytest.approx(5.0)


def test_drift_and_kink():
    lags = [46.0 * j for j in range(8)]
    assert measure.spacing_error_deg(lags) == pytest.approx(7.0)
    assert measure.lag_error_deg(lags) == pytest.approx(7.0)
    lags = [0.0, 45.0, 87.0, 138.0, 180.0, 225.0, 270.0, 315.0]
    assert measure.spacing_error_deg(lags) == pytest.approx(6.0)
    assert measure.lag_error_deg(lags) == pytest.approx(3.0)


@pytest.mark.parametrize("first, last, worst", [(2.0, 5.0, 5.0), (5.0, 2.0, 5.0), (-2.0, -5.0, 5.0), (-5.0, 2.0, 5.0)])
def test_worst_phase_in_either_order(first, last, worst):
    lags = ideal_lags()
    lags[1] += first
    lags[7] += last
    assert measure.lag_error_deg(lags) == pytest.approx(worst)


@pytest.mark.parametrize("first, last", [(1.0, 4.0), (4.0, 1.0)])
def test_worst_interval_in_either_order(first, last):
    lags = ideal_lags()
    for j in range(1, 8):
        lags[j] += first
    lags[7] -= first - last
    # intervals: 45 + first, 45 (five), 45 + last - first, 45 - last
    assert measure.spacing_error_deg(lags) == pytest.approx(max(first, last, abs(last - first)))


def test_lags_wrap_around():
    lags = [0.0, 45.0, 90.0, 135.0, -180.0, -135.0, -90.0, -45.0]
    assert measure.spacing_error_deg(lags) == pytest.approx(0.0, abs=1e-12)
    assert measure.lag_error_deg(lags) == pytest.approx(0.0, abs=1e-12)
    lags = ideal_lags()
    lags[7] = -48.0
    assert measure.lag_error_deg(lags) == pytest.approx(3.0)
    assert measure.spacing_error_deg(lags) == pytest.approx(3.0)


def test_phases_out_of_order():
    lags = ideal_lags()
    lags[1], lags[2] = lags[2], lags[1]
    assert measure.spacing_error_deg(lags) == pytest.approx(360.0 - 45.0 - 45.0)
    assert measure.lag_error_deg(lags) == pytest.approx(45.0)


@pytest.mark.parametrize("lags", [[], ideal_lags()[:7], ideal_lags() + [360.0], ideal_lags()[:7] + [numpy.nan],
                                  ideal_lags()[:7] + [numpy.inf], ["0"] * 7 + ["late"], None])
def test_phase_errors_need_eight_finite_lags(lags):
    with pytest.raises(ValueError):
        measure.spacing_error_deg(lags)
    with pytest.raises(ValueError):
        measure.lag_error_deg(lags)


# BAND OVERLAP

def test_overlap_of_two_bands():
    assert measure.band_overlap_pct([(1.0e9, 2.0e9), (1.5e9, 3.0e9)]) == pytest.approx(50.0)


def test_overlap_is_a_share_of_the_narrower_band():
    assert measure.band_overlap_pct([(1.0e9, 2.0e9), (1.8e9, 2.2e9)]) == pytest.approx(50.0)
    assert measure.band_overlap_pct([(1.8e9, 2.2e9), (1.0e9, 2.0e9)]) == pytest.approx(50.0)


def test_gap_between_bands_is_negative():
    assert measure.band_overlap_pct([(1.0e9, 2.0e9), (2.5e9, 3.0e9)]) == pytest.approx(-100.0)
    assert measure.band_overlap_pct([(2.5e9, 3.0e9), (1.0e9, 2.0e9)]) == pytest.approx(-100.0)


def test_least_overlap_in_either_order():
    bands = [(2.6e9, 3.4e9), (3.2e9, 4.0e9), (3.4e9, 4.4e9), (4.3e9, 5.6e9)]
    assert measure.band_overlap_pct(bands) == pytest.approx(10.0)
    assert measure.band_overlap_pct(bands[::-1]) == pytest.approx(10.0)
    assert measure.band_overlap_pct(bands[1:]) == pytest.approx(10.0)
    assert measure.band_overlap_pct(bands[:3]) == pytest.approx(25.0)


@pytest.mark.parametrize("bands", [
    [],
    [(1.0e9, 2.0e9)],
    [(1.0e9, 2.0e9), (2.0e9, 2.0e9)],
    [(1.0e9, 2.0e9), (3.0e9, 2.5e9)],
    [(1.0e9, 2.0e9), (1.5e9, numpy.nan)],
    [(1.0e9, 2.0e9, 3.0e9), (1.5e9, 2.5e9, 3.5e9)],
    [1.0e9, 2.0e9],
    [(1.0e9, 2.0e9), ("low", "high")],
])
def test_overlap_refuses_bad_bands(bands):
    with pytest.raises(ValueError):
        measure.band_overlap_pct(bands)


# SEEDS

def test_mean_plus_three_sigma_uses_the_sample_deviation():
    values = [1.0, 2.0, 3.0, 4.0, 10.0]
    expected = 4.0 + 3.0 * numpy.sqrt(12.5)
    assert measure.worst_of_seeds(values) == pytest.approx(expected)
    assert measure.worst_of_seeds(values[::-1]) == pytest.approx(expected)
    assert measure.worst_of_seeds(values, "min") == pytest.approx(4.0 - 3.0 * numpy.sqrt(12.5))


def test_worst_seed_wins_over_many_seeds():
    values = [0.0] * 11 + [1.0]
    assert 1.0 / 12 + 3.0 * numpy.sqrt(1.0 / 12) < 1.0
    assert measure.worst_of_seeds(values) == pytest.approx(1.0)
    assert measure.worst_of_seeds(values[::-1]) == pytest.approx(1.0)
    assert measure.worst_of_seeds([-value for value in values], "min") == pytest.approx(-1.0)
    assert measure.worst_of_seeds([-value for value in values[::-1]], "min") == pytest.approx(-1.0)


def test_equal_seeds():
    assert measure.worst_of_seeds([2.5, 2.5, 2.5]) == pytest.approx(2.5)
    assert measure.worst_of_seeds([2.5, 2.5, 2.5], "min") == pytest.approx(2.5)


@pytest.mark.parametrize("values, sense", [([], "max"), ([3.0], "max"), ([1.0, numpy.nan], "max"),
                                           ([1.0, 2.0], "mean"), ([1.0, 2.0], "MAX"), (["1", "two"], "max")])
def test_seeds_refuse_bad_input(values, sense):
    with pytest.raises(ValueError):
        measure.worst_of_seeds(values, sense)


# TIME INTERVAL ERROR

@pytest.mark.parametrize("first, last", [(3e-12, -2e-12), (-2e-12, 3e-12)])
def test_tie_with_a_given_period(first, last):
    edges = 1e-9 + 200e-12 * numpy.arange(40)
    edges[0] += first
    edges[-1] += last
    assert measure.tie_pp(edges, 200e-12) == pytest.approx(5e-12, rel=1e-6)


def test_tie_fit_removes_a_frequency_offset():
    index = numpy.arange(100)
    edges = 201e-12 * index + numpy.where(index % 2 == 0, 1e-12, -1e-12)
    assert measure.tie_pp(edges) == pytest.approx(2e-12, rel=0.02)
    assert measure.tie_pp(edges, 200e-12) == pytest.approx(99e-12 + 2e-12, rel=0.02)


def test_tie_of_a_clean_clock_is_zero():
    edges = 1e-9 + 200e-12 * numpy.arange(50)
    assert measure.tie_pp(edges) == pytest.approx(0.0, abs=1e-18)
    assert measure.tie_pp(edges, 200e-12) == pytest.approx(0.0, abs=1e-18)


@pytest.mark.parametrize("edges, period", [([], None), ([0.0, 1.0], None), ([0.0, 1.0, numpy.nan], None),
                                           ([0.0, 2.0, 1.0], None), ([0.0, 1.0, 1.0], None), ([0.0, 1.0, 2.0], 0.0),
                                           ([0.0, 1.0, 2.0], -1.0), ([0.0, 1.0, 2.0], numpy.nan)])
def test_tie_refuses_bad_input(edges, period):
    with pytest.raises(ValueError):
        measure.tie_pp(edges, period)


# EDGE COUNTS

def test_count_per_period():
    markers = [0.0, 10.0, 20.0, 30.0]
    edges = [1.0, 2.0, 10.0, 15.0, 29.999, 30.0, 31.0]
    assert measure.count_per_period(edges, markers) == [2, 2, 1]
    assert measure.count_errors(edges, markers, 2) == 1
    assert measure.count_errors(edges, markers, 1) == 2
    assert measure.count_errors(edges, markers, 0) == 3


def test_count_of_a_divided_clock():
    t, fast = clock(5e9, 20e-9)
    _, slow = clock(5e9 / 16, 20e-9, delay=10e-12)
    edges = measure.crossings(t, fast, LEVEL)
    markers = measure.crossings(t, slow, LEVEL)
    assert measure.count_per_period(edges, markers) == [16] * (markers.size - 1)
    assert measure.count_errors(edges, markers, 16) == 0
    assert measure.count_errors(numpy.delete(edges, 40), markers, 16) == 1


@pytest.mark.parametrize("edges, markers", [([], [0.0, 1.0]), ([0.5], []), ([0.5], [0.0]), ([0.5], [1.0, 0.0]),
                                            ([0.5, 0.2], [0.0, 1.0]), ([numpy.nan], [0.0, 1.0]),
                                            ([0.5], [0.0, numpy.nan]), ([0.5], [0.0, 0.0])])
def test_counts_refuse_bad_input(edges, markers):
    with pytest.raises(ValueError):
        measure.count_per_period(edges, markers)
    with pytest.raises(ValueError):
        measure.count_errors(edges, markers, 1)


@pytest.mark.parametrize("expected", [-1, 2.5, True, "16", None])
def test_count_errors_needs_a_count(expected):
    with pytest.raises(ValueError):
        measure.count_errors([0.5], [0.0, 1.0], expected)


# CORRECTIONS

def test_wrong_corrections():
    decisions = [1, -1, 1, -1]
    before = [200e-12] * 4
    after = [199e-12, 201e-12, 201e-12, 199e-12]
    assert measure.wrong_corrections(decisions, before, after) == 2
    assert measure.wrong_corrections(decisions[:2], before[:2], after[:2]) == 0
    assert measure.wrong_corrections(decisions[2:], before[2:], after[2:]) == 2


def test_speed_up_must_shorten_the_period():
    assert measure.wrong_corrections([1], [200e-12], [199e-12]) == 0
    assert measure.wrong_corrections([1], [200e-12], [201e-12]) == 1
    assert measure.wrong_corrections([-1], [200e-12], [201e-12]) == 0
    assert measure.wrong_corrections([-1], [200e-12], [199e-12]) == 1


@pytest.mark.parametrize("decisions, before, after", [([], [], []), ([1, -1], [1.0], [1.0, 1.0]),
                                                      ([0], [1.0], [1.0]), ([2], [1.0], [1.0]),
                                                      ([1], [numpy.nan], [1.0]), ([1], [1.0], ["fast"])])
def test_corrections_refuse_bad_input(decisions, before, after):
    with pytest.raises(ValueError):
        measure.wrong_corrections(decisions, before, after)


# LOCK FLAG

REFERENCE = 3.2e-9 * numpy.arange(1, 101)


def flag(rises=(), falls=(), stop=330e-9, high=0.7):
    """A flag with 20 ps edges, rising and falling at the given times."""
    t = numpy.arange(0.0, stop, 10e-12)
    v = numpy.zeros_like(t)
    for time in rises:
        v += numpy.clip((t - time) / 20e-12, 0.0, 1.0)
    for time in falls:
        v -= numpy.clip((t - time) / 20e-12, 0.0, 1.0)
    return t, high * v


def test_lock_held_from_the_edge_where_the_flag_rose():
    t, v = flag(rises=[REFERENCE[40] - 1e-9])
    assert measure.lock_held(t, v, REFERENCE) == (1, 40)
    assert measure.lock_held(t, v / 0.7, REFERENCE) == (1, 40)


def test_lock_hold_is_counted_exactly():
    t, v = flag(rises=[REFERENCE[100 - 32] - 1e-9])
    assert measure.lock_held(t, v, REFERENCE) == (1, 68)
    t, v = flag(rises=[REFERENCE[100 - 31] - 1e-9])
    assert measure.lock_held(t, v, REFERENCE) == (0, None)


def test_lock_lost_and_regained():
    t, v = flag(rises=[REFERENCE[40] - 1e-9, REFERENCE[73] - 1e-9], falls=[REFERENCE[70] - 1e-9])
    assert measure.lock_held(t, v, REFERENCE) == (0, None)
    assert measure.lock_held(t, v, REFERENCE, hold_cycles=20) == (1, 73)


def test_lock_lost_at_the_end():
    t, v = flag(rises=[REFERENCE[10] - 1e-9], falls=[REFERENCE[99] - 1e-9])
    assert measure.lock_held(t, v, REFERENCE) == (0, None)


def test_flag_that_never_rose_is_no_lock():
    t, v = flag()
    assert measure.lock_held(t, v, REFERENCE) == (0, None)
    assert measure.lock_held(t, v + 0.7, REFERENCE) == (0, None)


def test_lock_refuses_bad_input():
    t, v = flag(rises=[REFERENCE[40] - 1e-9])
    with pytest.raises(ValueError):
        measure.lock_held(t, v[:-1], REFERENCE)
    with pytest.raises(ValueError):
        measure.lock_held(t, numpy.where(t > 200e-9, numpy.nan, v), REFERENCE)
    with pytest.raises(ValueError):
        measure.lock_held(t[t < 300e-9], v[t < 300e-9], REFERENCE)
    with pytest.raises(ValueError):
        measure.lock_held(t, v, REFERENCE[:32])
    with pytest.raises(ValueError):
        measure.lock_held(t, v, REFERENCE[::-1])
    with pytest.raises(ValueError):
        measure.lock_held(t, v, [])
    for hold in (0, -1, 2.5, True):
        with pytest.raises(ValueError):
            measure.lock_held(t, v, REFERENCE, hold_cycles=hold)


# WAVEFORM FILES

def test_missing_waveform_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        spice.read_wrdata(tmp_path / "absent.txt")


@pytest.mark.filterwarnings("ignore:loadtxt")
@pytest.mark.parametrize("text", [
    "",
    "\n",
    " 0.0 0.0\n 1e-12 0.1\n 2e-12 0.2\n",
    " v(out) time\n 0.0 0.0\n 1e-12 0.1\n",
    " time v(out) v(in)\n 0.0 0.0\n 1e-12 0.1\n",
    " time v(out)\n 0.0 0.0\n 1e-12\n",
    " time v(out)\n 0.0 0.0\n 1e-12 high\n",
    " time v(out)\n 0.0 0.0\n",
    " time v(out)\n",
])
def test_garbled_waveform_file(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        spice.read_wrdata(path)


def test_nan_in_a_waveform_file_fails_the_measurement(tmp_path):
    path = tmp_path / "wave.txt"
    lines = (CASES / "pulse_wave.txt").read_text().split("\n")
    fields = lines[10].split()
    lines[10] = f" {fields[0]}  nan  {fields[2]}"
    path.write_text("\n".join(lines))
    wave = spice.read_wrdata(path)
    with pytest.raises(ValueError):
        measure.frequency(wave["time"], wave["v(ref)"], LEVEL)


# TAP INTERVALS FROM MERGED EDGES

def taps_with_lags(lags, frequency=5e9, stop=1.2e-9, step=0.5e-12):
    waves = [clock(frequency, stop, delay=50e-12 + lag / 360.0 / frequency, step=step) for lag in lags]
    return waves[0][0], [v for _, v in waves]


def test_intervals_of_ideal_taps_in_just_over_a_period():
    t, taps = taps_with_lags(ideal_lags())
    intervals, period = measure.tap_intervals_deg(t, taps, LEVEL, start=0.3e-9, stop=0.53e-9)
    assert period == pytest.approx(200e-12, rel=1e-6)
    assert intervals == pytest.approx([45.0] * 8, abs=1e-3)
    assert measure.spacing_error_of_intervals(intervals) == pytest.approx(0.0, abs=1e-3)


def test_intervals_follow_a_late_tap_at_a_quarter_of_the_frequency():
    lags = ideal_lags()
    lags[3] += 4.0
    t, taps = taps_with_lags(lags, frequency=1.25e9, stop=4e-9, step=1e-12)
    intervals, period = measure.tap_intervals_deg(t, taps, LEVEL, start=0.2e-9, stop=3.9e-9)
    assert period == pytest.approx(800e-12, rel=1e-6)
    assert intervals[2] == pytest.approx(49.0, abs=1e-2)
    assert intervals[3] == pytest.approx(41.0, abs=1e-2)
    assert measure.spacing_error_of_intervals(intervals) == pytest.approx(4.0, abs=1e-2)


@pytest.mark.parametrize("first, last", [(1.0, -3.0), (-3.0, 1.0)])
def test_worst_tap_interval_in_either_order(first, last):
    lags = ideal_lags()
    lags[2] += first
    lags[6] += last
    t, taps = taps_with_lags(lags)
    intervals, _ = measure.tap_intervals_deg(t, taps, LEVEL, start=0.1e-9, stop=1.1e-9)
    assert measure.spacing_error_of_intervals(intervals) == pytest.approx(3.0, abs=1e-2)


def test_intervals_refuse_swapped_taps_short_windows_and_bad_input():
    t, taps = taps_with_lags(ideal_lags())
    swapped = list(taps)
    swapped[2], swapped[5] = swapped[5], swapped[2]
    with pytest.raises(ValueError):
        measure.tap_intervals_deg(t, swapped, LEVEL, start=0.1e-9, stop=1.1e-9)
    with pytest.raises(ValueError):
        measure.tap_intervals_deg(t, taps, LEVEL, start=0.3e-9, stop=0.45e-9)
    with pytest.raises(ValueError):
        measure.tap_intervals_deg(t, taps[:7], LEVEL)
    broken = taps[4].copy()
    broken[10] = numpy.nan
    with pytest.raises(ValueError):
        measure.tap_intervals_deg(t, taps[:4] + [broken] + taps[5:], LEVEL)
    with pytest.raises(ValueError):
        measure.spacing_error_of_intervals([45.0] * 7)


# FREQUENCY FROM EVERY TAP EDGE

def test_tap_frequency_of_ideal_taps_in_just_over_a_period():
    t, taps = taps_with_lags(ideal_lags())
    assert measure.tap_frequency(t, taps, LEVEL, start=0.3e-9, stop=0.53e-9) == pytest.approx(5e9, rel=1e-6)


def test_tap_frequency_ignores_fixed_tap_offsets():
    lags = ideal_lags()
    lags[1] += 6.0
    lags[6] -= 9.0
    t, taps = taps_with_lags(lags, frequency=1.25e9, stop=4e-9, step=1e-12)
    assert measure.tap_frequency(t, taps, LEVEL, start=0.2e-9, stop=3.9e-9) == pytest.approx(1.25e9, rel=1e-6)


def test_tap_frequency_follows_the_window_across_a_frequency_step():
    slow = taps_with_lags(ideal_lags(), frequency=4e9, stop=2e-9)
    fast = taps_with_lags(ideal_lags(), frequency=5e9, stop=2e-9)
    t = slow[0]
    taps = [numpy.where(t < 1e-9, low, high) for low, high in zip(slow[1], fast[1])]
    assert measure.tap_frequency(t, taps, LEVEL, start=0.1e-9, stop=0.95e-9) == pytest.approx(4e9, rel=1e-6)
    assert measure.tap_frequency(t, taps, LEVEL, start=1.1e-9, stop=1.95e-9) == pytest.approx(5e9, rel=1e-6)


def test_tap_frequency_refuses_swapped_taps_short_windows_and_bad_input():
    t, taps = taps_with_lags(ideal_lags())
    swapped = list(taps)
    swapped[2], swapped[5] = swapped[5], swapped[2]
    with pytest.raises(ValueError):
        measure.tap_frequency(t, swapped, LEVEL, start=0.1e-9, stop=1.1e-9)
    with pytest.raises(ValueError):
        measure.tap_frequency(t, taps, LEVEL, start=0.3e-9, stop=0.45e-9)
    with pytest.raises(ValueError):
        measure.tap_frequency(t, taps[:7], LEVEL)
    broken = taps[3].copy()
    broken[20] = numpy.nan
    with pytest.raises(ValueError):
        measure.tap_frequency(t, taps[:3] + [broken] + taps[4:], LEVEL)


# FINE CARRY

def test_carry_step_in_lsb_of_the_mean_slope():
    # 63 LSB of 2 MHz from 5 GHz, and 3 MHz (1.5 LSB) from fine 31 to 32.
    assert measure.carry_step_lsb(5.000e9, 5.062e9, 5.065e9, 5.126e9) == pytest.approx(1.5)


def test_carry_step_keeps_its_sign():
    assert measure.carry_step_lsb(5.000e9, 5.065e9, 5.062e9, 5.126e9) == pytest.approx(-1.5)


@pytest.mark.parametrize("values", [(5.126e9, 5.062e9, 5.065e9, 5.0e9), (0, 1, 2, 3), ("x", 1, 2, 3),
                                    (5e9, float("nan"), 5.1e9, 5.2e9)])
def test_carry_step_refuses_bad_input(values):
    with pytest.raises(ValueError):
        measure.carry_step_lsb(*values)


def alternating(step, drift):
    centres = 1e-9 * numpy.arange(8)
    upper = numpy.array([0, 1, 1, 0, 0, 1, 1, 0])
    values = 5e9 + step * upper + drift(centres)
    return centres, values, upper


def test_alternating_step_removes_a_cubic_drift():
    centres, values, upper = alternating(2.4e6, lambda t: -3e14 * t + 2e22 * t ** 2 - 1e30 * t ** 3)
    step, error = measure.alternating_step(centres, values, upper)
    assert step == pytest.approx(2.4e6, rel=1e-6)
    assert error >= 0


def test_alternating_step_keeps_its_sign_and_size():
    centres, values, upper = alternating(-1.2e6, lambda t: 1e14 * t)
    assert measure.alternating_step(centres, values, upper)[0] == pytest.approx(-1.2e6, rel=1e-6)
    assert measure.alternating_step(centres, values, 1 - upper)[0] == pytest.approx(1.2e6, rel=1e-6)


def test_alternating_step_error_grows_with_noise():
    centres, values, upper = alternating(2e6, lambda t: 0 * t)
    noise = numpy.array([1, -1, 1, 1, -1, 1, -1, -1]) * 1e5
    _, quiet = measure.alternating_step(centres, values + noise, upper)
    _, loud = measure.alternating_step(centres, values + 4 * noise, upper)
    assert loud == pytest.approx(4 * quiet, rel=1e-6)
    assert quiet > 0


def test_abba_with_a_linear_drift():
    centres, values, upper = alternating(-0.8e6, lambda t: 2e14 * t)
    step, _ = measure.alternating_step(centres[:4], values[:4], upper[:4], drift_order=1)
    assert step == pytest.approx(-0.8e6, rel=1e-6)


def test_alternating_step_refuses_bad_input():
    centres, values, upper = alternating(2e6, lambda t: 0 * t)
    with pytest.raises(ValueError):
        measure.alternating_step(centres[:7], values, upper)
    with pytest.raises(ValueError):
        measure.alternating_step(centres, values, numpy.zeros(8))
    with pytest.raises(ValueError):
        measure.alternating_step(centres, values, upper * 2)
    with pytest.raises(ValueError):
        measure.alternating_step(centres[::-1], values, upper)
    with pytest.raises(ValueError):
        measure.alternating_step(centres[:4], values[:4], upper[:4])
    with pytest.raises(ValueError):
        measure.alternating_step(centres, values, upper, drift_order=-1)
    with pytest.raises(ValueError):
        measure.alternating_step(centres, values, upper, drift_order=1.5)
    # Lower codes first, then upper codes: a drift can mimic the step.
    with pytest.raises(ValueError):
        measure.alternating_step(centres, values, [0, 0, 0, 0, 1, 1, 1, 1])
