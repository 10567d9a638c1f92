import pytest

from nenfold.model import quad_cal


def test_chop_changes_the_sign_of_the_offset_only():
    assert quad_cal.decision(0.5, 1.0, False) == 1
    assert quad_cal.decision(0.5, 1.0, True) == 0
    assert quad_cal.decision(-0.5, -1.0, True) == 1
    assert quad_cal.decision(2.0, 1.0, True) == 1


@pytest.mark.parametrize("offset", [-3.2, 0.0, 2.6])
def test_chop_mean_cancels_the_comparator_offset(offset):
    # each code delays the phase by 0.45 degrees; zero error at code 70
    def error(code):
        return 0.45 * (code - 70)
    code, flipped = quad_cal.chop_mean_search(error, offset)
    assert flipped
    assert abs(code - 70) <= 1
    single, _ = quad_cal.search(error, offset, False)
    assert abs(single - (70 - offset / 0.45)) <= 1


def test_a_search_that_never_flips_is_flagged():
    code, flipped = quad_cal.chop_mean_search(lambda code: 100.0 + code, 1.0)
    assert not flipped and code == 0
