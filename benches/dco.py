#!/usr/bin/env python3
import argparse
import csv
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from nenfold import dcobench, measure, spice  # noqa: E402

SEEDS = range(1, 9)
# Threads that wait on the slot pool, which bounds the ngspice runs of every bench on the machine. The bench's second
# stage has 11 decks (target, latch, draws and 8 seeds); with 4 threads they ran in three rounds after the range decks,
# and the bench at tt ended 10.5 minutes into the clean-clone CI run of 7eb874c; with twelve and the range in four
# decks it ended 5.0 minutes into that of 7fefe90.
WORKERS = 12
TAPS = tuple(f"t{j}" for j in range(8))

# The merged tap edges give a period from a window of nine edges, so a slot needs just over one period after its
# settling time: 1.4 ns holds band 0 at ss (0.88 ns) and 0.8 ns band 4 at ss (0.47 ns).
RANGE_SLOTS = (1.4e-9,) * 4 + (0.8e-9,) * 4
RANGE_SETTLE = 0.2e-9

# Largest step limits at which every frequency moved by less than 0.02 percent against half the step at tt (design
# note: Step study of the oscillator decks), each followed by the smaller steps of a rerun after an abort. Bands 4 to
# 7 need a smaller step than the decks near 5 GHz because their edges are faster.
LOW_BAND_STEPS = (2.0e-12, 1.5e-12, 1.0e-12, 0.7e-12)
HIGH_BAND_STEPS = (1.0e-12, 0.7e-12, 0.5e-12)

# A window of 0.31 ns holds nine merged tap edges down to 3.7 GHz. After a weight change of more than two coarse
# steps the intervals take about 0.15 ns to settle within 0.02 degrees, against 0.1 ns after a small one.
SPACING_WINDOW = 0.31e-9
SPACING_SETTLE = 0.1e-9
JUMP_SETTLE = 0.2e-9
JUMP = 64  # fine units, two coarse steps

# The fine carry is measured in alternating slots, because the band elements that are switched out take several
# nanoseconds to settle after the start, and the frequency drifts by a few tenths of an LSB a nanosecond. The
# fit removes a quadratic drift, and the symmetric order keeps a cubic one out of the step too. A 0.36 ns window
# gives most taps two edges, which brings the scatter of one window from 18 ppm (0.26 ns) to 4 ppm.
CARRY_ORDER = (31, 32, 31, 32, 31)
CARRY_WINDOW = 0.36e-9

# The power window must hold three rising edges of t0 at any phase of the ring. 0.61 ns did so only above 4.92 GHz,
# and at ff in the CI run of da5c031 the code below 5 GHz gave two; 0.7 ns holds three down to 4.29 GHz.
POWER_WINDOW = 0.7e-9

# After a reset that empties the ring supply the frequency settles with a time constant of about 0.35 ns, so the
# latched start has a deck of its own and is only held to 5 percent.
LATCH_RESET = 0.8e-9  # reset rises here, so the latched ring is seen alone before it
LATCH_WINDOW = 0.46e-9
# The latched start is held to 5 percent, and its frequency read 0.06 to 0.10 percent lower at 3 ps than at 1.5 ps at
# tt, ss and ff with half the time points, so it runs at 3 ps first.
LATCH_STEPS = (3e-12,) + dcobench.STEPS


def report(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}", flush=True)


def spacing_codes(band):
    return [(band, 0, 0), (band, dcobench.COARSE_MAX, dcobench.FINE_MAX)]


def carry_codes(band, coarse):
    return [(band, coarse, 0), (band, coarse, dcobench.FINE_MAX)] + [(band, coarse, fine) for fine in CARRY_ORDER]


def carry_windows():
    return [SPACING_WINDOW, SPACING_WINDOW] + [CARRY_WINDOW] * len(CARRY_ORDER)


def plan(codes, windows):
    return dcobench.slot_plan(codes, windows, SPACING_SETTLE, JUMP_SETTLE, JUMP)


# SLOT MEASUREMENTS

