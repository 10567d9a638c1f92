import copy
import json
import math
import os
import time
import tomllib
import traceback
from pathlib import Path

import cocotb

from logic_bench import checks, walks
from logic_bench.catalog import CASES
from logic_bench.checks import Check, GarbledTrace
from logic_bench.driver import LogicBench, PlantSource, ScriptSource, defaults, field_top, field_word
from logic_bench.plant import DriftingDco, PhaseDetector, frequency_at, load_figures
from nenfold import logic_ports, measure
from nenfold.model.loop import F_REF, Crossing, Gears, Loop, State
from nenfold.model import study
from nenfold.model.pi_filter import CARRY_BOTTOM, CARRY_TOP, FRACTION, HEADROOM, ONE, RAMP_TOP, Gear, PiFilter
from nenfold.model.sequencer import COUNT_SPAN, LOCK_PART, WINDOW as COUNT_WINDOW

ROOT = Path(__file__).resolve().parents[2]
FIGURES = load_figures()
LIMITS = tomllib.loads((ROOT / "signoff" / "nenfold.limits.toml").read_text())
COLD_START_US = next(row["max"] for row in LIMITS["spec"] if row["name"] == "cold_start_lock")
JUMP = 1.02                                     # relock case
SHORT = 0.99                                    # DCO top against target
RAMP_SHARE = 1 / 3                              # of the tracking gear's integral slew
TRIM_STEP = 0.45                                # degrees a code, as tests/logic/tb_quad_cal.sv takes it
SLIP_SPAN = 2                                   # count errors summed since lock, the design note's rule
CROSSING = Crossing(first_use=2)                # the logic's: copied on the first cnt edge, used from the second


# VERDICT

class Verdict:
    """Checks of one case. A check that was planned and never judged fails as not reached."""

    def __init__(self):
        self.checks = []
        self.planned = []
        self.notes = []

    def plan(self, *names):
        self.planned += names

    def check(self, name, passed, detail=""):
        self.checks.append(Check(name, bool(passed), detail))
        return bool(passed)

    def judge(self, name, function, *args):
        """Runs a checker that returns (passed, detail); a garbled record fails the check."""
        try:
            passed, detail = function(*args)
        except GarbledTrace as error:
            passed, detail = False, f"garbled record: {error}"
        return self.check(name, passed, detail)

    def note(self, text):
        self.notes.append(text)

    def finish(self, error=None):
        judged = {check.name for check in self.checks}
        for name in self.planned:
            if name not in judged:
                self.checks.append(Check(name, False, "not reached"))
        if error is not None:
            self.checks.append(Check("ran to its end", False, error))
        return self.checks


# SETUP

def window_cycles(value):
    return LOCK_PART << value


def lock_presets(table, ratio, fine=None, coarse=None, band=None):
    """PRESET and FRACTION fields at the lock code of N, or at a given code."""
    if fine is None:
        band, coarse, fine = table.lock_code(ratio * F_REF)
    fraction_top = field_top("FRACTION", "fraction") + 1
    whole = math.floor(fine)
    return {"band": int(band), "coarse": int(coarse), "integer": whole,
            "fraction": int(round((fine - whole) * fraction_top)) % fraction_top}


async def tracking_start(bench, presets, gears=None, acquire=None, lock=None, cal_enable=None, ratio=None):
    """Reset, registers during the bias settle, CONTROL last in the tracking mode; returns the edge W that took it."""
    await bench.reset()
    if ratio is not None:
        await bench.write("DIVIDE", field_word("DIVIDE", ratio=ratio))
    if gears is not None:
        await bench.write("GEARS", field_word("GEARS", **dict(defaults("GEARS"), **gears)))
    if acquire is not None:
        await bench.write("ACQUIRE", field_word("ACQUIRE", acquire_length=acquire))
    if lock is not None:
        await bench.write("LOCK", field_word("LOCK", **dict(defaults("LOCK"), **lock)))
    await bench.write("PRESET", field_word("PRESET", band=presets["band"], coarse=presets["coarse"],
                                           integer=presets["integer"]))
    await bench.write("FRACTION", field_word("FRACTION", fraction=presets["fraction"], accumulator=0))
    control = dict(defaults("CONTROL"), mode=logic_ports.MODES["track"])
    if cal_enable is not None:
        control["cal_enable"] = cal_enable
    return await bench.write("CONTROL", field_word("CONTROL", **control))


def detector_settle():
    return defaults("CALIBRATE")["wait"]


def locked_flags(bench, start=0):
    return [0 if sample.out is None else sample.out["locked"] for sample in bench.samples[start:]]


def sample_at(bench, cycle):
    sample = bench.samples[cycle]
    if sample.cycle != cycle:
        raise GarbledTrace(f"sample {cycle} holds edge {sample.cycle}")
    return sample


def lock_edge(bench, start):
    """First edge at or after start after which lock shows, or None."""
    for sample in bench.samples[start:]:
        if sample.out is not None and sample.out["locked"]:
            return sample.cycle
    return None


def status(word):
    return logic_ports.unpack("STATUS", word)


def crossed(cnt_edges):
    """Each cnt edge but the first with the reference edge whose values it shows: the latest one before the cnt
    edge ahead of it, because the logic copies them on one cnt edge and uses them from the next."""
    return [(before.cycle, edge) for before, edge in zip(cnt_edges, cnt_edges[1:])]


def codes_register(word):
    return logic_ports.unpack("CODES", word)


# COLD START

async def cold_start(dut, verdict, ratio):
    verdict.plan("lock within the cold-start time", "lock held over a window")
    limit = COLD_START_US * 1e-6
    source = PlantSource(FIGURES)
    bench = LogicBench(dut, FIGURES, CASE_LIMIT, source, PhaseDetector(settle=detector_settle()))
    release = await bench.reset()
    if ratio != defaults("DIVIDE")["ratio"]:
        await bench.write("DIVIDE", field_word("DIVIDE", ratio=ratio))
    budget = math.ceil(1.5 * limit / bench.period)
    found = await bench.until(lambda sample: sample.out["locked"], budget)
    post = bench.samples[release:]
    # Counted from the last edge that took rst, as the model counts its cold start from edge 0.
    elapsed = checks.lock_time([s.time for s in post], [s.out["locked"] for s in post], bench.samples[release - 1].time)
    searched = output_codes(bench)
    detail = f"{'no lock' if elapsed is None else f'{elapsed * 1e6:.3f} us'} (limit {COLD_START_US} us), {searched}"
    verdict.check("lock within the cold-start time", elapsed is not None and elapsed <= limit, detail)
    if found is None:
        return
    window = window_cycles(defaults("LOCK")["lock_window"])
    await bench.edges(window)
    verdict.check("lock held over a window", checks.holds(locked_flags(bench), 1, found.cycle, bench.cycle - 1),
                  f"{window} edges from edge {found.cycle}")


def output_codes(bench):
    last = bench.samples[-1].out
    return f"codes band {last['band']} coarse {last['coarse']} fine {last['fine']}"


# FREQUENCY EDGE CASES

