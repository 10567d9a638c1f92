import numpy

from nenfold.model.checks import integer, number

BANDS, COARSE_CODES, FINE_CODES = 8, 16, 64
SEARCH_COARSE, SEARCH_FINE = 8, 32


class DcoTable:
    """Frequency of every (band, coarse, fine) code, interpolated from the measured codes.

    The band near 5 GHz has fine 0 and 63 measured at every coarse code, and fine 31 and 32 at one coarse code,
    which gives the step across the fine carry as a share of the mean fine LSB. At every other coarse code the carry
    takes the same share, and the other fine codes lie on two lines of equal slope either side of it, through the
    measured ends. Every other band has only its search code (coarse 8, fine 32) measured, and takes the shape of the
    measured band scaled to that code.
    """

    def __init__(self, measured, band, carry_coarse, carry_lsb=None):
        self.band = integer("target band", band, 0, BANDS - 1)
        self.carry_coarse = integer("carry coarse", carry_coarse, 0, COARSE_CODES - 1)
        self.measured = {}
        for code, frequency in dict(measured).items():
            code = tuple(code)
            if len(code) != 3:
                raise ValueError(f"code {code!r} is not (band, coarse, fine)")
            key = (integer("band", code[0], 0, BANDS - 1), integer("coarse", code[1], 0, COARSE_CODES - 1),
                   integer("fine", code[2], 0, FINE_CODES - 1))
            self.measured[key] = number(f"frequency of {key}", frequency, positive=True)

        def get(code):
            if code not in self.measured:
                raise KeyError(f"no measured frequency for code {code}")
            return self.measured[code]

        low = numpy.array([get((band, coarse, 0)) for coarse in range(COARSE_CODES)])
        high = numpy.array([get((band, coarse, FINE_CODES - 1)) for coarse in range(COARSE_CODES)])
        if numpy.any(high <= low) or numpy.any(numpy.diff(low) <= 0):
            raise ValueError(f"band {band} frequency does not rise with the coarse and fine codes")
        mean_lsb = (high - low) / (FINE_CODES - 1)
        below, above = get((band, carry_coarse, 31)), get((band, carry_coarse, 32))
        self.carry_measured = (above - below) / mean_lsb[carry_coarse]
        self.carry_lsb = self.carry_measured if carry_lsb is None else number("carry step", carry_lsb)

        # Target band
        fine = numpy.arange(FINE_CODES)
        target = numpy.empty((COARSE_CODES, FINE_CODES))
        for coarse in range(COARSE_CODES):
            carry = self.carry_lsb * mean_lsb[coarse]
            slope = (high[coarse] - low[coarse] - carry) / (FINE_CODES - 2)
            lower, upper = low[coarse] + slope * fine, high[coarse] - slope * (FINE_CODES - 1 - fine)
            if coarse == carry_coarse and carry_lsb is None:
                lower = low[coarse] + (below - low[coarse]) / 31 * fine
                upper = high[coarse] - (high[coarse] - above) / 31 * (FINE_CODES - 1 - fine)
            target[coarse] = numpy.where(fine < 32, lower, upper)

        # Other bands
        reference = get((band, SEARCH_COARSE, SEARCH_FINE))
        self.grid = numpy.empty((BANDS, COARSE_CODES, FINE_CODES))
        for other in range(BANDS):
            self.grid[other] = target * get((other, SEARCH_COARSE, SEARCH_FINE)) / reference
        self.grid[band] = target

    def frequency(self, band, coarse, fine):
        return float(self.grid[band, coarse, fine])

    def lsb(self, band, coarse, fine=SEARCH_FINE):
        """Frequency step of one fine code at this code, away from the carry."""
        fine = min(max(fine, 1), 30) if fine < 32 else min(max(fine, 33), FINE_CODES - 1)
        return float(self.grid[band, coarse, fine] - self.grid[band, coarse, fine - 1])

    def lock_code(self, target, band=None):
        """(band, coarse, fine) with a fractional fine code at which the oscillator runs at target, in the given band
        (the measured band by default), on the coarse code that puts it nearest fine 32."""
        band = self.band if band is None else band
        best = None
        for coarse in range(COARSE_CODES):
            row = self.grid[band, coarse]
            if not row[0] <= target <= row[-1]:
                continue
            index = int(numpy.searchsorted(row, target)) - 1
            index = min(max(index, 0), FINE_CODES - 2)
            fine = index + (target - row[index]) / (row[index + 1] - row[index])
            if best is None or abs(fine - 32) < abs(best[2] - 32):
                best = (band, coarse, fine)
        if best is None:
            raise ValueError(f"{target / 1e9:.4f} GHz lies outside band {band}")
        return best

    def scaled(self, factor):
        """The same table with every frequency multiplied by factor."""
        copy = object.__new__(DcoTable)
        copy.__dict__.update(self.__dict__)
        copy.grid = self.grid * number("factor", factor, positive=True)
        copy.measured = {code: f * factor for code, f in self.measured.items()}
        return copy

    def with_carry(self, carry_lsb):
        """The same measured codes with the step across every fine carry set to carry_lsb mean LSBs."""
        return DcoTable(self.measured, self.band, self.carry_coarse, carry_lsb)


class LocalTable(DcoTable):
    """Frequencies of the fine codes of one (band, coarse) row, measured on the loop deck near the lock code.

    The loop bench measures a few adjacent fine codes where the transistor run will dither. Between two measured
    codes the frequency is interpolated, and past the measured ones it is extended by the mean step of the measured
    codes. Every other row is unknown (not a number), so lock_code can only find the measured row.
    """

    def __init__(self, band, coarse, measured):
        self.band = integer("band", band, 0, BANDS - 1)
        self.carry_coarse = integer("coarse", coarse, 0, COARSE_CODES - 1)
        codes = sorted(dict(measured).items())
        if len(codes) < 2:
            raise ValueError("a local table needs two measured fine codes or more")
        fine = numpy.array([integer("fine", code, 0, FINE_CODES - 1) for code, _ in codes], dtype=float)
        frequency = numpy.array([number(f"frequency of fine {code}", value, positive=True) for code, value in codes])
        if numpy.any(numpy.diff(frequency) <= 0):
            raise ValueError("frequency does not rise with the fine code over the measured codes")
        slope = (frequency[-1] - frequency[0]) / (fine[-1] - fine[0])
        every = numpy.arange(FINE_CODES, dtype=float)
        row = numpy.interp(every, fine, frequency)
        row = numpy.where(every < fine[0], frequency[0] + slope * (every - fine[0]), row)
        row = numpy.where(every > fine[-1], frequency[-1] + slope * (every - fine[-1]), row)
        self.measured = {(self.band, self.carry_coarse, int(code)): value for code, value in zip(fine, frequency)}
        self.carry_measured = self.carry_lsb = None
        self.grid = numpy.full((BANDS, COARSE_CODES, FINE_CODES), numpy.nan)
        self.grid[self.band, self.carry_coarse] = row

    def frequency(self, band, coarse, fine):
        value = float(self.grid[band, coarse, fine])
        if not numpy.isfinite(value):
            raise KeyError(f"code {(band, coarse, fine)} lies outside the measured row {(self.band, self.carry_coarse)}")
        return value

    def lsb(self, band, coarse, fine=SEARCH_FINE):
        fine = min(max(int(fine), 1), FINE_CODES - 1)
        return self.frequency(band, coarse, fine) - self.frequency(band, coarse, fine - 1)

    def with_carry(self, carry_lsb):
        raise ValueError("a local table holds no fine carry")
