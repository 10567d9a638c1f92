import math

import numpy
import pytest

from nenfold.model import isf as isf_measure
from nenfold.model import noise
from nenfold.model.isf import Isf
from nenfold.model.linear import LinearLoop, detector_gain


# INTEGRATION

def test_flat_psd_integrates_to_its_known_rms():
    frequency = numpy.geomspace(1e4, 1e9, 50)
    psd = numpy.full(frequency.size, 4e-30)
    assert noise.integrate_rms(frequency, psd, 1e5, 156e6) == pytest.approx(math.sqrt(4e-30 * (156e6 - 1e5)), rel=1e-6)


def test_white_timing_rate_integrates_to_the_known_rms():
    c_white = 2e-17
    frequency = numpy.geomspace(1e4, 1e9, 200)
    psd = noise.timing_psd(frequency, c_white, 0.0)
    expected = math.sqrt(c_white / (4 * math.pi ** 2) * (1 / 1e6 - 1 / 1e8))
    assert noise.integrate_rms(frequency, psd, 1e6, 1e8) == pytest.approx(expected, rel=1e-3)


def test_phase_noise_of_a_white_timing_rate():
    # L(f) = (1/2) (f0/f)^2 c_white
    level = noise.phase_noise_dbc([1e6], noise.timing_psd([1e6], 1e-17, 0.0), 5e9)[0]
    assert level == pytest.approx(10 * math.log10(0.5 * (5e9 / 1e6) ** 2 * 1e-17), abs=1e-9)


@pytest.mark.parametrize("low, high", [(1e3, 1e6), (1e5, 2e9), (1e6, 1e5)])
def test_integration_refuses_a_band_outside_the_psd(low, high):
    frequency = numpy.geomspace(1e4, 1e9, 20)
    with pytest.raises(ValueError):
        noise.integrate_rms(frequency, numpy.ones(20), low, high)


def test_flicker_sequence_has_the_requested_density():
    rng = numpy.random.default_rng(5)
    interval, count, c_flicker = 3.2e-9, 1 << 14, 1e-12
    spectra = []
    for _ in range(16):
        sequence = noise.flicker_sequence(count, interval, c_flicker, rng)
        spectra.append(2 * interval / count * numpy.abs(numpy.fft.rfft(sequence)) ** 2)
    bins = numpy.fft.rfftfreq(count, interval)
    measured = numpy.mean(spectra, axis=0)[1:] * bins[1:]
    assert numpy.mean(measured[10:1000]) == pytest.approx(c_flicker, rel=0.1)


def test_period_jitter_of_white_noise():
    assert noise.period_jitter(2e-17, 2e-10) == pytest.approx(math.sqrt(2e-17 * 1e-10))


def test_stage_jitter_grows_with_delay_and_falls_with_load():
    one = noise.stage_jitter([10e-12], 1e-15, 0.7, 0.25, 25.0)
    expected = 10e-12 * math.sqrt(8 * noise.BOLTZMANN * 298.15 * 1.5 / (1e-15 * 0.7 * 0.25))
    assert one == pytest.approx(expected)
    assert noise.stage_jitter([10e-12] * 4, 1e-15, 0.7, 0.25, 25.0) == pytest.approx(2 * one)
    assert noise.stage_jitter([10e-12], 4e-15, 0.7, 0.25, 25.0) == pytest.approx(one / 2)


# RING NOISE FROM THE SENSITIVITY

def test_ring_coefficients_weigh_white_by_the_square_and_flicker_by_the_mean():
    phases = numpy.arange(16) / 16
    isf = Isf(phases, 1e3 * numpy.sin(2 * numpy.pi * phases) + 200.0)
    white = 1e-24
    tables = [{"n1": (white, 4e-20 * (1 + numpy.cos(2 * numpy.pi * x)) ** 2), "n2": (0.0, 0.0)} for x in phases]
    c_white, c_flicker, _ = noise.ring_coefficients(isf, phases, tables, nodes=8)
    assert c_white == pytest.approx(8 * white * (200.0 ** 2 + 1e6 / 2), rel=1e-9)
    assert c_flicker == pytest.approx(8 * 4e-20 * 200.0 ** 2, rel=1e-9)


def test_ring_coefficients_refuse_tables_that_differ():
    phases = numpy.arange(4) / 4
    isf = Isf(phases, numpy.ones(4))
    tables = [{"a": (1.0, 1.0)}] * 3 + [{"b": (1.0, 1.0)}]
    with pytest.raises(ValueError):
        noise.ring_coefficients(isf, phases, tables)


# NOISE FILES

RAW = """Title: * noise
Date: today
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 6
No. Points: 2
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tonoise_n.x1.nmn1\tvoltage-density
\t2\tonoise_n.x1.nmn1_1overf\tvoltage-density
\t3\tonoise_n.x1.nmn1_id\tvoltage-density
\t4\tonoise_n.x1.nmn1_id\tvoltage-density
\t5\tonoise_spectrum\tvoltage-density
Values:
 0\t1.0e3
\t3.0e-11
\t3.0e-11
\t0.0
\t2.0e-12
\t3.0e-11
 1\t1.0e7
\t2.0e-12
\t3.0e-13
\t0.0
\t2.0e-12
\t2.0e-12
"""


