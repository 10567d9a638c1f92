from dataclasses import dataclass

from nenfold.model.checks import integer

FRACTION = 8                                    # fractional bits of the integral and of x
ONE = 1 << FRACTION
FINE_TOP = 63
CARRY = 32 * ONE                                # fine units a carry moves the integral
CARRY_TOP = 62 * ONE                            # carry up at 62 less the proportional term
CARRY_BOTTOM = ONE                              # carry down below 1 plus the proportional term
COARSE_TOP = 15
KP_SHIFT = 2                                    # the RTL's kp fields count quarter LSBs
PROPORTIONAL_TOP = 14 * ONE                     # larger terms read as 14 LSB, so a carry never lands past the other
BLEND_FRACTION = 10                             # bits of the blend, the share of slots on the code before a carry
BLEND_ONE = 1 << BLEND_FRACTION
RAMP_TOP = BLEND_FRACTION
HEADROOM = 7 * ONE                              # carry points move in by this much in a gear that blends
PAUSE_RUN = 4                                   # equal decisions in a row that hold the blend where it is


@dataclass(frozen=True)
class Gear:
    kp: int                                     # proportional term in units of 2^-kp_shift fine LSB
    ki_shift: int                               # integral step of 2^-ki_shift fine LSB; None holds the integral
    kp_shift: int = KP_SHIFT
    latency: int = 0                            # extra reference cycles before a decision is applied
    ramp: int = 0                               # a carry moves the cnt slots to the new coarse code over 2^ramp cycles

    def __post_init__(self):
        integer("kp", self.kp, 0, 63)
        integer("kp_shift", self.kp_shift, 0, 4)
        integer("latency", self.latency, 0, 1)
        integer("ramp", self.ramp, 0, RAMP_TOP)
        if self.ki_shift is not None:
            integer("ki_shift", self.ki_shift, 0, FRACTION)

    @property
    def proportional(self):
        """Proportional term in units of 2^-FRACTION fine LSB."""
        return min(self.kp << (FRACTION - self.kp_shift), PROPORTIONAL_TOP)

    @property
    def kp_lsb(self):
        return self.proportional / ONE

    @property
    def step(self):
        return 0 if self.ki_shift is None else ONE >> self.ki_shift

    @property
    def ramp_step(self):
        return BLEND_ONE >> self.ramp

    @property
    def headroom(self):
        return HEADROOM if self.ramp else 0


def shift_schedule(acquisition, tracking):
    """Gears of a stepped shift from acquisition to tracking: each step halves kp (not below the tracking kp) and
    adds one to ki_shift (not past the tracking ki_shift), as the sequencer does, until the gear is the tracking
    gear's. The steps keep the acquisition gear's latency. The tracking gear itself is not in the list."""
    if acquisition.kp_shift != tracking.kp_shift:
        raise ValueError("a stepped shift needs both gears in the same kp unit")
    if acquisition.ki_shift is None or tracking.ki_shift is None:
        raise ValueError("a stepped shift needs an integral step in both gears")
    steps = []
    kp, ki_shift = acquisition.kp, acquisition.ki_shift
    while True:
        kp = max(kp >> 1, tracking.kp) if kp > tracking.kp else tracking.kp
        ki_shift = ki_shift + 1 if ki_shift < tracking.ki_shift else tracking.ki_shift
        if (kp, ki_shift) == (tracking.kp, tracking.ki_shift):
            return steps
        steps.append(Gear(kp, ki_shift, tracking.kp_shift, acquisition.latency))


