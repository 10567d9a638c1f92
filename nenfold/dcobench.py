import re
import time
from pathlib import Path

import numpy

from nenfold import measure, spice

LEAVES = ("dconode.sp", "dcoband.sp", "dcohead.sp", "dcorst.sp", "tapbuf.sp", "dummy.sp", "codebuf.sp", "bias.sp")
PARENTS = ("dco.sp",)

EDGE = 20e-12
RESET = 0.3e-9  # after a 1.5 ns reset the period took 2 ns to come within 0.05 percent at tt
START = 1.0e-9  # added to the first slot while the ring starts
LATCH_HOLD = 0.7e-9  # reset width after a start from the latched state
STEPS = (1.5e-12, 1.0e-12, 0.7e-12)  # largest step first; see simulate()
SLOT = 2.5e-9
SETTLE = 0.4e-9
BANDS, COARSE_MAX, FINE_MAX = 8, 15, 63
WEIGHT_FULL = COARSE_MAX + FINE_MAX / 32  # in coarse steps
TARGET = 5e9

DCO_PORTS = ("rst b1 b2 b3 b4 b5 b6 b7 c0 c1 c2 c3 c0b c1b c2b c3b f0 f1 f2 f3 f4 f5 f0b f1b f2b f3b f4b f5b "
             "vbp t0 t1 t2 t3 t4 t5 t6 t7 vdco vss")

# CODE BUFFER SIZES
# Fins of the six stages of each code line's buffer (input, second, third, fourth, complement, true). The load of a
# line is the leg gates on it over the eight ring nodes, the same on the true and the complement line (gate_fins).
# Every chain is c3's chain scaled to its line's load and rounded, with a fin at least. c3's input of 32 fins is the
# most that any line puts on the logic, and its stages run at fanouts of 3.3, 3.3, 2.8 and 2 up to the complement
# stage, which drives its line and the true stage at 1.2, and the true stage drives its line at 1. The kick at a slot
# change grows with the length of the lines' edges, so the last stages are sized for edges of about 2 ps (true) and
# 2.8 ps (complement) at tt, against 3.6 and 4.7 ps at fanouts of 3. Band and reset lines change outside the slots
# and keep the buffer's default.
CODE_BUFFERS = {
    "c3": (16, 52, 172, 480, 960, 576),         # 1,152 fins, 72-fin copies
    "c2": (8, 26, 86, 240, 480, 288),           # 576
    "c1": (4, 13, 43, 120, 240, 144),           # 288
    "c0": (2, 6, 22, 60, 120, 72),              # 144
    "f5": (4, 12, 38, 107, 213, 128),           # 256, 16-fin 4-stacks
    "f4": (2, 6, 19, 53, 107, 64),              # 128
    "f3": (1, 3, 10, 27, 53, 32),               # 64
    "f2": (1, 1, 5, 13, 27, 16),                # 32, single fins at the input
    "f1": (1, 1, 2, 7, 13, 8),                  # 16, single fins; the first stages run faster than c3's, but
    "f0": (1, 1, 2, 7, 13, 8),                  # the line weighs 1 or 2 LSB
}

# CODE BUFFERS

def codebuf_sizes(line):
    """Parameters of the code buffer that drives a coarse or fine line."""
    inner, second, third, pre, complement, true = CODE_BUFFERS[line]
    return (f"fins_in={inner} fins_second={second} fins_third={third} fins_pre={pre} fins_outb={complement} "
            f"fins_out={true}")


def gate_fins(line):
    """Gate fins on one code line (c0 to c3, f0 to f5 or a complement) over every ring node, from the netlists."""
    folder = spice.ROOT / "spice"
    nodes = len(re.findall(r"(?im)^X\S+\s.*\sdconode\s*$", (folder / "dco.sp").read_text()))
    fins = 0
    for device in re.findall(r"(?im)^N\S+\s+\S+\s+(\S+)\s.*?\bnfin=(\d+)", (folder / "dconode.sp").read_text()):
        if device[0].lower() == line.lower():
            fins += int(device[1])
    if nodes == 0 or fins == 0:
        raise ValueError(f"no gate of line {line} in the oscillator netlist")
    return nodes * fins