class Run:
    """One transient: its waveform and, for every slot, the code, the window, the frequency and the intervals."""

    def __init__(self, codes, slots, settle, folder, name, steps=dcobench.STEPS, **options):
        self.codes = [dcobench.check_code(code) for code in codes]
        self.vdd = spice.parameters()["vdd"]
        self.wave, self.starts, self.stop, _, self.points = dcobench.simulate(
            codes, slots, folder, name, steps=steps, vectors=TAPS, **options)
        self.windows = dcobench.windows(self.starts, self.stop, settle)
        self.frequencies = [dcobench.tap_frequency_of(self.wave, window, self.vdd) for window in self.windows]

    def intervals(self, index):
        return dcobench.intervals_of(self.wave, self.windows[index], self.vdd)[0]

    def spacing_errors(self):
        return [measure.spacing_error_of_intervals(self.intervals(index)) for index in range(len(self.codes))]

    def frequency(self, code):
        found = [f for slot_code, f in zip(self.codes, self.frequencies) if slot_code == code]
        if not found:
            raise KeyError(f"no slot of code {code}")
        return float(numpy.mean(found))

    def carry(self, band, coarse):
        """Step from fine 31 to 32 in LSB of this run's own fine slope, and its standard error."""
        chosen = [index for index, code in enumerate(self.codes) if code[:2] == (band, coarse) and code[2] in (31, 32)]
        centres = [sum(self.windows[index]) / 2 for index in chosen]
        step, error = measure.alternating_step(centres, [self.frequencies[index] for index in chosen],
                                               [int(self.codes[index][2] == 32) for index in chosen], 2)
        lsb = (self.frequency((band, coarse, 63)) - self.frequency((band, coarse, 0))) / dcobench.FINE_MAX
        if lsb <= 0:
            raise ValueError(f"the fine code does not raise the frequency at coarse {coarse}")
        return step / lsb, error / lsb

    def rising_with_weight(self):
        codes = sorted(set(self.codes), key=lambda code: code[1] * 32 + code[2])
        return bool(numpy.all(numpy.diff([self.frequency(code) for code in codes]) > 0))


# DECKS

def range_run(folder, bands, steps=None):
    if steps is None:
        steps = LOW_BAND_STEPS if max(bands) < 4 else HIGH_BAND_STEPS
        # At ff both low-band decks stopped on the time step at 2 ps with the 9-fin coarse unit, in the design run
        # and in the clean-clone run of b2e4bae, and ran through at 1.5 ps
        if spice.corner_name() == "ff" and steps is LOW_BAND_STEPS:
            steps = LOW_BAND_STEPS[1:]
    codes = [(band, coarse, fine) for band in bands for coarse, fine in ((0, 0), (15, 63))]
    slots = [RANGE_SLOTS[band] for band, _, _ in codes]
    return Run(codes, slots, RANGE_SETTLE, folder, "range", steps)


def target_run(folder, band, coarse, steps=dcobench.STEPS):
    """Lags at both ends of the weight and the steps, carry and power near 5 GHz, with no mismatch."""
    codes = [(band, 0, 0), (band, 15, 63), (band, coarse, 0), (band, coarse + 1, 0)] + carry_codes(band, coarse)[1:]
    windows = [SPACING_WINDOW, SPACING_WINDOW, POWER_WINDOW, SPACING_WINDOW] + carry_windows()[1:]
    return Run(codes, *plan(codes, windows), folder, "target", steps)


def latch_run(folder, band, steps=LATCH_STEPS):
    """A ring latched by its initial condition at weight 0, then reset."""
    return Run([(band, 0, 0)], *plan([(band, 0, 0)], [LATCH_WINDOW]), folder, "latch", steps, latched=True,
               reset_at=LATCH_RESET)


def spacing_run(folder, band, coarse, seed, steps=dcobench.STEPS):
    codes = spacing_codes(band) + carry_codes(band, coarse)
    windows = [SPACING_WINDOW] * len(spacing_codes(band)) + carry_windows()
    return Run(codes, *plan(codes, windows), Path(folder) / f"seed{seed}", "spacing", steps, mismatch=1, seed=seed)


def offsets_differ(folder):
    """Two tap buffers tied input to output must settle apart when mismatch is on."""
    deck = "\n".join(["* mismatch draws", spice.header(seed=1).rstrip(), ".param mismatch=1",
                      spice.include("tapbuf.sp").rstrip(), "Vdd vdd 0 {vdd}",
                      "Xa a a vdd 0 tapbuf", "Xb b b vdd 0 tapbuf",
                      ".control", "op", "print v(a) v(b)", ".endc", ".end"])
    log = spice.run(deck, folder, "draws")
    found = dict(re.findall(r"v\((a|b)\)\s*=\s*(\S+)", log))
    if set(found) != {"a", "b"}:
        raise spice.SimulationError(f"no operating point of the two tap buffers in {folder}/draws.log")
    return abs(float(found["a"]) - float(found["b"])) > 1e-4