async def dco_short_of_target(dut, verdict):
    verdict.plan("out_of_range set from the band search on", "lock stays low", "searches pinned at the top codes",
                 "STATUS shows out_of_range")
    ratio = defaults("DIVIDE")["ratio"]
    table = FIGURES.dco
    bands, coarse_top = field_top("PRESET", "band") + 1, field_top("PRESET", "coarse")
    top = max(table.frequency(band, coarse_top, 63) for band in range(bands))
    dco = DriftingDco(table, SHORT * ratio * F_REF / top)
    figures = FIGURES.with_dco(dco)
    bench = LogicBench(dut, figures, CASE_LIMIT, PlantSource(figures), PhaseDetector(settle=detector_settle()))
    bench.watching("STATUS")
    release = await bench.reset()
    await bench.edges(math.ceil(COLD_START_US * 1e-6 / bench.period))
    post = bench.samples[release + 1:]
    states = [status(sample.out["rdata"])["state"] for sample in post]
    coarse_start = next((index for index, state in enumerate(states) if state == logic_ports.STATES["COARSE"]), None)
    flags = [sample.out["out_of_range"] for sample in post]
    verdict.check("out_of_range set from the band search on",
                  coarse_start is not None and checks.holds(flags, 1, coarse_start, len(flags) - 1),
                  "no coarse search seen" if coarse_start is None else
                  f"coarse search from edge {coarse_start + 1} after release, out_of_range first on edge "
                  f"{flags.index(1) + 1 if 1 in flags else None}")
    verdict.check("lock stays low", checks.holds([sample.out["locked"] for sample in post], 0, 0, len(post) - 1),
                  f"{len(post)} edges after release")
    codes = codes_register(await bench.read("CODES"))
    tracking = logic_ports.STATES["TRACK"] in states
    verdict.check("searches pinned at the top codes", tracking and codes["band"] == bands - 1
                  and codes["coarse"] == coarse_top,
                  f"filter band {codes['band']} coarse {codes['coarse']}, tracking gear {'reached' if tracking else 'not reached'}")
    word = await bench.read("STATUS")
    verdict.check("STATUS shows out_of_range", status(word)["out_of_range"] == 1, f"STATUS {word:#06x}")


async def ramp_to_coarse_limit(dut, verdict):
    verdict.plan("lock before the ramp", "lock held until the top coarse code", "lock falls on the code-limit rule",
                 "STATUS shows lock lost")
    ratio = defaults("DIVIDE")["ratio"]
    target = ratio * F_REF
    table = FIGURES.dco
    band, coarse = table.band, field_top("PRESET", "coarse") - 1
    dco = DriftingDco(table, target / frequency_at(table, band, coarse, 32.0))
    figures = FIGURES.with_dco(dco)
    bench = LogicBench(dut, figures, CASE_LIMIT, PlantSource(figures), PhaseDetector(settle=detector_settle()))
    bench.watching("CODES")
    w = await tracking_start(bench, lock_presets(table, ratio, 32.0, coarse, band))
    window = window_cycles(defaults("LOCK")["lock_window"])
    found = await bench.until(lambda sample: sample.out["locked"], 12 * window)
    if not verdict.check("lock before the ramp", found is not None, f"lock on W + {found.cycle - w}" if found else "no lock"):
        return

    lsb = table.lsb(band, coarse) / table.frequency(band, coarse, 32)
    rate = RAMP_SHARE * lsb * 2.0 ** -defaults("GEARS")["track_ki_shift"]
    start = bench.cycle

    def ramp(bench, sample):
        dco.factor = dco.factor * (1 - rate)

    bench.hooks.append(ramp)
    top = field_top("PRESET", "coarse")
    # From fine 32 to the carry takes about 30 LSBs at the ramp; a half more, and the window at the top.
    budget = math.ceil(1.5 * 32 / (RAMP_SHARE * 2.0 ** -defaults("GEARS")["track_ki_shift"])) + 2 * window
    fell = await bench.until(lambda sample: not sample.out["locked"], budget)
    entered = next((s.cycle for s in bench.samples[start:] if codes_register(s.out["rdata"])["coarse"] == top), None)
    verdict.note(f"ramp of {rate * 1e6:.2f} ppm a cycle from edge {start}")
    if fell is None:
        verdict.check("lock held until the top coarse code", False, f"lock never fell; coarse {top} from edge {entered}")
        return
    verdict.check("lock held until the top coarse code", entered is not None and entered < fell.cycle,
                  f"coarse {top} from edge {entered}, lock low after edge {fell.cycle}")
    verdict.check("lock falls on the code-limit rule", entered is not None and fell.cycle == entered + window - 1,
                  f"{None if entered is None else fell.cycle - entered + 1} edges at coarse {top}, window {window}")
    word = await bench.read("STATUS")
    verdict.check("STATUS shows lock lost", status(word)["lock_lost"] == 1, f"STATUS {word:#06x}")


# COARSE CARRY

CARRY_STEPS = {"carry_blend_29_5": 29.5, "carry_blend_31_7": 31.7}  # coarse step at every boundary, fine LSBs
CARRY_START = 44.0                              # fine code of the lock before the drift
CARRY_UP = 50.75                                # LSB of drift up, past two carries from CARRY_START
CARRY_DOWN = 62.5                               # and back down, past two carries
DJ_LIMIT = next(row["max"] for row in LIMITS["spec"] if row["name"] == "limit_cycle_dj") * 1e-12
HARD_RATE = 1 / 128                             # LSB a cycle through every boundary with the blend left out
HARD_START = 40.0
HARD_SETTLE = 640                               # edges from the tracking start to the drift, past the gear shift
HARD_WINDOW = 64                                # cycles before a carry that its excursion window takes
HARD_AGREEMENT = 0.15                           # share of the model's excursion
HARD_START_PHASE = 0.05e-12                     # the model's phase error on its first edge against the logic's


def stepped_table(step):
    """The plant's oscillator with every coarse boundary's step set to step fine LSBs."""
    return FIGURES.dco.with_carry_errors([step - 32] * 15)


def filter_registers(dut):
    """The filter's band, coarse and integral (1/256 LSB) reference registers and its modulator's accumulator, as
    they stand."""
    logic = dut.filter
    return {"band": int(logic.band_reference.value), "coarse": int(logic.integral_coarse.value),
            "integral": int(logic.integral.value), "accumulator": int(logic.slots.accumulator.value)}


def fb_phase(bench, source, first):
    """Phase error of the fb edge nearest every reference edge from first on. The plant has not yet run half a
    period past the latest edges, so their fb edges may be missing, and those edges are left out."""
    moments = [bench.reference.rise(cycle) for cycle in range(first, bench.cycle)]
    moments = [moment for moment in moments if moment + bench.period / 2 <= source.plant.time]
    return checks.phase_errors(list(source.plant.fb_times), moments)


