"""The loop bench: the loop decks of benches/loop.py at this corner, judged, and the model from the same states on the
same reference patterns (python3 benches/pll.py loop)."""
import contextlib
import dataclasses
import io
import json
import math
import pickle
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy

from nenfold import loop_measure, measure, spice
from nenfold.model import step, study
from nenfold.model.dco import LocalTable
from nenfold.model.divider import Divider
from nenfold.model.figures import Figures
from nenfold.model.loop import State
import loop
import model_blocks
import pll_settings as settings

GRID = study.GRID
ENTRY_TOLERANCE = 0.3e-12                       # the model's trace counts as in its limit cycle within this
START_MARGIN = 0.3e-12                          # first decisions at least this far from the threshold
RUNS = ("limit", "alternation", "step")
# The first decision's edge comes right after the TRACK write, and the filter still loads the presets on it, so the
# transistor run's cnt slots take the bare preset integral until cycle 0's own x crosses.
START_APPLIED = 0


def report(name, value, digits=4):
    settings.report(name, value, digits)


def note(text):
    settings.note(text)


def ps(value):
    return "none" if value is None else f"{value * 1e12:+.3f}"


# DETECTOR AND MODEL FIGURES

def detector(saff):
    """Threshold (fb less ref at which the decision flips) from each side and the hysteresis, from the SAFF measured
    in the loop's setup. A missing figure raises KeyError."""
    return {"offset": float(saff["offset"]), "hysteresis": float(saff["hysteresis"]),
            "from_early": float(saff["flip_from_early"]), "from_late": float(saff["flip_from_late"]),
            "window": float(saff["window"])}


def loop_figures(table, alignment, raw, corner, vdd):
    """The model's figures on the loop deck's own oscillator row, code delay and the measured SAFF and divider."""
    entry = raw["divider"]["16"]
    divider = Divider(16, entry["fb_delay"], entry["cnt_edges"])
    return Figures(table, alignment["code_delay"], raw["saff"], {16: divider}, None, corner, vdd)


def fit_table(fit, period, lock):
    """The comparison model's oscillator: the fit's fine LSB about the loop deck's lock code at this reference
    period, so that the deck only places the start."""
    band, coarse, fine = lock
    whole = int(math.floor(fine))
    codes = range(max(whole - 8, 0), min(whole + 9, 63) + 1)
    return LocalTable(band, coarse, {code: loop.N / period + (code - fine) * fit["lsb_hz"] for code in codes})


def cnt_after_fb(raw):
    """Delay from fb at the SAFF to the next cnt edge at the logic, from the divider's measurement at N = 16."""
    entry = raw["divider"]["16"]
    frequency = loop.F_TARGET
    delays = [(index / frequency + delay - entry["fb_delay"]) % (loop.N / frequency) for index, delay in
              entry["cnt_edges"]]
    return float(min(delays))


def grid_period(table, lock):
    """Reference period that puts the lock code on the nearest point of the 1/16 grid, moved by at most
    MAX_PERIOD_MOVE, and the lock code that results."""
    band, coarse, fine = lock
    whole = int(math.floor(fine))
    target = whole + round((fine - whole) * GRID) / GRID
    low = int(math.floor(target))
    f_grid = table.frequency(band, coarse, low) + (target - low) * (table.frequency(band, coarse, low + 1) -
                                                                    table.frequency(band, coarse, low))
    move = (loop.N / f_grid - loop.PERIOD) / loop.PERIOD
    move = min(max(move, -loop.MAX_PERIOD_MOVE), loop.MAX_PERIOD_MOVE)
    period = loop.PERIOD * (1 + move)
    return period, move, table.lock_code(loop.N / period)


def model_run(figures, state, period, cycles, offsets=(), drift=None, gears=settings.GEARS):
    """The model from a state that edge 0 finds, on the reference pattern of offsets, with the ring's drift after
    its release where one is given."""
    entered = study.edge_state(figures, loop.N, gears, settings.CROSSING, state, period, drift)
    return study.run_from(figures, loop.N, gears, settings.CROSSING, entered, period, cycles, offsets=offsets,
                          drift=drift)


def fb_decisions(trace):
    """The decision on each fb edge of a trace, read on the next reference edge (+1: fb late)."""
    return numpy.where(numpy.asarray(trace.decisions[1:]) > 0, 1, -1)


# START IN THE LIMIT CYCLE

