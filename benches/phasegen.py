#!/usr/bin/env python3
import re
import sys
import time
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from nenfold import measure, phasegen_measure, spice  # noqa: E402

KIT_CELLS = ("DFFHQNx1_ASAP7_75t_R", "INVx1_ASAP7_75t_R", "INVx2_ASAP7_75t_R")
LEAVES = ("tapbuf.sp", "phbuf.sp", "trimcap.sp", "serload.sp", "phdet_tg.sp", "phdet_pulse.sp", "phdet_dec.sp",
          "phdet_comp.sp", "cmpbuf.sp")
PARENTS = ("phasegen.sp", "phdet.sp")

PHASES = ("ck0", "ck90", "ck180", "ck270")
TAPS = ("t0", "t2", "t4", "t6")
PERIOD = 200e-12
EDGE = 20e-12
LOGIC_PERIOD = 3.2e-9
LOGIC_PHASE = 0.137e-9  # any fixed offset of the logic clock against ck0
STEP = "2p"
SEEDS = range(1, 9)

UNTRIMMED = (1.0e-9, 3.0e-9)
SETTLE_CYCLES = 2  # logic-clock cycles from a code change of 8 steps or more to the decision that uses it
READ_DELAY = 0.25e-9
TRIMMED_WAIT = 1.0e-9
TRIMMED_LENGTH = 2.0e-9
MID_CODE = 32
TRIMS = ((1, "b"), (0, "a"), (2, "c"))  # (select, code lines), ck180 first

PLANTED_DEG = 1.0
PLANTED_DUTY = 0.04
PLANTED = (("ck90", PLANTED_DEG, 0.0, 0), ("ck90", -PLANTED_DEG, 0.0, 0), ("ck270", PLANTED_DEG, 0.0, 2),
           ("ck270", -PLANTED_DEG, 0.0, 2), ("ck90", -PLANTED_DEG, PLANTED_DUTY, 0), ("ck90", PLANTED_DEG, -PLANTED_DUTY, 0))


# STIMULUS

def picoseconds(seconds):
    return f"{seconds * 1e12:.4f}p"


def clock_points(stop, delay, skew=None, duty=None, invert=False):
    """PWL points of a 5 GHz clock. skew(t) and duty(t) give the edge offset and duty error of the cycle starting at t."""
    low, high = ("{vdd}", "0") if invert else ("0", "{vdd}")
    points = [f"0 {low}"]
    start = delay - PERIOD
    while start < stop:
        shift = skew(start) if skew else 0.0
        rise = start + shift
        fall = start + shift + PERIOD * (0.5 + (duty(start) if duty else 0.0))
        if rise - EDGE / 2 > 0:
            points += [f"{picoseconds(rise - EDGE / 2)} {low}", f"{picoseconds(rise + EDGE / 2)} {high}"]
        elif fall - EDGE / 2 > 0:
            points = [f"0 {high}"]
        if fall - EDGE / 2 > 0:
            points += [f"{picoseconds(fall - EDGE / 2)} {high}", f"{picoseconds(fall + EDGE / 2)} {low}"]
        start += PERIOD
    return " ".join(points)


def logic_edge(after):
    """First rising edge of the logic clock at or after a time."""
    return LOGIC_PHASE + LOGIC_PERIOD * numpy.ceil((after - LOGIC_PHASE) / LOGIC_PERIOD - 1e-9)


def level(bit_high, vdd):
    """Source level in front of a kit inverter, so the line behind it is high for a 1."""
    return 0.0 if bit_high else vdd


def code_lines(name, code):
    return [(f"{name}{bit}", bool(code >> bit & 1)) for bit in range(6)]


# DECK