async def carry_blend(dut, verdict, table, label, ratio=None, tie=False):
    verdict.plan("lock before the drift", "coarse up by two and back", "lock held through every carry",
                 "phase error within the DJ limit", *(["TIE within the DJ limit"] if tie else []))
    ratio = ratio or defaults("DIVIDE")["ratio"]
    band, coarse = table.band, 6
    dco = DriftingDco(table, ratio * F_REF / frequency_at(table, band, coarse, CARRY_START))
    figures = FIGURES.with_dco(dco)
    source = PlantSource(figures, record=tie)
    bench = LogicBench(dut, figures, CASE_LIMIT, source, PhaseDetector(settle=detector_settle()))
    bench.watching("CODES")
    await tracking_start(bench, lock_presets(table, ratio, CARRY_START, coarse, band), ratio=ratio)
    window = window_cycles(defaults("LOCK")["lock_window"])
    found = await bench.until(lambda sample: sample.out["locked"], 12 * window)
    if not verdict.check("lock before the drift", found is not None, "no lock" if found is None else
                         f"lock on edge {found.cycle}"):
        return

    slew = 2.0 ** -defaults("GEARS")["track_ki_shift"] * RAMP_SHARE
    rate = slew * table.lsb(band, coarse) / table.frequency(band, coarse, 32)
    turn = bench.cycle + math.ceil(CARRY_UP / slew)
    end = turn + math.ceil(CARRY_DOWN / slew)

    def drift(bench, sample):
        dco.factor *= 1 - rate if sample.cycle < turn else 1 + rate

    start = bench.cycle
    bench.hooks.append(drift)
    await bench.edges(end - bench.cycle)
    codes = [codes_register(sample.out["rdata"])["coarse"] for sample in bench.samples[start:]]
    steps = checks.carry_edges(codes)
    verdict.note(f"{label}, N = {ratio}, drift {slew * 1024:g}/1024 LSB a cycle from edge {start}, turned on edge "
                 f"{turn}; carries {steps}")
    verdict.check("coarse up by two and back", [sign for _, sign in steps] == [1, 1, -1, -1] and
                  codes[-1] == coarse, f"coarse {codes[0]} to {max(codes)} and back to {codes[-1]}")
    verdict.check("lock held through every carry", checks.holds(locked_flags(bench), 1, found.cycle, bench.cycle - 1),
                  f"lock from edge {found.cycle} to {bench.cycle - 1}")
    errors = fb_phase(bench, source, start)
    swing = max(errors) - min(errors)
    verdict.check("phase error within the DJ limit", swing <= DJ_LIMIT,
                  f"{swing * 1e12:.2f} ps peak to peak from edge {start} (limit {DJ_LIMIT * 1e12:g} ps)")
    if tie:
        found_tie = clock_tie(bench, source, start, ratio)
        verdict.check("TIE within the DJ limit", found_tie <= DJ_LIMIT,
                      f"{found_tie * 1e12:.2f} ps peak to peak from edge {start} (limit {DJ_LIMIT * 1e12:g} ps)")


def clock_tie(bench, source, first, ratio):
    """Peak-to-peak TIE of every oscillator edge from reference edge first to the latest one, against T_ref / N."""
    edges = source.plant.edge_times()
    window = edges[(edges >= bench.reference.rise(first)) & (edges < bench.reference.rise(bench.cycle - 1))]
    return measure.tie_pp(window, bench.period / ratio)


async def carry_hard_every_boundary(dut, verdict):
    verdict.plan("settled before the drift", "every boundary crossed", "model started from the logic's state",
                 "excursion at every carry as the model predicts", "excursion past the DJ limit")
    ratio = defaults("DIVIDE")["ratio"]
    table = FIGURES.dco
    band = table.band
    dco = DriftingDco(table, ratio * F_REF / frequency_at(table, band, 0, HARD_START))
    figures = FIGURES.with_dco(dco)
    source = PlantSource(figures)
    bench = LogicBench(dut, figures, CASE_LIMIT, source, PhaseDetector(settle=detector_settle()))
    bench.watching("CODES")
    await tracking_start(bench, lock_presets(table, ratio, HARD_START, 0, band))
    await bench.write("SHIFT", field_word("SHIFT", **dict(defaults("SHIFT"), carry_ramp=0)))

    # Coarse 0 is a code limit, on which lock is never asserted, so the drift waits a fixed time
    await bench.edges(HARD_SETTLE)
    held = [codes_register(sample.out["rdata"]) for sample in bench.samples[-HARD_WINDOW:]]
    weights = [code["coarse"] * 32 + code["integer"] for code in held]
    if not verdict.check("settled before the drift", max(weights) - min(weights) <= 2,
                         f"integral codes {min(weights)} to {max(weights)} over the last {HARD_WINDOW} edges"):
        return

    rate = HARD_RATE * table.lsb(band, 8) / table.frequency(band, 8, 32)
    first = codes_register(bench.samples[-1].out["rdata"])
    length = math.ceil((62 - first["integer"] + 14 * 32 + 16) / HARD_RATE)
    factor = dco.factor

    def drift(bench, sample):
        dco.factor *= 1 - rate

    # The filter's registers after every edge from the one before the drift's first
    start = bench.cycle
    registers = {start - 1: filter_registers(dut)}

    def record_registers(bench, sample):
        registers[sample.cycle] = filter_registers(dut)

    bench.hooks += [drift, record_registers]
    await bench.edges(length)
    codes = [codes_register(sample.out["rdata"])["coarse"] for sample in bench.samples[start:]]
    steps = checks.carry_edges(codes)
    if not verdict.check("every boundary crossed", [sign for _, sign in steps] == [1] * 15,
                         f"{len(steps)} carries, coarse {codes[0]} to {codes[-1]}"):
        return
    errors = fb_phase(bench, source, start)
    found_errors = checks.excursions(errors, steps, HARD_WINDOW)

    # The model's filter on the same plant and drift, started from the logic's state on each edge that carries and
    # compared over the same edges. A start further ahead does not meet the carry at the same point, because the two
    # limit cycles part within a few tens of edges, and at coarse 10 to 11 a start two edges ahead already moves the
    # model's excursion by 8 ps. A second start where the carry's window opens gives the model's swing before it.
    period = bench.period
    gears = Gears(Gear(48, 1), Gear(1, defaults("GEARS")["track_ki_shift"]), 0)

    def model_drift(moment):
        return 1 - (1 - rate) ** (moment / period)

    def model_run(offset, cycles):
        edge = start + offset
        state = logic_state(bench, registers, edge, errors[offset])
        model_figures = FIGURES.with_dco(DriftingDco(table, factor * (1 - rate) ** offset))
        model = Loop(model_figures, ratio, gears, CROSSING, None, 0, period, drift=model_drift)
        trace = model.track(study.edge_state(model_figures, ratio, gears, CROSSING, state, period, model_drift),
                            cycles)
        starts.append((edge, *started_as(state, trace, codes_register(sample_at(bench, edge).out["rdata"]))))
        return trace, checks.carry_edges([int(entry[1]) for entry in trace.starts])

    opens = [max(index - HARD_WINDOW, 0) for index, _ in steps]
    compared, swings, starts, followed = [], [], [], []
    for (index, _), opening, until in zip(steps, opens, opens[1:] + [len(errors)]):
        carry = index - 1
        trace, model_steps = model_run(carry, until - carry)
        ahead, ahead_steps = model_run(opening, index - opening + HARD_WINDOW)
        if model_steps[:1] != [(1, 1)] or not ahead_steps or ahead_steps[0][1] != 1:
            verdict.check("excursion at every carry as the model predicts", False,
                          f"the model from edge {start + carry} carried at {model_steps[:1]}, and from edge "
                          f"{start + opening} at {ahead_steps[:1]}, where the logic carried up on edge {start + carry}")
            return
        logic_part, model_part = errors[carry:until], list(trace.phase_errors)
        compared.append((max(logic_part) - min(logic_part), max(model_part) - min(model_part)))
        swings.append(checks.swings_before(list(ahead.phase_errors), ahead_steps[:1], HARD_WINDOW)[0])
        read = [1 if sample.up else -1 for sample in bench.samples[start + carry:start + until]]
        followed.append(next((k for k, (a, b) in enumerate(zip(read, trace.decisions)) if a != b), len(read)))

    missed = [(edge, detail) for edge, met, detail in starts if not met]
    verdict.check("model started from the logic's state", not missed,
                  f"{len(starts) - len(missed)} of {len(starts)} starts, " + (
                      f"first miss on edge {missed[0][0]}: {missed[0][1]}" if missed else
                      f"the first on edge {starts[0][0]}: {starts[0][2]}"))
    verdict.note("edges on which the model's decisions follow the logic's from each carry: " +
                 ", ".join(map(str, followed)))
    verdict.note(f"excursion at each carry from {HARD_WINDOW} edges ahead, logic (ps): " +
                 ", ".join(f"{value * 1e12:.1f}" for value in found_errors))
    verdict.note("excursion from each carry's edge, logic / model / the model's limit-cycle swing before it (ps): " +
                 ", ".join(f"{a * 1e12:.1f}/{b * 1e12:.1f}/{c * 1e12:.1f}" for (a, b), c in zip(compared, swings)))
    agree = all(abs(a - b) <= HARD_AGREEMENT * b + c for (a, b), c in zip(compared, swings))
    verdict.check("excursion at every carry as the model predicts", agree,
                  f"{len(compared)} carries, from the logic's state on each, within {HARD_AGREEMENT:.0%} and the "
                  "limit-cycle swing")
    verdict.check("excursion past the DJ limit", max(found_errors) > DJ_LIMIT,
                  f"worst {max(found_errors) * 1e12:.1f} ps against the limit of {DJ_LIMIT * 1e12:g} ps")


