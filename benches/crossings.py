#!/usr/bin/env python3
import argparse
import json
import math
import os
import queue
import re
import subprocess
import sys
import threading
import time
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from nenfold import spice  # noqa: E402

RUNS = ROOT / "build" / "runs" / "crossings"
SLOTS = 4  # ngspice runs of this script at once, over every crossing; each run also holds a slot of the pool

# CROSSINGS
# A process corner of the limits file with its supply, temperature or passives moved to the other end of the
# specification's ranges. What is not moved keeps the corner's own value.
CROSSINGS = {
    "ss_cold": ("ss", {"temp": -40.0}),
    "ff_hot": ("ff", {"vdd": 0.665, "temp": 125.0}),
    "ss_rc_low": ("ss", {"rscale": 0.8, "cscale": 0.8}),
    "ff_rc_high": ("ff", {"rscale": 1.2, "cscale": 1.2}),
}


# BENCHES

@dataclass(frozen=True)
class Bench:
    command: tuple
    folder: str  # the bench's run folder under the crossing's
    runs: int  # ngspice runs the bench keeps going at once
    figures: tuple  # every one must be printed
    crossings: tuple = tuple(CROSSINGS)


BENCHES = {
    "dco": Bench(("benches/dco.py",), "dco", 4,
                 ("f_low_ghz", "f_high_ghz", "band_overlap_pct", "spacing_error_deg", "fine_carry_min_lsb",
                  "fine_carry_max_lsb", "latch_start_ok", "weight_monotonic", "target_band", "target_coarse")),
    "divider": Bench(("benches/divider.py",), "divider", 1,
                     ("div_count_errors", "fb_runt_pulses", "div_fmax_ghz", "div_fmax_n15_ghz", "div_fmin_ghz",
                      "div_delay_ps")),
    "saff": Bench(("benches/saff.py",), "saff", 2,
                  ("saff_offset_ps", "saff_flip_from_early_ps", "saff_flip_from_late_ps", "saff_hysteresis_ps",
                   "saff_window_ps", "saff_undecided", "saff_clk_q_ps", "retime_ok",
                   "retime_misses", "retime_clk_q_ps")),
    "phasegen": Bench(("benches/crossings.py", "--phasegen-deck"), "phasegen", 1,
                      ("quad_error_untrimmed_deg", "quad_error_searched_deg", "quad_error_trimmed_deg", "duty_min_pct",
                       "duty_max_pct", "trim_searches_at_limit")),
    "model": Bench(("benches/pll.py", "model"), "model", 4,
                   ("lock_time_us", "acq_bandwidth_mhz", "track_bandwidth_mhz", "rj_ps", "dj_worst_ps"),
                   ("ss_cold", "ff_hot")),
}

FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)\s*$")
HEADER_PARAM = re.compile(r"(?im)^\.param\s+(\w+)\s*=\s*(\S+)\s*$")


class GarbledOutput(ValueError):
    pass


def values_at(crossing):
    """Supply, temperature and every corner parameter at a crossing. A corner's own name is taken as a crossing
    that moves nothing, for reference runs beside the crossings."""
    corner, moved = CROSSINGS[crossing] if crossing in CROSSINGS else (crossing, {})
    entry = spice.corners()[corner]
    values = {"vdd": float(entry["vdd"]), "temp": float(entry["temp"])}
    values.update({key: float(value) for key, value in entry.get("params", {}).items()})
    unknown = set(moved) - set(values)
    if unknown:
        raise KeyError(f"crossing {crossing} moves {sorted(unknown)}, which corner {corner} does not have")
    values.update(moved)
    return corner, values


def environment(crossing, base=None):
    """The benches' environment at a crossing. Anything left from a signoff run is dropped, because a signoff header
    would override the crossing's values."""
    corner, values = values_at(crossing)
    found = {key: value for key, value in (os.environ if base is None else base).items()
             if not key.startswith("SIGNOFF_")}
    found.update(CORNER=corner, SIGNOFF_DIR=str(RUNS / crossing))
    found.update({f"SIGNOFF_{key.upper()}": f"{value:g}" for key, value in values.items()})
    return found


def command_line(crossing, bench):
    corner, values = values_at(crossing)
    settings = " ".join([f"CORNER={corner}"] + [f"SIGNOFF_{key.upper()}={value:g}" for key, value in values.items()])
    return f"{settings} SIGNOFF_DIR=build/runs/crossings/{crossing} python3 {' '.join(BENCHES[bench].command)}"


# OUTPUT