def circuit(folder, mismatch, seed, stop, phase_sources, control_sources):
    lines = ["* phase generator and phase-error detector", spice.header(seed=seed).rstrip()]
    lines += [f".param mismatch={mismatch}", ".option method=trap klu"]
    lines.append(spice.include(*LEAVES).rstrip())
    lines.append(spice.parents(*PARENTS).rstrip())
    lines.append(f'.include "{spice.kit_cells(folder, KIT_CELLS)}"')
    lines += ["", "* SUPPLIES", "Vpg vddpg 0 {vdd}", "Vdet vdddet 0 {vdd}", "Vload vddload 0 {vdd}", "Vdrv vdddrv 0 {vdd}"]

    lines += ["", "* FIRST STAGES OF THE RING"]
    for index, tap in enumerate(TAPS):
        lines.append(f"Vring{index} ring{index} 0 pwl({phase_sources[index]})")
        lines.append(f"Xtap{index} ring{index} {tap} vdddrv 0 tapbuf")
        lines.append(f"C{tap} {tap} 0 {{1.5f*wirescale}}")

    lines += ["", "* LOGIC OUTPUTS"]
    for name, source in control_sources.items():
        lines.append(f"V{name}b {name}b 0 {source}")
        lines.append(f"X{name}drive 0 vdddrv {name}b {name} INVx1_ASAP7_75t_R")
    high = f"{LOGIC_PERIOD / 2 - 20e-12:.6g}"
    lines.append(f"Vclkb clkb 0 pulse({{vdd}} 0 {LOGIC_PHASE - 10e-12:.6g} 20p 20p {high} {LOGIC_PERIOD:.6g})")
    lines.append("Xclkdrive 0 vdddrv clkb clk INVx2_ASAP7_75t_R")
    lines.append("Xdecload 0 vdddrv dec decin INVx1_ASAP7_75t_R")
    lines.append("Cdec dec 0 1f")

    lines += ["", "* PHASE GENERATOR, DETECTOR AND SERIALIZER LOAD"]
    trims = " ".join(f"{name}{bit}" for name in "abc" for bit in range(6))
    lines.append(f"Xpg {' '.join(TAPS)} {' '.join(PHASES)} {trims} vddpg 0 phasegen")
    lines.append(f"Xdet {' '.join(PHASES)} s0 s1 chop clk dec vdddet 0 phdet")
    lines += [f"Xload{phase} {phase} vddload 0 serload" for phase in PHASES]
    # The kit flops have no operating point that ngspice can find at ff, so every run starts from uic.
    lines += ["", f".save {' '.join(f'v({phase})' for phase in PHASES)} v(dec) v(clk) i(vpg) i(vdet)",
              f".tran {STEP} {stop:.6g} uic"]
    return "\n".join(lines) + "\n"


def ring_sources(stop, skews=None, duties=None):
    skews, duties = skews or {}, duties or {}
    return [clock_points(stop, 0.1e-9 + index * PERIOD / 4, skews.get(phase), duties.get(phase))
            for index, phase in enumerate(PHASES)]


def wave_file(folder, name):
    return folder / f"{name}.txt"


def write_waves(folder, name):
    vectors = " ".join(f"v({phase})" for phase in PHASES)
    return [f"wrdata {wave_file(folder, name)} {vectors} v(dec) v(clk) i(vpg) i(vdet)"]


# CLOCK PIN CAPACITANCE

