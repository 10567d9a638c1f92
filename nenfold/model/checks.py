import math

import numpy


def number(name, value, low=None, high=None, positive=False):
    """A finite float, optionally inside [low, high] or above zero; anything else raises ValueError."""
    if isinstance(value, bool):
        raise ValueError(f"{name} is a truth value, not a number")
    try:
        result = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(result):
        raise ValueError(f"{name} is not finite: {value!r}")
    if positive and result <= 0:
        raise ValueError(f"{name} must be above zero, got {result}")
    if low is not None and result < low or high is not None and result > high:
        raise ValueError(f"{name} = {result} lies outside {low} to {high}")
    return result


def integer(name, value, low=None, high=None):
    if isinstance(value, bool) or not isinstance(value, (int, numpy.integer)):
        raise ValueError(f"{name} is not an integer: {value!r}")
    if low is not None and value < low or high is not None and value > high:
        raise ValueError(f"{name} = {value} lies outside {low} to {high}")
    return int(value)


def series(name, values, minimum=1):
    try:
        array = numpy.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1 or array.size < minimum:
        raise ValueError(f"{name} needs at least {minimum} values in one dimension, got shape {array.shape}")
    if not numpy.all(numpy.isfinite(array)):
        raise ValueError(f"{name} holds a value that is not finite")
    return array


def ascending(name, array):
    if numpy.any(numpy.diff(array) <= 0):
        raise ValueError(f"{name} is not strictly increasing")
    return array
