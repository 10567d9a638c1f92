import numpy
import pytest

from nenfold.model.pi_filter import ONE, Gear, Modulator, PiFilter
from nenfold.model.sequencer import WINDOW, FreqSearch, LockDetect


def filter_at(coarse, integral, kp=1, ki_shift=4):
    return PiFilter(5, coarse, int(round(integral * ONE)), Gear(kp, ki_shift))


# INTEGRAL AND PROPORTIONAL TERM

def test_integral_steps_by_its_shift_and_x_adds_half_an_lsb():
    pi = filter_at(8, 30.0)
    pi.update(1)
    assert pi.integral == 30 * ONE + ONE // 16
    assert pi.x == pi.integral + ONE // 2
    pi.update(0)
    assert pi.integral == 30 * ONE
    assert pi.x == 30 * ONE - ONE // 2


def test_integral_carries_up_past_61_and_down_below_1():
    pi = filter_at(8, 61 + 255 / 256, ki_shift=8)
    pi.update(1)
    assert (pi.coarse, pi.integral) == (9, 30 * ONE)
    pi = filter_at(8, 1.0, ki_shift=8)
    pi.update(0)
    assert (pi.coarse, pi.integral) == (7, 32 * ONE + 255)


def test_integral_saturates_at_the_coarse_limits():
    pi = filter_at(15, 61 + 255 / 256, ki_shift=0)
    pi.update(1)
    assert (pi.coarse, pi.integral) == (15, 62 * ONE - 1)
    pi = filter_at(0, 1.0, ki_shift=0)
    pi.update(0)
    assert (pi.coarse, pi.integral) == (0, ONE)
    assert pi.at_limit


@pytest.mark.parametrize("coarse, integral, up", [(15, 61.9, 1), (14, 61.9, 1), (0, 1.1, 0), (1, 1.1, 0)])
def test_fine_code_never_wraps_near_either_end(coarse, integral, up):
    pi = filter_at(coarse, integral, kp=1, ki_shift=4)
    modulator = Modulator(255)
    for _ in range(8):
        pi.update(up)
        for _ in range(4):
            assert 0 <= modulator.step(pi.x) <= 63


def test_a_lock_code_of_62_3_never_wraps_the_fine_code_to_0():
    modulator = Modulator()
    codes = [modulator.step(int(62.3 * ONE) + ONE // 2) for _ in range(64)]
    assert min(codes) == 62 and max(codes) == 63


def test_a_large_proportional_term_saturates_the_fine_code():
    pi = filter_at(8, 60.0, kp=15, ki_shift=4)
    pi.update(1)
    assert Modulator().step(pi.x) == 63
    pi = filter_at(8, 2.0, kp=15, ki_shift=4)
    pi.update(0)
    assert Modulator().step(pi.x) == 0


def test_holding_the_integral_moves_only_x():
    pi = filter_at(8, 30.25, kp=2, ki_shift=None)
    pi.update(1)
    assert pi.integral == int(30.25 * ONE) and pi.x == int(31.25 * ONE)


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

def test_search_keeps_the_closer_of_the_two_codes_about_the_target():
    counts = {code: 150 + 20 * code for code in range(8)}          # target 192 lies between codes 2 and 3
    search = FreqSearch(3, 192)
    tested = [search.code]
    while (following := search.record(counts[search.code])) is not None:
        tested.append(following)
    assert tested == [4, 2, 3]
    assert search.result == 2                                       # 190 is nearer 192 than 210
    counts = {code: 150 + 20 * code for code in range(8)}
    counts[3] = 193
    search = FreqSearch(3, 192)
    while search.record(counts[search.code]) is not None:
        pass
    assert search.result == 3


def test_search_ending_at_a_limit_is_out_of_range():
    search = FreqSearch(4, 256)
    while search.record(10) is not None:
        pass
    assert search.result == 15 and search.out_of_range


# LOCK DETECTOR

def window(detector, weights, decisions, at_limit=False):
    for weight, decision in zip(weights, decisions):
        detector.sample(weight, decision, at_limit)


def test_lock_needs_a_steady_integral_both_signs_in_each_quarter_and_the_count():
    alternating = [1, -1] * (WINDOW // 2)
    detector = LockDetect(256)
    window(detector, [100.0] * WINDOW, alternating)
    assert detector.close(257)

    detector = LockDetect(256)
    window(detector, [100.0] * WINDOW, alternating)
    assert not detector.close(258)

    detector = LockDetect(256)
    window(detector, [100.0] * (WINDOW - 1) + [104.1], alternating)
    assert not detector.close(256)

    detector = LockDetect(256)
    window(detector, [100.0] * WINDOW, [1] * 16 + alternating[16:])
    assert not detector.close(256)

    detector = LockDetect(256)
    window(detector, [100.0] * WINDOW, alternating, at_limit=True)
    assert not detector.close(256)


def test_lock_span_is_two_lsb_about_the_window_mean():
    alternating = [1, -1] * (WINDOW // 2)
    inside = [98.1, 101.9] * (WINDOW // 2)
    outside = [97.9, 102.1] * (WINDOW // 2)
    detector = LockDetect(192)
    window(detector, inside, alternating)
    assert detector.close(192)
    detector = LockDetect(192)
    window(detector, outside, alternating)
    assert not detector.close(192)


def test_a_quarter_lsb_gear_adds_a_quarter():
    pi = PiFilter(5, 8, 30 * ONE, Gear(1, 6, kp_shift=2))
    pi.update(1)
    assert pi.x == 30 * ONE + ONE // 64 + ONE // 4
