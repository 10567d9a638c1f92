import sys
from pathlib import Path

import numpy
import pytest

from nenfold.model import dco, pi_filter, study
from nenfold.model.figures import synthetic
from nenfold.model.loop import Crossing, Gears
from nenfold.model.pi_filter import Gear

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import model_blocks  # noqa: E402

BLENDED = Gears(Gear(48, 1, latency=1), Gear(1, 6, ramp=9), 160, 16)
HARD = Gears(Gear(48, 1, latency=1), Gear(1, 6), 160, 16)


@pytest.fixture(scope="module")
def figures():
    return synthetic(lsb=0.0005, coarse_step=0.016, carry_lsb=0.8)


# BOUNDARIES

def test_the_kind_of_a_boundary_counts_the_coarse_bits_a_carry_clears():
    assert [dco.boundary_kind(c) for c in (0, 1, 2, 3, 5, 6, 7, 11, 14)] == [0, 1, 0, 2, 1, 0, 3, 2, 0]
    with pytest.raises(ValueError):
        dco.boundary_kind(15)


def test_one_boundary_of_each_kind_nearest_the_lock_coarse():
    assert model_blocks.carry_boundaries(7) == [3, 5, 6, 7]
    assert model_blocks.carry_boundaries(12) == [7, 11, 12, 13]
    assert sorted(dco.boundary_kind(c) for c in model_blocks.carry_boundaries(2)) == [0, 1, 2, 3]


def test_the_carry_codes_are_those_the_tracking_gear_joins():
    gear = Gear(1, 6, ramp=9)
    top = (pi_filter.CARRY_TOP - gear.proportional - gear.headroom) / pi_filter.ONE
    assert dco.CARRY_CODES == (int(top) - 32 + 1, int(top) + 1)


# CARRY ERRORS

def test_set_carry_errors_read_back_unequal_in_both_orders(figures):
    for errors in (numpy.linspace(-3.0, 2.0, 15), numpy.linspace(2.0, -3.0, 15)):
        table = figures.dco.with_carry_errors(errors)
        assert table.carry_errors() == pytest.approx(errors, abs=1e-9)
        row = table.carry_coarse
        assert table.frequency(table.band, row, 40) == figures.dco.frequency(figures.dco.band, row, 40)


def test_a_wrong_number_of_carry_errors_fails(figures):
    with pytest.raises(ValueError):
        figures.dco.with_carry_errors([0.0] * 14)
    with pytest.raises(ValueError):
        figures.dco.with_carry_errors([0.0] * 14 + [float("nan")])


def measured_rows(table, boundaries):
    low, high = dco.CARRY_CODES
    return [[c, table.frequency(table.band, c, high), table.frequency(table.band, c + 1, low)] for c in boundaries]


def test_a_seed_takes_its_departure_at_every_boundary_of_the_same_kind(figures):
    nominal = figures.dco
    departure = {0: 0.5, 1: -1.0, 2: 2.0, 3: -4.0}
    wanted = nominal.carry_errors() + [departure[dco.boundary_kind(c)] for c in range(15)]
    seed = nominal.with_carry_errors(wanted)
    found = dco.seed_carry_errors(nominal, measured_rows(seed, [3, 5, 6, 7]))
    assert found == pytest.approx(wanted, abs=0.05)
    assert found[7] - found[6] == pytest.approx(wanted[7] - wanted[6], abs=0.05)


def test_a_seed_without_every_kind_or_with_a_garbled_row_fails(figures):
    rows = measured_rows(figures.dco, [3, 5, 6, 7])
    with pytest.raises(ValueError):
        dco.seed_carry_errors(figures.dco, rows[:3])
    with pytest.raises(ValueError):
        dco.seed_carry_errors(figures.dco, rows + measured_rows(figures.dco, [8]))
    with pytest.raises(ValueError):
        dco.seed_carry_errors(figures.dco, rows[:3] + [[7, 5e9]])
    with pytest.raises(ValueError):
        dco.seed_carry_errors(figures.dco, rows[:3] + [[7, 5e9, -1.0]])


# THROUGH A CARRY

def test_a_blended_carry_follows_an_error_that_a_hard_carry_cannot(figures):
    table = figures.with_dco(figures.dco.with_carry_errors([2.0] * 15))
    blended, moved = study.carry_run(table, 16, BLENDED, Crossing(), 8, 1)
    hard, _ = study.carry_run(table, 16, HARD, Crossing(), 8, 1)
    assert blended < 5e-12 and hard > 20e-12
    assert study.CARRY_SKIP < moved < study.CARRY_SKIP + 200


def test_a_carry_of_no_error_keeps_the_limit_cycle_both_ways(figures):
    table = figures.with_dco(figures.dco.with_carry_errors([0.0] * 15))
    for direction in (1, -1):
        assert study.carry_run(table, 16, BLENDED, Crossing(), 8, direction)[0] < 4e-12


def test_no_drift_means_no_carry_and_fails(figures):
    with pytest.raises(ValueError):
        study.carry_run(figures, 16, BLENDED, Crossing(), 8, 1, rate=0.0)


def test_the_tolerance_stops_at_the_first_error_past_the_limit(figures):
    tolerance, tried = study.carry_tolerance(figures, 16, BLENDED, Crossing(), 7e-12, 8, [2.0, 12.0, 14.0])
    assert tolerance == 2.0
    assert sorted(tried) == [-12.0, -2.0, 2.0, 12.0]
    assert max(tried[-12.0], tried[12.0]) >= 7e-12


# JUDGED ERRORS

def test_a_kind_is_judged_at_the_mean_and_three_sigma_of_its_seeds():
    errors = [0.0] * 7 + [8.0]
    for ordered in (errors, errors[::-1]):
        (low, low_side), (high, high_side) = study.judged_errors(ordered)
        assert low == pytest.approx(1.0 - 3 * 8 ** 0.5) and low_side == "3sigma"
        assert high == pytest.approx(1.0 + 3 * 8 ** 0.5) and high_side == "3sigma"
    (low, _), (high, _) = study.judged_errors([-2.0, 4.0])
    assert (low, high) == pytest.approx((1.0 - 9 * 2 ** 0.5, 1.0 + 9 * 2 ** 0.5))


def test_judged_errors_need_two_finite_seeds():
    for garbled in ([1.0], [], [1.0, float("nan")], [[1.0, 2.0]]):
        with pytest.raises(ValueError):
            study.judged_errors(garbled)


def test_a_larger_carry_error_costs_more_tie_at_every_ratio(figures):
    found = study.carry_cases(figures, (13, 16), BLENDED, Crossing(first_use=2), [(7, 1.0), (7, 6.0)])
    assert set(found) == {(n, index, direction) for n in (13, 16) for index in (0, 1) for direction in (1, -1)}
    for n in (13, 16):
        assert max(found[(n, 1, 1)], found[(n, 1, -1)]) > max(found[(n, 0, 1)], found[(n, 0, -1)]) + 1e-12