def pin_capacitance(folder, vdd):
    cycles = 6
    lines = ["* clock pins of six serializer flops", spice.header().rstrip(), ".option method=trap",
             f'.include "{spice.kit_cells(folder, KIT_CELLS)}"',
             "Vload vddload 0 {vdd}", f"Vdriveb driveb 0 pwl({clock_points(cycles * PERIOD, 0.1e-9, invert=True)})",
             "Xdrive 0 vddload driveb drive INVx2_ASAP7_75t_R", "Vpins drive pins 0"]
    lines += [f"Xflop{index} 0 vddload pins qn{index} qn{index} DFFHQNx1_ASAP7_75t_R" for index in range(6)]
    lines += [f".tran 0.5p {cycles * PERIOD:.6g} uic", ".control", "set wr_singlescale", "set wr_vecnames", "run",
              f"wrdata {wave_file(folder, 'pins')} i(vpins) v(pins)", ".endc"]
    spice.run("\n".join(lines) + "\n", folder, "pins")
    wave = spice.read_wrdata(wave_file(folder, "pins"))
    t, current = wave["time"], wave["i(vpins)"]
    charges = []
    for start in 0.1e-9 + PERIOD * numpy.arange(2, cycles - 1):
        for low, high, sign in ((start - EDGE, start + PERIOD / 2 - EDGE, 1.0), (start + PERIOD / 2 - EDGE, start + PERIOD - EDGE, -1.0)):
            inside = (t >= low) & (t <= high)
            charges.append(sign * numpy.trapezoid(current[inside], t[inside]))
    if min(charges) <= 0:
        raise RuntimeError(f"clock pins drew no charge on some edge in {folder}")
    return 1e15 * float(numpy.mean(charges)) / vdd


# DETECTOR AGAINST PLANTED ERRORS

def planted_run(folder, vdd):
    windows = ((1.0e-9, 3.0e-9), (4.0e-9, 6.0e-9))
    first = logic_edge(6.0e-9)
    segment = 2 * SETTLE_CYCLES * LOGIC_PERIOD
    starts = [first + READ_DELAY + index * segment for index in range(len(PLANTED))]
    stop = starts[-1] + segment + 0.1e-9

    def offset(phase, kind):
        def value(t):
            for (name, skew, duty, _), begin in zip(PLANTED, starts):
                if name == phase and begin <= t < begin + segment:
                    return skew / 360.0 * PERIOD if kind == "skew" else duty
            return 0.0
        return value

    sources = ring_sources(stop, {phase: offset(phase, "skew") for phase in PHASES},
                           {phase: offset(phase, "duty") for phase in PHASES})
    controls = {}
    for name in "abc":
        steps = {"a": (0, 63), "b": (63, 0), "c": (MID_CODE, MID_CODE)}[name]
        for bit in range(6):
            points = [(0.0, steps[0] >> bit & 1), (3.0e-9, steps[1] >> bit & 1), (6.0e-9, MID_CODE >> bit & 1)]
            controls[f"{name}{bit}"] = pwl_levels(points, vdd)
    select_points = {"s0": [(0.0, 0)], "s1": [(0.0, 0)], "chop": [(0.0, 0)]}
    for (_, _, _, select), begin in zip(PLANTED, starts):
        select_points["s0"].append((begin, select & 1))
        select_points["s1"].append((begin, select >> 1 & 1))
        select_points["chop"].append((begin, 0))
        select_points["chop"].append((begin + segment / 2, 1))
    controls.update({name: pwl_levels(points, vdd) for name, points in select_points.items()})

    deck = circuit(folder, 0, 1, stop, sources, controls)
    deck += "\n".join([".control", "set wr_singlescale", "set wr_vecnames", "run", *write_waves(folder, "planted"), ".endc"])
    spice.run(deck, folder, "planted")
    wave = spice.read_wrdata(wave_file(folder, "planted"))

    positions = [lags(wave, window, vdd) for window in windows]
    lsb = numpy.mean([positions[1][1] - positions[0][1], positions[0][2] - positions[1][2]]) / 63.0
    decisions = []
    for (phase, skew, duty, select), begin in zip(PLANTED, starts):
        late = []
        for chop, read in ((0, begin + segment / 2), (1, begin + segment)):
            sample = float(numpy.interp(read - 0.05e-9, wave["time"], wave["v(dec)"]))
            late.append((sample > vdd / 2) != bool(chop))
        decisions.append((phase, skew, duty, late))

    clock = measure.crossings(wave["time"], wave["v(clk)"], vdd / 2, "rise")
    changes = numpy.sort(numpy.concatenate([measure.crossings(wave["time"], wave["v(dec)"], vdd / 2, edge) for edge in ("rise", "fall")]))
    changes = changes[changes > starts[0]]
    if changes.size == 0:
        raise RuntimeError(f"dec never changed in {folder}")
    delay = max(change - clock[clock < change][-1] for change in changes)
    return lsb, decisions, delay