def test_noise_file_gives_white_and_flicker_of_each_device(tmp_path):
    path = tmp_path / "phase.raw"
    path.write_text(RAW)
    frequency, spectra = noise.read_noise_raw(path)
    devices = noise.split_sources(frequency, spectra, 1e7, 1e3)
    assert list(devices) == ["n.x1.nmn1"]
    white, flicker = devices["n.x1.nmn1"]
    assert white == pytest.approx(4e-24)
    assert flicker == pytest.approx(9e-22 * 1e3)


@pytest.mark.parametrize("garble", [("No. Points: 2", "No. Points: 3"), ("\t2.0e-12\n\t2.0e-12\n", "\tnan\n\t2.0e-12\n"),
                                    ("Values:", "Numbers:")])
def test_garbled_noise_file_fails(tmp_path, garble):
    path = tmp_path / "phase.raw"
    path.write_text(RAW.replace(*garble))
    with pytest.raises(ValueError):
        noise.read_noise_raw(path)


def test_missing_noise_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        noise.read_noise_raw(tmp_path / "none.raw")


# IMPULSE SENSITIVITY FROM KICKS

def ring_edges(period, count, kicks, shifts, taps=None):
    taps = numpy.zeros(8) if taps is None else taps
    index = numpy.arange(count)
    times = index * period / 8 + taps[index % 8]
    for kick, shift in zip(kicks, shifts):
        times[times > kick] += shift
    return times, index % 8


def test_kick_shifts_recover_each_step_with_tap_offsets_present():
    period = 200e-12
    kicks = 1e-9 + numpy.arange(5) * 2.05 * period
    shifts = numpy.array([0.3, -0.1, 0.05, 0.2, -0.25]) * 1e-12
    taps = numpy.array([0, 0.2, -0.1, 0.05, 0, -0.2, 0.1, 0.3]) * 1e-12
    times, owners = ring_edges(period, 200, kicks, shifts, taps)
    found, measured = isf_measure.kick_shifts(times, owners, kicks, 0.9 * period, (0.1e-9, kicks[0] - period / 8))
    assert found == pytest.approx(shifts, abs=2e-15)
    assert measured == pytest.approx(period, rel=1e-9)


def test_kick_phases_count_from_the_rising_edge():
    assert isf_measure.kick_phases([0.0, 1.0, 2.0], [0.25, 1.75]) == pytest.approx([0.25, 0.75])
    with pytest.raises(ValueError):
        isf_measure.kick_phases([0.0, 1.0], [1.5])


def test_isf_fit_reproduces_a_smooth_sensitivity():
    phases = numpy.sort(numpy.random.default_rng(2).random(20))
    values = 3 + 2 * numpy.cos(2 * numpy.pi * phases) - numpy.sin(4 * numpy.pi * phases)
    isf = Isf(phases, values)
    grid = numpy.linspace(0, 1, 50, endpoint=False)
    assert isf(grid) == pytest.approx(3 + 2 * numpy.cos(2 * numpy.pi * grid) - numpy.sin(4 * numpy.pi * grid), abs=1e-9)
    assert isf.mean == pytest.approx(3)
    assert isf.rms == pytest.approx(math.sqrt(9 + 2 + 0.5))


# LINEARISED LOOP

def test_proportional_loop_bandwidth_matches_the_first_order_estimate():
    period = 3.2e-9
    loop = LinearLoop(period, gain=1e-4, detector_gain=5e10, kp=0.1, ki=0.0, applied=1.0)
    scale = period * 1e-4 * 5e10 * 0.1
    # Well below the reference rate the loop is first order with a pole at scale / (2 pi T).
    assert loop.closed_loop_bandwidth() == pytest.approx(scale / (2 * math.pi * period), rel=0.05)
    assert loop.crossover() == pytest.approx(scale / (2 * math.pi * period), rel=0.05)
    assert loop.phase_margin() == pytest.approx(90, abs=3)
    assert loop.stable


def test_a_loop_gain_past_the_stability_limit_has_no_bandwidth():
    loop = LinearLoop(3.2e-9, gain=1e-4, detector_gain=5e12, kp=1.0, ki=0.1)
    assert not loop.stable
    with pytest.raises(ValueError):
        loop.crossover()


def test_detector_gain_of_a_gaussian_spread():
    errors = numpy.random.default_rng(1).normal(0.0, 2e-12, 200000)
    assert detector_gain(errors) == pytest.approx(math.sqrt(2 / math.pi) / 2e-12, rel=0.01)


def test_merged_edges_leave_out_the_reset_before_start():
    t = numpy.linspace(0, 2e-9, 20001)
    taps = [0.35 + 0.35 * numpy.sin(2 * numpy.pi * (t / 200e-12 - j / 8)) for j in range(8)]
    taps[3] = numpy.where(t < 0.3e-9, 0.35 + 0.35 * numpy.sin(2 * numpy.pi * t / 37e-12), taps[3])
    with pytest.raises(ValueError):
        isf_measure.merged_edges(t, taps, 0.35)
    times, owners = isf_measure.merged_edges(t, taps, 0.35, start=0.4e-9)
    assert numpy.all(numpy.diff(times) == pytest.approx(25e-12, rel=1e-3))
