#!/usr/bin/env python3
import json
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from nenfold import measure, saff_measure, spice  # noqa: E402
import loop  # noqa: E402

HERE = Path(__file__).resolve().parent
CELLS = ("refbuf.sp", "saff.sp", "retime.sp", "fbbuf.sp", "cmpbuf.sp", "phdet_comp.sp", "tapbuf.sp", "divbuf.sp",
         "div23.sp", "divext.sp", "cntbuf.sp")
KIT_CELLS = ("INVx1_ASAP7_75t_R",)
TRACES = ("v(ref)", "v(fb)", "v(t1)", "v(saff_q)", "v(up)", "v(xsaff.outn)", "v(xsaff.outp)", "v(strobe)")

# RING TAP
# P1 on the oscillator bench at the loop's lock code at tt swings from 0 to 0.9 of the supply and falls in 36 ps
# and rises in 44 ps from 10 to 90 percent; the trapezoid below has those edges from 0 to 100 percent.
TAP_PERIOD = 200e-12                            # 5 GHz, lock at N = 16
PERIOD = loop.N * TAP_PERIOD                    # one fb edge a reference period
NODE_HIGH = 0.9
NODE_FALL = 45e-12
NODE_RISE = 55e-12
NODE_DELAY = 150e-12

# PLACEMENT RUN
PLACEMENT_STOP = 3.6e-9                         # past the first fb edge of a whole division period at every corner
PLACEMENT_REF = 1.0e-9
EDGE_TOLERANCE = 2e-12                          # a planned fb edge must come within this of its placement
PLACEMENT_TOLERANCE = 0.5e-12                   # and each offset within this of its plan

# RAMPS
FAR = 15e-12                                    # the two prefix cycles, beyond any window
COARSE_PS = (-6, -3, -1.8, -1, -0.4, 0.2, 0.8, 1.6, 2.6, 4, 6)
FINE_STEP = 0.07e-12                            # under the resolution by the scatter of the offsets about their plan
LATE_HISTORY_PS = (3, 1)                        # ahead of the late side's first fine ramp, past the bracket
RESTART_HISTORY_PS = (3, 1)                     # ahead of a side's ramp again after one that began on the flip
BEYOND_PS = (0.5, 1.2, 2.5, 5, 8)               # past the bracket's far end, for a flip that moved with the history
RESOLUTION = 0.1e-12
ROUNDS = 3                                      # fine rounds before a side that is still not resolved fails

# READING
READ = 30e-12                                   # the logic's view: up this long before the next rising ref edge
STROBE = (25e-12, 10e-12)                       # the strobe is open from the first to the second before that edge
SAMPLE = 200e-12                                # fb's high time: precharge cuts off a later decision
LATE_MARGIN = 10e-12


# DECK

def strobe_pwl(moments):
    points = [(0.0, 0.0)]
    for moment in moments:
        opens, closes = moment - STROBE[0], moment - STROBE[1]
        points += [(opens - 1e-12, 0.0), (opens, 1.0), (closes, 1.0), (closes + 1e-12, 0.0)]
    return " ".join(f"{moment:.12g} {level:g}" for moment, level in points)


def deck(folder, name, rises, strobes, stop, tmax, side=None):
    """The deck with the reference source's rises, a strobe before each of the given ref edges at the SAFF, and a
    stop once the logic would read the other decision of the side's ramp."""
    vdd = spice.parameters()["vdd"]
    condition = ""
    if side is not None:
        relation = ">" if saff_measure.SIDES[side][1] else "<"
        condition = f"stop when v(strobe) > 0.5 when v(up) {relation} {vdd / 2:.4g}"
    values = {
        "header": spice.header(), "cells": spice.include(*CELLS), "parents": spice.parents("divider.sp"),
        "kit": spice.kit_cells(folder, KIT_CELLS), "ramp": f"{loop.RAMP:.4g}",
        "ref_pwl": loop.reference_pwl(rises), "strobe_pwl": strobe_pwl(strobes) if len(strobes) else "0 0 1e-9 0",
        "node_high": f"{NODE_HIGH * vdd:.4g}", "node_delay": f"{NODE_DELAY:.4g}", "node_fall": f"{NODE_FALL:.4g}",
        "node_rise": f"{NODE_RISE:.4g}", "node_low": f"{TAP_PERIOD / 2 - NODE_FALL:.4g}",
        "node_period": f"{TAP_PERIOD:.4g}", "saved": " ".join(TRACES), "stop": condition,
        "waveform": folder / f"{name}.txt", "tstep": "1p", "tstop": f"{stop:.10g}", "tmax": f"{tmax:.3g}",
    }
    return loop.fill((HERE / "saff_loop.sp").read_text(), values)


