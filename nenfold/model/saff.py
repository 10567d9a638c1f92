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
        """1 when fb came late, with the nearest earlier ref rising edge at rise and the reference period."""
        moment = fb_time - self.offset - rise
        phase = moment % period
        level = 1 if phase < period / 2 else 0
        if self.random_window:
            distance = min(phase, abs(phase - period / 2), period - phase)
            if distance < self.window / 2:
                return int(self.rng.integers(2))
        return level