def logic_state(bench, registers, edge, phase_error):
    """The loop's state as reference edge edge of the logic finds it: the reference registers after the edge before,
    the accumulator after the cnt edges before it, the fb edge's phase error, the decision read there and the one
    applied on the edge before."""
    before, at = registers[edge - 1], registers[edge]
    return State(before["band"], before["coarse"], before["integral"] / ONE, at["accumulator"], phase_error,
                 sample_at(bench, edge).up, 1 if sample_at(bench, edge - 1).up else -1)


def started_as(state, trace, shown):
    """Whether the model's first edge found the state given, which CODES must show as well; returns (met, detail)."""
    integral = round(state.integral * ONE)
    met = (trace.starts[0] == (state.band, state.coarse, integral, state.accumulator)
           and abs(trace.phase_errors[0] - state.phase_error) <= HARD_START_PHASE
           and trace.decisions[0] == (1 if state.up else -1)
           and (shown["coarse"], shown["integer"]) == (state.coarse, integral >> FRACTION))
    return met, (f"logic coarse {state.coarse} (CODES {shown['coarse']}), integral {state.integral:.4f} (CODES "
                 f"{shown['integer']}), accumulator {state.accumulator}, phase error {state.phase_error * 1e12:.3f} "
                 f"ps, decision {state.up}, applied {state.applied:+d}; model coarse {trace.starts[0][1]}, integral "
                 f"{trace.starts[0][2] / ONE:.4f}, accumulator {trace.starts[0][3]}, phase error "
                 f"{trace.phase_errors[0] * 1e12:.3f} ps, decision {trace.decisions[0]:+d}")


# CARRIES AT N = 15

RAMP_RATIO = 15
TOLERANCE_LIMIT = 7e-12                         # the model's limit with carries, under the DJ row
TOLERANCE_SIZES = tuple(float(size) for size in range(1, 11))   # carry errors tried, LSB, as the model bench does
TOLERANCE_BOUNDARY = 7                          # coarse 7 to 8, the MSB carry
TOLERANCE_INSIDE = 2.0                          # LSB inside the carry point, clear of the start's transient


def default_gears():
    """The reset-default gears as the model takes them."""
    gears, shift = defaults("GEARS"), defaults("SHIFT")
    acquisition = Gear(gears["acquire_kp"], gears["acquire_ki_shift"], latency=shift["acquire_late"])
    tracking = Gear(gears["track_kp"], gears["track_ki_shift"], ramp=shift["carry_ramp"])
    return Gears(acquisition, tracking, defaults("ACQUIRE")["acquire_length"], shift["shift_length"])


async def carry_tolerance_n15(dut, verdict):
    """One first crossing of the boundary each way at N = 15, with every boundary's carry error at the model's
    tolerance there, of the sign that the model finds worse."""
    verdict.plan("tolerance found in the model", *[f"{way}: {name}" for way in ("up", "down") for name in
                 ("lock before the drift", "carry", "lock held through the carry", "TIE within the DJ limit")])
    ratio = RAMP_RATIO
    gears = default_gears()
    tolerance, tried = study.carry_tolerance(FIGURES, ratio, gears, CROSSING, TOLERANCE_LIMIT, TOLERANCE_BOUNDARY,
                                             TOLERANCE_SIZES)
    verdict.note("model TIE at each carry error (LSB: ps): " + ", ".join(f"{error:+g}: {value * 1e12:.2f}"
                                                                          for error, value in sorted(tried.items())))
    if not verdict.check("tolerance found in the model", tolerance > 0, f"{tolerance:g} LSB at boundary "
                         f"{TOLERANCE_BOUNDARY} to {TOLERANCE_BOUNDARY + 1}, limit {TOLERANCE_LIMIT * 1e12:g} ps"):
        return
    error = max((-tolerance, tolerance), key=lambda size: tried[size])
    table = FIGURES.dco.with_carry_errors([error] * 15)
    gear = gears.tracking
    top = (CARRY_TOP - gear.proportional - gear.headroom) / ONE
    bottom = (CARRY_BOTTOM + gear.proportional + gear.headroom) / ONE
    runs = (("up", 1, TOLERANCE_BOUNDARY, top - TOLERANCE_INSIDE),
            ("down", -1, TOLERANCE_BOUNDARY + 1, bottom + TOLERANCE_INSIDE))
    window = window_cycles(defaults("LOCK")["lock_window"])
    for way, direction, coarse, fine in runs:
        band = table.band
        dco = DriftingDco(table, ratio * F_REF / frequency_at(table, band, coarse, fine))
        figures = FIGURES.with_dco(dco)
        source = PlantSource(figures, record=True)
        bench = LogicBench(dut, figures, CASE_LIMIT, source, PhaseDetector(settle=detector_settle()))
        bench.watching("CODES")
        await tracking_start(bench, lock_presets(table, ratio, fine, coarse, band), acquire=0, ratio=ratio)
        found = await bench.until(lambda sample: sample.out["locked"], 8 * window)
        if not verdict.check(f"{way}: lock before the drift", found is not None,
                             "no lock" if found is None else f"lock on edge {found.cycle}"):
            continue

        # The model's drift through a carry, from the lock code
        rate = study.CARRY_RATE * table.lsb(band, coarse) / table.frequency(band, coarse, 32)

        def drift(bench, sample):
            dco.factor *= 1 - direction * rate

        start = bench.cycle
        held = codes_register(bench.samples[-1].out["rdata"])["coarse"]
        bench.hooks.append(drift)
        moved = await bench.until(lambda sample: codes_register(sample.out["rdata"])["coarse"] != held,
                                  math.ceil(2 * TOLERANCE_INSIDE / study.CARRY_RATE))
        if not verdict.check(f"{way}: carry", held == coarse and moved is not None and
                             codes_register(moved.out["rdata"])["coarse"] == coarse + direction,
                             f"coarse {held} at the drift's start on edge {start}, " + (
                                 "no carry" if moved is None else f"coarse "
                                 f"{codes_register(moved.out['rdata'])['coarse']} on edge {moved.cycle}")):
            continue
        await bench.edges((1 << gear.ramp) + study.CARRY_AFTER)
        verdict.check(f"{way}: lock held through the carry",
                      checks.holds(locked_flags(bench), 1, found.cycle, bench.cycle - 1),
                      f"lock from edge {found.cycle} to {bench.cycle - 1}")
        found_tie = clock_tie(bench, source, start, ratio)
        verdict.check(f"{way}: TIE within the DJ limit", found_tie <= DJ_LIMIT,
                      f"{found_tie * 1e12:.2f} ps peak to peak from edge {start} at a carry error of {error:+g} LSB "
                      f"(limit {DJ_LIMIT * 1e12:g} ps, the model's {tried[error] * 1e12:.2f} ps)")


