#!/usr/bin/env python3
import argparse
import json
import math
import sys
import time
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from nenfold import spice  # noqa: E402
from nenfold.model import dco as dco_model  # noqa: E402
from nenfold.model import step, study  # noqa: E402
from nenfold.model.figures import Figures  # noqa: E402
from nenfold.model.loop import F_REF  # noqa: E402
from nenfold.model.noise import phase_noise_dbc, timing_psd  # noqa: E402
import loop  # noqa: E402
import model_blocks  # noqa: E402
import pll_loop  # noqa: E402
from pll_settings import (ACQUISITION, ACQUISITION_CYCLES, CROSSING, FRACTIONS, GEARS, HARD_CARRY,  # noqa: E402
                          SHIFT_CYCLES, TRACKING, note, report)

# RUNS
RATIO = 16                                      # 5 GHz
RATIOS = (13, 14, 15, 16)
START_PHASES = (0.0, 0.37, 0.71)                # oscillator phase at its release, in periods
SEEDS = (1, 2, 3, 4)
DIVIDER_PHASES = (0, 5, 9, 2)
CARRY_LSB = 1.5
CARRY_CODES = (30, 31, 32)
CARRY_FRACTIONS = numpy.arange(16) / 16
STEP_BEFORE = 8                                 # step response: cycles before the step
STEP_AFTER = 30                                 # and after it, as the loop bench's transistor run needs them
STEP_MEASURED = 72                              # cycles after the step for the bench's own step figures
CARRY_LIMIT = 7e-12                             # the plan's worst DJ with carries, under the 8 ps row
CARRY_SIZES = numpy.arange(1.0, 10.5, 1.0)      # carry errors tried for the tolerance, LSB


# BLOCKS

def measure(folder, parts=("dco", "saff", "divider"), ratios=RATIOS):
    """Block measurements at this corner, saved beside the run, and the model's figures from them."""
    values = spice.parameters()
    raw = model_blocks.measure_blocks(folder / "blocks", ratios, parts, saff_tmax=loop.TMAX)
    record = {"corner": spice.corner_name(), "vdd": values["vdd"], "temperature": values["temp"], "raw": raw}
    path = folder / "blocks.json"
    path.write_text(json.dumps(record, indent=1))
    return Figures.from_measurements(raw, record["corner"], record["vdd"], record["temperature"]), raw, path