def run(folder, name, rises, strobes, stop, tmax, side=None):
    # A run stopped on the time step is run again at a smaller step, as the loop decks are (loop.STEP_FACTORS).
    for factor in loop.STEP_FACTORS:
        try:
            log = spice.run(deck(folder, name, rises, strobes, stop, tmax * factor, side), folder, name)
            break
        except spice.SimulationError:
            log_path = folder / f"{name}.log"
            if factor == loop.STEP_FACTORS[-1] or "timestep too small" not in log_path.read_text().lower():
                raise
            log_path.rename(folder / f"{name}_step{tmax * factor * 1e12:.2f}ps.log")
            print(f"# saff {name}: stopped on the time step at {tmax * factor * 1e12:.2f} ps, run again")
    seconds = re.search(r"(?im)^\s*Total analysis time \(seconds\)\s*=\s*(\S+)", log)
    if not seconds:
        raise spice.SimulationError(f"no analysis time in {folder / name}.log")
    stopped = "condition met" in log
    wave = spice.read_wrdata(folder / f"{name}.txt")
    return wave, {"cpu_s": float(seconds[1]), "points": spice.time_points(log, folder / name), "stopped": stopped}


# PLACEMENT

def place(folder, tmax):
    """fb edges before PLACEMENT_STOP, the last of them the first of a whole division period, and the delay from
    the reference source to ref at the SAFF."""
    vdd = spice.parameters()["vdd"]
    wave, cost = run(folder, "placement", [PLACEMENT_REF], [], PLACEMENT_STOP, tmax)
    t = wave["time"]
    fb = measure.crossings(t, wave["v(fb)"], vdd / 2, "rise")
    fb = fb[fb > loop.RAMP]
    ref = measure.crossings(t, wave["v(ref)"], vdd / 2, "rise")
    if fb.size < 1 or ref.size != 1:
        raise ValueError(f"{fb.size} fb and {ref.size} ref edges in {folder / 'placement'}")
    return {"startup": fb[:-1], "first": float(fb[-1]), "ref_delay": float(ref[0] - PLACEMENT_REF), **cost}


def fb_edges(placement, count):
    whole = placement["first"] + PERIOD * numpy.arange(count)
    return numpy.concatenate([placement["startup"], whole])[:count]


# ONE RAMP

