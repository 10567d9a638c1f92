import numpy
import pytest

from nenfold import phasegen_measure as pm

PERIOD = 200e-12
LEVEL = 0.35


def edges(offset, cycles=6):
    return offset + PERIOD * numpy.arange(cycles)


def clock(duty, delay=20e-12, cycles=6, edge=15e-12, step=0.5e-12, high=0.7):
    """Trapezoid clock whose edges cross mid-swing at delay + k PERIOD and duty PERIOD later."""
    t = numpy.arange(0.0, cycles * PERIOD, step)
    phase = numpy.mod(t - delay + edge / 2, PERIOD)
    rise = numpy.clip(phase / edge, 0.0, 1.0)
    fall = numpy.clip((phase - duty * PERIOD) / edge, 0.0, 1.0)
    return t, high * (rise - fall)


# SPACING

def test_spacings_of_a_skewed_set():
    rising = [edges(0.0), edges(52e-12), edges(100e-12), edges(150e-12)]
    assert pm.spacings_deg(rising) == pytest.approx([93.6, 86.4, 90.0, 90.0], abs=1e-9)
    assert pm.quad_error_deg(pm.spacings_deg(rising)) == pytest.approx(3.6, abs=1e-9)


def test_worst_spacing_is_found_in_either_position():
    assert pm.quad_error_deg([90.0, 88.0, 90.0, 92.0]) == pytest.approx(2.0)
    assert pm.quad_error_deg([92.0, 90.0, 85.0, 93.0]) == pytest.approx(5.0)
    assert pm.quad_error_deg([85.0, 92.0, 93.0, 90.0]) == pytest.approx(5.0)


def test_window_limits_the_cycles():
    rising = [edges(0.0), edges(50e-12), edges(100e-12), edges(150e-12)]
    rising[1][4] += 10e-12
    assert pm.spacings_deg(rising, stop=3.5 * PERIOD) == pytest.approx([90.0, 90.0, 90.0, 90.0], abs=1e-9)
    assert pm.spacings_deg(rising, start=3.5 * PERIOD)[0] == pytest.approx(108.0, abs=1e-9)


def test_swapped_phases_are_refused():
    with pytest.raises(ValueError, match="phase order"):
        pm.spacings_deg([edges(0.0), edges(100e-12), edges(50e-12), edges(150e-12)])


def test_a_falling_edge_in_place_of_a_rising_one_is_refused():
    with pytest.raises(ValueError, match="phase order"):
        pm.spacings_deg([edges(0.0), edges(50e-12 + PERIOD / 2), edges(100e-12), edges(150e-12)])


def test_spacing_input_errors():
    with pytest.raises(ValueError):
        pm.spacings_deg([edges(0.0), edges(50e-12), edges(100e-12)])
    with pytest.raises(ValueError):
        pm.spacings_deg([edges(0.0), [numpy.nan, 1.0], edges(100e-12), edges(150e-12)])
    with pytest.raises(ValueError):
        pm.spacings_deg([edges(0.0, cycles=1), edges(50e-12), edges(100e-12), edges(150e-12)])
    with pytest.raises(ValueError):
        pm.quad_error_deg([90.0, 90.0, 90.0])
    with pytest.raises(ValueError):
        pm.quad_error_deg([90.0, 90.0, 90.0, 80.0])


# DUTY

def test_duty_of_a_known_clock():
    t, v = clock(0.46)
    assert pm.duty_pct(t, v, LEVEL) == pytest.approx(46.0, abs=0.01)


def test_inverted_clock_reads_the_other_duty():
    t, v = clock(0.46)
    assert pm.duty_pct(t, 0.7 - v, LEVEL) == pytest.approx(54.0, abs=0.01)


def test_duty_refuses_a_glitch_and_garbage():
    t, v = clock(0.5)
    v = v.copy()
    v[(t > 60e-12) & (t < 62e-12)] = 0.0
    with pytest.raises(ValueError, match="missing or extra"):
        pm.duty_pct(t, v, LEVEL)
    with pytest.raises(ValueError):
        pm.duty_pct(t, numpy.full_like(t, numpy.nan), LEVEL)
    with pytest.raises(ValueError):
        pm.duty_pct(t, numpy.zeros_like(t), LEVEL)