# CODES

def check_code(code):
    band, coarse, fine = code
    for name, value, top in (("band", band, BANDS - 1), ("coarse", coarse, COARSE_MAX), ("fine", fine, FINE_MAX)):
        if isinstance(value, bool) or not isinstance(value, (int, numpy.integer)) or not 0 <= value <= top:
            raise ValueError(f"{name} code {value!r} is outside 0 to {top}")
    return int(band), int(coarse), int(fine)


def logic_levels(code):
    """Logic outputs for one code: band thermometer bits, coarse and fine bits, by source name."""
    band, coarse, fine = check_code(code)
    levels = {f"sb{k}": int(band > k) for k in range(BANDS - 1)}
    levels.update({f"sc{k}": (coarse >> k) & 1 for k in range(4)})
    levels.update({f"sf{k}": (fine >> k) & 1 for k in range(6)})
    return levels


def target_band(bands):
    """The band that holds 5 GHz nearest its log centre, else the band with an end nearest 5 GHz."""
    bands = [(float(low), float(high)) for low, high in bands]
    if not bands or any(not 0 < low < high for low, high in bands):
        raise ValueError(f"bands must be (f_low, f_high) pairs with 0 < f_low < f_high: {bands}")

    def distance(band):
        low, high = bands[band]
        if low <= TARGET <= high:
            return (0, abs(numpy.log(TARGET / numpy.sqrt(low * high))))
        return (1, min(abs(numpy.log(TARGET / low)), abs(numpy.log(TARGET / high))))
    return min(range(len(bands)), key=distance)


def coarse_near_target(low, high):
    """Coarse code just below 5 GHz in a band from low to high, taking log frequency as linear in the weight."""
    if not 0 < low < high:
        raise ValueError(f"band from {low} to {high}")
    weight = WEIGHT_FULL * numpy.log(TARGET / low) / numpy.log(high / low)
    return int(numpy.clip(numpy.floor(weight), 0, COARSE_MAX - 1))


# DECK

def pwl(times, values, vdd):
    """Ideal source that holds each level from its time on, with EDGE transitions."""
    points = [f"0 {values[0] * vdd:g}"]
    for start, before, after in zip(times[1:], values[:-1], values[1:]):
        if after != before:
            points.append(f"{start:.6g} {before * vdd:g}")
            points.append(f"{start + EDGE:.6g} {after * vdd:g}")
    return "pwl(" + " ".join(points) + ")"


def schedule(codes, slots, reset_end=RESET):
    """Start time of each code slot, after the reset and start-up; returns starts and the end of the run."""
    if len(slots) != len(codes) or len(codes) == 0:
        raise ValueError(f"{len(codes)} codes and {len(slots)} slots")
    starts = reset_end + START + numpy.concatenate(([0.0], numpy.cumsum(slots)[:-1]))
    return starts, reset_end + START + float(numpy.sum(slots))


def slot_plan(codes, windows, settle, jump_settle, jump):
    """Slot lengths and settling times for codes measured over the given windows in that order. A slot whose code
    moves the weight by more than jump fine units, or changes the band, settles for jump_settle; the others, and the
    first, for settle."""
    codes = [check_code(code) for code in codes]
    if len(codes) != len(windows) or not codes:
        raise ValueError(f"{len(codes)} codes and {len(windows)} windows")
    weights = [coarse * 32 + fine for _, coarse, fine in codes]
    settles = [settle]
    for previous, code, before, after in zip(codes, codes[1:], weights, weights[1:]):
        settles.append(jump_settle if abs(after - before) > jump or code[0] != previous[0] else settle)
    return [wait + window + 2 * EDGE for wait, window in zip(settles, windows)], settles


