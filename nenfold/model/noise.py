import math
from pathlib import Path

import numpy

from nenfold.model.checks import number, series

BOLTZMANN = 1.380649e-23
FLICKER_SUFFIX = "_1overf"


# NGSPICE NOISE FILES

def read_noise_raw(path):
    """Frequency and the noise density of every named source in an ASCII raw file of ngspice's noise spectra.

    Returns (frequency, {name: density in units per root hertz}); sources that ngspice names twice are summed in
    power, since one of each such pair is zero in the BSIM-CMG model.
    """
    path = Path(path)
    if not path.exists():
        raise FileNotFoundError(f"no noise file {path}")
    lines = path.read_text().split("\n")
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        first = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise ValueError(f"{path} is not an ASCII raw file of noise spectra") from None
    names = [lines[first + k].split()[1].lower() for k in range(count)]
    if names[0] != "frequency":
        raise ValueError(f"{path}: the first vector is {names[0]}, not frequency")
    numbers = []
    for line in lines[values_at:]:
        words = line.split()
        numbers.append(words[-1] if words else None)
    numbers = [float(word) for word in numbers if word is not None]
    if len(numbers) != count * points:
        raise ValueError(f"{path}: {len(numbers)} values for {count} vectors of {points} points")
    table = numpy.array(numbers).reshape(points, count)
    if not numpy.all(numpy.isfinite(table)):
        raise ValueError(f"{path} holds a value that is not finite")
    spectra = {}
    for index, name in enumerate(names[1:], start=1):
        spectra[name] = numpy.sqrt(spectra.get(name, 0.0) ** 2 + table[:, index] ** 2)
    return table[:, 0], spectra


def split_sources(frequency, spectra, white_at, flicker_at):
    """White density (A^2/Hz) of every device and flicker coefficient (A^2, density K/f) of every device.

    A device's sources are the vectors onoise_DEVICE_SOURCE, and its flicker source is 1overf. Device totals
    (onoise_DEVICE), resistors and the whole-output spectrum carry no underscore after the device name and are
    left out.
    """
    frequency = series("frequency", frequency, 2)
    white_index = int(numpy.argmin(numpy.abs(numpy.log(frequency / white_at))))
    flicker_index = int(numpy.argmin(numpy.abs(numpy.log(frequency / flicker_at))))
    devices = {}
    for name, density in spectra.items():
        if not name.startswith("onoise_") or name == "onoise_spectrum":
            continue
        device, _, source = name[len("onoise_"):].rpartition("_")
        if not device:
            continue
        white, flicker = devices.get(device, (0.0, 0.0))
        if "_" + source == FLICKER_SUFFIX:
            flicker += density[flicker_index] ** 2 * frequency[flicker_index]
        else:
            white += density[white_index] ** 2
        devices[device] = (white, flicker)

    if not devices:
        raise ValueError("no device noise sources in the spectra")
    return devices


# RING NOISE

def ring_coefficients(isf, phases, devices_by_phase, nodes=8):
    """Timing-rate noise of the ring, c_white (1/Hz) and c_flicker (dimensionless), density c_white + c_flicker / f.

    isf gives the delay per charge injected into one node against its phase, devices_by_phase the white density
    and flicker coefficient of every device's current into that node at each frozen phase. Every node of the ring
    sees the same waveforms a fraction of a period apart, so one node stands for all. White sources are weighted
    by the square of the sensitivity over the cycle. A flicker source is slow, so it acts through its mean
    sensitivity over the cycle, weighted by how its own noise amplitude follows the bias.
    """
    phases = series("phases", phases, 4)
    if len(devices_by_phase) != phases.size:
        raise ValueError(f"{phases.size} phases and {len(devices_by_phase)} noise tables")
    sensitivity = isf(phases)
    names = set(devices_by_phase[0])
    if not names or any(set(table) != names for table in devices_by_phase):
        raise ValueError("the noise tables do not name the same devices at every phase")
    white = numpy.array([sum(value[0] for value in table.values()) for table in devices_by_phase])
    c_white = nodes * float(numpy.mean(sensitivity ** 2 * white))
    c_flicker = 0.0
    for name in names:
        amplitude = numpy.sqrt([table[name][1] for table in devices_by_phase])
        c_flicker += float(numpy.mean(sensitivity * amplitude)) ** 2
    return c_white, nodes * c_flicker, white


