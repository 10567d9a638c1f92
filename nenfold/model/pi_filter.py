from dataclasses import dataclass

from nenfold.model.checks import integer

FRACTION = 8                                    # fractional bits of the integral and of x
ONE = 1 << FRACTION
FINE_TOP = 63
CARRY_HIGH, CARRY_LOW = 61, 1                   # integer part of the integral kept inside 1 to 61
COARSE_TOP = 15


@dataclass
class Gear:
    kp: int                                     # proportional term in units of 2^-kp_shift fine LSB
    ki_shift: int                               # integral step of 2^-ki_shift fine LSB; None holds the integral
    kp_shift: int = 1                           # 1: kp in half LSBs, 2: in quarter LSBs

    def __post_init__(self):
        integer("kp", self.kp, 0, 63)
        integer("kp_shift", self.kp_shift, 0, 4)
        if self.ki_shift is not None:
            integer("ki_shift", self.ki_shift, 0, FRACTION)

    @property
    def proportional(self):
        """Proportional term in units of 2^-FRACTION fine LSB."""
        return self.kp << (FRACTION - self.kp_shift)

    @property
    def kp_lsb(self):
        return self.kp / (1 << self.kp_shift)

    @property
    def step(self):
        return 0 if self.ki_shift is None else ONE >> self.ki_shift


class PiFilter:
    """Bang-bang PI filter on the rising reference edge, in fixed point with FRACTION fractional bits.

    integral and x are held in units of 2^-FRACTION fine LSB. x is the integral plus the proportional term, which
    the modulator turns into fine codes over the slots of the next reference cycle.
    """

    def __init__(self, band, coarse, integral, gear):
        self.band = integer("band", band, 0, 7)
        self.coarse = integer("coarse", coarse, 0, COARSE_TOP)
        self.integral = integer("integral", integral, CARRY_LOW * ONE, (CARRY_HIGH + 1) * ONE - 1)
        self.gear = gear
        self.x = self.integral

    def update(self, up):
        """One rising reference edge with the retimed decision up (1: fb was late, speed up)."""
        d = 1 if up else -1
        integral = self.integral + d * self.gear.step

        # CARRY AND SATURATION
        if integral >> FRACTION > CARRY_HIGH:
            if self.coarse < COARSE_TOP:
                integral -= 32 * ONE
                self.coarse += 1
            else:
                integral = (CARRY_HIGH + 1) * ONE - 1
        elif integral >> FRACTION < CARRY_LOW:
            if self.coarse > 0:
                integral += 32 * ONE
                self.coarse -= 1
            else:
                integral = CARRY_LOW * ONE

        self.integral = integral
        self.x = integral + d * self.gear.proportional
        return d

    @property
    def at_limit(self):
        return self.coarse in (0, COARSE_TOP)

    @property
    def weight(self):
        """Integral as coarse * 32 + fine, in fine LSBs, continuous across a carry."""
        return self.coarse * 32 + self.integral / ONE


class Modulator:
    """First-order delta-sigma on the count clock: {bit, acc} = acc + xf, fine = clamp(xi + bit, 0, 63)."""

    def __init__(self, accumulator=0):
        self.accumulator = integer("modulator accumulator", accumulator, 0, ONE - 1)

    def step(self, x):
        whole, fraction = x >> FRACTION, x & (ONE - 1)
        total = self.accumulator + fraction
        bit, self.accumulator = total >> FRACTION, total & (ONE - 1)
        return min(max(whole + bit, 0), FINE_TOP)
