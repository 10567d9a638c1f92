import dataclasses
import math

import numpy

from nenfold import measure
from nenfold.model import linear, noise
from nenfold.model.checks import number
from nenfold.model.loop import F_REF, Crossing, Loop, State
from nenfold.model import pi_filter
from nenfold.model.pi_filter import ONE, Gear

GRID = 16                                       # lock-code fractions of the 1/16 grid
DJ_CYCLES, DJ_SKIP = 640, 320                   # noiseless runs: cycles run, cycles left out before the window
NOISY_CYCLES, NOISY_SKIP = 4096, 256
STEP = 16e-12


# LOCK STATE

def lock_state(figures, ratio, period=1 / F_REF, phase_error=0.0):
    """State at the lock code of the measured band for N times the reference, with its fraction in the integral."""
    band, coarse, fine = figures.dco.lock_code(ratio / period)
    return State(band, coarse, float(fine), 0, phase_error)


def at_fraction(figures, ratio, fraction, whole=None, period=1 / F_REF):
    """Figures whose oscillator is scaled so that the lock code is whole + fraction, on the lock code's coarse code
    (whole defaults to the lock code's own integer part), and the state at that code."""
    band, coarse, fine = figures.dco.lock_code(ratio / period)
    whole = int(math.floor(fine)) if whole is None else whole
    low, high = figures.dco.frequency(band, coarse, whole), figures.dco.frequency(band, coarse, whole + 1)
    factor = ratio / period / (low + fraction * (high - low))
    return figures.with_dco(figures.dco.scaled(factor)), State(band, coarse, whole + fraction, 0, 0.0)


# DETERMINISTIC JITTER

def dj(figures, ratio, gears, crossing, state, period=1 / F_REF, cycles=DJ_CYCLES, skip=DJ_SKIP):
    """Peak-to-peak TIE of the delivered clock against T_ref / N in a noiseless run from state."""
    loop = Loop(figures, ratio, gears, crossing, None, 0, period, record=True)
    trace = loop.track(state, cycles)
    edges = trace.clock_edges
    window = edges[(edges >= trace.times[skip]) & (edges < trace.times[-1])]
    return measure.tie_pp(window, period / ratio)


def dj_sweep(figures, ratio, gears, crossing, fractions, whole=None, period=1 / F_REF):
    """DJ at each lock-code fraction."""
    found = []
    for fraction in fractions:
        scaled, state = at_fraction(figures, ratio, fraction, whole, period)
        found.append(dj(scaled, ratio, gears, crossing, state, period))
    return numpy.array(found)


def dj_grid(figures, ratio, gears, crossing=None, period=1 / F_REF):
    """The worst fraction on the 1/16 grid and the DJ at each grid fraction."""
    fractions = numpy.arange(GRID) / GRID
    values = dj_sweep(figures, ratio, gears, crossing or Crossing(), fractions, None, period)
    return float(fractions[int(numpy.argmax(values))]), dict(zip(fractions.tolist(), values.tolist()))


# LINEARISED LOOP AND RANDOM JITTER

def applied_share(figures, ratio, crossing, frequency, period=1 / F_REF):
    """Share of the fb period in which the x registered at its start is already in force, in lock (ref on fb)."""
    delay = figures.code_delay
    if crossing.clock == "ref":
        return 1 - delay / period
    divider = figures.divider(ratio)
    reference = divider.fb_delay
    marks = sorted(index / frequency + cnt_delay + turn * ratio / frequency
                   for turn in range(3) for index, cnt_delay in divider.cnt_edges)
    usable = [mark for mark in marks if mark >= reference + crossing.setup]
    use = usable[crossing.first_use - 1]
    share = 1 - (use + delay - reference) / period
    if not 0 < share <= 1:
        raise ValueError(f"a new x takes effect {share:.3f} of a period after the reference edge")
    return share


def noisy_errors(figures, ratio, gears, crossing, gear, period=1 / F_REF, seed=1, cycles=NOISY_CYCLES):
    """Phase errors of a run with every noise source on, from the lock code, in the given gear."""
    loop = Loop(figures, ratio, gears, crossing, figures.noise, seed, period)
    trace = loop.track(lock_state(figures, ratio, period), cycles, gear)
    return trace.phase_errors[NOISY_SKIP:]