def ramp_run(folder, name, placement, side, ramp_ps, tmax, correction=0.0):
    """A prefix of one far cycle of the other decision and one of the side's own, so q moves outside the window,
    then the ramp; the run stops once the logic reads the other decision. Each ramp offset after the first is
    placed correction early, the amount by which an earlier run's offsets came out late. Returns every cycle read,
    in order."""
    vdd = spice.parameters()["vdd"]
    own, _ = saff_measure.SIDES[side]
    prefix = [FAR, -FAR] if own == 0 else [-FAR, FAR]
    plan = numpy.array(prefix + [offset * 1e-12 for offset in ramp_ps])
    placed = plan - numpy.where(numpy.arange(plan.size) <= len(prefix), 0.0, correction)
    edges = fb_edges(placement, plan.size + 1)
    at_saff = edges - numpy.append(placed, 0.0)
    reads = at_saff[1:]
    rises = at_saff - placement["ref_delay"]
    wave, cost = run(folder, name, rises, reads[len(prefix):], reads[-1] + 50e-12, tmax, side)
    t = wave["time"]
    count = int(numpy.count_nonzero(reads - READ < t[-1]))
    if count <= len(prefix):
        raise ValueError(f"{folder / name} ended before its ramp")

    # Measured edges of each cycle read
    fb = measure.crossings(t, wave["v(fb)"], vdd / 2, "rise")
    ref = measure.crossings(t, wave["v(ref)"], vdd / 2, "rise")
    found_fb, found_ref = [], []
    for edge, planned in zip(edges[:count], at_saff[:count]):
        near_fb, near_ref = fb[numpy.abs(fb - edge) < EDGE_TOLERANCE], ref[numpy.abs(ref - planned) < 5 * FAR]
        if near_fb.size != 1 or near_ref.size != 1:
            raise ValueError(f"{folder / name}: {near_fb.size} fb and {near_ref.size} ref edges at the cycle of "
                             f"{edge * 1e9:.4f} ns")
        found_fb.append(near_fb[0])
        found_ref.append(near_ref[0])
    found_fb, found_ref = numpy.array(found_fb), numpy.array(found_ref)
    dt = found_fb - found_ref
    if numpy.any(numpy.abs(dt - plan[:count]) > PLACEMENT_TOLERANCE):
        raise ValueError(f"{folder / name}: offsets {numpy.round(dt * 1e12, 3)} ps miss the plan "
                         f"{numpy.round(plan[:count] * 1e12, 3)} ps")

    decisions = saff_measure.levels(t, wave["v(up)"], reads[:count] - READ, vdd / 2)
    resolve = saff_measure.resolve_times(t, wave["v(xsaff.outn)"], wave["v(xsaff.outp)"], found_fb, 0.1 * vdd, SAMPLE)

    # Clock to q where q moves, and retime clock to q where up moves
    clk_q = numpy.full(count, numpy.nan)
    moves = numpy.sort(numpy.concatenate([measure.crossings(t, wave["v(saff_q)"], vdd / 2, edge)
                                          for edge in ("rise", "fall")]))
    for index, start in enumerate(found_fb):
        inside = moves[(moves > start) & (moves < start + SAMPLE)]
        if inside.size:
            clk_q[index] = inside[0] - start
    falls = measure.crossings(t, wave["v(ref)"], vdd / 2, "fall")
    retimed = numpy.sort(numpy.concatenate([measure.crossings(t, wave["v(up)"], vdd / 2, edge)
                                            for edge in ("rise", "fall")]))
    retime = [found[0] - fall for fall in falls
              if (found := retimed[(retimed > fall) & (retimed < fall + SAMPLE)]).size]

    late = t > placement["first"]
    edge_of = {(node, edge): saff_measure.transition_times(t[late], wave[f"v({node})"][late], 0.1 * vdd, 0.9 * vdd,
                                                          edge).max()
               for node, edge in (("ref", "rise"), ("fb", "rise"), ("t1", "rise"), ("t1", "fall"))}
    # A ramp whose first point already reads the other decision began on the flip and brackets nothing; its
    # cycles still count for the window, and the side runs again from further out.
    first = len(prefix)
    began_on_flip = decisions[first] == saff_measure.SIDES[side][1]
    return {"name": name, "side": side, "dt": dt, "plan": plan[:count], "decisions": decisions, "resolve": resolve,
            "clk_q": clk_q, "ramp": slice(first, count),
            "bracket": None if began_on_flip else saff_measure.ramp_bracket(dt[first:], decisions[first:], side),
            "retime_clk_q": max(retime) if retime else numpy.nan, "ref_edge": float(edge_of["ref", "rise"]),
            "fb_edge": float(edge_of["fb", "rise"]),
            "t1_edge": float(max(edge_of["t1", "rise"], edge_of["t1", "fall"])), **cost}


