from dataclasses import dataclass, field

from nenfold.model.checks import integer, number

TRIM_TOP = 127
MIDDLE = 64
ORDER = (1, 0, 2)                               # ck180, ck90, ck270, as select
HALF_NEIGHBOUR = (1, 0, 1)                      # trim moved for the half-code trial of each select


def decision(error, offset, chop):
    """Phase-error detector: 1 when the first pulse (ck0 to ck90 rising) is the longer, with the comparator's offset.

    error is the first pulse less the second, offset the comparator's input offset in the same unit. Chop swaps the
    comparator's inputs and the logic inverts its output, so the offset changes sign and the error does not.
    """
    error, offset = number("error", error), number("offset", offset)
    return int((error - offset if chop else error + offset) > 0)


@dataclass
class Calibration:
    """Outcome of quad_cal: final trims (ck90, ck180, ck270), flags, rounds run, reference cycles from the start
    edge to the edge that sets done, and every trial as (select, chop, trims shown)."""
    codes: list
    fail_range: bool
    fail_rounds: bool
    rounds: int
    cycles: int
    trials: list = field(default_factory=list)
    searches: list = field(default_factory=list)    # (select, trims held at its start, code applied, half codes)


def half_trial(codes, select, position):
    """Trims shown for a trial at a position in half codes. An odd position lowers the half-code neighbour by one
    code, which moves the crossing of the trim under search by half a code; a neighbour at 0 is raised instead,
    with the trim under search one code higher."""
    shown = list(codes)
    shown[select] = position >> 1
    if position & 1:
        neighbour = HALF_NEIGHBOUR[select]
        if codes[neighbour] == 0:
            shown[neighbour] = 1
            shown[select] = min(shown[select] + 1, TRIM_TOP)
        else:
            shown[neighbour] = codes[neighbour] - 1
    return shown


def correction(residuals):
    """Code steps of the joint solve from the residuals of the last round, in quarter codes (ck90, ck180, ck270).

    The detector balances adjacent intervals, so residual r of each search is half the discrete Laplacian of the
    trims' errors. Its inverse, scaled by two, gives the errors: (3, 2, 1), (2, 4, 2) and (1, 2, 3) over 2 times
    r. Each step is rounded to whole codes, half a code up.
    """
    r90, r180, r270 = residuals
    return [(3 * r90 + 2 * r180 + r270 + 4) >> 3, (r90 + 2 * r180 + r270 + 2) >> 2, (r90 + 2 * r180 + 3 * r270 + 4) >> 3]


def calibrate(pin, codes=(MIDDLE, MIDDLE, MIDDLE), wait=4, max_rounds=10):
    """Mirror of rtl/quad_cal.sv, trial by trial.

    pin(select, chop, trims) is the detector's output for the trims shown (ck90, ck180, ck270), high when the
    middle phase is late with chop low; the logic inverts it with chop high. Each search is a binary search in half
    codes, eight trials in each chop state, and applies the rounded mean of the two; a round searches ck180, ck90
    and ck270. When a round moves no code, the calibration fails if a search of that round never saw the sign
    change, and otherwise adds the joint solve of the round's residuals to the trims.
    """
    codes = [integer("trim", code, 0, TRIM_TOP) for code in codes]
    wait = integer("wait", wait, 0, 15) or 1
    limit = integer("round limit", max_rounds, 0, 15) or 1
    residuals = [0, 0, 0]
    trials = []
    searches = []
    rounds = 0
    while True:
        rounds += 1
        moved = clamped = False
        for select in ORDER:
            previous = codes[select]
            held = list(codes)
            halves = []
            for chop in (0, 1):
                result = 0
                for bit in range(7, -1, -1):
                    position = result | (1 << bit)
                    shown = half_trial(codes, select, position)
                    trials.append((select, chop, tuple(shown)))
                    if not (int(bool(pin(select, chop, tuple(shown)))) ^ chop):
                        result = position
                halves.append(result)
            total = halves[0] + halves[1] + 3
            codes[select] = min(total >> 2, TRIM_TOP)
            residuals[select] = (total & 3) - 2
            moved = moved or codes[select] != previous
            clamped = clamped or any(half in (0, 255) for half in halves)
            searches.append((select, tuple(held), codes[select], tuple(halves)))
        cycles = len(trials) * (wait + 1)
        if not moved:
            if not clamped:
                codes = [min(max(code + step, 0), TRIM_TOP) for code, step in zip(codes, correction(residuals))]
            return Calibration(codes, clamped, False, rounds, cycles + 1, trials, searches)
        if rounds >= limit:
            return Calibration(codes, False, True, rounds, cycles + 1, trials, searches)