def deck(codes, slots, mismatch=0, seed=None, latched=False, reset_at=None, vectors=("t0",), step=STEPS[0],
         from_initial=False, title="dco bench"):
    """A transient that holds each code for its slot. Reset is high from the start to RESET, or for LATCH_HOLD from
    reset_at."""
    codes = [check_code(code) for code in codes]
    vdd = spice.parameters()["vdd"]
    reset_end = RESET if reset_at is None else reset_at + LATCH_HOLD
    starts, stop = schedule(codes, slots, reset_end)
    times = list(starts)
    times[0] = 0.0

    lines = [f"* {title}", spice.header(seed=seed).rstrip(), f".param mismatch={mismatch}"]
    lines += [spice.include(*LEAVES).rstrip(), spice.parents(*PARENTS).rstrip(), ""]

    lines += ["* SUPPLIES", "Vdco vdco 0 {vdd}", "Vaux vdd 0 {vdd}", "Vcode vcode 0 {vdd}", "Vss vss 0 0", ""]

    lines.append("* LOGIC OUTPUTS")
    per_code = [logic_levels(code) for code in codes]
    for name in per_code[0]:
        lines.append(f"V{name} {name} 0 {pwl(times, [levels[name] for levels in per_code], vdd)}")
    rise = 20e-12 if reset_at is None else reset_at
    lines.append(f"Vsrst srst 0 pwl(0 0 {rise:.6g} 0 {rise + EDGE:.6g} {vdd:g} {reset_end:.6g} {vdd:g} "
                 f"{reset_end + EDGE:.6g} 0)")
    lines.append("")

    lines += ["* OSCILLATOR AND LOADS", "Xbias vss vbp vdd vss bias", f"Xdco {DCO_PORTS} dco"]
    lines += [f"Xload{j} t{j} vdd vss dummy" for j in range(8)]
    lines.append("")

    # The mismatch draws follow the order of the devices in the deck, so the code buffers come after the oscillator
    # and a change of the buffers leaves the oscillator's draws under each seed as they were.
    lines.append("* CODE BUFFERS")
    for k in range(BANDS - 1):
        lines.append(f"Xbufb{k + 1} sb{k} bt{k} b{k + 1} vcode vss codebuf")
    for k in range(4):
        lines.append(f"Xbufc{k} sc{k} c{k} c{k}b vcode vss codebuf {codebuf_sizes(f'c{k}')}")
    for k in range(6):
        lines.append(f"Xbuff{k} sf{k} f{k} f{k}b vcode vss codebuf {codebuf_sizes(f'f{k}')}")
    lines.append("Xbufr srst rst rstx vcode vss codebuf")
    lines.append("")

    # The operating point is solved with the nodes held at the state that reset forces (.ic without uic), so the ring
    # runs from the first picosecond with its supply and bias at their own levels. A nodeset alone let the solver
    # land in one of the two latched states of the ring at weight 0 under some mismatch seeds, which a 0.3 ns reset
    # did not clear. A latched start skips the operating point and begins from its initial condition, as does a run
    # whose operating point failed.
    high = 0.9 * vdd
    if latched:
        state = " ".join(f"v(xdco.p{j})={0 if j % 2 == 0 else high:g}" for j in range(8))
    else:
        state = " ".join(f"v(xdco.p{j})={0 if j < 4 else high:g}" for j in range(8))
    initial = latched or from_initial
    lines.append(f".ic {state}")

    # At -40 C the held operating point is singular at the internal nodes of the off stacks' FinFETs and fails, and
    # every deck then ran again from the reset state. A 10 Gohm shunt on every node gives them a path, and moved the
    # frequencies at tt by 0.0001 percent.
    lines.append(".option method=trap itl4=40 klu rshunt=1e10")
    traces = " ".join(vectors) + " i(vdco)"
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=8", f"save {traces}",
              f"tran {step:g} {stop:.6g} 0 {step:g}" + (" uic" if initial else ""),
              f"wrdata wave.txt {traces}",
              "rusage tranpoints tranit trantime", ".endc", ".end"]
    return "\n".join(lines) + "\n", starts, stop