async def relock_after_jump(dut, verdict):
    verdict.plan("lock before the jump", "lock falls after the jump", "STATUS shows lock lost",
                 "band search restarts", "relock within the cold-start time")
    dco = DriftingDco(FIGURES.dco)
    figures = FIGURES.with_dco(dco)
    bench = LogicBench(dut, figures, CASE_LIMIT, PlantSource(figures), PhaseDetector(settle=detector_settle()))
    bench.watching("STATUS")
    release = await bench.reset()
    limit = math.ceil(COLD_START_US * 1e-6 / bench.period)
    found = await bench.until(lambda sample: sample.out["locked"], math.ceil(1.5 * limit))
    if not verdict.check("lock before the jump", found is not None,
                         f"lock on edge {found.cycle - release} after release" if found else "no lock"):
        return
    window = window_cycles(defaults("LOCK")["lock_window"])
    await bench.edges(window)
    jump = bench.cycle
    dco.factor = JUMP
    fell = await bench.until(lambda sample: not sample.out["locked"], 4 * window)
    if not verdict.check("lock falls after the jump", fell is not None,
                         f"lock low {fell.cycle - jump} edges after the jump" if fell else "lock held"):
        return
    word = await bench.read("STATUS")
    verdict.check("STATUS shows lock lost", status(word)["lock_lost"] == 1, f"STATUS {word:#06x}")
    searching = await bench.until(lambda sample: status(sample.out["rdata"])["state"] == logic_ports.STATES["BAND"],
                                  4)
    verdict.check("band search restarts", searching is not None,
                  "STATUS state shows BAND" if searching else "no band search within 4 edges")
    back = await bench.until(lambda sample: sample.out["locked"], math.ceil(1.5 * limit))
    elapsed = None if back is None else back.time - fell.time
    verdict.check("relock within the cold-start time", elapsed is not None and elapsed <= COLD_START_US * 1e-6,
                  "no relock" if elapsed is None else f"{elapsed * 1e6:.3f} us after the fall")


# REGISTERS

async def illegal_ratio(dut, verdict):
    illegal = (12, 17, 0, 31, 16 | 1 << 5)
    verdict.plan("lock before the writes", *[f"N word {value} refused" for value in illegal],
                 "legal write clears the refusal", "lock held throughout")
    ratio = defaults("DIVIDE")["ratio"]
    bench = LogicBench(dut, FIGURES, CASE_LIMIT, PlantSource(FIGURES), PhaseDetector(settle=detector_settle()))
    w = await tracking_start(bench, lock_presets(FIGURES.dco, ratio))
    window = window_cycles(defaults("LOCK")["lock_window"])
    found = await bench.until(lambda sample: sample.out["locked"], 12 * window)
    if not verdict.check("lock before the writes", found is not None,
                         f"lock on W + {found.cycle - w}" if found else "no lock"):
        return
    for value in illegal:
        await bench.write("DIVIDE", value)
        kept = await bench.read("DIVIDE")
        word = await bench.read("STATUS")
        program = bench.samples[-1].out["ratio"]
        verdict.check(f"N word {value} refused", kept == ratio and status(word)["ratio_refused"] == 1 and program == ratio,
                      f"DIVIDE {kept}, N refused {status(word)['ratio_refused']}, divider program N = {program}")
    await bench.write("DIVIDE", field_word("DIVIDE", ratio=ratio))
    word = await bench.read("STATUS")
    verdict.check("legal write clears the refusal", status(word)["ratio_refused"] == 0, f"STATUS {word:#06x}")
    verdict.check("lock held throughout", checks.holds(locked_flags(bench), 1, found.cycle, bench.cycle - 1),
                  f"edges {found.cycle} to {bench.cycle - 1}")


def field_patterns(register):
    """Words with every field all ones, all zeros and in both alternating patterns."""
    mask = 0
    for _, high, low, _ in logic_ports.REGISTERS[register][1]:
        mask |= ((1 << (high - low + 1)) - 1) << low
    return mask, [mask, 0, 0x5555 & mask, 0xAAAA & mask]


async def register_readback(dut, verdict):
    writable = [name for name in logic_ports.REGISTERS if logic_ports.reset_word(name) is not None]
    read_only = [name for name in logic_ports.REGISTERS if logic_ports.reset_word(name) is None]
    addresses = 1 << dict(logic_ports.INPUT[1])["addr"]
    unused = sorted(set(range(addresses)) - {logic_ports.address(name) for name in logic_ports.REGISTERS})
    verdict.plan(*[f"{name} reset value" for name in writable], *[f"{name} fields read back" for name in writable],
                 "every N reads back and programs the divider", "outputs show the PRESET fields",
                 "trim outputs follow their registers", *[f"{name} ignores writes" for name in read_only],
                 *[f"address {address} reads 0" for address in unused])
    bench = LogicBench(dut, FIGURES, CASE_LIMIT)
    await bench.reset()
    for name in writable:
        word = await bench.read(name)
        verdict.check(f"{name} reset value", word == logic_ports.reset_word(name),
                      f"read {word:#06x}, nenfold/logic_ports.py gives {logic_ports.reset_word(name):#06x}")

    # Power down first, so that nothing runs while the fields change.
    power_down = field_word("CONTROL", mode=logic_ports.MODES["power_down"], cal_enable=0)
    await bench.write("CONTROL", power_down)
    for name in writable:
        mask, words = field_patterns(name)
        if name == "CONTROL":
            words = [power_down, power_down | field_word("CONTROL", cal_enable=1)]
        elif name == "DIVIDE":
            words = [field_word("DIVIDE", ratio=ratio) for ratio in logic_ports.RATIOS]
        found = []
        for word in words:
            await bench.write(name, word)
            found.append((word, await bench.read(name)))
        bad = [(wrote, read) for wrote, read in found if read != wrote & mask]
        verdict.check(f"{name} fields read back", not bad,
                      f"{len(found)} words" if not bad else ", ".join(f"wrote {a:#06x} read {b:#06x}" for a, b in bad))

    programs = []
    for ratio in logic_ports.RATIOS:
        await bench.write("DIVIDE", field_word("DIVIDE", ratio=ratio))
        programs.append((ratio, (await bench.read("DIVIDE")), bench.samples[-1].out["ratio"]))
    verdict.check("every N reads back and programs the divider", all(a == b == c for a, b, c in programs),
                  ", ".join(f"N {a}: read {b}, program {c}" for a, b, c in programs))

    presets = {"band": 6, "coarse": 3, "integer": 45}
    await bench.write("PRESET", field_word("PRESET", **presets))
    await bench.edges(1)
    out = bench.samples[-1].out
    shown = {"band": out["band"], "coarse": out["coarse"], "integer": out["fine"]}
    verdict.check("outputs show the PRESET fields", shown == presets and out["dco_reset"] == 1,
                  f"wrote {presets}, outputs {shown}, dco_reset {out['dco_reset']}")

    trims = {"TRIM90": ("trim90", 0x15), "TRIM180": ("trim180", 0x6a), "TRIM270": ("trim270", 0x7f)}
    for register, (_, value) in trims.items():
        await bench.write(register, field_word(register, trim=value))
    await bench.edges(1)
    out = bench.samples[-1].out
    verdict.check("trim outputs follow their registers", all(out[port] == value for port, value in trims.values()),
                  ", ".join(f"{port} {out[port]:#04x}" for port, _ in trims.values()))

    for name in read_only:
        before = await bench.read(name)
        await bench.write(name, 0xFFFF)
        after = await bench.read(name)
        verdict.check(f"{name} ignores writes", before == after, f"{before:#06x} before, {after:#06x} after")

    for address in unused:
        await bench.write_address(address, 0xFFFF)
        word = await bench.read_address(address)
        verdict.check(f"address {address} reads 0", word == 0, f"read {word:#06x} after a write of 0xffff")