def linear_loop(figures, ratio, gear, crossing, errors, period=1 / F_REF):
    band, coarse, fine = figures.dco.lock_code(ratio / period)
    frequency = ratio / period
    gain = figures.dco.lsb(band, coarse, int(fine)) / frequency
    return linear.LinearLoop(period, gain, linear.detector_gain(errors), gear.kp_lsb, gear.step / ONE,
                             applied_share(figures, ratio, crossing, frequency, period), gear.latency)


def random_jitter(figures, loop, ratio, period=1 / F_REF, points=400):
    """Rms timing noise of the delivered clock from 100 kHz to 156 MHz, by source and in all, with the PSDs."""
    frequency = numpy.geomspace(linear.RJ_LOW / 2, 0.5 / period, points)
    sources = figures.noise.sources
    psd = {}
    for name in ("ring", "supply"):
        psd[name] = noise.timing_psd(frequency, sources[f"{name}_white"], sources[f"{name}_flicker"]) * \
            numpy.abs(loop.error(frequency)) ** 2
    detector = math.hypot(figures.noise.fb_jitter, figures.noise.ref_jitter)
    rest = linear.output_psd(loop, frequency, numpy.zeros(points), detector, figures.noise.clock_jitter, ratio / period)
    psd["detector"], psd["clock"] = rest["detector"], rest["clock"]
    total = sum(psd.values())
    rms = {name: noise.integrate_rms(frequency, value, linear.RJ_LOW, linear.RJ_HIGH) for name, value in psd.items()}
    rms["total"] = noise.integrate_rms(frequency, total, linear.RJ_LOW, linear.RJ_HIGH)
    return rms, frequency, psd


# COLD START

def lock_time(figures, ratio, gears, crossing, start_phase, divider_phase, seed, period=1 / F_REF, max_cycles=1600):
    """Seconds from reset release to lock, None when lock did not come within max_cycles, and the trace."""
    loop = Loop(figures, ratio, gears, crossing, figures.noise, seed, period)
    trace = loop.cold_start(start_phase, divider_phase, max_cycles)
    return (None if trace.lock_cycle is None else trace.lock_cycle * period), trace


# COARSE CARRY

CARRY_RATE = 2.0 ** -10                         # fine LSB a reference cycle, the slow drift through a carry
CARRY_INSIDE = 0.15                             # LSB inside the carry point at the start
CARRY_SKIP = 64                                 # cycles into the limit cycle before the window
CARRY_AFTER = 320                               # cycles past the blend's length after the carry


def carry_run(figures, ratio, gears, crossing, coarse, direction, period=1 / F_REF, rate=CARRY_RATE):
    """Peak-to-peak TIE of the delivered clock against T_ref / N through one first crossing of the boundary from
    coarse to coarse + 1, up (direction 1) or down (-1). The noiseless run starts in the tracking gear CARRY_INSIDE
    LSB inside the carry point, with no carry before it, and the oscillator slows (or speeds up) by rate fine LSB a
    cycle, so the loop carries after about a hundred cycles; the window starts CARRY_SKIP cycles in and ends
    CARRY_AFTER cycles after the blend. Returns the TIE and the cycle of the carry."""
    gear = gears.tracking
    band = figures.dco.band
    if direction > 0:
        start, integral = coarse, (pi_filter.CARRY_TOP - gear.proportional - gear.headroom) / ONE - CARRY_INSIDE
    else:
        start, integral = coarse + 1, (pi_filter.CARRY_BOTTOM + gear.proportional + gear.headroom) / ONE + CARRY_INSIDE
    whole = int(math.floor(integral))
    low, high = figures.dco.frequency(band, start, whole), figures.dco.frequency(band, start, whole + 1)
    frequency = low + (integral - whole) * (high - low)
    scaled = figures.with_dco(figures.dco.scaled(ratio / period / frequency))
    share = (high - low) / frequency
    cycles = 2 * CARRY_SKIP + (1 << gear.ramp) + CARRY_AFTER

    def drift(moment):
        return direction * rate * share * moment / period

    loop = Loop(scaled, ratio, gears, crossing, None, 0, period, record=True, drift=drift)
    trace = loop.track(State(band, start, integral, 0, 0.0), cycles)
    coarses = numpy.array([entry[1] for entry in trace.starts])
    moved = numpy.flatnonzero(coarses != start)
    if moved.size == 0 or coarses[moved[0]] != start + direction:
        raise ValueError(f"no carry {'up' if direction > 0 else 'down'} from coarse {start} within {cycles} cycles")
    edges = trace.clock_edges
    window = edges[(edges >= trace.times[CARRY_SKIP]) & (edges < trace.times[-1])]
    return measure.tie_pp(window, period / ratio), int(moved[0])