def transistor_count():
    """Devices in one oscillator instance, from the parent and its leaf files."""
    spice_folder = Path(__file__).resolve().parent.parent / "spice"
    parent = (spice_folder / "dco.sp").read_text()
    total = 0
    for cell in re.findall(r"(?im)^X\S+\s.*\s(\w+)\s*$", parent):
        total += len(re.findall(r"(?im)^N\S+\s", (spice_folder / f"{cell}.sp").read_text()))
    return total


# FIGURES

RANGE_DECKS = 4  # two bands a deck side by side: the range decks are the bench's first stage, and at tt its end lets
                 # signoff start the loop bench at ff (design note: CI run time)


def tuning_range(pool, folder):
    size = 8 // RANGE_DECKS
    parts = [pool.submit(range_run, folder / f"range{part}", range(size * part, size * part + size))
             for part in range(RANGE_DECKS)]
    runs = [part.result() for part in parts]
    bands = []
    for run in runs:
        bands += [(run.frequency((band, 0, 0)), run.frequency((band, 15, 63))) for band in sorted({c[0] for c in run.codes})]
    return bands


def latch_figures(run, expected):
    before = measure.crossings(run.wave["time"], run.wave["t0"], run.vdd / 2, "rise")
    return {"latch_held_before_reset": int(numpy.count_nonzero((before > 0.2e-9) & (before < LATCH_RESET)) == 0),
            "latch_start_ok": int(abs(run.frequencies[0] / expected - 1) < 0.05)}


def target_figures(run, band, coarse):
    """Lags, steps, nominal carry and power of the run without mismatch."""
    figures = {}
    lags = {}
    for index, name in ((0, "w0"), (1, "fs")):
        lags[name] = numpy.concatenate(([0.0], numpy.cumsum(run.intervals(index))[:-1]))
        for j in range(8):
            figures[f"lag_{name}_p{j}_deg"] = lags[name][j]
    figures["lag_error_deg"] = max(measure.lag_error_deg(value) for value in lags.values())

    base = run.frequency((band, coarse, 0))
    figures["fine_lsb_pct"] = 100 * (run.frequency((band, coarse, 63)) - base) / dcobench.FINE_MAX / base
    figures["coarse_step_pct"] = 100 * (run.frequency((band, coarse + 1, 0)) - base) / base
    figures["fine_carry_step_lsb"], figures["fine_carry_step_error_lsb"] = run.carry(band, coarse)

    # Power over whole periods of the code just below 5 GHz.
    start, end = run.windows[2]
    edges = measure.crossings(run.wave["time"], run.wave["t0"], run.vdd / 2, "rise")
    edges = edges[(edges >= start) & (edges <= end)]
    if edges.size < 3:
        raise ValueError(f"{edges.size} edges in the power window")
    inside = (run.wave["time"] >= edges[0]) & (run.wave["time"] <= edges[-1])
    current = -numpy.trapezoid(run.wave["i(vdco)"][inside], run.wave["time"][inside]) / (edges[-1] - edges[0])
    figures["power_f_ghz"] = base / 1e9
    figures["dco_power_mw"] = run.vdd * current * 1e3
    return figures


def seed_figures(run, band, coarse):
    carry, error = run.carry(band, coarse)
    return {"spacing": max(run.spacing_errors()), "carry": carry, "carry_error": error,
            "monotonic": run.rising_with_weight() and carry > 0}


def carry_figures(carries):
    """The fine carry rows by the rule for mismatch figures: the worse of the worst seed and the mean less or plus
    three sample sigma. The worst seeds and both 3-sigma figures are printed as well."""
    low, high = measure.worst_of_seeds(carries, "min"), measure.worst_of_seeds(carries, "max")
    samples = numpy.asarray(carries, dtype=float)
    spread = 3 * numpy.std(samples, ddof=1)
    return {"fine_carry_min_lsb": low, "fine_carry_max_lsb": high,
            "fine_carry_seed_min_lsb": float(samples.min()), "fine_carry_seed_max_lsb": float(samples.max()),
            "fine_carry_mean_minus_3sigma_lsb": float(samples.mean() - spread),
            "fine_carry_mean_plus_3sigma_lsb": float(samples.mean() + spread)}