# RUN

def simulate(codes, slots, folder, name="dco", steps=STEPS, **options):
    """Run one deck; returns the waveform, slot starts, run end, wall time and time points."""
    began = time.time()

    # Newton sometimes fails at the band-line nodes at a step-dependent time point, and a smaller step passes
    # there. The operating point can fail too (seen at ff), or the first time point after it (seen at ss under
    # mismatch, at every step), and the run then starts from the reset state instead, whose supply settles about
    # 2 ns later. Only these failures are retried, and the log of each failed attempt is kept.
    attempts = [(False, step) for step in steps]
    number = 0
    while True:
        from_initial, step = attempts[number]
        text, starts, stop = deck(codes, slots, step=step, from_initial=from_initial, **options)
        try:
            log = spice.run(text, folder, name)
            break
        except spice.SimulationError as error:
            message = str(error)
            no_point = (("op failed" in message or "initial timepoint" in message) and not from_initial
                        and not options.get("latched"))
            if no_point:
                attempts = attempts[:number + 1] + [(True, step) for step in steps]
            if not (no_point or "Timestep too small" in message) or number == len(attempts) - 1:
                raise
            (Path(folder) / f"{name}.log").rename(Path(folder) / f"{name}.attempt{number + 1}.log")
            number += 1
    seconds = time.time() - began
    wave = spice.read_wrdata(Path(folder) / "wave.txt")
    (Path(folder) / "wave.txt").rename(Path(folder) / f"{name}.wave.txt")
    points = re.search(r"Transient timepoints\s*=\s*(\d+)", log)
    if points is None:
        raise spice.SimulationError(f"no time-point count in {Path(folder) / name}.log")
    return wave, starts, stop, seconds, int(points[1])


def windows(starts, stop, settle=SETTLE):
    """Measurement window of each slot: from the settle time to just before the next code. settle is one time for
    every slot or a list with one for each."""
    ends = numpy.append(starts[1:], stop)
    settles = list(settle) if numpy.iterable(settle) else [settle] * len(starts)
    if len(settles) != len(starts):
        raise ValueError(f"{len(settles)} settle times for {len(starts)} slots")
    return [(start + wait, end - 2 * EDGE) for start, end, wait in zip(starts, ends, settles)]


def frequency_of(wave, window, vdd):
    return measure.frequency(wave["time"], wave["t0"], vdd / 2, *window)


def tap_frequency_of(wave, window, vdd):
    return measure.tap_frequency(wave["time"], [wave[f"t{j}"] for j in range(8)], vdd / 2, *window)


def intervals_of(wave, window, vdd):
    """Mean interval from each tap to the next in degrees, and the period."""
    return measure.tap_intervals_deg(wave["time"], [wave[f"t{j}"] for j in range(8)], vdd / 2, *window)


def lags_of(wave, window, vdd):
    return [measure.phase_lag_deg(wave["time"], wave["t0"], wave[f"t{j}"], vdd / 2, *window) for j in range(8)]


def frequencies(codes, folder, slot=SLOT):
    """Frequency in GHz of each (band, coarse, fine) code, from one transient at the current corner. slot is one
    length for every code or a list with one for each."""
    codes = list(codes)
    if not codes:
        raise ValueError("no codes")
    slots = list(slot) if numpy.iterable(slot) else [slot] * len(codes)
    vdd = spice.parameters()["vdd"]
    wave, starts, stop, _, _ = simulate(codes, slots, folder, "frequencies")
    return [frequency_of(wave, window, vdd) / 1e9 for window in windows(starts, stop)]