def carry_sweep(figures, ratio, gears, crossing, errors, period=1 / F_REF):
    """TIE through a first crossing of every boundary in both directions, with the carry errors given (one a
    boundary, in LSBs), as an array [boundary, direction up and down]."""
    table = figures.with_dco(figures.dco.with_carry_errors(errors))
    found = numpy.empty((len(errors), 2))
    for coarse in range(len(errors)):
        for column, direction in enumerate((1, -1)):
            found[coarse, column] = carry_run(table, ratio, gears, crossing, coarse, direction, period)[0]
    return found


def carry_tolerance(figures, ratio, gears, crossing, limit, coarse, errors, period=1 / F_REF):
    """The largest carry error e of the list (ascending, positive) for which every error of e or less in size, of
    either sign, keeps the TIE through the boundary at coarse, in both directions, under limit. Returns the
    tolerance (0 when the first fails) and the worst TIE at each error, keyed by the signed error."""
    found = {}
    tolerance = 0.0
    for size in errors:
        for error in (-size, size):
            table = figures.with_dco(figures.dco.with_carry_errors(numpy.full(15, error)))
            found[float(error)] = max(carry_run(table, ratio, gears, crossing, coarse, direction, period)[0]
                                      for direction in (1, -1))
        if max(found[-size], found[size]) >= limit:
            break
        tolerance = float(size)
    return tolerance, found


def judged_errors(errors):
    """The carry errors a kind is judged at by the plan's rule for mismatch figures: the smaller of the lowest seed
    and the mean less 3 sigma, and the larger of the highest seed and the mean plus 3 sigma (sample sigma). Returns
    ((low, "seed" or "3sigma"), (high, "seed" or "3sigma"))."""
    errors = numpy.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < 2 or not numpy.all(numpy.isfinite(errors)):
        raise ValueError(f"two finite carry errors or more are needed, got {errors!r}")
    mean, sigma = float(errors.mean()), float(errors.std(ddof=1))
    low = (float(errors.min()), "seed") if errors.min() <= mean - 3 * sigma else (mean - 3 * sigma, "3sigma")
    high = (float(errors.max()), "seed") if errors.max() >= mean + 3 * sigma else (mean + 3 * sigma, "3sigma")
    return low, high


def carry_cases(figures, ratios, gears, crossing, cases, period=1 / F_REF):
    """TIE through a first crossing, both ways, of each case (boundary, carry error in LSB) at each N, on the table
    with that boundary's error set and the others as measured. Returns {(ratio, case index, direction): TIE}."""
    found = {}
    for index, (boundary, error) in enumerate(cases):
        errors = figures.dco.carry_errors()
        errors[boundary] = number("carry error", error)
        table = figures.with_dco(figures.dco.with_carry_errors(errors))
        for ratio in ratios:
            for direction in (1, -1):
                found[(ratio, index, direction)] = carry_run(table, ratio, gears, crossing, boundary, direction,
                                                             period)[0]
    return found


# STEP RESPONSE

def step_response(figures, ratio, gears, state, period, crossing=None, step=STEP, before=8, after=24, noise_on=False,
                  seed=1):
    """Phase error (fb less ref at the SAFF, seconds) of every reference cycle of a run from state in the tracking
    gear, with the reference moved later by step at cycle before; the step's cycle is index before."""
    loop = Loop(figures, ratio, gears, crossing or Crossing(), figures.noise if noise_on else None, seed,
                number("period", period, positive=True))
    trace = loop.track(state, before + after, None, step, before)
    return trace.phase_errors



# START OF THE TRANSISTOR RUN

PATTERN_LONGEST = 32
PATTERN_TOLERANCE = 0.05e-12                    # repeat of the phase error over a whole pattern in the tail