def pwl_levels(points, vdd):
    """PWL source in front of a kit inverter for a line that takes the given (time, bit) values."""
    text = []
    for index, (start, bit) in enumerate(points):
        value = level(bool(bit), vdd)
        if index == 0:
            text.append(f"0 {value}")
        else:
            previous = level(bool(points[index - 1][1]), vdd)
            text += [f"{picoseconds(start)} {previous}", f"{picoseconds(start + 20e-12)} {value}"]
    return f"pwl({' '.join(text)})"


def lags(wave, window, vdd):
    """Rising-edge positions of the four phases after ck0, in degrees."""
    rising = [measure.crossings(wave["time"], wave[f"v({phase})"], vdd / 2, "rise") for phase in PHASES]
    spacings = phasegen_measure.spacings_deg(rising, *window)
    return numpy.concatenate(([0.0], numpy.cumsum(spacings[:-1])))


# MISMATCH SEED WITH THE TRIM SEARCH

def search_steps():
    """(select, code lines, chop, bit) of every decision, in the order the logic takes them."""
    return [(select, name, chop, bit) for select, name in TRIMS for chop in (0, 1) for bit in range(5, -1, -1)]


def wait_cycles(bit):
    """A trial bit of 4 or less moves the averages so little that one cycle of settling is enough."""
    return SETTLE_CYCLES if bit >= 3 else 1


def search_control(folder, vdd, stops):
    """Control script of the logic's trim search: each trim is searched once in each chop state, and the two codes are averaged."""
    threshold = f"{vdd / 2:.6g}"
    lines = [".control", "set wr_singlescale", "set wr_vecnames", "let code = 0", "let trial = 0", "let plain = 0", "let d = 0"]

    def apply(name, variable):
        for bit in range(6):
            lines.append(f"let line = {vdd:.6g}*(1 - (floor({variable}/{2 ** bit}) - 2*floor({variable}/{2 ** (bit + 1)})))")
            lines.append(f"alter v{name}{bit}b dc = $&line")

    def set_control(name, bit):
        lines.append(f"alter v{name}b dc = {level(bool(bit), vdd):.6g}")

    steps = search_steps()
    for index, (select, name, chop, bit) in enumerate(steps):
        lines += ["delete all", f"stop when time > {stops[index]:.6g}", "run" if index == 0 else "resume"]
        if index > 0:
            lines += ["let n = length(time)", "let d = v(dec)[n-1]"]
            previous = steps[index - 1]
            lines.append(f"echo sar {previous[0]} {previous[2]} $&trial $&d")
            lines += [f"if d {'<' if previous[2] == 0 else '>'} {threshold}", "let code = trial", "end"]
            if previous[3] == 0:
                finish(lines, previous, apply)
        if bit == 5:
            lines += ["let code = 0"]
            set_control("s0", select & 1)
            set_control("s1", select >> 1 & 1)
            set_control("chop", chop)
        lines.append(f"let trial = code + {2 ** bit}")
        apply(name, "trial")

    lines += ["delete all", f"stop when time > {stops[-2]:.6g}", "resume", "let n = length(time)", "let d = v(dec)[n-1]"]
    last = steps[-1]
    lines.append(f"echo sar {last[0]} {last[2]} $&trial $&d")
    lines += [f"if d {'<' if last[2] == 0 else '>'} {threshold}", "let code = trial", "end"]
    finish(lines, last, apply)

    # One-pass correction, applied after the searched codes have been measured
    lines += ["delete all", f"stop when time > {stops[-1]:.6g}", "resume", "let moves = codea + codec - 64",
              "let half = floor((moves + 1)/2)", "let codea = codea + half", "let codeb = codeb + moves", "let codec = codec + half"]
    for name in "abc":
        lines += [f"if code{name} > 63", f"let code{name} = 63", "end", f"if code{name} < 0", f"let code{name} = 0", "end"]
        apply(name, f"code{name}")
    lines.append("echo corrected $&codea $&codeb $&codec")
    lines += ["delete all", "resume", *write_waves(folder, "seed"), ".endc"]
    return "\n".join(lines) + "\n"