def kick_report(figures, vdd):
    for name, value, digits in dcobench.kick_lines(figures, vdd):
        report(name, value, digits)
    print("kick of each change (ps): " + dcobench.kick_changes(figures))


# BENCH

def bench(workers):
    folder = spice.run_folder("dco")
    print(f"run folder: {folder}")
    pool = ThreadPoolExecutor(workers)

    bands = tuning_range(pool, folder)
    report("f_low_ghz", min(low for low, _ in bands) / 1e9)
    report("f_high_ghz", max(high for _, high in bands) / 1e9)
    report("band_overlap_pct", measure.band_overlap_pct(bands), 3)
    for band, (low, high) in enumerate(bands):
        report(f"f_band{band}_low_ghz", low / 1e9)
        report(f"f_band{band}_high_ghz", high / 1e9)

    band = dcobench.target_band(bands)
    coarse = dcobench.coarse_near_target(*bands[band])
    target = pool.submit(target_run, folder / "target", band, coarse)
    latch = pool.submit(latch_run, folder / "latch", band)
    draws = pool.submit(offsets_differ, folder / "draws")
    seeds = [pool.submit(spacing_run, folder, band, coarse, seed) for seed in SEEDS]

    report("target_band", band)
    report("target_coarse", coarse)
    target = target.result()
    for name, value in target_figures(target, band, coarse).items():
        report(name, value, 5 if name.startswith("lag_") else 4 if "ghz" in name else 3)

    # A ring that never starts gives no frequency to compare, and the figure is then 0.
    try:
        latch = latch.result()
    except ValueError as error:
        print(f"latch deck: {error}")
        report("latch_start_ok", 0)
        raise
    for name, value in latch_figures(latch, bands[band][0]).items():
        report(name, value)

    report("mismatch_draws_differ", int(draws.result()))
    found = []
    for seed, result in zip(SEEDS, seeds):
        found.append(seed_figures(result.result(), band, coarse))
        report(f"spacing_seed{seed}_deg", found[-1]["spacing"], 3)
        report(f"fine_carry_seed{seed}_lsb", found[-1]["carry"], 3)
    pool.shutdown()

    carries = [figure["carry"] for figure in found]
    report("spacing_error_deg", measure.worst_of_seeds([figure["spacing"] for figure in found], "max"), 3)
    for name, value in carry_figures(carries).items():
        report(name, value, 3)
    report("fine_carry_error_lsb", max(figure["carry_error"] for figure in found), 2)
    report("weight_monotonic", int(all(figure["monotonic"] for figure in found)))
    # The kick deck is the model bench's (slot_kick_*, code_buffer_*); --slot-kick runs it here alone.

    report("dco_transistors", transistor_count(), 5)
    run_costs(folder)


def run_costs(folder):
    """CPU time of the bench and its ngspice runs, and the time points of every run, failed attempts included."""
    print("ngspice runs (CPU s, wall s, time points):")
    for line in spice.account_table(folder):
        print(f"  {line}")
    report("cpu_s", spice.cpu_seconds(), 4)
    report("time_points", spice.total_points(), 7)


# EVERY CODE

def every_code_deck(folder, band, coarse, seed):
    codes = [(band, coarse, fine) for fine in range(dcobench.FINE_MAX + 1)]
    run = Run(codes, *plan(codes, [SPACING_WINDOW] * len(codes)), Path(folder) / f"seed{seed}" / f"coarse{coarse}",
              "every", mismatch=1, seed=seed)
    rows = []
    for index, code in enumerate(codes):
        intervals = run.intervals(index)
        rows.append([seed, code[1], code[2], measure.spacing_error_of_intervals(intervals), run.frequencies[index]]
                    + list(intervals))
    return rows


