from nenfold.model.checks import integer, number

RATIOS = (13, 14, 15, 16)


class Divider:
    """Edges of the divider, counted in oscillator edges from the edge that ends a division period.

    fb reaches the SAFF clock fb_delay after oscillator edge 0 of every period (t1 through divbuf, the chain and
    fbbuf). The second cell's output reaches the logic as cnt after its own oscillator edges, each with its own delay
    through divbuf, the chain and cntbuf, floor(N/4) of them a period.
    """

    def __init__(self, ratio, fb_delay, cnt_edges):
        self.ratio = integer("N", ratio, RATIOS[0], RATIOS[-1])
        self.fb_delay = number("fb delay", fb_delay, positive=True)
        edges = []
        for item in cnt_edges:
            if len(item) != 2:
                raise ValueError(f"cnt edge {item!r} is not (index, delay)")
            edges.append((integer("cnt edge index", item[0], 0, self.ratio - 1), number("cnt delay", item[1], positive=True)))
        edges.sort()
        if len(edges) != self.ratio // 4 or len({index for index, _ in edges}) != len(edges):
            raise ValueError(f"N = {ratio} needs {self.ratio // 4} distinct cnt edges a period, got {len(edges)}")
        self.cnt_edges = edges
        self.cnt_delay = dict(edges)

    @property
    def target(self):
        """Frequency count in a window of 64 reference cycles at lock."""
        return 64 * (self.ratio // 4)

    def next_event(self, edge):
        """The first oscillator edge at or after edge that makes an fb or cnt edge."""
        offset = edge % self.ratio
        marks = sorted({0, *self.cnt_delay})
        for mark in marks:
            if mark >= offset:
                return edge - offset + mark
        return edge - offset + self.ratio

    def events(self, edge):
        """(fb delay or None, cnt delay or None) of oscillator edge number edge."""
        offset = edge % self.ratio
        return (self.fb_delay if offset == 0 else None), self.cnt_delay.get(offset)