def finish(lines, step, apply):
    """End of one search: keep the plain code, or average it with the chopped one and set the trim."""
    select, name, chop, _ = step
    if chop == 0:
        lines.append("let plain = code")
        return
    lines.append(f"let code{name} = floor((plain + code + 1)/2)")
    lines.append(f"echo trim {select} $&code{name}")
    apply(name, f"code{name}")


def seed_run(folder, vdd, seed):
    folder.mkdir(parents=True, exist_ok=True)
    stops = [logic_edge(UNTRIMMED[1]) + READ_DELAY]
    for _, _, _, bit in search_steps():
        stops.append(stops[-1] + wait_cycles(bit) * LOGIC_PERIOD)
    searched = (stops[-1] + TRIMMED_WAIT, stops[-1] + TRIMMED_WAIT + TRIMMED_LENGTH)
    stops.append(searched[1])
    trimmed = (searched[1] + TRIMMED_WAIT, searched[1] + TRIMMED_WAIT + TRIMMED_LENGTH)
    stop = trimmed[1] + 0.05e-9

    controls = {line: f"dc {level(bit, vdd):.6g}" for name in "abc" for line, bit in code_lines(name, MID_CODE)}
    controls.update({name: f"dc {level(False, vdd):.6g}" for name in ("s0", "s1", "chop")})
    deck = circuit(folder, 1, seed, stop, ring_sources(stop), controls) + search_control(folder, vdd, stops)
    log = spice.run(deck, folder, "seed")
    wave = spice.read_wrdata(wave_file(folder, "seed"))

    found = check_search(log, vdd)
    result = {"codes": found}
    for label, window in (("untrimmed", UNTRIMMED), ("searched", searched), ("trimmed", trimmed)):
        rising = [measure.crossings(wave["time"], wave[f"v({phase})"], vdd / 2, "rise") for phase in PHASES]
        spacings = phasegen_measure.spacings_deg(rising, *window)
        duties = [phasegen_measure.duty_pct(wave["time"], wave[f"v({phase})"], vdd / 2, *window) for phase in PHASES]
        result[label] = (phasegen_measure.quad_error_deg(spacings), spacings, duties)
    result["power_mw"] = phasegen_measure.average_power_mw(wave["time"], wave["i(vpg)"], vdd, *UNTRIMMED)
    result["detector_mw"] = phasegen_measure.average_power_mw(wave["time"], wave["i(vdet)"], vdd, *UNTRIMMED)
    return result


