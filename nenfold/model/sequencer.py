from dataclasses import dataclass

from nenfold.model.checks import integer

BIAS_SETTLE = 32                                # reference cycles from reset release to the oscillator's release
SEARCH_SETTLE = 4                               # cycles after a code change before the count window opens
WINDOW = 64                                     # count and lock windows, reference cycles
LOCK_SPAN = 2                                   # integral within this many LSBs of its window mean
LOCK_PARTS = 4                                  # both decision signs in every quarter of the window
COUNT_SPAN = 1


class FreqSearch:
    """Binary search of one code on 64-cycle counts, keeping the closer of the two codes about the target at the end.

    Each step tests one code: a count below target keeps the bit. After the last bit, the result and its upper
    neighbour have both been tested unless the result is code 0, and the one whose count is nearer the target wins.
    """

    def __init__(self, bits, target):
        self.bits = integer("bits", bits, 1, 4)
        self.target = target
        self.top = (1 << bits) - 1
        self.code = 1 << (bits - 1)
        self.bit = bits - 1
        self.counts = {}
        self.result = None

    def record(self, count):
        """Count of the code under test; returns the next code to test, or None when the search is done."""
        self.counts[self.code] = count
        if count >= self.target:
            self.code &= ~(1 << self.bit)
        self.bit -= 1
        if self.bit >= 0:
            self.code |= 1 << self.bit
            return self.code
        low = self.code
        candidates = [code for code in (low, low + 1) if code in self.counts]
        self.result = min(candidates, key=lambda code: (abs(self.counts[code] - self.target), code)) if candidates else low
        return None

    @property
    def out_of_range(self):
        return self.result in (0, self.top)


@dataclass
class LockWindow:
    """Samples of one lock window: the integral weight, the decisions and the code limit of every cycle."""
    weights: list
    decisions: list
    at_limit: bool = False


class LockDetect:
    """Lock when, over one 64-cycle window, the integral stays within 2 LSB of its mean, both decision signs appear
    in every 16-cycle quarter, no code sits at its limit, and the count of the window is within 1 of target."""

    def __init__(self, target):
        self.target = target
        self.window = LockWindow([], [])
        self.locked = False

    def sample(self, weight, decision, at_limit):
        self.window.weights.append(weight)
        self.window.decisions.append(decision)
        self.window.at_limit |= at_limit

    def close(self, count):
        """End of a window with the window's count; returns the lock flag."""
        window, self.window = self.window, LockWindow([], [])
        if len(window.weights) != WINDOW:
            raise ValueError(f"a lock window of {len(window.weights)} cycles, not {WINDOW}")
        mean = sum(window.weights) / WINDOW
        steady = max(window.weights) <= mean + LOCK_SPAN and min(window.weights) >= mean - LOCK_SPAN
        part = WINDOW // LOCK_PARTS
        quarters = [window.decisions[k * part:(k + 1) * part] for k in range(LOCK_PARTS)]
        both = all(1 in quarter and -1 in quarter for quarter in quarters)
        counted = abs(count - self.target) <= COUNT_SPAN
        if steady and both and counted and not window.at_limit:
            self.locked = True
        return self.locked