# SLOT KICK
# The logic changes the code on count-clock edges, every 4 oscillator periods at N = 16. Each pair of codes alternates
# from a lead slot, which gives the settled period before the first change, in slots of 4 periods. A kick is over
# within about 1.3 periods of a change, so each slot's settled edges start 0.3 ns after it.
KICK_SLOT_PERIODS = 4
KICK_CHANGES = 4                                # two each way for each pair
KICK_LEAD = 0.7e-9
KICK_TAIL = 0.6e-9
KICK_SETTLE = 0.3e-9
KICK_DIRECTIONS = (("coarse_to_new", "coarse_to_old"), ("fine_up", "fine_down"))
KICK_LINES = {"coarse": ("c0", "c1", "c2", "c3", "c0b", "c1b", "c2b", "c3b", "f5", "f5b"),
              "fine": tuple(f"f{k}" for k in range(6)) + tuple(f"f{k}b" for k in range(6))}


def kick_pairs(band, coarse):
    """The two pairs of codes that a slot alternates: across the coarse carry from 7 to 8, where c0 to c3 and f5 all
    change, and fine 31 and 32 at the coarse code near 5 GHz, where all six fine lines change."""
    return [((band, 7, 55), (band, 8, 23)), ((band, coarse, 31), (band, coarse, 32))]


def weight_frequency(low, high):
    """Frequency of a code in a band from low to high, taking log frequency as linear in the weight."""
    if not 0 < low < high:
        raise ValueError(f"band from {low} to {high}")
    return lambda code: low * (high / low) ** ((code[1] + code[2] / 32) / WEIGHT_FULL)


def kick_plan(band, coarse, frequency):
    """Codes and slot lengths of the kick deck; frequency(code) places the changes 4 periods apart."""
    codes, slots = [], []
    for first, second in kick_pairs(band, coarse):
        slot = KICK_SLOT_PERIODS * 2 / (frequency(first) + frequency(second))
        for number in range(KICK_CHANGES + 1):
            codes.append(first if number % 2 == 0 else second)
            slots.append(KICK_LEAD if number == 0 else slot)
    slots[-1] = KICK_TAIL
    return codes, slots


def crossing_after(time, signal, level, moment, span=0.2e-9):
    """First crossing of level, either way, within span after moment."""
    found = numpy.sort(numpy.concatenate([measure.crossings(time, signal, level, edge) for edge in measure.EDGES]))
    found = found[(found > moment) & (found < moment + span)]
    if found.size == 0:
        raise ValueError(f"no crossing within {span * 1e12:g} ps after {moment:.6g} s")
    return float(found[0])


def kick_figures(wave, starts, stop, vdd):
    """Mean kick of each change direction at t0 (s), the spread of the changing lines' crossings, and the code
    buffers' quiescent current and energy per change, from the kick deck's waveform."""
    time = wave["time"]
    edges = measure.crossings(time, wave["t0"], vdd / 2, "rise")
    starts = numpy.asarray(starts)
    ends = numpy.append(starts[1:], stop)
    size = KICK_CHANGES + 1
    if starts.size != size * len(KICK_DIRECTIONS):
        raise ValueError(f"{starts.size} slots, not {size * len(KICK_DIRECTIONS)}")
    figures = {"changes": {}}

    # Quiescent current over the settled part of every slot
    drawn = numpy.concatenate(([0.0], numpy.cumsum(-0.5 * (wave["i(vcode)"][1:] + wave["i(vcode)"][:-1])
                                                   * numpy.diff(time))))

    def charge(start, end):
        return float(numpy.interp(end, time, drawn) - numpy.interp(start, time, drawn))

    quiet = [(start + KICK_SETTLE, end) for start, end in zip(starts, ends)]
    figures["quiescent_a"] = sum(charge(*span) for span in quiet) / sum(end - start for start, end in quiet)

    for pair, (directions, (kind, lines)) in enumerate(zip(KICK_DIRECTIONS, KICK_LINES.items())):
        first = pair * size
        slot_starts, slot_ends = starts[first:first + size], ends[first:first + size]
        changes = slot_starts[1:]
        switches = [crossing_after(time, wave["f5"], vdd / 2, moment) for moment in changes]
        windows = [(start + KICK_SETTLE, end) for start, end in zip(slot_starts, slot_ends)]
        codes = [number % 2 for number in range(size)]
        kicks, periods, residual = measure.slot_kicks(edges, windows, switches, codes)
        for direction in (0, 1):
            figures[directions[direction]] = float(numpy.mean(kicks[direction::2]))
        figures["changes"][kind] = kicks.tolist()
        figures[f"{kind}_periods"] = list(periods)
        figures[f"{kind}_residual"] = residual

        # Spread of the half-supply crossings of the lines that change, and energy drawn at each change
        spreads, energies = [], []
        for moment in changes:
            moments = [crossing_after(time, wave[line], vdd / 2, moment) for line in lines]
            spreads.append(max(moments) - min(moments))
            energies.append(vdd * (charge(moment, moment + KICK_SETTLE) - figures["quiescent_a"] * KICK_SETTLE))
        figures[f"{kind}_line_spread"] = float(numpy.mean(spreads))
        figures[f"{kind}_energy"] = float(numpy.mean(energies))
    return figures