# PROPORTIONAL PATH

async def proportional_latency(dut, verdict):
    verdict.plan("SAFF decision read on the next edge", "fine codes on the decision's side", "decisions of both signs")
    ratio = defaults("DIVIDE")["ratio"]
    gears = {"track_kp": field_top("GEARS", "track_kp"), "track_ki_shift": field_top("GEARS", "track_ki_shift")}
    bench = LogicBench(dut, FIGURES, CASE_LIMIT, PlantSource(FIGURES), PhaseDetector(settle=detector_settle()))
    bench.watching("CODES")
    w = await tracking_start(bench, lock_presets(FIGURES.dco, ratio), gears=gears, acquire=0, cal_enable=0)
    await bench.edges(256)
    first = w + 2
    read = {s.cycle: s.up for s in bench.samples[first:]}
    integer = {s.cycle - 1: codes_register(s.out["rdata"])["integer"] for s in bench.samples[first + 1:]}
    slots = [(cycle, edge.fine) for cycle, edge in crossed(bench.cnt_edges) if first <= cycle < bench.cycle - 1]
    saff = {}
    for moment, decision in bench.fb:
        cycle = round((moment - bench.reference.start) / bench.period)
        if cycle >= first:
            saff[cycle] = decision
    verdict.judge("SAFF decision read on the next edge", lambda: judged_list(checks.retime_misses(saff, read), "edges"))
    verdict.judge("fine codes on the decision's side",
                  lambda: judged_list(checks.proportional_misses(slots, read, integer), f"of {len(slots)} cnt slots"))
    flips = sum(1 for cycle in read if cycle - 1 in read and read[cycle] != read[cycle - 1])
    verdict.check("decisions of both signs", flips >= 16, f"{flips} sign changes in {len(read)} edges")
    up = [fine for cycle, fine in slots if read.get(cycle)]
    down = [fine for cycle, fine in slots if cycle in read and not read[cycle]]
    if up and down:
        verdict.note(f"kp {gears['track_kp']}: up and down slots {sum(up) / len(up) - sum(down) / len(down):.2f} "
                     "fine codes apart")


def judged_list(misses, what):
    return not misses, f"{len(misses)} misses {what}" + (f", first at {misses[:4]}" if misses else "")


# LOCK DETECTOR RULES

class Script:
    """Decisions and cnt counts of a scripted tracking start, by sample index from W + 2."""

    def __init__(self, ratio, decisions=(), extra=None):
        self.w = None
        self.per_cycle = ratio // 4
        self.decisions = list(decisions)
        self.extra = dict(extra or {})

    def up(self, cycle):
        if self.w is None or cycle < self.w + 2:
            return 0
        index = cycle - self.w - 2
        while index >= len(self.decisions):
            self.carry_on()
        return self.decisions[index]

    def carry_on(self):
        """Alternate from where the walk stands, so the integral stays on its last two codes."""
        last = self.decisions[-1] if self.decisions else walks.DOWN
        self.decisions.append(1 - last)

    def counts(self, cycle):
        offset = None if self.w is None else cycle - self.w
        return self.per_cycle + self.extra.get(offset, 0)


class Shadow:
    """The model's filter fed with the decisions the logic read, to compare with the integral code on CODES."""

    def __init__(self, presets, ki_shift):
        one = field_top("FRACTION", "fraction") + 1
        self.filter = PiFilter(presets["band"], presets["coarse"], presets["integer"] * one + presets["fraction"],
                               Gear(0, min(ki_shift, FRACTION), ramp=min(defaults("SHIFT")["carry_ramp"], RAMP_TOP)))
        self.one = one
        self.misses = []
        self.samples = 0

    def code(self):
        return self.filter.coarse * 32 + self.filter.integral // self.one

    def hook(self, first):
        def follow(bench, sample):
            if sample.cycle < first:
                return
            codes = codes_register(sample.out["rdata"])
            seen = codes["coarse"] * 32 + codes["integer"]
            self.samples += 1
            if seen != self.code():
                self.misses.append((sample.cycle, seen, self.code()))
            self.filter.update(sample.up)
        return follow


async def scripted_start(dut, script, presets, ki_shift, lock=None):
    bench = LogicBench(dut, FIGURES, CASE_LIMIT, ScriptSource(script.counts, script.up))
    bench.watching("CODES")
    gears = {"track_kp": 0, "track_ki_shift": ki_shift}
    script.w = await tracking_start(bench, presets, gears=gears, acquire=0, lock=lock, cal_enable=0)
    shadow = Shadow(presets, ki_shift)
    bench.hooks.append(shadow.hook(script.w + 2))
    return bench, shadow


def integral_check(verdict, label, shadow):
    verdict.check(f"{label}: integral codes as the model computes them", not shadow.misses and shadow.samples > 0,
                  f"{len(shadow.misses)} of {shadow.samples} edges differ" +
                  (f", first (edge, RTL, model) {shadow.misses[0]}" if shadow.misses else ""))


def lock_expectation(verdict, label, bench, w, expected, absent=None):
    """Lock rises exactly on expected (relative to W), and is low on absent when given."""
    rise = lock_edge(bench, w)
    detail = f"lock on W + {rise - w}" if rise is not None else "no lock"
    passed = rise is not None and rise - w == expected
    if absent is not None:
        passed = passed and not sample_at(bench, w + absent).out["locked"]
    verdict.check(f"{label}: lock on W + {expected}", passed, detail)


FIRST_LOCK = 69                                 # the design note's earliest lock edge after W, 64-cycle window
NEXT_WINDOW_LOCK = 130                          # one window later, the count already good
NEXT_COUNT_LOCK = 133                           # the edge after the second count has been seen


async def lock_rule_integral_span(dut, verdict):
    ratio = defaults("DIVIDE")["ratio"]
    lock = defaults("LOCK")
    window = window_cycles(lock["lock_window"])
    runs = [("high side at the span", 0, False), ("high side past it", 2, False),
            ("low side at the span", 0, True), ("low side past it", 2, True)]
    for label, _, _ in runs:
        verdict.plan(f"{label}: integral codes as the model computes them")
    verdict.plan(*[f"{label}: lock on W + {FIRST_LOCK if excess == 0 else NEXT_WINDOW_LOCK}"
                   for label, excess, _ in runs])
    presets = dict(defaults("PRESET"), fraction=0)
    for label, excess, low in runs:
        decisions = walks.span_walk(window, lock["lock_span"], LOCK_PART, excess)
        if low:
            decisions = walks.mirrored(decisions)
        script = Script(ratio, decisions)
        bench, shadow = await scripted_start(dut, script, presets, 0)
        await bench.edges(script.w + NEXT_WINDOW_LOCK + 2 - bench.cycle)
        integral_check(verdict, label, shadow)
        if excess == 0:
            lock_expectation(verdict, label, bench, script.w, FIRST_LOCK)
        else:
            lock_expectation(verdict, label, bench, script.w, NEXT_WINDOW_LOCK, FIRST_LOCK)


