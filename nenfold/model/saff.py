from nenfold.model.checks import number


class Saff:
    """StrongARM detector clocked by fb, sampling ref, with its retime flop on the falling reference edge.

    The decision is up (fb late) when ref is already high at the fb edge less the threshold. The threshold depends
    on the last decision, as measured in the loop's setup: after a down decision it is the flip from the early side,
    offset + hysteresis / 2, and after an up decision the flip from the late side, offset - hysteresis / 2. Every
    decision measured resolved long before the retime flop captures it, so by default a decision follows the sign
    exactly. With random_window set, a decision whose distance to a ref edge, past the threshold, is inside half the
    measured window is drawn at random instead.
    """

    def __init__(self, offset, hysteresis, window, clk_q, retime_clk_q, random_window=False, rng=None, last=0):
        self.offset = number("SAFF offset", offset)
        self.hysteresis = number("SAFF hysteresis", hysteresis)
        self.window = number("SAFF window", window, low=0)
        self.clk_q = number("SAFF clock to q", clk_q, positive=True)
        self.retime_clk_q = number("retime clock to q", retime_clk_q, positive=True)
        self.random_window = bool(random_window)
        if self.random_window and rng is None:
            raise ValueError("a random window needs a seeded generator")
        self.rng = rng
        self.last = last

    @property
    def last(self):
        return self._last

    @last.setter
    def last(self, decision):
        if decision not in (0, 1) or isinstance(decision, bool):
            raise ValueError(f"the last decision must be 0 or 1, got {decision!r}")
        self._last = int(decision)

    @property
    def threshold(self):
        """fb less ref at which the next decision flips: the flip from the side of the last decision."""
        return self.offset + (0.5 if self._last == 0 else -0.5) * self.hysteresis

    def decide(self, fb_time, rise, period):
        """1 when fb came late, with the last ref rising edge at or before the threshold-corrected fb edge at rise and
        the reference period: ref is high for half a period after each rise. The time since that rise is not taken
        modulo the period, because after a reference step the next rise comes later than one period on."""
        moment = fb_time - self.threshold - rise
        if moment < 0:
            raise ValueError("the reference rise comes after the fb edge it is compared with")
        decision = 1 if moment < period / 2 else 0
        if self.random_window:
            distance = min(moment, abs(moment - period / 2), abs(period - moment))
            if distance < self.window / 2:
                decision = int(self.rng.integers(2))
        self.last = decision
        return decision
