import numpy

from nenfold.model.checks import integer, number

BANDS, COARSE_CODES, FINE_CODES = 8, 16, 64
SEARCH_COARSE, SEARCH_FINE = 8, 32
CARRY_CODES = (23, 55)                          # a carry joins fine 55 of coarse c and fine 23 of c + 1


def boundary_kind(coarse):
    """Coarse bits below the one that a carry from coarse to coarse + 1 sets, which it clears (its trailing ones)."""
    coarse = integer("coarse", coarse, 0, COARSE_CODES - 2)
    kind = 0
    while coarse & 1:
        kind, coarse = kind + 1, coarse >> 1
    return kind


class DcoTable:
    """Frequency of every (band, coarse, fine) code, interpolated from the measured codes.

    The band near 5 GHz has two fine codes measured at every coarse code, one at or below 31 and one at or above 32
    (fine 0 and 63, or the codes 23 and 55 that a carry joins), and fine 31 and 32 at one coarse code, which gives
    the step across the fine carry as a share of the mean fine LSB. At every other coarse code the carry takes the
    same share, and the other fine codes lie on two lines of equal slope either side of it, through the measured
    codes. Every other band has only its search code (coarse 8, fine 32) measured, and takes the shape of the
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

        # ANCHORS
        self.anchors = anchors = []
        for coarse in range(COARSE_CODES):
            codes = sorted(fine for b, c, fine in self.measured if (b, c) == (band, coarse) and
                           not (coarse == carry_coarse and fine in (31, 32)) and
                           (c, fine) != (SEARCH_COARSE, SEARCH_FINE))
            if len(codes) < 2:
                raise KeyError(f"coarse {coarse} of band {band} has {len(codes)} measured fine codes, not two")
            if len(codes) != 2 or not codes[0] <= 31 < 32 <= codes[1]:
                raise ValueError(f"coarse {coarse} of band {band} needs one measured fine code at or below 31 and "
                                 f"one at or above 32, has {codes}")
            anchors.append(tuple(codes))
        low = numpy.array([get((band, coarse, anchors[coarse][0])) for coarse in range(COARSE_CODES)])
        high = numpy.array([get((band, coarse, anchors[coarse][1])) for coarse in range(COARSE_CODES)])
        span = numpy.array([top - bottom for bottom, top in anchors], dtype=float)
        if numpy.any(high <= low) or numpy.any(numpy.diff(low) <= 0):
            raise ValueError(f"band {band} frequency does not rise with the coarse and fine codes")
        mean_lsb = (high - low) / span
        below, above = get((band, carry_coarse, 31)), get((band, carry_coarse, 32))
        self.carry_measured = (above - below) / mean_lsb[carry_coarse]
        self.carry_lsb = self.carry_measured if carry_lsb is None else number("carry step", carry_lsb)

        # TARGET BAND
        fine = numpy.arange(FINE_CODES)
        target = numpy.empty((COARSE_CODES, FINE_CODES))
        for coarse in range(COARSE_CODES):
            bottom, top = anchors[coarse]
            carry = self.carry_lsb * mean_lsb[coarse]
            slope = (high[coarse] - low[coarse] - carry) / (span[coarse] - 1)
            lower, upper = low[coarse] + slope * (fine - bottom), high[coarse] - slope * (top - fine)
            if coarse == carry_coarse and carry_lsb is None:
                lower = low[coarse] + (below - low[coarse]) / (31 - bottom) * (fine - bottom) if bottom < 31 else \
                    below + slope * (fine - 31)
                upper = high[coarse] - (high[coarse] - above) / (top - 32) * (top - fine) if top > 32 else \
                    above + slope * (fine - 32)
            target[coarse] = numpy.where(fine < 32, lower, upper)

        # OTHER BANDS
        reference = get((band, SEARCH_COARSE, SEARCH_FINE)) if (band, SEARCH_COARSE, SEARCH_FINE) in self.measured \
            else target[SEARCH_COARSE, SEARCH_FINE]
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

    # COARSE CARRY

    def carry_errors(self):
        """For each boundary from coarse c to c + 1 of the measured band, the frequency step of a carry, from fine 55
        of c to fine 23 of c + 1, in fine LSBs of c: the coarse step less the 32 LSBs that the carry takes from the
        integral."""
        low, high = CARRY_CODES
        row = self.grid[self.band]
        return numpy.array([(row[c + 1, low] - row[c, high]) / self.lsb(self.band, c, high)
                            for c in range(COARSE_CODES - 1)])

    def with_carry_errors(self, errors):
        """The same table with each coarse row scaled so that the carry from coarse c to c + 1 has errors[c] LSBs;
        the row of the carry coarse keeps its frequencies."""
        errors = numpy.asarray(errors, dtype=float)
        if errors.shape != (COARSE_CODES - 1,) or not numpy.all(numpy.isfinite(errors)):
            raise ValueError(f"{COARSE_CODES - 1} carry errors are needed, got {errors!r}")
        low, high = CARRY_CODES
        row = self.grid[self.band]
        lsb = [self.lsb(self.band, c, high) for c in range(COARSE_CODES - 1)]
        factor = numpy.ones(COARSE_CODES)
        for c in range(self.carry_coarse, COARSE_CODES - 1):
            factor[c + 1] = factor[c] * (row[c, high] + errors[c] * lsb[c]) / row[c + 1, low]
        for c in range(self.carry_coarse - 1, -1, -1):
            factor[c] = factor[c + 1] * row[c + 1, low] / (row[c, high] + errors[c] * lsb[c])
        copy = object.__new__(type(self))
        copy.__dict__.update(self.__dict__)
        copy.grid = self.grid * factor[None, :, None]
        return copy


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


def seed_carry_errors(table, boundaries):
    """Carry error of every boundary under one mismatch seed. boundaries holds, for one boundary of each kind,
    [c, f(c, 55), f(c + 1, 23)] measured under the seed. Each boundary takes the table's own error plus the seed's
    departure from the table at the measured boundary of its kind, so the mismatch of the coarse bits that a carry
    changes follows the carry."""
    nominal = table.carry_errors()
    departures = {}
    for entry in boundaries:
        if len(entry) != 3:
            raise ValueError(f"boundary {entry!r} is not [coarse, f(c, 55), f(c + 1, 23)]")
        coarse = integer("boundary", entry[0], 0, COARSE_CODES - 2)
        high, low = (number("frequency", value, positive=True) for value in entry[1:])
        kind = boundary_kind(coarse)
        if kind in departures:
            raise ValueError(f"two measured boundaries of kind {kind}")
        departures[kind] = (low - high) / table.lsb(table.band, coarse, CARRY_CODES[1]) - nominal[coarse]
    if sorted(departures) != [0, 1, 2, 3]:
        raise ValueError(f"boundaries of kinds {sorted(departures)} measured, all four are needed")
    return numpy.array([nominal[c] + departures[boundary_kind(c)] for c in range(COARSE_CODES - 1)])