def candidates(trace, entry, pattern, threshold):
    """Edges of the model's limit cycle from which a transistor run can start: the decisions read there and on the
    next edge are both fb early, so the fb edges before the first decision, which see ref low, leave the detector
    as the model has it. Each with its margin below the threshold approached from the early side."""
    decisions = numpy.asarray(trace.decisions)
    errors = trace.phase_errors
    found = []
    for cycle in range(max(entry, 1), decisions.size - 3 * pattern):
        if decisions[cycle] < 0 and decisions[cycle + 1] < 0:
            found.append((cycle, threshold["from_early"] - errors[cycle]))
    return [(cycle, margin) for cycle, margin in found if margin > 0]


def first_reversal(trace, cycle):
    """The first index j of a run started at cycle whose decision on the fb edge differs from index j - 1's."""
    decisions = fb_decisions(trace)[cycle:]
    changed = numpy.flatnonzero(decisions[1:] != decisions[:-1])
    return int(changed[0]) + 1 if changed.size else None


def alternation_amplitude(trace, entry, threshold):
    """A: the limit cycle's peak-to-peak phase error, the detector's hysteresis and window, and a margin."""
    errors = trace.phase_errors[entry:]
    return float(numpy.ptp(errors) + abs(threshold["hysteresis"]) + threshold["window"] + loop.ALTERNATION_MARGIN)


def plans(trace, entry, pattern, threshold, alternation):
    """The start cycle, length and reference offsets of each transistor run."""
    found = candidates(trace, entry, pattern, threshold)
    if not found:
        raise loop.BenchError("the model's limit cycle has no edge to start from with fb early on two decisions")
    widest = max(found, key=lambda item: item[1])[0]
    # The limit-cycle run wants its first reversal early, so that a window of one pattern from cycle 1 holds three.
    early = [(cycle, margin) for cycle, margin in found
             if first_reversal(trace, cycle) in (2, 3) and margin >= START_MARGIN]
    limit = max(early, key=lambda item: (-first_reversal(trace, item[0]), item[1]))[0] if early else widest
    limit_cycles = pattern + loop.LIMIT_EXTRA
    signs = [-1 if k % 2 == 0 else 1 for k in range(loop.ALTERNATION_CYCLES + 1)]
    return {"limit": {"cycle": limit, "cycles": limit_cycles, "offsets": [0.0] * (limit_cycles + 1)},
            "alternation": {"cycle": widest, "cycles": loop.ALTERNATION_CYCLES,
                            "offsets": [sign * alternation for sign in signs]},
            "step": {"cycle": widest, "cycles": loop.STEP_CYCLES,
                     "offsets": [0.0] * (loop.STEP_CYCLES + 1)}}


def place_step(figures, state, period, plan, threshold):
    """The step plan with its reference step (negative: earlier) from STEP_CYCLE on: as much as puts fb STEP_PAST late
    of the threshold from the early side on that cycle, in the model from the run's planned state."""
    held = model_run(figures, state, period, loop.STEP_CYCLE + 1, plan["offsets"][:loop.STEP_CYCLE + 1])
    step = float(held.phase_errors[loop.STEP_CYCLE] - threshold["from_early"] - loop.STEP_PAST)
    return dict(plan, offsets=[step if k >= loop.STEP_CYCLE else 0.0 for k in range(plan["cycles"] + 1)])


def planned_state(trace, plan):
    """The model's state at the run's cycle 0: the limit cycle's state at the start cycle, with the phase error
    against cycle 0's reference edge as its offset moves it. The edge before applies no decision in the transistor
    run, so the plan takes none there either."""
    state = study.state_at(trace, plan["cycle"])
    return dataclasses.replace(state, phase_error=state.phase_error - plan["offsets"][0], applied=START_APPLIED)


# TRANSISTOR RUNS