def parse_figures(lines):
    """Figures printed as NAME = NUMBER. A figure that is not a finite number, or that is printed twice with two
    values, is garbled."""
    figures = {}
    for line in lines:
        found = FIGURE.match(line.strip())
        if not found:
            continue
        name, text = found.groups()
        try:
            value = float(text)
        except ValueError:
            raise GarbledOutput(f"{name} = {text} is not a number") from None
        if not math.isfinite(value):
            raise GarbledOutput(f"{name} = {text} is not finite")
        if name in figures and figures[name] != value:
            raise GarbledOutput(f"{name} printed as {figures[name]:g} and {value:g}")
        figures[name] = value
    return figures


def header_errors(text, process, values):
    """What a deck's header gets wrong against the crossing: its model file, temperature and parameters."""
    errors = []
    if not re.search(rf"(?im)^\.include\s+\S*7nm_{process.upper()}\.pm\s*$", text):
        errors.append(f"no 7nm_{process.upper()}.pm model include")
    temps = re.findall(r"(?im)^\.temp\s+(\S+)\s*$", text)
    if len(temps) != 1 or not math.isclose(float(temps[0]), values["temp"], abs_tol=1e-9):
        errors.append(f".temp {temps} against {values['temp']:g}")
    params = {name.lower(): value for name, value in HEADER_PARAM.findall(text)}
    for key, value in values.items():
        if key == "temp":
            continue
        try:
            written = float(params[key])
        except (KeyError, ValueError):
            errors.append(f"no .param {key}")
            continue
        if not math.isclose(written, value, rel_tol=1e-9):
            errors.append(f".param {key}={written:g} against {value:g}")
    return errors


def decks_since(folder, since):
    """Decks written under a folder since a time: every .sp file with a model include or a .temp line."""
    decks = []
    for path in sorted(Path(folder).rglob("*.sp"), key=lambda item: item.stat().st_mtime):
        if path.stat().st_mtime < since:
            continue
        text = path.read_text(errors="replace")
        if re.search(r"(?im)^\.(temp\b|include\s+\S*7nm_)", text):
            decks.append((path, text))
    return decks


def shown(path):
    path = Path(path)
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--", "spice", "benches", "nenfold"], cwd=ROOT,
                           capture_output=True, text=True)
    if head.returncode:
        return "unknown"
    return head.stdout.strip() + ("+changes" if dirty.stdout.strip() else "")


# ONE BENCH AT ONE CROSSING