# POWER

def test_power_of_a_steady_current():
    t = numpy.linspace(0.0, 1e-9, 101)
    current = numpy.full_like(t, -1e-3)
    assert pm.average_power_mw(t, current, 0.7, 0.2e-9, 0.8e-9) == pytest.approx(0.7)
    current[t > 0.5e-9] = -3e-3
    assert pm.average_power_mw(t, current, 0.7, 0.0, 1e-9) == pytest.approx(1.4, rel=0.02)


def test_power_refuses_a_sign_error_and_a_bad_window():
    t = numpy.linspace(0.0, 1e-9, 101)
    with pytest.raises(ValueError):
        pm.average_power_mw(t, numpy.full_like(t, 1e-3), 0.7, 0.0, 1e-9)
    with pytest.raises(ValueError):
        pm.average_power_mw(t, numpy.full_like(t, -1e-3), 0.7, 0.5e-9, 2e-9)


# TRIM SEARCH

def run_search(threshold):
    code, trials, late = 0, [], []
    for bit in range(5, -1, -1):
        trial = code | 1 << bit
        trials.append(trial)
        late.append(trial > threshold)
        if not late[-1]:
            code = trial
    return trials, late


def test_search_finds_the_last_code_that_is_not_late():
    trials, late = run_search(37.3)
    assert pm.search_code(trials, late) == 37
    trials, late = run_search(0.5)
    assert pm.search_code(trials, late) == 0
    trials, late = run_search(70.0)
    assert pm.search_code(trials, late) == 63


def test_search_refuses_a_trial_out_of_sequence():
    trials, late = run_search(37.3)
    trials[3] ^= 1 << 2
    with pytest.raises(ValueError, match="does not follow"):
        pm.search_code(trials, late)
    with pytest.raises(ValueError):
        pm.search_code(trials[:5], late[:5])


def test_chopped_code_is_the_rounded_mean_in_either_order():
    assert pm.chopped_code(37, 40) == 39
    assert pm.chopped_code(40, 37) == 39
    assert pm.chopped_code(20, 20) == 20
    with pytest.raises(ValueError):
        pm.chopped_code(64, 20)


def test_decisions_are_read_from_a_log():
    log = "noise\nsar 1 0 32 0.70\nsar 1 0 48 1.2e-3\nsar 2 1 32 0.69\n"
    assert pm.read_decisions(log) == [(1, 0, 32, 0.70), (1, 0, 48, 1.2e-3), (2, 1, 32, 0.69)]


def test_garbled_decision_lines_fail():
    with pytest.raises(ValueError):
        pm.read_decisions("sar 1 0 thirty 0.7\n")
    with pytest.raises(ValueError):
        pm.read_decisions("sar 1 2 32 0.7\n")
    with pytest.raises(ValueError):
        pm.read_decisions("sar 1 0 32\n")
    with pytest.raises(ValueError):
        pm.read_decisions("sar 1 0 99 0.7\n")


def test_a_log_without_decisions_fails():
    with pytest.raises(ValueError):
        pm.read_decisions("")
    with pytest.raises(ValueError):
        pm.read_decisions("noise\nsarx 1 0 32 0.7\n")


def test_correction_removes_the_one_pass_residual():
    # Untrimmed positions of ck90, ck180 and ck270 in trim steps, and the searches in order ck180, ck90, ck270.
    untrimmed = numpy.array([-5.6, -2.6, -4.9])
    ck180 = (untrimmed[0] + untrimmed[2]) / 2
    ck90, ck270 = ck180 / 2, ck180 / 2
    codes = [int(round(32 + found - start)) for found, start in zip((ck90, ck180, ck270), untrimmed)]
    corrected = pm.corrected_codes(*codes)
    final = untrimmed + numpy.array(corrected) - 32
    assert numpy.max(numpy.abs(final)) < 0.75
    assert corrected == (38, 34, 37)


def test_correction_sign_and_limits():
    assert pm.corrected_codes(32, 32, 32) == (32, 32, 32)
    assert pm.corrected_codes(28, 30, 30) == (25, 24, 27)
    assert pm.corrected_codes(60, 62, 63) == (63, 63, 63)
    with pytest.raises(ValueError):
        pm.corrected_codes(32, 64, 32)
