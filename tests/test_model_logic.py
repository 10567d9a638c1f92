import numpy
import pytest

from nenfold.model.linear import LinearLoop
from nenfold.model.loop import Gears
from nenfold.model.pi_filter import ONE, Gear, Modulator, PiFilter, shift_schedule
from nenfold.model.sequencer import WINDOW, FreqSearch, LockDetect


def filter_at(coarse, integral, kp=1, ki_shift=4, latency=0):
    return PiFilter(5, coarse, int(round(integral * ONE)), Gear(kp, ki_shift, latency=latency))


# INTEGRAL AND PROPORTIONAL TERM

def test_integral_steps_by_its_shift_and_x_adds_a_quarter_lsb():
    pi = filter_at(8, 30.0)
    pi.update(1)
    assert pi.integral == 30 * ONE + ONE // 16
    assert pi.x == pi.integral + ONE // 4
    pi.update(0)
    assert pi.integral == 30 * ONE
    assert pi.x == 30 * ONE - ONE // 4


def test_kp_counts_quarter_lsbs_up_to_14_lsb():
    assert Gear(48, 1).kp_lsb == 12.0
    assert Gear(56, 1).proportional == 14 * ONE
    assert Gear(63, 1).proportional == 14 * ONE
    assert Gear(1, 6).step == ONE // 64