def every_code(seeds, workers, name):
    """Spacing error of every code of the band near 5 GHz, for each seed; a seed whose table is complete is kept."""
    folder = spice.run_folder(name)
    print(f"run folder: {folder}")
    pool = ThreadPoolExecutor(workers)
    bands = tuning_range(pool, folder)
    band = dcobench.target_band(bands)
    coarse_ci = dcobench.coarse_near_target(*bands[band])
    chosen = {code[1:] for code in spacing_codes(band) + carry_codes(band, coarse_ci)}
    report("target_band", band)
    report("target_coarse", coarse_ci)
    header = ["seed", "coarse", "fine", "spacing_error_deg", "frequency_hz"] + [f"interval{j}_deg" for j in range(8)]
    codes = (dcobench.COARSE_MAX + 1) * (dcobench.FINE_MAX + 1)

    pending = {}
    for seed in seeds:
        path = folder / f"every_code_seed{seed}.csv"
        if path.exists() and len(path.read_text().strip().split("\n")) == codes + 1:
            continue
        pending[seed] = [pool.submit(every_code_deck, folder, band, coarse, seed)
                         for coarse in range(dcobench.COARSE_MAX + 1)]

    worst, places, short = [], [], []
    for seed in seeds:
        path = folder / f"every_code_seed{seed}.csv"
        if seed in pending:
            rows = []
            for result in pending[seed]:
                rows += result.result()
            with path.open("w", newline="") as handle:
                writer = csv.writer(handle)
                writer.writerow(header)
                writer.writerows(rows)
        with path.open() as handle:
            table = [row for row in csv.DictReader(handle)]
        if len(table) != codes:
            raise ValueError(f"{path} holds {len(table)} codes, not {codes}")
        errors = numpy.array([float(row["spacing_error_deg"]) for row in table])
        at = table[int(numpy.argmax(errors))]
        bench_codes = max(error for error, row in zip(errors, table) if (int(row["coarse"]), int(row["fine"])) in chosen)
        worst.append(float(errors.max()))
        places.append((seed, at["coarse"], at["fine"]))
        short.append(bench_codes)
        print(f"seed {seed}: worst {errors.max():.3f} deg at coarse {at['coarse']} fine {at['fine']}, "
              f"{bench_codes:.3f} deg at the bench's codes, mean over codes {errors.mean():.3f} deg", flush=True)
        for coarse in range(dcobench.COARSE_MAX + 1):
            row = numpy.array([error for error, entry in zip(errors, table) if int(entry["coarse"]) == coarse])
            print(f"  coarse {coarse:2d}: worst {row.max():.3f} deg at fine {int(numpy.argmax(row)):2d}, "
                  f"fine 0 {row[0]:.3f}, fine 63 {row[-1]:.3f}, mean {row.mean():.3f}")
        report(f"every_code_seed{seed}_deg", errors.max(), 3)
    pool.shutdown()

    seed, coarse, fine = places[int(numpy.argmax(worst))]
    print(f"worst code over the seeds: {max(worst):.3f} deg, seed {seed}, coarse {coarse}, fine {fine}")
    if len(worst) > 1:
        report("every_code_worst_seed_deg", max(worst), 3)
        report("bench_codes_spacing_error_deg", measure.worst_of_seeds(short, "max"), 3)
        report("every_code_mean_plus_3sigma_deg", numpy.mean(worst) + 3 * numpy.std(worst, ddof=1), 3)
        report("every_code_spacing_error_deg", measure.worst_of_seeds(worst, "max"), 3)
    run_costs(folder)


# STEP STUDY

def compare(kind, step, coarse_run, fine, band, coarse):
    """How each figure of a deck moves from the step half as large to the given step."""
    changes = numpy.array(coarse_run.frequencies) / numpy.array(fine.frequencies) - 1
    line = [f"{kind} at {step * 1e12:g} ps against {step * 5e11:g} ps:",
            f"largest frequency change {100 * numpy.max(numpy.abs(changes)):.4f} % "
            f"(mean {100 * numpy.mean(changes):+.4f} %)"]
    if kind.startswith("range") or kind == "latch":
        return "  ".join(line)
    spacing = numpy.array(coarse_run.spacing_errors()) - numpy.array(fine.spacing_errors())
    line.append(f"largest spacing change {numpy.max(numpy.abs(spacing)):.3f} deg")
    line.append(f"worst code {max(coarse_run.spacing_errors()):.3f} against {max(fine.spacing_errors()):.3f} deg")
    carry = [run.carry(band, coarse) for run in (coarse_run, fine)]
    line.append(f"carry {carry[0][0]:.3f} +- {carry[0][1]:.3f} against {carry[1][0]:.3f} +- {carry[1][1]:.3f} LSB")
    return "  ".join(line)