async def lock_rule_decision_part(dut, verdict):
    ratio = defaults("DIVIDE")["ratio"]
    part = LOCK_PART
    window = window_cycles(defaults("LOCK")["lock_window"])
    runs = [("one opposite decision", True), ("no opposite decision", False)]
    verdict.plan(f"one opposite decision: lock on W + {FIRST_LOCK}", f"no opposite decision: lock on W + {NEXT_WINDOW_LOCK}")
    presets = dict(defaults("PRESET"), fraction=(field_top("FRACTION", "fraction") + 1) // 2)
    for label, single in runs:
        decisions = walks.alternate(window)
        decisions[part:2 * part] = [walks.UP] * part
        if single:
            decisions[2 * part - 1] = walks.DOWN
        script = Script(ratio, decisions)
        bench, shadow = await scripted_start(dut, script, presets, field_top("GEARS", "track_ki_shift"))
        await bench.edges(script.w + NEXT_WINDOW_LOCK + 2 - bench.cycle)
        if single:
            lock_expectation(verdict, label, bench, script.w, FIRST_LOCK)
        else:
            lock_expectation(verdict, label, bench, script.w, NEXT_WINDOW_LOCK, FIRST_LOCK)


async def lock_rule_count_span(dut, verdict):
    ratio = defaults("DIVIDE")["ratio"]
    span = COUNT_SPAN
    runs = [(f"count {span:+d}", span), (f"count {-span:+d}", -span),
            (f"count {span + 1:+d}", span + 1), (f"count {-span - 1:+d}", -span - 1)]
    verdict.plan(*[f"{label}: lock on W + {FIRST_LOCK if abs(error) <= span else NEXT_COUNT_LOCK}"
                   for label, error in runs])
    presets = dict(defaults("PRESET"), fraction=(field_top("FRACTION", "fraction") + 1) // 2)
    for label, error in runs:
        # The first window counts the cnt edges from W + 1 to W + 65; the change sits in its middle.
        script = Script(ratio, extra={33: error})
        bench, _ = await scripted_start(dut, script, presets, field_top("GEARS", "track_ki_shift"))
        await bench.edges(script.w + NEXT_COUNT_LOCK + 2 - bench.cycle)
        if abs(error) <= span:
            lock_expectation(verdict, label, bench, script.w, FIRST_LOCK)
        else:
            lock_expectation(verdict, label, bench, script.w, NEXT_COUNT_LOCK, FIRST_LOCK)


async def lock_rule_slip_span(dut, verdict):
    ratio = defaults("DIVIDE")["ratio"]
    span = SLIP_SPAN
    runs = [(f"{span} windows at +1", 1, span), (f"{span + 1} windows at +1", 1, span + 1),
            (f"{span} windows at -1", -1, span), (f"{span + 1} windows at -1", -1, span + 1)]
    verdict.plan(*[f"{label}: lock {'held' if count <= span else 'falls after the last'}" for label, _, count in runs])
    presets = dict(defaults("PRESET"), fraction=(field_top("FRACTION", "fraction") + 1) // 2)
    for label, sign, count in runs:
        # Count j takes the cnt edges from W + 1 + 64 j to W + 65 + 64 j and is registered on W + 67 + 64 j.
        extra = {33 + COUNT_WINDOW * j: sign for j in range(1, count + 1)}
        script = Script(ratio, extra=extra)
        bench, _ = await scripted_start(dut, script, presets, field_top("GEARS", "track_ki_shift"))
        end = script.w + 67 + COUNT_WINDOW * (span + 2) + 2
        await bench.edges(end - bench.cycle)
        rise = lock_edge(bench, script.w)
        flags = locked_flags(bench)
        if count <= span:
            passed = rise == script.w + FIRST_LOCK and checks.holds(flags, 1, rise, end - 1)
            verdict.check(f"{label}: lock held", passed,
                          f"lock on W + {None if rise is None else rise - script.w}, held to W + {end - 1 - script.w}")
        else:
            last_count = script.w + 67 + COUNT_WINDOW * count
            fall = checks.first_edge(flags, 0, rise) if rise is not None else None
            passed = rise == script.w + FIRST_LOCK and fall == last_count + 1
            verdict.check(f"{label}: lock falls after the last", passed,
                          f"lock on W + {None if rise is None else rise - script.w}, low after W + "
                          f"{None if fall is None else fall - script.w}, last count on W + {last_count - script.w}")


async def lock_rule_code_limit(dut, verdict):
    ratio = defaults("DIVIDE")["ratio"]
    widest = field_top("LOCK", "lock_window")
    window = window_cycles(widest)
    runs = [(f"{window - 1} samples at coarse 0", window - 1), (f"{window} samples at coarse 0", window)]
    verdict.plan(*[f"{label}: integral codes as the model computes them" for label, _ in runs],
                 *[f"{label}: lock {'held' if held < window else 'falls on the last'}" for label, held in runs])
    # Two LSB above the carry point of the tracking gear, whose carries blend
    presets = {"band": defaults("PRESET")["band"], "coarse": 1, "integer": 3 + HEADROOM // (1 << FRACTION),
               "fraction": 0}
    for label, held in runs:
        script = Script(ratio)
        bench, shadow = await scripted_start(dut, script, presets, 0, lock={"lock_window": widest})
        found = await bench.until(lambda sample: sample.out["locked"], 4 * window)
        if found is None:
            verdict.check(f"{label}: lock {'held' if held < window else 'falls on the last'}", False, "no lock")
            continue

        # Plan from the model's filter in the state the logic will be in before the next edge.
        index = found.cycle + 1 - script.w - 2
        script.decisions = script.decisions[:index]
        state = copy.deepcopy(shadow.filter)
        try:
            plan, last = walks.limit_run(lambda: copy.deepcopy(state), walks.DOWN, held)
        except ValueError as error:
            verdict.check(f"{label}: lock {'held' if held < window else 'falls on the last'}", False, str(error))
            continue
        script.decisions += plan
        last_edge = found.cycle + 1 + last
        await bench.edges(last_edge + 2 * window - bench.cycle)
        integral_check(verdict, label, shadow)
        flags = locked_flags(bench)
        if held < window:
            verdict.check(f"{label}: lock held", checks.holds(flags, 1, found.cycle, bench.cycle - 1),
                          f"lock from edge {found.cycle}, limit samples to edge {last_edge}")
        else:
            fall = checks.first_edge(flags, 0, found.cycle)
            verdict.check(f"{label}: lock falls on the last", fall == last_edge,
                          f"lock low after edge {fall}, last limit sample on edge {last_edge}")


# FINE RANGE ENDS

async def fine_range_end(dut, verdict, fine):
    verdict.plan("lock asserted", "lock held over three windows", "fine word never wraps")
    ratio = defaults("DIVIDE")["ratio"]
    target = ratio * F_REF
    table = FIGURES.dco
    band, coarse, _ = table.lock_code(target)
    dco = DriftingDco(table, target / frequency_at(table, band, coarse, fine))
    figures = FIGURES.with_dco(dco)
    bench = LogicBench(dut, figures, CASE_LIMIT, PlantSource(figures), PhaseDetector(settle=detector_settle()))
    bench.watching("CODES")
    # The largest acquisition kp drives x past the fine range, so the clamp must act.
    gears = {"acquire_kp": field_top("GEARS", "acquire_kp")}
    w = await tracking_start(bench, lock_presets(table, ratio, fine, coarse, band), gears=gears)
    window = window_cycles(defaults("LOCK")["lock_window"])
    acquire = defaults("ACQUIRE")["acquire_length"]
    found = await bench.until(lambda sample: sample.out["locked"], acquire + 8 * window)
    if verdict.check("lock asserted", found is not None, f"lock on W + {found.cycle - w}" if found else "no lock"):
        await bench.edges(3 * window)
        verdict.check("lock held over three windows", checks.holds(locked_flags(bench), 1, found.cycle, bench.cycle - 1),
                      f"edges {found.cycle} to {bench.cycle - 1}")
    integer = {s.cycle - 1: codes_register(s.out["rdata"])["integer"] for s in bench.samples[w + 2:]}
    slots = [(edge.fine, integer[cycle]) for cycle, edge in crossed(bench.cnt_edges) if cycle in integer]

    def wraps():
        found_wraps = checks.fine_wraps([a for a, _ in slots], [b for _, b in slots])
        fines = [a for a, _ in slots]
        return not found_wraps and slots, (f"{len(found_wraps)} wraps in {len(slots)} cnt slots, fine {min(fines)} to "
                                           f"{max(fines)}" if slots else "no cnt slot")
    verdict.judge("fine word never wraps", wraps)


# QUADRATURE CALIBRATION

def calibration_budget():
    """Start on W + 31, then every round: three trims, two chop states, eight trials (seven bits and the half-code
    trial), the wait and one cycle each, and the joint solve's edge."""
    calibrate = defaults("CALIBRATE")
    return 32 + calibrate["rounds"] * 3 * 2 * 8 * (calibrate["wait"] + 1) + 1 + 64


async def forced_calibration(dut, detector, budget):
    bench = LogicBench(dut, FIGURES, CASE_LIMIT, None, detector)
    bench.watching("STATUS")
    await bench.reset()
    control = field_word("CONTROL", mode=logic_ports.MODES["force"], cal_enable=1)
    w = await bench.write("CONTROL", control)
    done = await bench.until(lambda sample: sample.out["cal_done"], budget)
    return bench, w, done


async def quad_cal_offset(dut, verdict):
    trims = ("trim90", "trim180", "trim270")
    verdict.plan("calibration done without failure", "every search within one code of its crossing",
                 *[f"{name} within one code of its true code" for name in trims])
    middle = defaults("TRIM90")["trim"]
    detector = PhaseDetector((3.1, -2.2, 1.3), 4 * TRIM_STEP, TRIM_STEP, middle, detector_settle())
    bench, w, done = await forced_calibration(dut, detector, calibration_budget())
    word = await bench.read("STATUS")
    verdict.check("calibration done without failure", done is not None and not done.out["cal_fail"]
                  and not status(word)["cal_fail_range"] and not status(word)["cal_fail_rounds"],
                  "not done" if done is None else f"done on W + {done.cycle - w}, STATUS {word:#06x}, "
                  f"{status(word)['cal_rounds_run']} rounds")
    states = [(s.out["select"], s.out["chop"]) for s in bench.samples[w:]]
    trims_at = [tuple(s.out[name] for name in trims) for s in bench.samples[w:]]
    found = checks.searches(states)
    errors = []
    for select, first, last in found:
        held = trims_at[first]
        crossing = detector.crossing(select, held)
        result = trims_at[last + 1][select]
        errors.append((abs(result - crossing), select, result, crossing))
    worst = max(errors) if errors else None
    verdict.check("every search within one code of its crossing", worst is not None and worst[0] <= 1,
                  f"{len(found)} searches" + ("" if worst is None else
                                              f", worst {worst[0]:.2f} codes (select {worst[1]}: {worst[2]} against "
                                              f"{worst[3]:.2f})"))
    final = bench.samples[-1].out
    for name, true in zip(trims, detector.true_codes()):
        verdict.check(f"{name} within one code of its true code", abs(final[name] - true) <= 1,
                      f"{final[name]} against {true:.2f}")


async def quad_cal_sign_fixed(dut, verdict):
    runs = [("comparator stuck low", PhaseDetector(stuck=0, settle=detector_settle())),
            ("ck90 40 degrees late", PhaseDetector((40.0, 0.0, 0.0), 0.0, TRIM_STEP, defaults("TRIM90")["trim"],
                                                   detector_settle()))]
    verdict.plan(*[f"{label}: range failure flagged" for label, _ in runs])
    for label, detector in runs:
        bench, w, done = await forced_calibration(dut, detector, calibration_budget())
        word = await bench.read("STATUS")
        flags = status(word)
        passed = done is not None and done.out["cal_fail"] and flags["cal_fail_range"] and not flags["cal_fail_rounds"]
        verdict.check(f"{label}: range failure flagged", passed,
                      "not done" if done is None else f"done on W + {done.cycle - w}, cal_fail {done.out['cal_fail']}, "
                      f"STATUS {word:#06x}, trims {[bench.samples[-1].out[n] for n in ('trim90', 'trim180', 'trim270')]}")


# REGISTRY

CASE_LIMIT = 0
RUNS = {
    "cold_start_n13": lambda dut, verdict: cold_start(dut, verdict, 13),
    "cold_start_n14": lambda dut, verdict: cold_start(dut, verdict, 14),
    "cold_start_n15": lambda dut, verdict: cold_start(dut, verdict, 15),
    "cold_start_n16": lambda dut, verdict: cold_start(dut, verdict, 16),
    "dco_short_of_target": dco_short_of_target,
    "ramp_to_coarse_limit": ramp_to_coarse_limit,
    "relock_after_jump": relock_after_jump,
    "carry_blend_29_5": lambda dut, verdict: carry_blend(dut, verdict, stepped_table(CARRY_STEPS["carry_blend_29_5"]),
                                                         f"coarse step {CARRY_STEPS['carry_blend_29_5']} LSB at every "
                                                         "boundary"),
    "carry_blend_31_7": lambda dut, verdict: carry_blend(dut, verdict, stepped_table(CARRY_STEPS["carry_blend_31_7"]),
                                                         f"coarse step {CARRY_STEPS['carry_blend_31_7']} LSB at every "
                                                         "boundary"),
    "carry_ramp_n15": lambda dut, verdict: carry_blend(dut, verdict, FIGURES.dco, "the plant's coarse steps",
                                                       RAMP_RATIO, tie=True),
    "carry_tolerance_n15": carry_tolerance_n15,
    "carry_hard_every_boundary": carry_hard_every_boundary,
    "illegal_ratio": illegal_ratio,
    "register_readback": register_readback,
    "proportional_latency": proportional_latency,
    "lock_rule_integral_span": lock_rule_integral_span,
    "lock_rule_decision_part": lock_rule_decision_part,
    "lock_rule_code_limit": lock_rule_code_limit,
    "lock_rule_count_span": lock_rule_count_span,
    "lock_rule_slip_span": lock_rule_slip_span,
    "fine_range_low_end": lambda dut, verdict: fine_range_end(dut, verdict, 2.5),
    "fine_range_high_end": lambda dut, verdict: fine_range_end(dut, verdict, 60.5),
    "quad_cal_offset": quad_cal_offset,
    "quad_cal_sign_fixed": quad_cal_sign_fixed,
}


def record(entry):
    with open(os.environ["LOGIC_BENCH_RECORDS"], "a") as records:
        records.write(json.dumps(entry) + "\n")


def make_test(case):
    async def run(dut):
        global CASE_LIMIT
        CASE_LIMIT = case.cycles
        record({"name": case.name, "started": True})
        verdict = Verdict()
        start = time.process_time()
        error = None
        try:
            await RUNS[case.name](dut, verdict)
        except Exception as failure:
            error = f"{type(failure).__name__}: {failure}"
            verdict.note(traceback.format_exc(limit=4))
        checks_done = verdict.finish(error)
        record({"name": case.name, "cpu_s": time.process_time() - start, "notes": verdict.notes,
                "checks": [{"name": c.name, "passed": c.passed, "detail": c.detail} for c in checks_done]})
        failed = [c.name for c in checks_done if not c.passed]
        assert not failed, f"failed checks: {failed}"

    run.__name__ = case.name
    # cocotb's own limit is in simulated time, the case's cycle limit with room for the register writes.
    return cocotb.test(timeout_time=(case.cycles + 200) * 1e9 / F_REF, timeout_unit="ns", name=case.name)(run)


for _case in CASES:
    globals()[_case.name] = make_test(_case)