def fine_ramp(side, low, high, history=()):
    """Offsets in ps for a ramp from the side across the interval from low to high in FINE_STEP steps, from the end
    that the side's own decision holds, then on past the far end in growing steps. history gives points ahead of
    the ramp, in ps past its own end."""
    step = FINE_STEP * 1e12
    low, high = low * 1e12, high * 1e12
    if side == "early":
        points = [low - back for back in history] + list(numpy.arange(low, high + 1.5 * step, step))
        points += [high + ahead for ahead in BEYOND_PS if high + ahead > points[-1]]
    else:
        points = [high + back for back in history] + list(numpy.arange(high, low - 1.5 * step, -step))
        points += [low - ahead for ahead in BEYOND_PS if low - ahead < points[-1]]
    return [float(point) for point in points]


# MEASUREMENT

def measure_detector(folder, tmax):
    """Flip of the detector from each side in the loop's setup at the maximum step tmax: a placement run, a coarse
    ramp from the early side, then fine ramps from both sides side by side until each side's flip is bracketed
    within RESOLUTION. Returns the figures, every ramp and the runs' cost."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*.txt"):
        stale.unlink()
    began = time.time()
    placement = place(folder, tmax)
    coarse = ramp_run(folder, "coarse", placement, "early", COARSE_PS, tmax)
    runs = [coarse]

    # The edges at the SAFF's pins move by up to about 0.1 ps with the decisions before them, least in the first
    # cycle after the prefix, so the later cycles of the fine ramps are placed by the coarse ramp's median miss.
    misses = (coarse["dt"] - coarse["plan"])[coarse["ramp"]][1:]
    correction = float(numpy.median(misses)) if misses.size else 0.0
    brackets = {"early": [coarse["bracket"]], "late": []}
    intervals = {side: coarse["bracket"] for side in brackets}
    flips = {}
    history = {"early": (), "late": LATE_HISTORY_PS}
    rounds = {"early": ROUNDS, "late": ROUNDS}
    with ThreadPoolExecutor(2) as pool:
        for number in range(1, ROUNDS + 2):
            sides = [side for side in brackets if side not in flips and number <= rounds[side]]
            if not sides:
                break
            # The coarse ramp came from the early side, so the late side's first ramp begins further out, which
            # also times the latch on that side for the window.
            jobs = [pool.submit(ramp_run, folder, f"{side}{number}", placement, side,
                                fine_ramp(side, *sorted(intervals[side]), history[side]), tmax, correction)
                    for side in sides]
            for side, job in zip(sides, jobs):
                found = job.result()
                runs.append(found)
                history[side] = ()
                if found["bracket"] is None:
                    # Begun on the flip: once per side, a further round starts ahead of the interval.
                    if rounds[side] > ROUNDS:
                        raise ValueError(f"two ramps from the {side} side began on the flip in {folder}")
                    history[side] = RESTART_HISTORY_PS
                    rounds[side] += 1
                    continue
                brackets[side].append(found["bracket"])
                middle, width = saff_measure.side_flip(brackets[side], side)
                intervals[side] = (middle - width / 2, middle + width / 2)
                if width <= RESOLUTION:
                    flips[side] = (middle, width)
    missing = [side for side in brackets if side not in flips]
    if missing:
        raise ValueError(f"the flip from the {' and '.join(missing)} side is not bracketed within "
                         f"{RESOLUTION * 1e12:g} ps after {ROUNDS} fine rounds in {folder}")

    # Window and delays over every cycle read
    early, late = flips["early"][0], flips["late"][0]
    offset = 0.5 * (early + late)
    dt = numpy.concatenate([found["dt"] for found in runs])
    resolve = numpy.concatenate([found["resolve"] for found in runs])
    clk_q = numpy.concatenate([found["clk_q"] for found in runs])
    low, high = saff_measure.late_span(dt, resolve, offset, LATE_MARGIN, interpolate=True)
    low, high = min(low, late), max(high, early)
    outside = (dt < min(low, 0.0)) | (dt > max(high, 0.0))
    toggles = outside & numpy.isfinite(clk_q)
    if not toggles.any():
        raise ValueError(f"q never moved outside the window in {folder}")
    retime = [found["retime_clk_q"] for found in runs if numpy.isfinite(found["retime_clk_q"])]
    if not retime:
        raise ValueError(f"the retimed decision never moved in {folder}")
    figures = {"flip_from_early": early, "flip_from_late": late, "offset": offset, "hysteresis": early - late,
               "resolution_early": flips["early"][1], "resolution_late": flips["late"][1],
               "window": saff_measure.window(offset, low, high), "late_span": high - low,
               "resolve": float(resolve[numpy.isfinite(resolve)].min()),
               "undecided": int(numpy.count_nonzero(~numpy.isfinite(resolve))), "clk_q": float(clk_q[toggles].max()),
               "retime_clk_q": float(max(retime)), "ref_edge": max(run["ref_edge"] for run in runs),
               "fb_edge": max(run["fb_edge"] for run in runs), "t1_edge": max(run["t1_edge"] for run in runs),
               "cycles": int(dt.size), "points": placement["points"] + sum(run["points"] for run in runs),
               "cpu_s": placement["cpu_s"] + sum(run["cpu_s"] for run in runs), "wall_s": time.time() - began,
               "tmax": tmax, "correction": correction}
    (folder / "detector.json").write_text(json.dumps({key: float(value) for key, value in figures.items()}, indent=1))
    figures["runs"] = runs
    return figures


# REPORT

HEADLINE = ("flip_from_early", "flip_from_late", "offset", "hysteresis")
FIGURES = ("resolution_early", "resolution_late", "window", "late_span", "resolve", "clk_q", "retime_clk_q",
           "ref_edge", "fb_edge", "t1_edge")


def report(found, folder, prefix="saff_"):
    """Every ramp and the figures; the headline figures are saff_*, the others take the prefix."""
    print(f"# detector in the loop's setup at a {found['tmax'] * 1e12:g} ps maximum step, run {folder}")
    for found_run in found["runs"]:
        ramp = found_run["ramp"]
        marks = "".join("+" if value else "-" for value in found_run["decisions"][ramp])
        stop = "stopped at the flip" if found_run["stopped"] else "ran to its end"
        bracket = found_run["bracket"]
        bracketed = ("began on the flip, no bracket" if bracket is None
                     else f"bracket {bracket[0] * 1e12:.3f} to {bracket[1] * 1e12:.3f} ps")
        print(f"# {found_run['name']}: from the {found_run['side']} side, decisions {marks}, {bracketed}, {stop}, "
              f"{found_run['cpu_s']:.1f} CPU s")
        for dt, plan, decision, resolve in zip(found_run["dt"][ramp], found_run["plan"][ramp],
                                               found_run["decisions"][ramp], found_run["resolve"][ramp]):
            print(f"#   dt {dt * 1e12:8.3f} ps (plan {plan * 1e12:8.3f})  decision {decision}  "
                  f"resolve {resolve * 1e12:6.2f} ps")
    print(f"# fine ramps placed {found['correction'] * 1e12:.3f} ps early")
    for key in HEADLINE:
        print(f"saff_{key}_ps = {found[key] * 1e12:.3f}")
    for key in FIGURES:
        print(f"{prefix}{key}_ps = {found[key] * 1e12:.3f}")
    print(f"{prefix}undecided = {found['undecided']}")
    print(f"{prefix}cycles = {found['cycles']}")
    print(f"{prefix}time_points = {found['points']}")
    print(f"{prefix}cpu_s = {found['cpu_s']:.1f}")


def main():
    folder = spice.run_folder("saff_loop")
    report(measure_detector(folder, loop.TMAX), folder)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, KeyError, FileNotFoundError) as error:
        print(f"saff loop-setup bench failed: {error}", file=sys.stderr)
        sys.exit(1)
