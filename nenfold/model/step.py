import numpy

from nenfold.model.checks import number, series

SETTLE_SHARE = 0.25                             # settled once every later error is within a quarter of the step


def _trace(name, errors, period):
    errors = series(name, errors, 3)
    period = number("period", period, positive=True)
    return errors, period


def time_to_zero(errors, period):
    """Time from the step (sample 0) to the first crossing of zero, interpolated between reference cycles.

    errors is the phase error of each reference cycle from the one at the step, where the error jumps to about the
    step's size.
    """
    errors, period = _trace("errors", errors, period)
    sign = numpy.sign(errors[0])
    if sign == 0:
        raise ValueError("the phase error at the step is zero")
    crossed = numpy.flatnonzero(numpy.sign(errors) != sign)
    if crossed.size == 0:
        raise ValueError("the phase error never crosses zero after the step")
    after = crossed[0]
    before = after - 1
    fraction = errors[before] / (errors[before] - errors[after])
    return (before + fraction) * period


def settling_time(errors, period, step):
    """Time from the step to the first reference cycle from which every later phase error lies within SETTLE_SHARE
    of the step's size from zero. An error still outside at the last cycle means the trace is too short."""
    errors, period = _trace("errors", errors, period)
    band = SETTLE_SHARE * abs(number("step", step))
    if band == 0:
        raise ValueError("the step is zero")
    outside = numpy.flatnonzero(numpy.abs(errors) > band)
    if outside.size and outside[-1] == errors.size - 1:
        raise ValueError("the phase error has not settled by the end of the trace")
    return (outside[-1] + 1 if outside.size else 0) * period


def peak_to_peak(errors):
    return float(numpy.ptp(series("errors", errors, 2)))


def step_figures(errors, period, step):
    return {"time_to_zero": time_to_zero(errors, period), "settling_time": settling_time(errors, period, step),
            "peak_to_peak": peak_to_peak(errors)}


def model_error_pct(model, reference, period, step):
    """Largest relative difference, in percent of the reference's figure, between two step responses in time to
    first zero crossing, settling time and peak-to-peak phase error. Both traces start at the step and are cut to
    the shorter one."""
    model = series("model errors", model, 3)
    reference = series("reference errors", reference, 3)
    length = min(model.size, reference.size)
    ours = step_figures(model[:length], period, step)
    theirs = step_figures(reference[:length], period, step)
    worst = 0.0
    for key, value in theirs.items():
        if value == 0:
            raise ValueError(f"the reference's {key} is zero, so no relative difference exists")
        worst = max(worst, abs(ours[key] - value) / abs(value))
    return 100 * worst


# RECOVERY ABOUT THE LOCK POINT

def recovery(errors, step_cycle, cycles):
    """The response to a reference step at step_cycle about the lock point, the mean phase error of the cycles
    before the step. Returns the lock point, the response from the step's cycle on, and the phase recovered cycles
    cycles after the step (response[cycles] - response[0]), which must come back towards the lock point."""
    errors = series("errors", errors, 2)
    if isinstance(step_cycle, bool) or not isinstance(step_cycle, (int, numpy.integer)) or step_cycle < 1:
        raise ValueError(f"step_cycle must be an integer of 1 or more, got {step_cycle!r}")
    if isinstance(cycles, bool) or not isinstance(cycles, (int, numpy.integer)) or cycles < 1:
        raise ValueError(f"cycles must be a positive integer, got {cycles!r}")
    if errors.size < step_cycle + cycles + 1:
        raise ValueError(f"{errors.size} cycles cannot show {cycles} cycles after a step at cycle {step_cycle}")
    lock = float(numpy.mean(errors[:step_cycle]))
    response = errors[step_cycle:] - lock
    recovered = float(response[cycles] - response[0])
    if response[0] == 0 or recovered == 0 or numpy.sign(recovered) == numpy.sign(response[0]):
        raise ValueError(f"the phase moved {recovered * 1e12:+.3f} ps after a jump of {response[0] * 1e12:+.3f} ps, "
                         "not back towards the lock point")
    return {"lock_point": lock, "response": response, "recovered": recovered}


def recovery_error_pct(model, reference, step_cycle, cycles):
    """Relative difference, in percent of the reference's, of the phase recovered cycles cycles after the step,
    each about its own lock point."""
    ours = recovery(model, step_cycle, cycles)["recovered"]
    theirs = recovery(reference, step_cycle, cycles)["recovered"]
    return 100 * abs(ours - theirs) / abs(theirs)



def return_cycle(decisions, step_cycle):
    """The cycle after the first decision past the step's own that turns back (decisions[k] is the decision on the fb
    edge of cycle k), which is the last cycle whose phase error that turn has not moved yet. None when no decision
    turns back."""
    decisions = series("decisions", decisions, 2)
    if isinstance(step_cycle, bool) or not isinstance(step_cycle, (int, numpy.integer)) or step_cycle < 1:
        raise ValueError(f"step_cycle must be an integer of 1 or more, got {step_cycle!r}")
    turns = numpy.flatnonzero(decisions[step_cycle + 1:] != decisions[step_cycle:-1])
    return None if turns.size == 0 else int(step_cycle + 1 + turns[0] + 1)


def passes_back(errors, step_cycle):
    """Whether the response about the lock point changes sign after the step's cycle, that is whether the phase comes
    back through the lock point within the trace."""
    response = recovery_response(errors, step_cycle)
    signs = numpy.sign(response)
    return bool(signs[0] != 0 and numpy.any(signs[1:] == -signs[0]))


def recovery_response(errors, step_cycle):
    """The phase error from the step's cycle on, less the lock point (the mean of the cycles before the step)."""
    errors = series("errors", errors, 3)
    if isinstance(step_cycle, bool) or not isinstance(step_cycle, (int, numpy.integer)) or \
            not 1 <= step_cycle <= errors.size - 2:
        raise ValueError(f"step_cycle must be an integer from 1 to {errors.size - 2}, got {step_cycle!r}")
    return errors[step_cycle:] - float(numpy.mean(errors[:step_cycle]))


def response_error_pct(model, reference, step_cycle, end):
    """Largest difference of two step responses, each about its own lock point, over the cycles from the step's to
    end, in percent of the reference's largest excursion from its lock point over those cycles."""
    model = series("model errors", model, 3)
    reference = series("reference errors", reference, 3)
    if model.size != reference.size:
        raise ValueError(f"{model.size} model cycles against {reference.size} reference cycles")
    if isinstance(end, bool) or not isinstance(end, (int, numpy.integer)) or not step_cycle + 2 <= end < model.size:
        raise ValueError(f"end must be a cycle from {step_cycle + 2} to {model.size - 1}, got {end!r}")
    count = end - step_cycle + 1
    ours = recovery_response(model, step_cycle)[:count]
    theirs = recovery_response(reference, step_cycle)[:count]
    excursion = float(numpy.max(numpy.abs(theirs)))
    if excursion == 0:
        raise ValueError("the reference does not move after the step")
    return float(100 * numpy.max(numpy.abs(ours - theirs)) / excursion)