def supply_coefficients(sensitivity, white, flicker):
    """Timing-rate noise from a current into the ring supply node, whose delay per charge is sensitivity."""
    sensitivity = number("supply sensitivity", sensitivity)
    return sensitivity ** 2 * number("white density", white, low=0), sensitivity ** 2 * number("flicker", flicker, low=0)


def stage_jitter(delays, capacitance, vdd, overdrive, temperature, gamma=1.5):
    """Rms timing noise of a chain of switching stages, from the channel noise of each driver over its own edge.

    A stage that charges capacitance by half the supply in its delay integrates 4kT gamma gm of white current noise
    over that time, which gives sigma^2 = 8 kT gamma delay^2 / (C vdd overdrive) with gm = 2 I / overdrive.
    """
    delays = series("stage delays", delays)
    if numpy.any(delays <= 0):
        raise ValueError("stage delays must be above zero")
    kelvin = number("temperature", temperature, low=-273.15) + 273.15
    factor = 8 * BOLTZMANN * kelvin * number("gamma", gamma, positive=True) / (
        number("capacitance", capacitance, positive=True) * number("vdd", vdd, positive=True)
        * number("overdrive", overdrive, positive=True))
    return float(numpy.sqrt(numpy.sum(delays ** 2) * factor))


# PHASE NOISE AND JITTER

def timing_psd(frequency, c_white, c_flicker):
    """One-sided PSD (s^2/Hz) of the free-running oscillator's timing error."""
    frequency = series("frequency", frequency)
    if numpy.any(frequency <= 0):
        raise ValueError("frequencies must be above zero")
    return (c_white + c_flicker / frequency) / (2 * numpy.pi * frequency) ** 2


def phase_noise_dbc(frequency, timing, carrier):
    """Single-sideband phase noise in dBc/Hz from a one-sided timing PSD at the given carrier frequency."""
    return 10 * numpy.log10(0.5 * (2 * numpy.pi * carrier) ** 2 * numpy.asarray(timing, dtype=float))


def integrate_rms(frequency, psd, low, high, points=2000):
    """Rms of a one-sided PSD between low and high, on a log grid interpolated in log-log."""
    frequency = series("frequency", frequency, 2)
    psd = series("psd", psd, frequency.size)
    if psd.size != frequency.size or numpy.any(numpy.diff(frequency) <= 0) or numpy.any(psd < 0):
        raise ValueError("the PSD needs rising frequencies and values that are not negative")
    low, high = number("low", low, positive=True), number("high", high, positive=True)
    if not frequency[0] <= low < high <= frequency[-1]:
        raise ValueError(f"the band {low:g} to {high:g} Hz lies outside the PSD")
    grid = numpy.geomspace(low, high, points)
    values = numpy.exp(numpy.interp(numpy.log(grid), numpy.log(frequency), numpy.log(numpy.maximum(psd, 1e-300))))
    return float(math.sqrt(numpy.trapezoid(values, grid)))


def period_jitter(c_white, period):
    """Rms of each oscillator period's own white timing noise."""
    return math.sqrt(number("c_white", c_white, low=0) * number("period", period, positive=True) / 2)


# NOISE SEQUENCES

def flicker_sequence(count, interval, c_flicker, rng):
    """count samples, interval apart, of a slow timing rate (s/s) whose one-sided PSD is c_flicker / f."""
    if count < 2:
        raise ValueError("a flicker sequence needs at least two samples")
    bins = numpy.fft.rfftfreq(count, interval)
    spectrum = numpy.zeros(bins.size, dtype=complex)
    density = c_flicker / bins[1:]
    amplitude = count * numpy.sqrt(density * (bins[1] - bins[0]) / 2)
    spectrum[1:] = amplitude * (rng.standard_normal(bins.size - 1) + 1j * rng.standard_normal(bins.size - 1)) / math.sqrt(2)
    if count % 2 == 0:
        spectrum[-1] = spectrum[-1].real
    return numpy.fft.irfft(spectrum, count)