def limit_cycle_entry(errors, decisions, tolerance, tail=64):
    """(first cycle, pattern) of a noiseless trace that ends in a periodic limit cycle: the pattern is the shortest
    period of the decisions and phase errors over the last tail cycles, and the first cycle is the earliest from
    which every phase error lies within tolerance of the same point of that pattern. (None, None) when the tail is
    not periodic with a pattern of PATTERN_LONGEST cycles or fewer."""
    errors = numpy.asarray(errors, dtype=float)
    decisions = numpy.asarray(decisions)
    if errors.size != decisions.size or errors.size < 2 * tail:
        raise ValueError(f"need two equal traces of {2 * tail} cycles or more")
    n = errors.size
    for pattern in range(1, PATTERN_LONGEST + 1):
        span = slice(n - tail, n - pattern)
        later = slice(n - tail + pattern, n)
        if numpy.array_equal(decisions[span], decisions[later]) and \
                numpy.all(numpy.abs(errors[span] - errors[later]) <= PATTERN_TOLERANCE):
            break
    else:
        return None, None
    orbit = errors[n - pattern:]
    first = n - tail
    while first > 0 and abs(errors[first - 1] - orbit[(first - 1 - (n - pattern)) % pattern]) <= tolerance:
        first -= 1
    return first, pattern


# STATES IN THE LIMIT CYCLE

HOLD = Gear(0, None)                            # an edge on which the filter loads and does not run


def run_from(figures, ratio, gears, crossing, state, period, cycles, gear=None, offsets=(), step=0.0, step_cycle=None,
             drift=None):
    """A noiseless trace from state, with the delivered clock recorded, and the oscillator's rate error drift(t)
    where one is given (t from reference edge 0)."""
    loop = Loop(figures, ratio, gears, crossing or Crossing(), None, 0, number("period", period, positive=True),
                record=True, drift=drift)
    return loop.track(state, cycles, gear, step, step_cycle, offsets)


def edge_state(figures, ratio, gears, crossing, state, period, drift=None):
    """A state that Loop.track takes in so that reference edge 0 finds exactly state's phase error and modulator
    accumulator. track releases the oscillator about a divider period before edge 0, and the cnt edges on the way
    move both. The accumulator is mended first, because the modulator's bits move the phase."""
    probe = run_from(figures, ratio, gears, crossing, state, period, 2, HOLD, drift=drift)
    accumulator = (2 * state.accumulator - probe.starts[0][3]) % ONE
    mended = dataclasses.replace(state, accumulator=accumulator)
    probe = run_from(figures, ratio, gears, crossing, mended, period, 2, HOLD, drift=drift)
    moved = probe.phase_errors[0] - state.phase_error
    return dataclasses.replace(mended, phase_error=state.phase_error - moved)


def limit_cycle_states(figures, ratio, gears, crossing, period, phase_error, tolerance, cycles=DJ_CYCLES):
    """A noiseless run from the lock code that ends in its limit cycle. Returns the trace, the pattern's length,
    the first cycle in the limit cycle and whether the pattern repeats exactly.

    A pattern that repeats within PATTERN_LONGEST cycles is the trace's own, entered where limit_cycle_entry finds.
    Unequal fine steps about the lock code can mix runs of unequal length into a pattern of a hundred cycles or
    more; the pattern is then twice the longest run of one decision in the tail (one swing up and one down), and
    the limit cycle is taken to start after DJ_SKIP cycles."""
    state = lock_state(figures, ratio, period, phase_error)
    trace = run_from(figures, ratio, gears, crossing, state, period, cycles)
    decisions = numpy.asarray(trace.decisions)
    entry, pattern = limit_cycle_entry(trace.phase_errors, decisions, tolerance)
    if pattern is not None:
        return trace, pattern, entry, True
    return trace, local_pattern(decisions[DJ_SKIP:]), DJ_SKIP, False


def local_pattern(decisions):
    """Twice the longest run of equal decisions."""
    decisions = numpy.asarray(decisions)
    if decisions.ndim != 1 or decisions.size < 2:
        raise ValueError("need two decisions or more")
    changes = numpy.flatnonzero(decisions[1:] != decisions[:-1]) + 1
    if changes.size < 2:
        raise ValueError("the decisions reverse fewer than twice, so they hold no swing")
    bounds = numpy.concatenate([[0], changes, [decisions.size]])
    runs = numpy.diff(bounds)[1:-1]
    return int(2 * runs.max())


def state_at(trace, cycle):
    """The state that reference edge cycle of a trace found, before its update."""
    band, coarse, integral, accumulator = trace.starts[cycle]
    return State(band, coarse, integral / ONE, accumulator, float(trace.phase_errors[cycle]),
                 1 if trace.decisions[cycle] > 0 else 0, trace.decisions[cycle - 1] if cycle else 0)
