"""The loop bench: the loop decks of benches/loop.py at this corner, judged, and the model's response to the same
phase step from the same state (python3 benches/pll.py loop)."""
import json
import math
import pickle
import time
from concurrent.futures import ThreadPoolExecutor

import numpy

from nenfold import loop_measure, measure, spice
from nenfold.model import step, study
from nenfold.model.dco import LocalTable
from nenfold.model.divider import Divider
from nenfold.model.figures import Figures
from nenfold.model.loop import Loop, State
import loop
import model_blocks
import pll

RATIOS = (13, 14, 15, 16)
GRID = study.GRID
MODEL_CYCLES = 160                              # noiseless model runs that choose the start
ENTRY_TOLERANCE = 0.3e-12                       # the model's trace counts as in its limit cycle within this


def report(name, value, digits=4):
    pll.report(name, value, digits)


def note(text):
    pll.note(text)


def loop_figures(table, alignment, raw, corner, vdd):
    """The model's figures on the loop deck's own oscillator row, code delay and the measured SAFF and divider."""
    entry = raw["divider"]["16"]
    divider = Divider(16, entry["fb_delay"], entry["cnt_edges"])
    return Figures(table, alignment["code_delay"], raw["saff"], {16: divider}, None, corner, vdd)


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


def preset_frequency(table, band, coarse, integral):
    low = integral // 256
    share = (integral % 256) / 256
    return table.frequency(band, coarse, low) + share * (table.frequency(band, coarse, low + 1) -
                                                         table.frequency(band, coarse, low))


def model_trace(figures, state, period, cycles, step_size=0.0, step_cycle=None):
    model = Loop(figures, loop.N, pll.GEARS, pll.CROSSING, None, 0, period, record=True)
    return model.track(state, cycles, None, step_size, step_cycle)


def start_state(figures, table, lock, integral, accumulator_before, period, error):
    """Model state at cycle 0 of a transistor run: the preset integral, the modulator after the cnt edges of the
    start, and the phase error one cycle after the first decision's edge, where it was error."""
    band, coarse, _ = lock
    fraction = integral % 256
    accumulator = (accumulator_before * fraction) % 256
    drift = period * (preset_frequency(table, band, coarse, integral) - loop.N / period) / (loop.N / period)
    return State(band, coarse, integral / 256, accumulator, error - drift, 1 if error > 0 else 0)


def model_start(figures, table, lock, integral, alignment, period):
    """The model from the transistor run's planned start: the cycle from which it lies within ENTRY_TOLERANCE of its
    limit cycle, the pattern's length, and its own DJ and drift over the DJ window."""
    band, coarse, _ = lock
    preset_hz = preset_frequency(table, band, coarse, integral)
    rises, first = loop.placed_rises(alignment, preset_hz, loop.START_ERROR, period, 1)
    edges = loop.predicted_cnt_edges(alignment, preset_hz, rises[first + 1] + alignment["ref_delay"])
    state = start_state(figures, table, lock, integral, edges, period, loop.START_ERROR)
    trace = model_trace(figures, state, period, MODEL_CYCLES)
    entry, pattern = study.limit_cycle_entry(trace.phase_errors, trace.decisions, ENTRY_TOLERANCE)
    pattern = pattern if pattern is not None and pattern <= loop.WINDOW[1] - loop.WINDOW[0] else 8
    start, end = loop.WINDOW
    decisions = numpy.where(numpy.asarray(trace.decisions) > 0, 1, -1)
    times, clock = numpy.asarray(trace.times), trace.clock_edges
    clock = clock[(clock >= times[start]) & (clock < times[end])]
    dj, drift, both = loop_measure.limit_cycle_dj(clock, period / loop.N, trace.phase_errors[start:end + 1],
                                                  decisions[start + 1:end + 1], pattern)
    return entry, pattern, dj, drift, both


def transistor_run(folder, name, alignment, table, lock, integral, period, cycles, vdd, step_cycle=None):
    band, coarse, _ = lock
    preset_hz = preset_frequency(table, band, coarse, integral)
    rises, first = loop.placed_rises(alignment, preset_hz, loop.START_ERROR, period, cycles, step_cycle,
                                     loop.STEP if step_cycle is not None else 0.0)
    stop = rises[-1] + alignment["ref_delay"] + period / 2
    wave, cost = loop.run_deck(folder, name, rises, loop.track_writes(band, coarse, integral, 0), stop)
    judged = loop.judge_run(wave, rises, first, vdd, period)
    judged.update(wave=wave, cost=cost)
    loop.write_cycles(folder / f"{name}_cycles.txt", judged["edges"], judged["errors"], judged["fine"],
                      judged["coarse"], judged["locked"], judged["decisions"])
    return judged