def test_integral_carries_up_at_62_and_down_below_1_less_the_proportional_term():
    pi = filter_at(8, 61.75 - 1 / 256, ki_shift=8)
    pi.update(1)
    assert (pi.coarse, pi.integral) == (9, 29 * ONE + 3 * ONE // 4)
    pi = filter_at(8, 61.75 - 2 / 256, ki_shift=8)
    pi.update(1)
    assert (pi.coarse, pi.integral) == (8, 61 * ONE + 3 * ONE // 4 - 1)
    pi = filter_at(8, 1.25, ki_shift=8)
    pi.update(0)
    assert (pi.coarse, pi.integral) == (7, 33 * ONE + ONE // 4 - 1)
    pi = filter_at(8, 49.0, kp=48, ki_shift=1)
    pi.update(1)
    assert (pi.coarse, pi.integral) == (8, 49 * ONE + ONE // 2)
    pi.update(1)
    assert (pi.coarse, pi.integral) == (9, 18 * ONE)
    pi = filter_at(8, 13.0, kp=48, ki_shift=1)
    pi.update(0)
    assert (pi.coarse, pi.integral) == (7, 44 * ONE + ONE // 2)


def test_integral_saturates_at_the_coarse_limits_inside_the_proportional_term():
    pi = filter_at(15, 61 + 255 / 256, ki_shift=0)
    pi.update(1)
    assert (pi.coarse, pi.integral) == (15, 62 * ONE - ONE // 4 - 1)
    pi = filter_at(0, 1.0, kp=48, ki_shift=0)
    pi.update(0)
    assert (pi.coarse, pi.integral) == (0, 13 * ONE)
    assert pi.at_limit


@pytest.mark.parametrize("coarse, integral, up, kp", [(15, 61.9, 1, 1), (14, 61.9, 1, 1), (0, 1.1, 0, 1),
                                                      (1, 1.1, 0, 1), (15, 55.0, 1, 56), (0, 9.0, 0, 56)])
def test_the_fine_code_is_never_clipped_near_either_end(coarse, integral, up, kp):
    pi = filter_at(coarse, integral, kp=kp, ki_shift=4)
    modulator = Modulator(255)
    for _ in range(8):
        pi.update(up)
        for _ in range(4):
            assert 1 <= modulator.step(pi.x) <= 62


def test_a_lock_code_of_62_3_never_wraps_the_fine_code_to_0():
    modulator = Modulator()
    codes = [modulator.step(int(62.3 * ONE) + ONE // 2) for _ in range(64)]
    assert min(codes) == 62 and max(codes) == 63


def test_a_loaded_integral_above_63_holds_fine_at_63():
    pi = filter_at(8, 30.0)
    pi.load(5, 8, 63 * ONE + 200, 1)
    modulator = Modulator()
    assert {modulator.step(pi.x) for _ in range(16)} == {63}


def test_holding_the_integral_moves_only_x():
    pi = filter_at(8, 30.25, kp=4, ki_shift=None)
    pi.update(1)
    assert pi.integral == int(30.25 * ONE) and pi.x == int(31.25 * ONE)


def test_a_late_gear_applies_the_decision_of_the_previous_edge():
    pi = filter_at(8, 30.0, kp=4, ki_shift=4, latency=1)
    pi.previous = 0
    assert pi.update(1) == -1
    assert pi.x == 30 * ONE - ONE // 16 - ONE
    assert pi.update(0) == 1
    assert pi.update(0) == -1
    pi.gear = Gear(4, 4)
    assert pi.update(1) == 1


# GEAR SHIFT

def test_each_shift_step_halves_kp_and_adds_one_to_ki_shift():
    steps = shift_schedule(Gear(48, 1, latency=1), Gear(1, 6))
    assert [(gear.kp, gear.ki_shift, gear.latency) for gear in steps] == [(24, 2, 1), (12, 3, 1), (6, 4, 1),
                                                                         (3, 5, 1)]
    assert shift_schedule(Gear(4, 6), Gear(1, 6)) == [Gear(2, 6)]
    assert shift_schedule(Gear(1, 2), Gear(1, 6)) == [Gear(1, 3), Gear(1, 4), Gear(1, 5)]
    assert shift_schedule(Gear(1, 6), Gear(1, 6)) == []


def test_gears_run_acquisition_then_each_step_then_tracking():
    gears = Gears(Gear(48, 1, latency=1), Gear(1, 6), 10, 3)
    assert gears.tracking_start == 10 + 4 * 3
    assert [gears.gear_at(update).kp for update in (0, 9, 10, 12, 13, 21, 22, 500)] == [48, 48, 24, 24, 12, 3, 1, 1]
    assert Gears(Gear(48, 1), Gear(1, 6), 10, 0).tracking_start == 10
    assert Gears(Gear(48, 1), Gear(1, 6), 0, 3).gear_at(0) == Gear(1, 6)


def test_an_extra_cycle_of_latency_takes_phase_and_not_gain():
    period = 1 / 312.5e6
    args = (period, 5e-4, 1 / 30e-12, 8.0, 0.5, 0.9)
    quick, late = LinearLoop(*args), LinearLoop(*args, delay=1)
    assert late.crossover() == pytest.approx(quick.crossover(), rel=1e-9)
    assert quick.phase_margin() - late.phase_margin() == pytest.approx(360 * quick.crossover() * period, rel=1e-6)
    assert len(late.characteristic()) == len(quick.characteristic()) + 1
    assert LinearLoop(*args[:2], 1 / 10e-12, *args[3:]).stable is False


# MODULATOR

@pytest.mark.parametrize("fraction", [0, 1, 37, 128, 200, 255])
def test_modulator_average_equals_the_fraction(fraction):
    modulator = Modulator()
    codes = [modulator.step(20 * ONE + fraction) for _ in range(256 * 4)]
    assert numpy.mean(codes) == pytest.approx(20 + fraction / 256, abs=1e-12)
    assert set(codes) <= {20, 21}


def test_modulator_carries_out_exactly_when_the_accumulator_overflows():
    modulator = Modulator(200)
    assert modulator.step(10 * ONE + 56) == 11 and modulator.accumulator == 0
    assert modulator.step(10 * ONE + 55) == 10 and modulator.accumulator == 55


# SEARCH

def run_search(search, counts):
    tested = [search.code]
    while (following := search.record(counts[search.code])) is not None:
        tested.append(following)
    return tested


def test_search_keeps_the_closer_of_the_two_codes_about_the_target():
    counts = {code: 150 + 20 * code for code in range(8)}          # target 192 lies between codes 2 and 3
    search = FreqSearch(3, 192)
    assert run_search(search, counts) == [4, 2, 3]
    assert search.result == 2 and not search.pinned               # 190 is nearer 192 than 210
    counts[3] = 193
    search = FreqSearch(3, 192)
    run_search(search, counts)
    assert search.result == 3


def test_search_keeps_a_trial_at_the_target_and_takes_the_lower_code_on_a_tie():
    counts = {code: 180 + 4 * code for code in range(8)}          # code 3 hits 192 exactly
    search = FreqSearch(3, 192)
    assert run_search(search, counts) == [4, 2, 3]
    assert search.result == 3
    counts = {0: 180, 1: 188, 2: 190, 3: 194, 4: 200, 5: 210, 6: 220, 7: 230}
    search = FreqSearch(3, 192)
    run_search(search, counts)
    assert search.result == 2                                      # 190 and 194 are both 2 away


def test_search_measures_code_0_when_every_trial_is_above():
    counts = {code: 200 + code for code in range(16)}
    search = FreqSearch(4, 192)
    assert run_search(search, counts) == [8, 4, 2, 1, 0]
    assert search.result == 0 and search.pinned
    counts[0] = 191
    search = FreqSearch(4, 192)
    run_search(search, counts)
    assert search.result == 0 and not search.pinned


def test_search_ending_at_the_top_is_pinned():
    search = FreqSearch(4, 256)
    run_search(search, {code: 10 for code in range(16)})
    assert search.result == 15 and search.out_of_range


# LOCK DETECTOR

def feed(detector, codes, ups, at_limit=False):
    flags = [detector.edge(code, up, at_limit) for code, up in zip(codes, ups)]
    return flags


ALTERNATING = [True, False] * (WINDOW // 2)


def test_lock_comes_on_the_edge_after_a_passing_window_and_a_good_count():
    detector = LockDetect(256)
    detector.count(257)
    flags = feed(detector, [100] * WINDOW, ALTERNATING)
    assert not any(flags)
    assert detector.edge(100, True, False)


def test_lock_waits_for_a_count_within_one():
    detector = LockDetect(256)
    detector.count(258)
    feed(detector, [100] * WINDOW, ALTERNATING)
    assert not detector.edge(100, True, False)
    detector.count(255)
    assert detector.edge(100, True, False)


@pytest.mark.parametrize("codes, ups, at_limit", [
    ([100] * (WINDOW - 1) + [105], ALTERNATING, False),
    ([100] * WINDOW, [True] * 16 + ALTERNATING[16:], False),
    ([100] * WINDOW, ALTERNATING[:48] + [False] * 16, False),
    ([100] * WINDOW, ALTERNATING, True),
])
def test_lock_needs_a_steady_integral_both_signs_in_each_part_and_no_limit(codes, ups, at_limit):
    detector = LockDetect(192)
    detector.count(192)
    feed(detector, codes, ups, at_limit)
    assert not detector.edge(100, True, False)


def test_lock_span_is_two_lsb_about_the_window_mean():
    detector = LockDetect(192)
    detector.count(192)
    feed(detector, [98, 102] * (WINDOW // 2), ALTERNATING)
    assert detector.edge(100, True, False)
    detector = LockDetect(192)
    detector.count(192)
    feed(detector, [98, 103] * (WINDOW // 2), ALTERNATING)
    assert not detector.edge(100, True, False)