def run_job(crossing, name, echo=print):
    """Run a bench at a crossing and keep its log and a record of its figures beside its run folder."""
    bench = BENCHES[name]
    folder = RUNS / crossing
    folder.mkdir(parents=True, exist_ok=True)
    corner, values = values_at(crossing)
    process = spice.corners()[corner]["process"]
    record = {"crossing": crossing, "bench": name, "command": command_line(crossing, name), "commit": commit(),
              "values": values, "problems": []}

    began = time.time()
    lines = []
    with open(folder / f"{name}.log", "w") as log:
        child = subprocess.Popen([sys.executable, *bench.command], cwd=ROOT, env=environment(crossing),
                                 stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        for line in child.stdout:
            log.write(line)
            log.flush()
            lines.append(line)
            if FIGURE.match(line.strip()):
                echo(f"{crossing} {name}.{line.strip()}")
        # wait4 gives the CPU time of the bench and of every ngspice run it waited for.
        _, status, usage = os.wait4(child.pid, 0)
        child.returncode = os.waitstatus_to_exitcode(status)
    record["exit_code"] = child.returncode
    record["cpu_s"] = round(usage.ru_utime + usage.ru_stime, 1)
    record["wall_s"] = round(time.time() - began, 1)

    if child.returncode != 0:
        record["problems"].append(f"exit code {child.returncode}")
    try:
        record["figures"] = parse_figures(lines)
    except GarbledOutput as error:
        record["figures"] = {}
        record["problems"].append(f"garbled output: {error}")
    missing = [figure for figure in bench.figures if figure not in record["figures"]]
    if missing:
        record["problems"].append(f"missing figures: {', '.join(missing)}")

    decks = decks_since(folder / bench.folder, began)
    if not decks:
        record["problems"].append(f"no deck written under {folder / bench.folder}")
    else:
        record["first_deck"] = shown(decks[0][0])
        for path, text in decks:
            for error in header_errors(text, process, values):
                record["problems"].append(f"{shown(path)}: {error}")
    record["decks"] = len(decks)
    record["status"] = "failed" if record["problems"] else "ran"
    (folder / f"{name}.json").write_text(json.dumps(record, indent=1) + "\n")
    return record


# SCHEDULE

def schedule(jobs, runner=run_job, slots=SLOTS, echo=print):
    """Run (crossing, bench) jobs in the order given, one bench at a time at each crossing, with the benches' ngspice
    runs at most slots at once. A job that does not fit waits, and the jobs after it may go first."""
    waiting = list(jobs)
    busy = {}
    finished = queue.Queue()
    records = []

    def work(job):
        try:
            finished.put((job, runner(*job)))
        except Exception as error:  # a crash of the runner is a failed job, never a lost one
            finished.put((job, {"crossing": job[0], "bench": job[1], "status": "failed",
                                "problems": [f"runner: {error!r}"]}))

    while waiting or busy:
        for job in list(waiting):
            need = min(BENCHES[job[1]].runs, slots)
            if job[0] in busy or sum(busy.values()) + need > slots:
                continue
            waiting.remove(job)
            busy[job[0]] = need
            echo(f"start {job[1]} at {job[0]}")
            threading.Thread(target=work, args=(job,), daemon=True).start()
        job, record = finished.get()
        del busy[job[0]]
        records.append(record)
        echo(f"end {job[1]} at {job[0]}: {record['status']}, {record.get('cpu_s', 0):.0f} CPU s"
             + "".join(f"\n  {problem}" for problem in record["problems"]))
    return records


def divider_margin(crossing):
    """The divider's first-cell speed over the oscillator's highest frequency at the same crossing, from the records
    of both benches."""
    paths = [RUNS / crossing / f"{name}.json" for name in ("divider", "dco")]
    if not all(path.exists() for path in paths):
        return None
    divider, dco = (json.loads(path.read_text()) for path in paths)
    if divider["status"] != "ran" or dco["status"] != "ran":
        return None
    return divider["figures"]["div_fmax_ghz"] / dco["figures"]["f_high_ghz"]


def jobs_for(crossings, benches):
    return [(crossing, bench) for bench in benches for crossing in crossings
            if crossing in BENCHES[bench].crossings or crossing not in CROSSINGS]


# PHASE GENERATOR, ONE DECK

def phasegen_deck():
    """One seed deck of the phase-generator bench with mismatch off: untrimmed spacings with every code at 32, the
    trim searches on the transistor detector and the spacings after them."""
    import phasegen

    # The bench's seed deck always draws mismatch, so its deck builder is called here with mismatch off.
    build = phasegen.circuit
    phasegen.circuit = lambda folder, mismatch, seed, *rest: build(folder, 0, seed, *rest)
    folder = spice.run_folder("phasegen")
    vdd = spice.parameters()["vdd"]
    print(f"run folder: {folder}")
    result = phasegen.seed_run(folder / "nominal", vdd, 1)

    for label in ("untrimmed", "searched", "trimmed"):
        error, spacings, duties = result[label]
        print(f"quad_error_{label}_deg = {error:.3f}")
        print(f"{label} spacings {' '.join(f'{value:.2f}' for value in spacings)} deg, "
              f"duty {' '.join(f'{value:.2f}' for value in duties)} %")
    duties = result["untrimmed"][2]
    print(f"duty_min_pct = {min(duties):.3f}")
    print(f"duty_max_pct = {max(duties):.3f}")
    codes = result["codes"]
    for name in "bac":
        print(f"trim_{name}_chop0 = {codes[name][0]}")
        print(f"trim_{name}_chop1 = {codes[name][1]}")
    print(f"corrected codes a b c: {' '.join(str(code) for code in codes['corrected'])}")
    print(f"trim_searches_at_limit = {sum(code in (0, 63) for name in 'abc' for code in codes[name][:2])}")
    print(f"phasegen_power_mw = {result['power_mw']:.4f}")
    print(f"phdet_power_mw = {result['detector_mw']:.4f}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")
    return 0


# MAIN

def main(arguments=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--crossing", default="all", choices=("all", *CROSSINGS, *spice.corners()))
    parser.add_argument("--bench", default="all", choices=("all", *BENCHES))
    parser.add_argument("--phasegen-deck", action="store_true", help="run the phase generator's one deck here")
    arguments = parser.parse_args(arguments)
    if arguments.phasegen_deck:
        return phasegen_deck()

    crossings = list(CROSSINGS) if arguments.crossing == "all" else [arguments.crossing]
    benches = list(BENCHES) if arguments.bench == "all" else [arguments.bench]
    jobs = jobs_for(crossings, benches)
    if not jobs:
        print(f"bench {arguments.bench} is not run at {arguments.crossing}")
        return 1
    records = schedule(jobs)

    for crossing in crossings:
        margin = divider_margin(crossing)
        if margin is not None:
            print(f"{crossing} divider.fmax_over_dco_f_high = {margin:.3g}")
    print("crossing     bench     status   CPU s")
    for record in records:
        print(f"{record['crossing']:12s} {record['bench']:9s} {record['status']:8s} {record.get('cpu_s', 0):7.0f}")
    return 1 if any(record["status"] != "ran" for record in records) else 0


if __name__ == "__main__":
    sys.exit(main())