class PiFilter:
    """Bang-bang PI filter on the rising reference edge, in fixed point with FRACTION fractional bits, as
    pi_filter.sv computes it.

    integral and x are held in units of 2^-FRACTION fine LSB. x is the integral plus the proportional term, which
    the modulator turns into fine codes over the slots of the next reference cycle. The integral carries into coarse
    when it comes within the proportional term of either end of the fine range, so x stays inside 1 to 62 and the
    modulator never clips it. previous is the decision read on the last edge, which a gear with latency applies.

    A carry moves the integral by 32 fine LSB, while the coarse step it stands for differs from that by a few LSB
    and by the mismatch of the coarse bits it changes. So in a gear with a ramp the carry does not switch every cnt
    slot at once. blend is the share of the slots (in 2^-BLEND_FRACTION) that still take the code before the carry,
    with coarse less direction and fine 32 LSB further on; it falls by 2^-ramp a cycle, so the difference reaches
    the oscillator as a ramp that the integral can follow. The ramp holds on every edge that ends a run of PAUSE_RUN
    equal decisions, because such a run means that the integral is not keeping up, so a carry error larger than the
    integral's rate over the ramp is followed more slowly instead of running away. Such a gear carries HEADROOM
    further in from either end, so the old code's fine word holds while the integral moves by up to that much; past
    it the word clips at 0 or 63.
    """

    def __init__(self, band, coarse, integral, gear, previous=0):
        self.band = integer("band", band, 0, 7)
        self.coarse = integer("coarse", coarse, 0, COARSE_TOP)
        self.integral = integer("integral", integral, 0, 64 * ONE - 1)
        self.gear = gear
        self.x = self.integral
        self.previous = int(bool(previous))
        self.blend = 0
        self.direction = 0
        self.last = 0                           # last decision applied, and how many in a row
        self.run = 0

    def load(self, band, coarse, integral, up):
        """An edge on which the filter does not run: band, coarse and the integral load, x = integral, and no carry
        is in progress."""
        self.band = integer("band", band, 0, 7)
        self.coarse = integer("coarse", coarse, 0, COARSE_TOP)
        self.integral = self.x = integer("integral", integral, 0, 64 * ONE - 1)
        self.previous = int(bool(up))
        self.blend = self.direction = 0
        self.last = self.run = 0

    def update(self, up):
        """One rising reference edge with the retimed decision up (1: fb was late, speed up); returns the decision
        applied."""
        applied = self.previous if self.gear.latency else int(bool(up))
        self.previous = int(bool(up))
        d = 1 if applied else -1
        self.run = min(self.run + 1, PAUSE_RUN) if d == self.last else 1
        self.last = d
        proportional = self.gear.proportional
        integral = self.integral + d * self.gear.step

        # CARRY AND SATURATION
        direction = 0
        top = CARRY_TOP - proportional - self.gear.headroom
        bottom = CARRY_BOTTOM + proportional + self.gear.headroom
        if integral >= top:
            if self.coarse < COARSE_TOP:
                direction = 1
            else:
                integral = top - 1
        elif integral < bottom:
            if self.coarse > 0:
                direction = -1
            else:
                integral = bottom

        # BLEND
        if direction:
            integral -= direction * CARRY
            self.coarse += direction
            self.direction = direction
            self.blend = BLEND_ONE - self.gear.ramp_step
        elif self.run < PAUSE_RUN:
            self.blend = max(self.blend - self.gear.ramp_step, 0)

        self.integral = integral
        self.x = integral + d * proportional
        return d

    @property
    def at_limit(self):
        return self.coarse in (0, COARSE_TOP)

    @property
    def code(self):
        """Integral code of the lock detector: coarse * 32 + floor(integral)."""
        return self.coarse * 32 + (self.integral >> FRACTION)

    @property
    def weight(self):
        """Integral as coarse * 32 + fine, in fine LSBs, continuous across a carry."""
        return self.coarse * 32 + self.integral / ONE


class Modulator:
    """First-order delta-sigma on the count clock: {bit, acc} = acc + xf, fine = clamp(xi + bit, 0, 63)."""

    def __init__(self, accumulator=0):
        self.accumulator = integer("modulator accumulator", accumulator, 0, ONE - 1)

    def bit(self, fraction, bits=FRACTION):
        total = self.accumulator + fraction
        bit, self.accumulator = total >> bits, total & ((1 << bits) - 1)
        return bit

    def step(self, x):
        whole, fraction = x >> FRACTION, x & (ONE - 1)
        return min(max(whole + self.bit(fraction), 0), FINE_TOP)


SLOT = 4                                        # oscillator periods of a cnt slot, but the last at N = 13 to 15


def slot_length(ratio, index):
    """Oscillator periods of cnt slot index of a reference cycle, counted from the first cnt edge after the
    reference edge: the second 2/3 cell gives 4, 4 and N - 8 periods at N = 13 to 15, and four of 4 at N = 16."""
    last = ratio // 4 - 1
    integer("slot index", index, 0, last)
    return ratio - SLOT * last if index == last else SLOT


class Blender:
    """First-order delta-sigma over the cnt slots, weighted by each slot's length, so that the share of time on the
    code before a carry is blend / 2^BLEND_FRACTION at every N. error is the time owed to that code, in
    2^-BLEND_FRACTION oscillator periods; a slot takes the old code when that brings the debt nearest zero."""

    def __init__(self, error=0):
        self.error = int(error)

    def bit(self, blend, length):
        self.error += blend * length
        if 2 * self.error >= BLEND_ONE * length:
            self.error -= BLEND_ONE * length
            return 1
        return 0


def slot_code(coarse, fine, old, direction):
    """Coarse and fine codes of a cnt slot: the new codes, or on a slot that the blend gives to the code before the
    carry, coarse less direction and fine 32 LSB further on."""
    if not old:
        return coarse, fine
    return coarse - direction, min(max(fine + direction * (CARRY >> FRACTION), 0), FINE_TOP)