def check_search(log, vdd):
    """Redo the search from the logged decisions, so a script fault cannot pass as a result."""
    decisions = phasegen_measure.read_decisions(log)
    if len(decisions) != len(TRIMS) * 12:
        raise RuntimeError(f"{len(decisions)} decisions in the log, expected {len(TRIMS) * 12}")
    reported = {int(select): int(float(code)) for select, code in re.findall(r"(?m)^trim\s+(\d+)\s+(\S+)\s*$", log)}
    found = {}
    for index, (select, name) in enumerate(TRIMS):
        codes = []
        for chop in (0, 1):
            block = decisions[(2 * index + chop) * 6:(2 * index + chop + 1) * 6]
            if any(entry[0] != select or entry[1] != chop for entry in block):
                raise RuntimeError(f"decisions out of order in the search of trim {name}")
            late = [(entry[3] > vdd / 2) != bool(chop) for entry in block]
            codes.append(phasegen_measure.search_code([entry[2] for entry in block], late))
        found[name] = (codes[0], codes[1], phasegen_measure.chopped_code(*codes))
        if reported.get(select) != found[name][2]:
            raise RuntimeError(f"trim {name}: the run set code {reported.get(select)}, the decisions give {found[name][2]}")

    corrected = phasegen_measure.corrected_codes(found["a"][2], found["b"][2], found["c"][2])
    applied = re.findall(r"(?m)^corrected\s+(\S+)\s+(\S+)\s+(\S+)\s*$", log)
    if len(applied) != 1 or tuple(int(float(code)) for code in applied[0]) != corrected:
        raise RuntimeError(f"the run applied corrected codes {applied}, the searches give {corrected}")
    found["corrected"] = corrected
    return found


# MAIN

def main():
    began = time.time()
    folder = spice.run_folder("phasegen")
    vdd = spice.parameters()["vdd"]
    print(f"run folder: {folder}")

    pins = pin_capacitance(folder, vdd)
    print(f"six_clock_pins_ff = {pins:.4f}")

    lsb, planted, delay = planted_run(folder, vdd)
    print(f"trim_lsb_deg = {lsb:.4f}")
    print(f"phdet_clk_to_dec_ps = {delay * 1e12:.1f}")
    wrong = 0
    for phase, skew, duty, late in planted:
        expected = skew > 0
        wrong += sum(decision != expected for decision in late)
        print(f"planted {phase} skew {skew:+.1f} deg, duty {100 * duty:+.0f} %: "
              f"{'late' if late[0] else 'early'} (chop 0), {'late' if late[1] else 'early'} (chop 1)")
    for phase, skew, duty, late in planted:
        if phase == "ck90" and duty == 0.0:
            print(f"planted_ck90_{'plus' if skew > 0 else 'minus'}_late = {int(all(late))}")
    print(f"planted_wrong_decisions = {wrong}")

    rows = []
    for seed in SEEDS:
        result = seed_run(folder / f"seed{seed}", vdd, seed)
        rows.append(result)
        searches = ", ".join(f"{name} {result['codes'][name][0]}/{result['codes'][name][1]} -> {result['codes'][name][2]}" for name in "bac")
        print(f"seed {seed}: untrimmed {result['untrimmed'][0]:.2f} deg, searched {result['searched'][0]:.2f} deg, "
              f"trimmed {result['trimmed'][0]:.2f} deg, duty {min(result['untrimmed'][2]):.2f} to {max(result['untrimmed'][2]):.2f} %, "
              f"searches (chop 0/chop 1 -> mean) {searches}, corrected a b c {result['codes']['corrected']}")

    print(f"quad_error_untrimmed_deg = {measure.worst_of_seeds([row['untrimmed'][0] for row in rows]):.3f}")
    print(f"quad_error_searched_deg = {measure.worst_of_seeds([row['searched'][0] for row in rows]):.3f}")
    print(f"quad_error_trimmed_deg = {measure.worst_of_seeds([row['trimmed'][0] for row in rows]):.3f}")
    print(f"duty_min_pct = {measure.worst_of_seeds([min(row['untrimmed'][2]) for row in rows], 'min'):.3f}")
    print(f"duty_max_pct = {measure.worst_of_seeds([max(row['untrimmed'][2]) for row in rows]):.3f}")
    ends = sum(code in (0, 63) for row in rows for name in "abc" for code in row["codes"][name][:2])
    print(f"trim_searches_at_limit = {ends}")
    print(f"phasegen_power_mw = {numpy.mean([row['power_mw'] for row in rows]):.4f}")
    print(f"phdet_power_mw = {numpy.mean([row['detector_mw'] for row in rows]):.4f}")
    print(f"bench_time_s = {time.time() - began:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