def step_study(steps, kinds, workers):
    """Each kind of deck at each step and at half of it, at the typical corner, with no retry at a smaller step."""
    folder = spice.run_folder("dco-step-study")
    print(f"run folder: {folder}")
    pool = ThreadPoolExecutor(workers)
    every = sorted({value for step in steps for value in (step, step / 2)})

    def attempt(function, *arguments):
        try:
            return function(*arguments)
        except spice.SimulationError as error:
            return error

    band = coarse = None
    if set(kinds) - {"range0", "range1"}:
        bands = tuning_range(pool, folder / "bench")
        band = dcobench.target_band(bands)
        coarse = dcobench.coarse_near_target(*bands[band])
        print(f"band {band}, coarse {coarse}")

    decks = {}
    for step in every:
        where = folder / f"{step * 1e12:g}ps"
        if "range0" in kinds:
            decks[step, "range0"] = pool.submit(attempt, range_run, where / "range0", range(0, 4), (step,))
        if "range1" in kinds:
            decks[step, "range1"] = pool.submit(attempt, range_run, where / "range1", range(4, 8), (step,))
        if "target" in kinds:
            decks[step, "target"] = pool.submit(attempt, target_run, where / "target", band, coarse, (step,))
        if "latch" in kinds:
            decks[step, "latch"] = pool.submit(attempt, latch_run, where / "latch", band, (step,))
        if "spacing" in kinds:
            decks[step, "spacing"] = pool.submit(attempt, spacing_run, where, band, coarse, 1, (step,))
    decks = {key: result.result() for key, result in decks.items()}
    pool.shutdown()

    for (step, kind), run in sorted(decks.items()):
        if isinstance(run, Exception):
            print(f"{kind} at {step * 1e12:g} ps stopped: {run}")
        else:
            print(f"{kind} at {step * 1e12:g} ps: {run.points} points")
    for kind in kinds:
        for step in steps:
            pair = decks[step, kind], decks[step / 2, kind]
            if not any(isinstance(run, Exception) for run in pair):
                print(compare(kind, step, *pair, band, coarse))
    run_costs(folder)


def kick_only(band, coarse):
    """The kick deck alone, with the range deck of its band for the frequency estimate."""
    folder = spice.run_folder("dco-slot-kick")
    print(f"run folder: {folder}")
    ends = range_run(folder / "range", [band])
    estimate = dcobench.weight_frequency(ends.frequency((band, 0, 0)), ends.frequency((band, 15, 63)))
    kick_report(dcobench.slot_kick(folder / "kick", band, coarse, estimate), ends.vdd)
    run_costs(folder)


def seed_list(text):
    first, _, last = text.partition("-")
    return list(range(int(first), int(last or first) + 1))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--every-code", action="store_true", help="spacing error of every code of the band near 5 GHz")
    parser.add_argument("--seeds", type=seed_list, default=[1], help="seeds of the every-code run, for example 1-32")
    parser.add_argument("--step-study", type=float, nargs="*", metavar="PS",
                        help="run every kind of deck at these steps in ps and at half of each")
    parser.add_argument("--kinds", default="range0,range1,target,latch,spacing", help="decks of the step study")
    parser.add_argument("--slot-kick", metavar="BAND,COARSE", help="the slot kick deck alone, at this band and the "
                        "coarse code of its fine pair")
    parser.add_argument("--workers", type=int, default=WORKERS)
    arguments = parser.parse_args()
    if arguments.slot_kick:
        band, coarse = (int(part) for part in arguments.slot_kick.split(","))
        kick_only(band, coarse)
    elif arguments.step_study is not None:
        step_study([step * 1e-12 for step in arguments.step_study or (1.5, 2.0, 3.0)], arguments.kinds.split(","),
                   arguments.workers)
    elif arguments.every_code:
        every_code(arguments.seeds, arguments.workers, f"dco-every-code-{arguments.seeds[0]}-{arguments.seeds[-1]}")
    else:
        # signoff starts eight bench commands at once and the loop bench at ff only when one of them ends. At tt the
        # dco bench's short decks take the pool's slots first so that this command ends early (5.0 minutes in, in the
        # clean-clone run of 7fefe90); at ss and ff they come after the loop bench's runs (design note: CI run time).
        spice.os.environ.setdefault("NENFOLD_PRIORITY", "1" if spice.corner_name() == "tt" else "3")
        bench(arguments.workers)


if __name__ == "__main__":
    main()
