from nenfold.model.checks import integer

BIAS_SETTLE = 32                                # reference cycles from reset release to the oscillator's release
SEARCH_STEP = 68                                # cycles from a trial code to its decision
COUNT_OPEN = 3                                  # the count window opens this many edges after the trial code
WINDOW = 64                                     # count and lock windows, reference cycles
COUNT_LAG = 2                                   # a count sample on edge k holds the cnt edges before edge k - 2
LOCK_SPAN = 2                                   # integral within this many LSBs of its window mean
LOCK_PART = 16                                  # both decision signs in every part of this many cycles
COUNT_SPAN = 1


class FreqSearch:
    """Binary search of one code on 64-cycle counts, as freq_search.sv does it.

    A trial at or below target (count error <= 0) raises the lower bound. After the last bit the lower bound and
    the code above it are the neighbours, and the one whose count error is smaller in magnitude wins, the lower on a
    tie. Code 0 is never a trial, so when every trial was above target one more step measures it. A search whose
    every count fell on one side of the target is pinned.
    """

    def __init__(self, bits, target):
        self.bits = integer("bits", bits, 1, 4)
        self.target = target
        self.top = (1 << bits) - 1
        self.code = 1 << (bits - 1)
        self.bit = bits - 1
        self.lower, self.lower_error = 0, None
        self.upper_error = None
        self.bottom = False
        self.counts = {}
        self.result = None
        self.pinned = False

    def record(self, count):
        """Count of the code under test; returns the next code to test, or None when the search is done."""
        self.counts[self.code] = count
        error = count - self.target
        if error <= 0:
            self.lower, self.lower_error = self.code, error
        else:
            self.upper_error = error
        if self.bit > 0 and not self.bottom:
            self.bit -= 1
            self.code = self.lower | (1 << self.bit)
            return self.code
        if self.lower_error is None and not self.bottom:
            self.bottom = True
            self.code = 0
            return self.code
        self.pinned = self.lower_error is None or self.upper_error is None
        self.result = self.lower
        if not self.pinned and self.upper_error < -self.lower_error:
            self.result = self.lower + 1
        return None

    @property
    def out_of_range(self):
        return self.pinned


class LockDetect:
    """Lock detector of lock_detect.sv, sampled on every rising edge of the tracking gear.

    Each window of 64 samples passes when the integral code stays within 2 LSB of the window mean (tested exactly as
    64 max <= sum + 64 span and sum <= 64 min + 64 span), both decision signs appear in every 16-cycle part, and no
    code sits at its limit. Lock is registered on the edge after the last window passed and the last count was
    within 1 of target, with no code at its limit.
    """

    def __init__(self, target):
        self.target = target
        self.samples = []
        self.steady = False
        self.count_ok = False
        self.locked = False

    def count(self, value):
        self.count_ok = abs(value - self.target) <= COUNT_SPAN

    def edge(self, integral_code, up, at_limit):
        """One rising edge with the integral code (coarse * 32 + floor(I)), the decision read and the code limit
        before the edge's update; returns the lock flag after the edge."""
        locked_next = self.locked or (self.steady and self.count_ok and not at_limit)
        self.samples.append((integral_code, up, at_limit))
        if len(self.samples) == WINDOW:
            codes = [sample[0] for sample in self.samples]
            total = sum(codes)
            span = WINDOW * LOCK_SPAN
            within = WINDOW * max(codes) <= total + span and total <= WINDOW * min(codes) + span
            parts = [self.samples[start:start + LOCK_PART] for start in range(0, WINDOW, LOCK_PART)]
            both = all(any(sample[1] for sample in part) and not all(sample[1] for sample in part) for part in parts)
            limited = any(sample[2] for sample in self.samples)
            self.steady = within and both and not limited
            self.samples = []
        self.locked = locked_next
        return self.locked