def block_report(figures, raw):
    dco = figures.dco
    band, coarse, fine = dco.lock_code(RATIO * F_REF)
    report("lock_band", band)
    report("lock_coarse", coarse)
    report("lock_fine", fine, 4)
    report("fine_lsb_pct", 100 * dco.lsb(band, coarse, int(fine)) / (RATIO * F_REF), 3)
    report("coarse_step_pct", 100 * (dco.frequency(band, min(coarse + 1, 15), 32) / dco.frequency(band, coarse, 32) - 1), 3)
    report("fine_carry_step_lsb", dco.carry_measured, 3)
    for other in range(8):
        report(f"f_band{other}_ghz", dco.frequency(other, 8, 32) / 1e9, 5)
    report("code_delay_ps", figures.code_delay * 1e12, 3)
    note("slot_kick_*: delay of ck0 at a slot change, measured on the oscillator deck of the model bench, that the "
         "model adds at every carry slot change and every change between fine 31 and 32, the largest of them "
         "(slot_kick_ps), the spread of the code lines that change and the code buffers' power with the coarse and "
         "fine lines changing at every count-clock slot at 5 GHz (code_buffer_power_uw)")
    for name, value, digits in raw["dco"]["slot_kick_lines"]:
        report(name, value, digits)
    note(f"kick of each change (ps): {raw['dco']['slot_kick_changes']}")
    detector = raw["saff"]
    note(f"saff_*: detector in the loop's setup at a {detector['tmax'] * 1e12:g} ps maximum step, the loop decks' own")
    report("saff_flip_from_early_ps", detector["flip_from_early"] * 1e12, 3)
    report("saff_flip_from_late_ps", detector["flip_from_late"] * 1e12, 3)
    report("saff_offset_ps", figures.saff["offset"] * 1e12, 3)
    report("saff_hysteresis_ps", figures.saff["hysteresis"] * 1e12, 3)
    report("saff_window_ps", figures.saff["window"] * 1e12, 3)
    report("saff_cpu_s", detector["cpu_s"], 4)
    for ratio in RATIOS:
        divider = figures.divider(ratio)
        report(f"fb_delay_n{ratio}_ps", divider.fb_delay * 1e12, 3)
    sources = figures.noise.sources
    report("isf_rms_ps_per_fc", figures.isf.rms * 1e-3, 3)
    report("isf_mean_ps_per_fc", figures.isf.mean * 1e-3, 3)
    report("isf_fit_residual_ps_per_fc", figures.isf.residual * 1e-3, 3)
    report("supply_delay_ps_per_fc", raw["dco"]["isf"]["supply_delay_per_charge"] * 1e-3, 3)
    report("ring_c_white_per_hz", sources["ring_white"], 4)
    report("ring_c_flicker", sources["ring_flicker"], 4)
    report("supply_c_white_per_hz", sources["supply_white"], 4)
    report("supply_c_flicker", sources["supply_flicker"], 4)
    psd = timing_psd([1e6], figures.noise.c_white, figures.noise.c_flicker)
    report("dco_phase_noise_1mhz_dbc", phase_noise_dbc([1e6], psd, RATIO * F_REF)[0], 4)
    report("fb_jitter_ps", figures.noise.fb_jitter * 1e12, 3)
    report("ref_jitter_ps", figures.noise.ref_jitter * 1e12, 3)
    report("clock_jitter_ps", figures.noise.clock_jitter * 1e12, 3)


# MODEL FIGURES