def kick_components(figures):
    """The signed mean kick of each change direction, by name, in seconds."""
    return {name: figures[name] for pair in KICK_DIRECTIONS for name in pair}


def largest_kick(components):
    """The largest magnitude among the signed kicks of the four change directions."""
    names = [name for pair in KICK_DIRECTIONS for name in pair]
    if not isinstance(components, dict) or set(components) != set(names):
        raise ValueError(f"kicks must name exactly {names}")
    values = []
    for name in names:
        value = components[name]
        if isinstance(value, bool) or not isinstance(value, (int, float, numpy.floating)) or not numpy.isfinite(value):
            raise ValueError(f"kick {name} is not a finite number: {value!r}")
        values.append(abs(float(value)))
    return max(values)


def code_buffer_power(figures, vdd, frequency=TARGET):
    """Code buffer power with the coarse and the fine lines both changing at every count-clock slot."""
    slots = frequency / KICK_SLOT_PERIODS
    return vdd * figures["quiescent_a"] + (figures["coarse_energy"] + figures["fine_energy"]) * slots


def kick_lines(figures, vdd):
    """The kick deck's printed figures as (name, value, significant digits): the kick of each change direction and
    the largest in ps, the spread of the lines that change in ps, and the code buffers' current and energy."""
    components = kick_components(figures)
    lines = [(f"slot_kick_{name}_ps", value * 1e12, 3) for name, value in components.items()]
    lines += [("slot_kick_ps", largest_kick(components) * 1e12, 3),
              ("code_line_spread_coarse_ps", figures["coarse_line_spread"] * 1e12, 3),
              ("code_line_spread_fine_ps", figures["fine_line_spread"] * 1e12, 3),
              ("code_buffer_quiescent_uw", vdd * figures["quiescent_a"] * 1e6, 3),
              ("code_buffer_coarse_change_fj", figures["coarse_energy"] * 1e15, 3),
              ("code_buffer_fine_change_fj", figures["fine_energy"] * 1e15, 3),
              ("code_buffer_power_uw", code_buffer_power(figures, vdd) * 1e6, 3)]
    return [(name, float(value), digits) for name, value, digits in lines]


def kick_changes(figures):
    """The kick of each change in the deck, by kind, in ps, as one line."""
    return "  ".join(f"{kind} " + " ".join(f"{value * 1e12:+.3f}" for value in values)
                     for kind, values in figures["changes"].items())


def slot_kick(folder, band, coarse, frequency, steps=STEPS):
    """The kick deck at the current corner: figures as kick_figures, with the run's time points."""
    codes, slots = kick_plan(band, coarse, frequency)
    vectors = ("t0",) + tuple(dict.fromkeys(KICK_LINES["coarse"] + KICK_LINES["fine"])) + ("i(vcode)",)
    wave, starts, stop, _, points = simulate(codes, slots, folder, "kick", steps=steps, vectors=vectors)
    figures = kick_figures(wave, starts, stop, spice.parameters()["vdd"])
    figures["points"] = points
    return figures