def window_figures(run, period, pattern, vdd):
    start, end = loop.WINDOW
    wave, edges = run["wave"], run["edges"]
    clock = measure.crossings(wave["time"], wave["v(ck0)"], vdd / 2, "rise")
    clock = clock[(clock >= edges[start]) & (clock < edges[end])]
    dj, drift, both = loop_measure.limit_cycle_dj(clock, period / loop.N, run["errors"][start:end + 1],
                                                  run["decisions"][start:end], pattern)
    power = loop_measure.average_power(wave["time"], wave["i(vdd)"], vdd, edges[start], edges[end])
    return dj, drift, both, power


def model_window_dj(trace, period):
    start, end = loop.WINDOW
    times, clock = numpy.asarray(trace.times), trace.clock_edges
    clock = clock[(clock >= times[start]) & (clock < times[end])]
    return measure.tie_pp(clock, period / loop.N)


def main(saved_lock=None):
    """saved_lock: a lock.pkl of an earlier run of this bench, in place of the fit and alignment runs (while designing
    only; a signoff run always measures)."""
    if not loop.LIBRARY.exists():
        raise SystemExit(f"no co-simulation library {loop.LIBRARY}: run benches/cosim_build.sh first")
    # The loop bench is the longest path of CI, so its ngspice runs take the pool's slots before the other benches'.
    spice.os.environ.setdefault("NENFOLD_PRIORITY", "2")
    vdd = spice.parameters()["vdd"]
    corner = spice.corner_name()
    base = spice.run_folder("loop")
    print(f"run folder {base}")
    began = time.time()
    pool = ThreadPoolExecutor(12)              # the slot pool bounds the ngspice runs
    blocks = pool.submit(model_blocks.measure_blocks, base / "blocks", (16,), ("saff", "divider"))
    misses = {ratio: pool.submit(loop.divider_misses, base / "divider", vdd, ratio) for ratio in RATIOS}

    # LOCK CODE
    if saved_lock:
        if spice.os.environ.get("SIGNOFF_DIR"):
            raise ValueError("--lock is for design runs; under signoff the lock code is measured")
        fit, alignment = pickle.loads(saved_lock.read_bytes())
        note(f"fit and alignment read from {saved_lock}, not run")
    else:
        fit = loop.fit_oscillator(base / "fit")
        alignment = loop.align(base / "align", fit, vdd)
        (base / "lock.pkl").write_bytes(pickle.dumps((fit, alignment)))
    note(f"oscillator bench estimate: band {fit['band']} coarse {fit['coarse']} fine {fit['fine']}, fine LSB "
         f"{fit['lsb_hz'] / 1e6:.3f} MHz, coarse step {fit['coarse_step_hz'] / 1e6:.1f} MHz; run {base / 'fit'}")
    table = LocalTable(fit["band"], fit["coarse"], alignment["measured"])
    lock = table.lock_code(loop.F_TARGET)
    lsb_hz = (max(alignment["measured"].values()) - min(alignment["measured"].values())) / (len(alignment["measured"]) - 1)
    note(f"lock code on the loop deck: fine {lock[2]:.3f} of band {lock[0]} coarse {lock[1]}, measured at fine "
         + ", ".join(f"{code}: {f / 1e9:.6f} GHz" for code, f in sorted(alignment["measured"].items()))
         + f"; run {base / 'align'}")
    report("lock_fine_code", lock[2], 5)
    report("loop_lsb_mhz", lsb_hz / 1e6, 4)
    report("code_delay_ps", alignment["code_delay"] * 1e12, 4)
    settled = pool.submit(loop.settle, base / "settle", fit, lock, lsb_hz, vdd)

    # PERIOD AND PRESET
    period, move, run_lock = grid_period(table, lock)
    integral = int(round(run_lock[2] * 256))

    # TRANSISTOR RUNS
    limit = pool.submit(transistor_run, base / "limit", "limit", alignment, table, run_lock, integral, period,
                        loop.LIMIT_CYCLES, vdd)
    stepped = pool.submit(transistor_run, base / "step", "step", alignment, table, run_lock, integral, period,
                          loop.STEP_CYCLES, vdd, loop.STEP_CYCLE)

    # MODEL ON THE LOOP DECK'S FIGURES
    raw = blocks.result()
    (base / "blocks.json").write_text(json.dumps(raw, indent=1, default=float))
    figures = loop_figures(table, alignment, raw, corner, vdd)
    fraction = run_lock[2] - math.floor(run_lock[2])
    worst_fraction, grid = study.dj_grid(figures.with_dco(table.scaled(loop.F_TARGET / (loop.N / period))), loop.N,
                                         pll.GEARS, pll.CROSSING)
    nearest = round(fraction * GRID) / GRID % 1
    note(f"reference period moved by {move * 100:.5f} percent (at most {loop.MAX_PERIOD_MOVE * 100:.4f}), lock code "
         f"{run_lock[2]:.4f}; the model's worst grid fraction is {worst_fraction:.4f}")
    report("period_move_pct", move * 100, 4)
    report("run_fraction", fraction, 4)
    report("model_dj_run_fraction_ps", grid[nearest] * 1e12, 4)
    report("model_dj_worst_fraction", worst_fraction, 4)
    report("model_dj_worst_grid_ps", max(grid.values()) * 1e12, 4)
    entry, pattern, planned_dj, planned_drift, planned_both = model_start(figures, table, run_lock, integral,
                                                                          alignment, period)
    note(f"start: preset integral {integral / 256:.4f} (the lock code on the 1/256 grid of the preset), fb "
         f"{loop.START_ERROR * 1e12:.0f} ps late at the first decision; the model from there lies within "
         f"{ENTRY_TOLERANCE * 1e12:.1f} ps of its limit cycle from cycle {entry}, pattern {pattern} cycles, and gives "
         f"over the DJ window {planned_dj * 1e12:.3f} ps with a drift of {planned_drift * 1e12:+.3f} ps a cycle")
    report("model_entry_cycle", -1 if entry is None else entry, 4)
    report("pattern_cycles", pattern, 3)

    runs = {"limit": limit.result(), "step": stepped.result()}
    missed = {ratio: future.result() for ratio, future in misses.items()}
    settle = settled.result()
    pool.shutdown()

    # SETTLING RUN
    note(f"locked: settling run (behavioural oscillator and divider on the loop deck's lock code and fine LSB, "
         f"transistor refbuf, fbbuf, SAFF, retime flop and comparator, co-simulated nenfold_logic from presets "
         f"{loop.START_OFFSET_LSB} LSB below lock and fb {loop.START_PHASE_ERROR * 1e12:.0f} ps late, acquisition gear "
         f"first), {settle['cycles']} cycles, run {base / 'settle'}")
    report("locked", settle["locked"])
    report("lock_cycle", settle["lock_cycle"])
    report("settle_past_two_windows", settle["past_windows"])
    report("settle_last32_pp_ps", settle["last_pp_ps"], 4)
    report("settle_both_signs", settle["both_signs"])
    report("settle_cpu_s", settle["cpu_s"], 5)
    report("settle_steps", settle["points"], 8)

    # LIMIT CYCLE
    run = runs["limit"]
    note(f"limit-cycle run: every block on transistors, nenfold_logic co-simulated, preset integral "
         f"{integral / 256:.4f}, fb {loop.START_ERROR * 1e12:.0f} ps late at the first decision, "
         f"{loop.LIMIT_CYCLES} cycles; run {base / 'limit'}")
    report("start_error_ps", run["errors"][0] * 1e12, 4)
    dj, drift, both, power = window_figures(run, period, pattern, vdd)
    state = State(run_lock[0], run_lock[1], integral / 256, (run["cnt_before"] * (integral % 256)) % 256,
                  run["errors"][0], 1 if run["first_read"] > 0 else 0)
    model_dj = model_window_dj(model_trace(figures, state, period, loop.LIMIT_CYCLES + 1), period)
    note(f"dj_pp_ps: peak-to-peak TIE of ck0 against T_ref/N over cycles {loop.WINDOW[0]} to {loop.WINDOW[1]} of that "
         f"run; drift is the mean phase change over a {pattern}-cycle pattern, a cycle")
    report("dj_drift_ps_per_cycle", drift * 1e12, 4)
    report("dj_both_signs", int(both))
    if abs(drift) < loop_measure.DRIFT_LIMIT and both:
        report("dj_pp_ps", dj * 1e12, 4)
    else:
        note("dj_pp_ps not given: the window is not in the limit cycle (drift or decisions of one sign)")
    report("model_window_dj_ps", model_dj * 1e12, 4)
    report("power_mw", power * 1e3, 4)

    # STEP RESPONSE
    run = runs["step"]
    errors = run["errors"]
    state = State(run_lock[0], run_lock[1], integral / 256, (run["cnt_before"] * (integral % 256)) % 256,
                  errors[0], 1 if run["first_read"] > 0 else 0)
    model = study.step_response(figures, loop.N, pll.GEARS, state, period, pll.CROSSING, loop.STEP, loop.STEP_CYCLE,
                                errors.size - loop.STEP_CYCLE)
    note(f"model_error_pct: the {loop.STEP * 1e12:.0f} ps reference step at cycle {loop.STEP_CYCLE} of the step run "
         f"(run {base / 'step'}) against the model from the same state (preset integral, modulator state after the "
         f"run's cnt edges, measured phase error), largest relative difference in time to the first zero crossing, "
         f"settling time (within {step.SETTLE_SHARE:.0%} of the step) and peak-to-peak phase error")
    numpy.savetxt(base / "step_response.txt", numpy.column_stack([errors * 1e12, model * 1e12]),
                  header="transistor_ps model_ps", fmt="%.4f")
    formed = True
    for name, trace in (("transistor", errors), ("model", model)):
        try:
            figures_of = step.step_figures(trace[loop.STEP_CYCLE:], period, loop.STEP)
        except ValueError as error:
            note(f"no step figures of the {name}: {error}")
            formed = False
            continue
        report(f"{name}_time_to_zero_ns", figures_of["time_to_zero"] * 1e9, 4)
        report(f"{name}_settling_ns", figures_of["settling_time"] * 1e9, 4)
        report(f"{name}_step_pp_ps", figures_of["peak_to_peak"] * 1e12, 4)
    if formed:
        report("model_error_pct", step.model_error_pct(model[loop.STEP_CYCLE:], errors[loop.STEP_CYCLE:], period,
                                                       loop.STEP), 4)
    else:
        note("model_error_pct not given")

    # COUNTS AND CORRECTIONS
    judged = wrong = 0
    for name, run in runs.items():
        found, bad, _ = loop_measure.reversal_corrections(run["decisions"], run["periods"])
        judged, wrong = judged + found, wrong + bad
        report(f"{name}_reversals", found)
    note(f"count_errors: both transistor runs plus the divider at N = 13 to 16 ({base / 'divider'}); "
         f"wrong_corrections: reversals of both runs, given only with {loop_measure.MIN_REVERSALS} or more")
    for ratio, value in missed.items():
        report(f"divider_misses_n{ratio}", value)
    report("count_errors", sum(run["count_errors"] for run in runs.values()) + sum(missed.values()))
    report("reversals_judged", judged)
    if judged >= loop_measure.MIN_REVERSALS:
        report("wrong_corrections", wrong)
    else:
        note(f"wrong_corrections not given: {judged} reversals judged")

    # COST
    for name, run in runs.items():
        report(f"{name}_cpu_s", run["cost"]["cpu_s"], 5)
        report(f"{name}_steps", run["cost"]["points"], 8)
        report(f"{name}_tmax_ps", run["cost"]["tmax_ps"], 3)
    report("align_cpu_s", alignment["cost"]["cpu_s"], 5)
    points = alignment["cost"]["points"] + settle["points"] + sum(run["cost"]["points"] for run in runs.values())
    points += raw["saff"].get("points", 0) + raw["divider"]["16"].get("points", 0)
    note("time_points: the alignment, settling, limit-cycle and step runs and the SAFF and divider decks of the model; "
         "the oscillator fit and the divider at four ratios do not count theirs; cpu_s: this script and every ngspice "
         "run it waited for")
    report("time_points", points, 8)
    report("cpu_s", spice.cpu_seconds(), 6)
    report("wall_s", time.time() - began, 5)
    return 0