def deterministic_jitter(figures):
    """Worst noiseless DJ over the lock-code fraction at N = 16, and beside a fine carry of CARRY_LSB."""
    values = study.dj_sweep(figures, RATIO, GEARS, CROSSING, FRACTIONS)
    worst = int(numpy.argmax(values))
    grid = values[::len(FRACTIONS) // study.GRID]
    carried = figures.with_dco(figures.dco.with_carry(CARRY_LSB))
    carry = max(study.dj_sweep(carried, RATIO, GEARS, CROSSING, CARRY_FRACTIONS, whole).max() for whole in CARRY_CODES)
    return values, FRACTIONS[worst], grid, carry


def coarse_carry_report(figures, source):
    """TIE through a first crossing of a coarse boundary of each kind, both ways, at every N, at the carry errors that
    the plan's rule for mismatch figures gives each kind over the seeds; the same at N = 16 through every boundary
    on the measured table and under each seed, and with the blend left out; and the carry tolerance at every N."""
    seeds = sorted(figures.carry_seeds)
    if seeds != list(model_blocks.CARRY_SEEDS):
        raise ValueError(f"carry boundaries measured under seeds {seeds}, not {list(model_blocks.CARRY_SEEDS)}")
    if figures.slot_kick is None:
        raise ValueError("the block figures hold no slot kick, so the carries would run without it")
    tables = {0: figures.dco.carry_errors()}
    tables.update({seed: dco_model.seed_carry_errors(figures.dco, figures.carry_seeds[seed]) for seed in seeds})
    seeded = numpy.array([tables[seed] for seed in seeds])

    # EACH KIND AT THREE SIGMA, EVERY N
    measured = {tuple(sorted(entry[0] for entry in figures.carry_seeds[seed])) for seed in seeds}
    if len(measured) != 1:
        raise ValueError(f"the seeds measured unequal boundaries {sorted(measured)}")
    boundaries = sorted(measured.pop(), key=dco_model.boundary_kind)
    cases, labels = [], []
    for boundary in boundaries:
        column = seeded[:, boundary]
        for error, side in study.judged_errors(column):
            seed = seeds[int(numpy.argmin(numpy.abs(column - error)))] if side == "seed" else None
            cases.append((boundary, error))
            labels.append((dco_model.boundary_kind(boundary), boundary, side, seed))
    found = study.carry_cases(figures, RATIOS, GEARS, CROSSING, cases)
    worst = max(found, key=found.get)
    ratio, index, direction = worst
    kind, boundary, side, seed = labels[index]

    # EVERY BOUNDARY AT N = 16
    sweeps = {seed: study.carry_sweep(figures, RATIO, GEARS, CROSSING, errors) for seed, errors in tables.items()}
    worst_seed = max(sweeps, key=lambda seed: sweeps[seed].max())
    hard = study.carry_sweep(figures, RATIO, HARD_CARRY, CROSSING, tables[0])
    _, lock_coarse, _ = figures.dco.lock_code(RATIO * F_REF)
    boundary_at = min(lock_coarse, 14)
    tolerances = {n: study.carry_tolerance(figures, n, GEARS, CROSSING, CARRY_LIMIT, boundary_at, CARRY_SIZES)
                  for n in RATIOS}

    note(f"carry_error_*: frequency step of a carry from fine {dco_model.CARRY_CODES[1]} of coarse c to fine "
         f"{dco_model.CARRY_CODES[0]} of c + 1, in fine LSBs, over the 15 boundaries of the measured table and, for "
         f"the seeds, with each seed's departure at its measured boundary of each kind ({len(seeds)} mismatch seeds); "
         f"{source}")
    report("carry_error_min_lsb", tables[0].min(), 3)
    report("carry_error_max_lsb", tables[0].max(), 3)
    report("carry_error_seed_min_lsb", seeded.min(), 3)
    report("carry_error_seed_max_lsb", seeded.max(), 3)
    for (boundary_case, error), (kind_case, _, side_case, _) in zip(cases, labels):
        bound = "low" if error <= seeded[:, boundary_case].mean() else "high"
        report(f"carry_error_kind{kind_case}_{bound}_lsb", error, 3)
    note(f"dj_carry_ps: model, noiseless, peak-to-peak TIE in lock through a first crossing, up and down, of the "
         f"boundary of each kind that the seeds measured ({', '.join(str(b) for b in boundaries)}), at N = 13 to 16, "
         f"the oscillator drifting {study.CARRY_RATE * 1024:g}/1024 LSB a cycle, carries blended over 2^"
         f"{TRACKING.ramp} cycles, slot kicks included, each kind at the smaller of its lowest seed and mean less 3 "
         f"sigma and the larger of its highest seed and mean plus 3 sigma over the {len(seeds)} seeds; {source}")
    report("dj_carry_ps", found[worst] * 1e12, 4)
    report("dj_carry_worst_n", ratio)
    report("dj_carry_worst_kind", kind)
    report("dj_carry_worst_boundary", boundary)
    report("dj_carry_worst_error_lsb", cases[index][1], 3)
    note(f"dj_carry_worst_seed: the seed whose error that is, or 0 where mean and 3 sigma set it "
         f"(here {'seed ' + str(seed) if seed else 'mean and 3 sigma'})")
    report("dj_carry_worst_seed", seed or 0)
    report("dj_carry_worst_direction", direction)
    for n in RATIOS:
        report(f"dj_carry_n{n}_ps", max(value for key, value in found.items() if key[0] == n) * 1e12, 4)
    for kind_index in range(4):
        at = [value for key, value in found.items() if labels[key[1]][0] == kind_index]
        report(f"dj_carry_kind{kind_index}_ps", max(at) * 1e12, 4)
    note("dj_carry_lower_kinds_ps: the same over kinds 0 to 2 alone, the 14 boundaries that do not switch the coarse "
         "MSB")
    report("dj_carry_lower_kinds_ps", max(value for key, value in found.items() if labels[key[1]][0] < 3) * 1e12, 4)
    note(f"dj_carry_seeds_n16_ps: the same at N = 16 through every boundary, up and down, on the measured table and "
         f"under each seed (the seeds' worst alone); dj_carry_nominal_ps on the measured table")
    report("dj_carry_seeds_n16_ps", sweeps[worst_seed].max() * 1e12, 4)
    report("dj_carry_seeds_n16_worst_seed", worst_seed)
    report("dj_carry_nominal_ps", sweeps[0].max() * 1e12, 4)
    note("dj_carry_hard_ps: through every boundary of the measured table at N = 16 with the blend left out, each "
         "carry switching every cnt slot at once")
    report("dj_carry_hard_ps", hard.max() * 1e12, 4)
    note(f"carry_tolerance_*: the largest carry error of {CARRY_SIZES[0]:g} to {CARRY_SIZES[-1]:g} LSB (both "
         f"signs) whose TIE through the boundary from coarse {boundary_at}, both ways, stays under "
         f"{CARRY_LIMIT * 1e12:g} ps at each N, and the smallest of them, with the detector's offset and hysteresis "
         f"measured in the loop's setup and slot kicks included")
    least = min(RATIOS, key=lambda n: (tolerances[n][0], n))
    report("carry_tolerance_lsb", tolerances[least][0], 3)
    report("carry_tolerance_worst_n", least)
    for n in RATIOS:
        tolerance, tried = tolerances[n]
        report(f"carry_tolerance_n{n}_lsb", tolerance, 3)
        at = [tried[size] for size in (-tolerance, tolerance) if size in tried]
        report(f"dj_carry_tolerance_n{n}_ps", max(at) * 1e12 if at else 99.0, 4)


def bandwidths(figures):
    """Linearised bandwidth of every gear (the acquisition gear, each step of the shift and the tracking gear), with
    the detector gain from the rms phase error of a run with noise in that gear, and the tracking loop for the
    random jitter."""
    found = {}
    named = [("acq_gear", ACQUISITION)] + [(f"shift{index + 1}", gear) for index, gear in enumerate(GEARS.steps)]
    for name, gear in named + [("track", TRACKING)]:
        errors = study.noisy_errors(figures, RATIO, GEARS, CROSSING, gear)
        loop = study.linear_loop(figures, RATIO, gear, CROSSING, errors)
        found[name] = (gear, loop, float(numpy.std(errors)))
    return found


def step_report(figures, source, dj_fraction):
    """The 16 ps step response of the tracking gear from lock at each fraction of the 1/16 grid, as the loop bench's
    transistor run starts it, with the figures model_error_pct compares. The transistor run sits at the fraction of
    the worst DJ, and the worst over the grid sizes the run."""
    results = {}
    for fraction in numpy.arange(study.GRID) / study.GRID:
        scaled, state = study.at_fraction(figures, RATIO, float(fraction))
        errors = study.step_response(scaled, RATIO, GEARS, state, 1 / F_REF, CROSSING, study.STEP, STEP_BEFORE,
                                     STEP_MEASURED)[STEP_BEFORE:]
        found = step.step_figures(errors, 1 / F_REF, study.STEP)
        results[float(fraction)] = {"zero_cycles": found["time_to_zero"] * F_REF,
                                    "settling_cycles": found["settling_time"] * F_REF,
                                    "overshoot_ps": float(errors.max()) * 1e12,
                                    "peak_to_peak_ps": found["peak_to_peak"] * 1e12}
    note(f"step_*: model, noiseless, tracking gear from lock at N = 16, reference {study.STEP * 1e12:g} ps later at "
         f"cycle {STEP_BEFORE}; time to the first zero crossing, settling (the first cycle from which every later "
         f"error is within {step.SETTLE_SHARE * study.STEP * 1e12:g} ps), overshoot past zero and peak to peak, at the "
         f"worst-DJ grid fraction {dj_fraction:g} and the worst of the {study.GRID} grid fractions; {source}")
    for key in ("zero_cycles", "settling_cycles", "overshoot_ps", "peak_to_peak_ps"):
        report(f"step_{key}", results[dj_fraction][key], 4)
        values = {fraction: result[key] for fraction, result in results.items()}
        worst = max(values, key=values.get)
        report(f"step_{key}_worst", values[worst], 4)
        report(f"step_{key}_worst_fraction", worst, 4)
    return results


def cold_starts(figures):
    """Lock time of every N, start phase, divider phase and seed; None where lock did not come."""
    times = {}
    for ratio in RATIOS:
        for start in START_PHASES:
            for seed, divider_phase in zip(SEEDS, DIVIDER_PHASES):
                found, trace = study.lock_time(figures, ratio, GEARS, CROSSING, start, divider_phase, seed)
                times[(ratio, start, seed)] = (found, trace.search)
    return times


def model_report(figures, folder):
    began = spice.cpu_seconds()
    parts = {}
    source = f"block figures of run {folder} at {figures.corner}"

    def part(name):
        parts[name] = spice.cpu_seconds() - began - sum(parts.values())

    values, fraction, grid, carry = deterministic_jitter(figures)
    part("dj")
    note(f"dj_worst_ps: model, noiseless, N = 16, tracking gear Kp {TRACKING.kp_lsb:g} LSB Ki 2^-{TRACKING.ki_shift}, "
         f"lock-code fraction swept in {len(FRACTIONS)} steps holding the 1/16 grid; {source}")
    report("dj_worst_ps", values.max() * 1e12, 4)
    report("dj_worst_fraction", fraction, 4)
    report("dj_grid_worst_ps", grid.max() * 1e12, 4)
    report("dj_grid_worst_fraction", float(numpy.argmax(grid)) / study.GRID, 4)
    note(f"dj_fine_carry_ps: as dj_worst_ps with the step across every fine carry set to {CARRY_LSB} LSB and the "
         f"lock code swept over fine {CARRY_CODES[0]} to {CARRY_CODES[-1] + 1}")
    report("dj_fine_carry_ps", carry * 1e12, 4)

    coarse_carry_report(figures, source)
    part("carry")

    gears = bandwidths(figures)
    part("bandwidth")
    for name, (gear, loop, sigma) in gears.items():
        note(f"{name}_bandwidth_mhz: model, open-loop crossover of the linearised gear (Kp {gear.kp_lsb:g} LSB, "
             f"Ki 2^-{gear.ki_shift}, {gear.latency} extra cycle of latency) at N = 16, detector gain sqrt(2/pi)/sigma "
             f"from the rms phase error of a {study.NOISY_CYCLES}-cycle run with noise in that gear; {source}")
        report(f"{name}_bandwidth_mhz", loop.crossover() / 1e6, 4)
        report(f"{name}_detector_sigma_ps", sigma * 1e12, 3)
        report(f"{name}_phase_margin_deg", loop.phase_margin(), 3)
        report(f"{name}_closed_loop_3db_mhz", loop.closed_loop_bandwidth() / 1e6, 4)
        report(f"{name}_peaking_db", loop.peaking_db(), 3)
    before = [name for name in gears if name != "track"]
    widest = max(before, key=lambda name: gears[name][1].crossover())
    note(f"acq_bandwidth_mhz: the widest crossover of the gears before tracking ({', '.join(before)}), "
         f"here {widest}")
    report("acq_bandwidth_mhz", gears[widest][1].crossover() / 1e6, 4)

    step_report(figures, source, float(numpy.argmax(grid)) / study.GRID)
    part("step")

    rms, frequency, psd = study.random_jitter(figures, gears["track"][1], RATIO)
    note("rj_ps: estimate from simulated sensitivities and device noise (impulse sensitivity of the ring from charge "
         "kicks, .noise of the ring frozen at 16 phases of its cycle and of the header, channel noise of the other "
         "stages sized from their delays), 100 kHz to 156 MHz, through the linearised tracking loop; ngspice devices "
         f"are silent in transient, so this is not a simulated jitter; {source}")
    report("rj_ps", rms["total"] * 1e12, 4)
    for name in ("ring", "supply", "detector", "clock"):
        report(f"rj_{name}_ps", rms[name] * 1e12, 3)
    numpy.savetxt(folder / "phase_noise.txt", numpy.column_stack([frequency] + [psd[name] for name in sorted(psd)]),
                  header="frequency " + " ".join(sorted(psd)))

    times = cold_starts(figures)
    part("lock_time")
    failed = [key for key, (found, _) in times.items() if found is None]
    worst_key = max(times, key=lambda key: math.inf if times[key][0] is None else times[key][0])
    note(f"lock_time_us: model, cold start from reset release (bias settle, band and coarse search, "
         f"{ACQUISITION_CYCLES} acquisition cycles, {len(GEARS.steps)} shift steps of {SHIFT_CYCLES}, tracking until "
         f"lock) with every noise source on, worst of "
         f"N = 13 to 16 x start phases {START_PHASES} x seeds {SEEDS}; {source}")
    if failed:
        note(f"no lock within the run at {failed}")
        report("lock_time_us", 99.0)
    else:
        report("lock_time_us", times[worst_key][0] * 1e6, 4)
    report("lock_time_worst_n", worst_key[0])
    for ratio in RATIOS:
        found = [times[key][0] for key in times if key[0] == ratio]
        report(f"lock_time_n{ratio}_us", max(math.inf if value is None else value for value in found) * 1e6, 4)
    note("model_cpu_s: the loop model's own CPU time, with its DJ sweeps, bandwidth runs, step responses and cold "
         "starts apart")
    report("model_cpu_s", spice.cpu_seconds() - began, 4)
    for name, seconds in parts.items():
        report(f"model_{name}_cpu_s", seconds, 3)


# LOOP BENCH SUPPORT

def measure_for_loop(folder):
    """Only what the comparison with the transistor loop needs: the oscillator near lock, the SAFF and the divider
    at N = 16."""
    return measure(folder, ("dco", "saff", "divider"), (RATIO,))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=("model", "loop"))
    parser.add_argument("--blocks", type=Path, help="block figures saved by an earlier run, in place of the block "
                        "benches (while designing only; a signoff run always measures)")
    parser.add_argument("--lock", type=Path, help="loop bench: the fit and alignment saved by an earlier run (lock.pkl), "
                        "in place of those runs (while designing only)")
    parser.add_argument("--fit", type=Path, help="loop bench: the oscillator fit saved by an earlier run (fit.pkl), in "
                        "place of that run (while designing only)")
    parser.add_argument("--tmax", type=float, help="loop bench: the loop decks' step in seconds, for the step study")
    parser.add_argument("--only", nargs="+", choices=("limit", "alternation", "step"),
                        help="loop bench: only these transistor runs, with no settling run (while designing only)")
    arguments = parser.parse_args()
    bench = arguments.bench
    if bench == "loop":
        return pll_loop.run_bench(arguments.lock, arguments.fit, arguments.tmax or loop.TMAX,
                             tuple(arguments.only or pll_loop.RUNS))
    folder = spice.run_folder("model")
    print(f"run folder {folder}")
    began = time.time()
    if arguments.blocks:
        if spice.os.environ.get("SIGNOFF_DIR"):
            raise ValueError("--blocks is for design runs; under signoff the blocks are measured")
        path = arguments.blocks
        figures, raw = Figures.load(path), json.loads(path.read_text())["raw"]
    else:
        figures, raw, path = measure(folder)
    note(f"block figures below: schematic block benches at {figures.corner}, run {folder / 'blocks'}, saved in {path}")
    block_report(figures, raw)
    model_report(figures, folder)
    note("ngspice runs (CPU s, wall s, time points):")
    for line in spice.account_table(folder):
        note(f"  {line}")
    note("cpu_s and time_points: this script and every ngspice run it waited for, failed attempts included")
    report("ngspice_cpu_s", sum(account.cpu_s for account in spice.accounts()), 5)
    report("time_points", spice.total_points(), 8)
    report("cpu_s", spice.cpu_seconds(), 5)
    report("wall_s", time.time() - began, 5)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError, KeyError, FileNotFoundError) as error:
        print(f"{' '.join(sys.argv[1:2])} bench failed: {error}", file=sys.stderr)
        sys.exit(1)
