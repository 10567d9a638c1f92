from nenfold.model.checks import number


class Saff:
    """StrongARM detector clocked by fb, sampling ref, with its retime flop on the falling reference edge.

    The decision is the level of ref at the fb edge less the offset: up (fb late) when ref is already high. Every
    decision the SAFF bench measured had the right sign about the offset and resolved long before the retime flop
    captures it, so by default a decision follows the sign exactly. With random_window set, a decision whose
    offset-corrected distance to a ref edge is inside half the measured window is drawn at random instead.
    """

    def __init__(self, offset, window, clk_q, retime_clk_q, random_window=False, rng=None):
        self.offset = number("SAFF offset", offset)
        self.window = number("SAFF window", window, low=0)
        self.clk_q = number("SAFF clock to q", clk_q, positive=True)
        self.retime_clk_q = number("retime clock to q", retime_clk_q, positive=True)
        self.random_window = bool(random_window)
        if self.random_window and rng is None:
            raise ValueError("a random window needs a seeded generator")
        self.rng = rng

    def decide(self, fb_time, rise, period):
        """1 when fb came late, with the last ref rising edge at or before the offset-corrected fb edge at rise and
        the reference period: ref is high for half a period after each rise. The time since that rise is not taken
        modulo the period, because after a reference step the next rise comes later than one period on."""
        moment = fb_time - self.offset - rise
        if moment < 0:
            raise ValueError("the reference rise comes after the fb edge it is compared with")
        level = 1 if moment < period / 2 else 0
        if self.random_window:
            distance = min(moment, abs(moment - period / 2), abs(period - moment))
            if distance < self.window / 2:
                return int(self.rng.integers(2))
        return level