def transistor_run(folder, name, alignment, table, state, plan, period, vdd, tmax):
    """One transistor run from the model's state: the preset integral and accumulator, the first decision fb early
    by the state's margin, and cycle 0 at the state's phase error."""
    integral = int(round(state.integral * 256))
    fraction = integral % 256
    preset_hz = loop.preset_frequency(table, state.band, state.coarse, integral)
    fb, zero = loop.cycle_zero(alignment, preset_hz)
    count, cnt = loop.cnt_before(alignment, preset_hz, fb[zero] - state.phase_error)
    accumulator = loop.preset_accumulator(state.accumulator, fraction, count)
    lsb_ratio = table.lsb(state.band, state.coarse, integral // 256) / preset_hz
    # Both fb edges come before cycle 0's x reaches the ring, two cnt edges after its reference edge, so only the
    # preset's fraction moves them.
    shifts = [loop.dither_shift(alignment["release"], cnt, alignment["code_delay"], fraction, accumulator, moment,
                                lsb_ratio) for moment in fb[zero - 1:zero + 1]]
    # The first decision is placed as far below the threshold as the limit cycle's phase at the start cycle, and
    # cycle 0 there too before its reference offset.
    lock_phase = state.phase_error + plan["offsets"][0]
    rises, first = loop.start_rises(alignment, preset_hz, lock_phase, lock_phase, period, plan["offsets"], shifts)
    stop = rises[-1] + alignment["ref_delay"] + loop.STOP_AFTER
    # The run must take the alignment's step, so a stop on the time step ends the attempt (run_bench).
    wave, cost = loop.run_deck(folder, name, rises, loop.track_writes(state.band, state.coarse, integral, accumulator),
                               stop, tmax, factors=(1.0,))
    judged = loop.judge_run(wave, rises, first, vdd, period, alignment["code_delay"])
    judged.update(wave=wave, cost=cost, integral=integral, accumulator=accumulator, planned_count=count,
                  start_hz=preset_hz)
    judged["accumulator_zero"] = loop.accumulator_after(accumulator, fraction, judged["cnt_before"])
    loop.write_cycles(folder / f"{name}_cycles.txt", judged["edges"], judged["errors"], judged["fine"],
                      judged["coarse"], judged["locked"], judged["decisions"])
    return judged


def measured_state(run, band, coarse):
    """The model's state at the transistor run's cycle 0, as the run measured it."""
    return State(band, coarse, run["integral"] / 256, run["accumulator_zero"], float(run["errors"][0]),
                 1 if run["first_read"] > 0 else 0, START_APPLIED)


# FIGURES OF THE RUNS

def limit_figures(run, trace, period, pattern, cycles, vdd):
    """DJ, drift, reversals, mean clock period and power over the window from WINDOW_START to the run's last cycle,
    and the model's DJ, drift and reversals over the same window."""
    start, end = loop.WINDOW_START, cycles
    wave, edges = run["wave"], run["edges"]
    clock = measure.crossings(wave["time"], wave["v(ck0)"], vdd / 2, "rise")
    clock = clock[(clock >= edges[start]) & (clock < edges[end])]
    errors, decisions = run["errors"][start:end], run["decisions"][start:end]
    found = {"drift": loop_measure.pattern_drift(errors, pattern), "reversals": loop_measure.reversals(decisions),
             "clock_period": (clock[-1] - clock[0]) / (clock.size - 1),
             "power": loop_measure.average_power(wave["time"], wave["i(vdd)"], vdd, edges[start], edges[end])}
    try:
        found["dj"], _ = loop_measure.limit_cycle_dj(clock, period / loop.N, errors, decisions, pattern)
    except ValueError as error:
        found["refused"] = str(error)
    times, model_clock = numpy.asarray(trace.times), trace.clock_edges
    model_clock = model_clock[(model_clock >= times[start]) & (model_clock < times[end])]
    found["model_dj"] = measure.tie_pp(model_clock, period / loop.N)
    model_errors = trace.phase_errors[start:end]
    found["model_drift"] = loop_measure.pattern_drift(model_errors, pattern)
    found["model_reversals"] = loop_measure.reversals(fb_decisions(trace)[start:end])
    return found


def threshold_line(name, run, threshold):
    seen = loop_measure.threshold_seen(run["errors"][:-1], run["decisions"])
    early, late = seen["from_early"], seen["from_late"]
    note(f"{name}: threshold seen in the run's decisions, from the early side ({ps(early[0])}, {ps(early[1])}] ps and "
         f"from the late side ({ps(late[0])}, {ps(late[1])}] ps; measured {threshold['from_early'] * 1e12:+.3f} and "
         f"{threshold['from_late'] * 1e12:+.3f} ps (offset {threshold['offset'] * 1e12:+.3f}, hysteresis "
         f"{threshold['hysteresis'] * 1e12:.3f} ps)")
    for side, bracket in seen.items():
        middle = loop_measure.bracket_middle(bracket)
        if middle is not None:
            report(f"{name}_threshold_{side}_ps", middle * 1e12, 4)


def step_figures(run, trace):
    """Lock point, recovered phase and reversals after the step of the transistor run and the model, and
    model_error_pct over the whole recovery. The figure is refused unless the transistors' phase passes back through
    the lock point and their decisions turn back after the step, because a one-sign slew cannot show latency, offset
    or hysteresis."""
    found = {}
    span = loop.STEP_CYCLES + 1
    runs = (("transistor", run["errors"][:span], run["decisions"][:loop.STEP_CYCLES]),
            ("model", trace.phase_errors[:span], fb_decisions(trace)[:loop.STEP_CYCLES]))
    for name, errors, decisions in runs:
        found[name] = step.recovery(errors, loop.STEP_CYCLE, loop.RECOVERY)
        found[name]["passes_back"] = step.passes_back(errors, loop.STEP_CYCLE)
        found[name]["return_cycle"] = step.return_cycle(decisions, loop.STEP_CYCLE)
    if not found["transistor"]["passes_back"] or found["transistor"]["return_cycle"] is None:
        raise ValueError("the transistors' phase does not pass back through the lock point with a decision that "
                         "turns back after the step")
    ends = [found[name]["return_cycle"] for name in ("transistor", "model") if found[name]["return_cycle"]]
    found["end"] = min(min(ends), loop.STEP_CYCLES)
    found["error_pct"] = step.response_error_pct(trace.phase_errors[:span], run["errors"][:span], loop.STEP_CYCLE,
                                                 found["end"])
    return found


# THE BENCH

def run_bench(saved_lock=None, saved_fit=None, tmax=loop.TMAX, only=RUNS):
    """main, made again from the alignment on at each smaller step of the ladder while a transistor run stops on the
    time step. Only the attempt that ends is printed, after a line for each one stopped."""
    attempt = {}
    for factor in loop.STEP_FACTORS:
        buffer = io.StringIO()
        try:
            with contextlib.redirect_stdout(buffer):
                result = main(saved_lock, saved_fit, tmax, only, attempt, tmax * factor)
        except loop.StepStop as error:
            if factor == loop.STEP_FACTORS[-1] or "fit" not in attempt:
                sys.stdout.write(buffer.getvalue())
                raise
            note(f"attempt at a {tmax * factor * 1e12:.3g} ps step ended: {error}; the alignment, the detector, "
                 "the settling run and the transistor runs are made again at the next step")
            continue
        except BaseException:
            sys.stdout.write(buffer.getvalue())
            raise
        sys.stdout.write(buffer.getvalue())
        return result


def main(saved_lock=None, saved_fit=None, tmax=loop.TMAX, only=RUNS, attempt=None, step=None):
    """saved_lock: a lock.pkl of an earlier run of this bench, in place of the fit and alignment runs; saved_fit: a
    fit.pkl, in place of the fit alone; tmax: the loop decks' step; only: the transistor runs to make, the settling
    run left out unless all three are made (each while designing only; a signoff run always measures and runs
    everything at the committed step). attempt and step come from run_bench: the fit of its first attempt is kept in
    attempt, and step is the attempt's own step, tmax or smaller."""
    attempt = {} if attempt is None else attempt
    step = tmax if step is None else step
    attempt.setdefault("began", time.time())
    if not loop.LIBRARY.exists():
        raise SystemExit(f"no co-simulation library {loop.LIBRARY}: run benches/cosim_build.sh first")
    whole = tuple(only) == RUNS and saved_lock is None and saved_fit is None and tmax == loop.TMAX
    if spice.os.environ.get("SIGNOFF_DIR") and not whole:
        raise ValueError("--lock, --fit, --tmax and --only are for design runs; under signoff the bench runs whole")
    # The loop bench is the longest path of CI, so its ngspice runs take the pool's slots before the model bench's,
    # and at ff, where its decks run at the smallest step and cost the most and which signoff starts last, before
    # every other run (the dco bench's come between, design note: CI run time).
    corner = spice.corner_name()
    spice.os.environ.setdefault("NENFOLD_PRIORITY", "0" if corner == "ff" else "2")
    vdd = spice.parameters()["vdd"]
    base = spice.run_folder("loop" if tmax == loop.TMAX else f"loop_step{tmax * 1e12:g}ps")
    print(f"run folder {base}")
    began = time.time()
    pool = ThreadPoolExecutor(8)               # the slot pool bounds the ngspice runs
    # The detector is measured in the loop's own setup at the loop decks' step, beside the fit.
    blocks = pool.submit(model_blocks.measure_blocks, base / "blocks", (16,), ("saff", "divider"), saff_tmax=step)

    # LOCK CODE
    if saved_lock:
        fit, alignment = pickle.loads(saved_lock.read_bytes())
        settings.design_source = f"fit and alignment read from {saved_lock}"
        note(f"fit and alignment read from {saved_lock}, not run; no figure of this run is a sign-off figure")
    else:
        if "fit" in attempt:
            fit = attempt["fit"]
            note(f"fit of the first attempt, run {base / 'fit'}")
        elif saved_fit:
            fit = pickle.loads(saved_fit.read_bytes())
            settings.design_source = f"fit read from {saved_fit}"
            note(f"fit read from {saved_fit}, not run; no figure of this run is a sign-off figure")
        else:
            fit = loop.fit_oscillator(base / "fit", settings.TRACKING)
        attempt["fit"] = fit
        (base / "fit.pkl").write_bytes(pickle.dumps(fit))
        alignment = loop.align(base / "align", fit, vdd, step)
        (base / "lock.pkl").write_bytes(pickle.dumps((fit, alignment)))
    fit_done = time.time() - began
    note(f"oscillator bench estimate: band {fit['band']} coarse {fit['coarse']} fine {fit['fine']}, fine LSB "
         f"{fit['lsb_hz'] / 1e6:.3f} MHz, coarse step {fit['coarse_step_hz'] / 1e6:.1f} MHz; run {base / 'fit'}")
    table = LocalTable(fit["band"], fit["coarse"], alignment["measured"])
    lock = table.lock_code(loop.F_TARGET)
    measured = alignment["measured"]
    lsb_hz = (max(measured.values()) - min(measured.values())) / (len(measured) - 1)
    note(f"lock code on the loop deck: fine {lock[2]:.3f} of band {lock[0]} coarse {lock[1]}, measured at fine "
         + ", ".join(f"{code}: {f / 1e9:.6f} GHz" for code, f in sorted(alignment["measured"].items()))
         + f"; run {base / 'align'}, step {alignment['cost']['tmax_ps']:.3g} ps")
    note("ring period after the release, against the first code's settled period: "
         + ", ".join(f"{mark * 1e9:.1f} ns {'none' if value is None else f'{value:+.0f} ppm'}"
                     for mark, value in alignment["settling"].items()))
    first_hz = alignment["measured"][alignment["first_code"]]
    fb, zero = loop.cycle_zero(alignment, first_hz)
    report("cycle0_after_release_ns", (fb[zero] - alignment["release"]) * 1e9, 4)
    report("cycle0_ring_ppm", loop.ring_departure(alignment["first_ring"], first_hz, alignment["fb"][zero]), 3)
    report("lock_fine_code", lock[2], 5)
    report("loop_lsb_mhz", lsb_hz / 1e6, 4)
    report("code_delay_ps", alignment["code_delay"] * 1e12, 4)
    report("ref_delay_ps", alignment["ref_delay"] * 1e12, 4)
    if "cost" in fit:
        report("fit_cpu_s", fit["cost"]["cpu_s"], 5)
        report("fit_steps", fit["cost"]["points"], 8)
    report("align_cpu_s", alignment["cost"]["cpu_s"], 5)
    report("align_steps", alignment["cost"]["points"], 8)
    report("fit_align_wall_s", fit_done, 5)

    # DETECTOR, DIVIDER AND SETTLING RUN
    raw = blocks.result()
    (base / "blocks.json").write_text(json.dumps(raw, indent=1, default=float))
    threshold = detector(raw["saff"])
    note(f"detector in the model: flips at {threshold['from_early'] * 1e12:+.3f} ps from the early side and "
         f"{threshold['from_late'] * 1e12:+.3f} ps from the late side, window {threshold['window'] * 1e12:.3f} ps; "
         f"run {base / 'blocks'}")
    report("saff_offset_ps", threshold["offset"] * 1e12, 4)
    report("saff_hysteresis_ps", threshold["hysteresis"] * 1e12, 4)
    delay_after_fb = cnt_after_fb(raw)
    settled = None
    if whole or tuple(only) == RUNS:
        settled = pool.submit(loop.settle, base / "settle", fit, lock, lsb_hz, vdd, delay_after_fb)

    # PERIOD AND THE MODEL'S LIMIT CYCLE
    period, move, run_lock = grid_period(table, lock)
    figures = loop_figures(table, alignment, raw, corner, vdd)
    comparison = loop_figures(fit_table(fit, period, run_lock), alignment, raw, corner, vdd)
    fraction = run_lock[2] - math.floor(run_lock[2])
    trace, pattern, entry, exact = study.limit_cycle_states(figures, loop.N, settings.GEARS, settings.CROSSING, period,
                                                            threshold["offset"], ENTRY_TOLERANCE)
    alternation = alternation_amplitude(trace, entry, threshold)
    planned = plans(trace, entry, pattern, threshold, alternation)
    note(f"reference period moved by {move * 100:.5f} percent (at most {loop.MAX_PERIOD_MOVE * 100:.4f}), lock code "
         f"{run_lock[2]:.4f}; the model's limit cycle there "
         + (f"repeats every {pattern} cycles from cycle {entry}" if exact else
            f"does not repeat within {study.PATTERN_LONGEST} cycles, and its longest swing up and down lasts "
            f"{pattern} cycles")
         + f": {''.join('+' if value > 0 else '-' for value in fb_decisions(trace)[-4 * pattern:])}")
    report("period_move_pct", move * 100, 4)
    report("run_fraction", fraction, 4)
    report("pattern_cycles", pattern, 3)
    report("alternation_ps", alternation * 1e12, 4)

    # TRANSISTOR RUNS
    # The step moves the ring's frequency by more than the proportional term, so the runs take the step at which the
    # alignment ran through, even when it had to run again at a smaller one.
    states = {name: planned_state(trace, plan) for name, plan in planned.items()}
    planned["step"] = place_step(figures, states["step"], period, planned["step"], threshold)
    step_used = alignment["cost"]["tmax_ps"] * 1e-12
    futures = {name: pool.submit(transistor_run, base / name, name, alignment, table, states[name], planned[name],
                                 period, vdd, step_used) for name in only}

    # MODEL'S WORST DJ OVER THE FRACTION
    scaled_figures = figures.with_dco(table.scaled(loop.F_TARGET / (loop.N / period)))
    sweep = study.dj_sweep(scaled_figures, loop.N, settings.GEARS, settings.CROSSING, settings.FRACTIONS, None, loop.PERIOD)
    worst = int(numpy.argmax(sweep))
    try:
        runs = {name: future.result() for name, future in futures.items()}
    except loop.StepStop:
        spice.stop_runs()
        pool.shutdown(wait=True)
        spice.resume_runs()
        raise

    # SETTLING RUN
    if settled is not None:
        settle = settled.result()
        note(f"locked: settling run (behavioural oscillator and divider on the loop deck's lock code and fine LSB, "
             f"transistor refbuf, fbbuf, SAFF, retime flop and comparator, co-simulated nenfold_logic from presets "
             f"{loop.START_OFFSET_LSB} LSB below lock and fb {loop.START_PHASE_ERROR * 1e12:.0f} ps late, acquisition "
             f"gear first), {settle['cycles']} cycles, cnt {delay_after_fb * 1e12:.1f} ps after fb as the divider's "
             f"measurement at N = 16 gives it; run {base / 'settle'}")
        report("locked", settle["locked"])
        report("lock_cycle", settle["lock_cycle"])
        report("settle_past_two_windows", settle["past_windows"])
        report("settle_last32_pp_ps", settle["last_pp_ps"], 4)
        report("settle_both_signs", settle["both_signs"])
        report("settle_cnt_after_fb_ps", settle["cnt_after_fb"] * 1e12, 4)
        report("settle_fb_chain_ps", settle["fb_chain"] * 1e12, 4)
        report("settle_cpu_s", settle["cpu_s"], 5)
        report("settle_steps", settle["points"], 8)

    # EACH RUN'S START
    models = {}
    profile = loop.ring_drift(alignment)
    for name, run in runs.items():
        plan, state = planned[name], states[name]
        # The ring in the run still carries what remains of its settling after the release, read on the alignment
        # run, so the model from the run's state carries it too.
        drift = loop.drift_from(profile, run["edges"][0] - plan["offsets"][0] - run["release"])
        models[name] = model_run(comparison, measured_state(run, state.band, state.coarse), period,
                                 plan["cycles"] + 1, plan["offsets"], drift)
        note(f"{name} run: every block on transistors, nenfold_logic co-simulated, {plan['cycles']} cycles from the "
             f"model's limit cycle at its cycle {plan['cycle']}: integral {run['integral'] / 256:.4f}, accumulator "
             f"{state.accumulator} at cycle 0 (preset {run['accumulator']}, {run['planned_count']} cnt edges planned, "
             f"{run['cnt_before']} seen and the first not stepping, so {run['accumulator_zero']}), decision read at "
             f"cycle 0 {'up' if run['first_read'] > 0 else 'down'} (model {'up' if state.up else 'down'}); "
             f"run {base / name}")
        numpy.savetxt(base / name / f"{name}_model.txt", numpy.asarray(models[name].phase_errors) * 1e12, fmt="%.4f",
                      header="model phase error (ps) a reference cycle from cycle 0")
        report(f"{name}_first_decision_error_ps", run["first_error"] * 1e12, 4)
        report(f"{name}_planned_first_decision_error_ps", (state.phase_error + plan["offsets"][0]) * 1e12, 4)
        report(f"{name}_start_error_ps", run["errors"][0] * 1e12, 4)
        report(f"{name}_model_start_error_ps", state.phase_error * 1e12, 4)
        report(f"{name}_first_read", run["first_read"])
        threshold_line(name, run, threshold)
        decisions = "".join("+" if value > 0 else "-" for value in run["decisions"])
        model_decisions = "".join("+" if value > 0 else "-" for value in fb_decisions(models[name])[:len(decisions)])
        note(f"{name}: decisions {decisions}, model {model_decisions}; phase error (ps) "
             + " ".join(f"{value * 1e12:.2f}" for value in run["errors"])
             + "; model " + " ".join(f"{value * 1e12:.2f}" for value in models[name].phase_errors))

    # LIMIT CYCLE
    if "limit" in runs:
        run, plan = runs["limit"], planned["limit"]
        found = limit_figures(run, models["limit"], period, pattern, plan["cycles"], vdd)
        start, end = loop.WINDOW_START, plan["cycles"]
        note(f"dj_pp_ps: peak-to-peak TIE of ck0 against T_ref/N over cycles {start} to {end} of the limit-cycle run, "
             f"a window of one {pattern}-cycle pattern or more that must hold {loop_measure.MIN_WINDOW_REVERSALS} "
             f"reversals of both signs, with the drift over whole patterns under "
             f"{loop_measure.DRIFT_LIMIT * 1e12:.1f} ps a cycle; the model over the same window from the run's state")
        report("dj_drift_ps_per_cycle", found["drift"] * 1e12, 4)
        report("dj_window_reversals", found["reversals"])
        report("dj_window_period_ps", found["clock_period"] * 1e12, 8)
        if "dj" in found:
            report("dj_pp_ps", found["dj"] * 1e12, 4)
        else:
            note(f"dj_pp_ps not given: {found['refused']}")
        report("model_window_dj_ps", found["model_dj"] * 1e12, 4)
        report("model_window_drift_ps_per_cycle", found["model_drift"] * 1e12, 4)
        report("model_window_reversals", found["model_reversals"])
        note(f"model_dj_worst_ps: the model's noiseless DJ over {len(settings.FRACTIONS)} lock-code fractions on the loop "
             f"deck's figures. The transistors run at fraction {fraction:.4f}, the nearest point of the 1/16 grid, "
             f"because a reference period moved by at most {loop.MAX_PERIOD_MOVE * 100:.4f} percent shifts the lock "
             f"code by about 1/32 LSB and cannot reach the worst fraction")
        report("model_dj_run_fraction_ps", study.dj_sweep(scaled_figures, loop.N, settings.GEARS, settings.CROSSING,
                                                          [fraction])[0] * 1e12, 4)
        report("model_dj_worst_ps", sweep[worst] * 1e12, 4)
        report("model_dj_worst_fraction", float(settings.FRACTIONS[worst]), 4)
        note(f"power_mw: IP supply over the DJ window of the limit-cycle run, logic excluded")
        report("power_mw", found["power"] * 1e3, 4)

    # STEP RESPONSE
    if "step" in runs:
        step_ps = planned["step"]["offsets"][loop.STEP_CYCLE] * 1e12
        note(f"model_error_pct: the reference {-step_ps:.3f} ps earlier from cycle {loop.STEP_CYCLE} of the "
             f"step run (run {base / 'step'}), the phase error about the lock point (the mean over cycles 0 to "
             f"{loop.STEP_CYCLE - 1}) at every cycle from the step to the cycle after the first decision that turns "
             f"back (the earlier of the two), largest difference of the model from the transistors in percent of the "
             f"transistors' largest excursion from their lock point over those cycles; the model from the run's "
             f"measured state on the same "
             f"reference, with the fit's fine LSB ({fit['lsb_hz'] / 1e6:.3f} MHz, run {base / 'fit'}) about the loop "
             f"deck's lock code")
        try:
            found = step_figures(runs["step"], models["step"])
        except ValueError as error:
            note(f"model_error_pct not given: {error}")
        else:
            for name in ("transistor", "model"):
                report(f"{name}_lock_point_ps", found[name]["lock_point"] * 1e12, 4)
                report(f"{name}_recovered_ps", found[name]["recovered"] * 1e12, 4)
                report(f"{name}_passes_back", int(found[name]["passes_back"]))
                if found[name]["return_cycle"] is not None:
                    report(f"{name}_return_cycle", found[name]["return_cycle"])
            report("step_ps", step_ps, 4)
            report("model_error_end_cycle", found["end"])
            report("model_error_pct", found["error_pct"], 4)
        numpy.savetxt(base / "step_response.txt",
                      numpy.column_stack([runs["step"]["errors"][:loop.STEP_CYCLES + 1] * 1e12,
                                          models["step"].phase_errors[:loop.STEP_CYCLES + 1] * 1e12]),
                      header="transistor_ps model_ps", fmt="%.4f")

    # COUNTS AND CORRECTIONS
    note("count_errors: reference cycles of every transistor run whose oscillator edges (t1, the window moved half a "
         "period off them) differ from N, and each run whose mean oscillator frequency over its whole reference "
         f"cycles is more than {loop_measure.FREQUENCY_BOUND * 100:g} percent off N times the reference; "
         f"wrong_corrections: reversals of every run, given only with {loop_measure.MIN_REVERSALS} or more of both "
         "signs")
    for name, run in runs.items():
        judged, wrong, _ = loop_measure.pooled_reversals([(run["decisions"], run["periods"])])
        report(f"{name}_frequency_error_ppm", run["frequency_error"] * 1e6, 4)
        report(f"{name}_reversals", judged)
        report(f"{name}_count_errors", run["count_errors"])
    report("count_errors", sum(run["count_errors"] for run in runs.values()))
    pooled = [(run["decisions"], run["periods"]) for run in runs.values()]
    judged, wrong, signs = loop_measure.pooled_reversals(pooled)
    report("reversals_judged", judged)
    try:
        report("wrong_corrections", loop_measure.pooled_wrong_corrections(pooled))
    except ValueError as error:
        note(f"wrong_corrections not given: {error}")

    # COST
    for name, run in runs.items():
        report(f"{name}_cpu_s", run["cost"]["cpu_s"], 5)
        report(f"{name}_steps", run["cost"]["points"], 8)
        report(f"{name}_tmax_ps", run["cost"]["tmax_ps"], 3)
        if abs(run["cost"]["tmax_ps"] - alignment["cost"]["tmax_ps"]) > 1e-6:
            note(f"{name} run stopped on the time step and ran again at a smaller one than the alignment's, so it was "
                 "placed for a ring a little slower than it ran")
        report(f"{name}_cycle0_ns", run["edges"][0] * 1e9, 4)
    points = alignment["cost"]["points"] + sum(run["cost"]["points"] for run in runs.values())
    points += fit["cost"]["points"] + raw["saff"]["points"] + raw["divider"]["16"]["points"]
    if settled is not None:
        points += settle["points"]
    note("time_points: the oscillator fit, the alignment, settling and transistor runs and the SAFF and divider decks "
         "of the model; cpu_s: this script and every ngspice run it waited for")
    report("time_points", points, 8)
    report("cpu_s", spice.cpu_seconds(), 6)
    report("wall_s", time.time() - attempt["began"], 5)
    pool.shutdown()
    return 0
