from nenfold.model.checks import integer, number

TRIM_TOP = 127


def decision(error, offset, chop):
    """Phase-error detector: 1 when the first pulse (ck0 to ck90 rising) is the longer, with the comparator's offset.

    error is the first pulse less the second, offset the comparator's input offset in the same unit. Chop swaps the
    comparator's inputs and the logic inverts its output, so the offset changes sign and the error does not.
    """
    error, offset = number("error", error), number("offset", offset)
    return int((error - offset if chop else error + offset) > 0)


def search(error_of_code, offset, chop, top=TRIM_TOP):
    """Binary search of a trim code for the detector's flip in one chop state. A higher code delays the phase,
    which lengthens the first pulse. Returns the code and whether the decision ever changed over the range."""
    top = integer("trim top", top, 1)
    low, high = 0, top
    seen = set()
    while low < high:
        middle = (low + high) // 2
        choice = decision(error_of_code(middle), offset, chop)
        seen.add(choice)
        if choice:
            high = middle
        else:
            low = middle + 1
    return low, len(seen) == 2


def chop_mean_search(error_of_code, offset, top=TRIM_TOP):
    """Search in both chop states and take the mean code, which cancels the offset; the flag is False when the
    decision never changed in a chop state (calibration failed)."""
    plain, plain_flipped = search(error_of_code, offset, False, top)
    chopped, chopped_flipped = search(error_of_code, offset, True, top)
    return (plain + chopped + 1) // 2, plain_flipped and chopped_flipped
