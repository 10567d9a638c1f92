"""Decision sequences that put the lock detector's inputs exactly at a rule's span, or just past it."""

UP, DOWN = 1, 0


def heights(decisions):
    """Integral samples of a walk in steps of one LSB from 0: sample k is the height before decision k applies."""
    samples, height = [], 0
    for decision in decisions:
        samples.append(height)
        height += 1 if decision else -1
    return samples, height


def span_margin(samples, span):
    """W max - sum - W span over one window; the detector's high-side test passes when it is at most 0."""
    window = len(samples)
    return window * max(samples) - sum(samples) - window * span


def both_signs(decisions, part):
    return all(UP in decisions[start:start + part] and DOWN in decisions[start:start + part]
               for start in range(0, len(decisions), part))


def alternate(count, first=UP):
    return [first if index % 2 == 0 else 1 - first for index in range(count)]


def span_walk(window, span, part, excess):
    """Decisions of one lock window whose samples rise in a single spike with W max - sum - W span = excess.

    The walk alternates up and down about 0 and 1, climbs to the spike's height, swings between the top two heights
    for a plateau, comes back down and alternates again, so every part of the window sees both signs and the walk
    ends where the alternation can carry on. A one-LSB walk keeps the parity of the sum, so excess must be even.
    """
    if excess % 2:
        raise ValueError("a walk in one-LSB steps moves the sum by two at a time")
    for height in range(1, part // 2):
        for plateau in range(window // 2):
            for start in range(0, window - 2 * height - 2 * plateau + 1, 2):
                decisions = alternate(start) + [UP] * height + alternate(2 * plateau, DOWN) + [DOWN] * height
                decisions += alternate(window - len(decisions))
                samples, _ = heights(decisions)
                if span_margin(samples, span) == excess and both_signs(decisions, part):
                    return decisions
    raise ValueError(f"no single-spike walk of {window} samples sits {excess} past a span of {span}")


def mirrored(decisions):
    return [1 - decision for decision in decisions]


def limit_run(make_filter, toward, wanted, longest=1024):
    """Decisions that hold the filter's code at its limit for exactly wanted consecutive samples, then leave it.

    make_filter returns a fresh copy of the filter in its present state, with a step of one LSB or less. The walk
    takes some decisions toward the limit and then turns back until a sample shows the limit released. The
    samples are taken before each decision applies, as the lock detector samples at_limit. Returns the decisions
    and the index of the last sample at the limit.
    """
    if make_filter().at_limit:
        raise ValueError("the filter already sits at its limit")
    for first in range(1, longest):
        pi = make_filter()
        decisions, run, last = [], 0, None
        while len(decisions) < first + longest:
            if pi.at_limit:
                run += 1
                last = len(decisions)
            elif run:
                break
            if len(decisions) == first and not run:
                break
            decision = toward if len(decisions) < first else 1 - toward
            decisions.append(decision)
            pi.update(decision)
        if run == wanted:
            return decisions, last
        if run > wanted:
            break
    raise ValueError(f"no walk holds the limit for exactly {wanted} samples")
