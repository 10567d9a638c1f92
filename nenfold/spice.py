"""Deck assembly and ngspice runs for the project's benches."""

import fcntl
import os
import re
import resource
import subprocess
import tempfile
import threading
import time
import tomllib
from contextlib import contextmanager
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "nenfold.toml"
LIMITS = ROOT / "signoff" / "nenfold.limits.toml"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))

ERRORS = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                    r"interrupted due to error|Timestep too small|no such command|Unable to open input file|"
                    r"^Undefined parameter|is not a valid .* line|Too (few|many) parameters for subcircuit", re.M)


# SLOT POOL
# Every ngspice run of every bench holds one slot, a lock file in a folder that all benches on the machine share,
# so no more runs go at once than there are cores. More runs than cores raise the cost of a time point about
# threefold.
SLOTS = int(os.environ.get("NENFOLD_SLOTS") or os.cpu_count() or 1)
SLOT_FOLDER = Path(os.environ.get("NENFOLD_SLOT_FOLDER") or Path(tempfile.gettempdir()) / "nenfold-slots")
SLOT_POLL = 0.25


class SimulationError(RuntimeError):
    pass


def _alive(pid):
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    except PermissionError:
        return True
    return True


def _ahead(queue, priority):
    """True when a live waiter of a more urgent priority (a lower number) is queued. The ticket of a waiter whose
    process has died (a bench killed while it waited) is removed, so that a later process given the same number
    cannot inherit its place."""
    for ticket in queue.iterdir():
        try:
            rank, pid = (int(part) for part in ticket.name.split("-")[:2])
        except ValueError:
            continue
        if not _alive(pid):
            ticket.unlink(missing_ok=True)
        elif rank < priority:
            return True
    return False


@contextmanager
def slot(priority=5):
    """Hold one slot of the pool for the duration of the block. The lock dies with its process.

    A waiter takes a free slot only while no live waiter of a lower priority number is queued, so the runs on a
    bench's critical path go first."""
    queue = SLOT_FOLDER / "queue"
    queue.mkdir(parents=True, exist_ok=True)
    ticket = queue / f"{int(priority)}-{os.getpid()}-{threading.get_ident()}-{time.time_ns()}"
    ticket.touch()
    try:
        while True:
            if not _ahead(queue, priority):
                for index in range(SLOTS):
                    handle = open(SLOT_FOLDER / f"slot{index}", "a")
                    try:
                        fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
                    except BlockingIOError:
                        handle.close()
                        continue
                    ticket.unlink(missing_ok=True)
                    try:
                        yield index
                    finally:
                        fcntl.flock(handle, fcntl.LOCK_UN)
                        handle.close()
                    return
            time.sleep(SLOT_POLL)
    finally:
        ticket.unlink(missing_ok=True)


def cpu_seconds():
    """CPU time of this process and of every child it has waited for, ngspice runs included."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def time_points(log, where):
    """Accepted time points of a transient, from ngspice's rusage lines."""
    found = re.search(r"(?im)^\s*Transient timepoints\s*=\s*(\d+)", log)
    if not found:
        raise SimulationError(f"no time-point count in {where}")
    return int(found[1])


def corners():
    """The corners of the locked limits file, by name."""
    table = tomllib.loads(LIMITS.read_text())
    return {entry["name"]: entry for entry in table["corner"]}


def corner_name():
    return os.environ.get("SIGNOFF_CORNER") or os.environ.get("CORNER") or "tt"


def parameters(name=None):
    """vdd, temp and the corner's own parameters, as signoff sets them for a command bench."""
    entry = corners()[name or corner_name()]
    values = {"vdd": float(os.environ.get("SIGNOFF_VDD", entry["vdd"])), "temp": float(os.environ.get("SIGNOFF_TEMP", entry["temp"]))}
    for key, value in entry.get("params", {}).items():
        values[key] = float(os.environ.get(f"SIGNOFF_{key.upper()}", value))
    return values


def header(name=None, seed=None):
    """Model and corner lines. Under signoff its own header is read, so the figures follow its corner.

    ngspice keeps the first .option seed it reads, so a mismatch seed replaces the header's own seed in place
    rather than following it.
    """
    if os.environ.get("SIGNOFF_HEADER"):
        if seed is None:
            return f'.include "{os.environ["SIGNOFF_HEADER"]}"\n'
        text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        text, count = re.subn(r"(?im)^(\.option\b.*?\bseed\s*=\s*)\S+", rf"\g<1>{int(seed)}", text)
        if count != 1:
            raise SimulationError(f"{os.environ['SIGNOFF_HEADER']} holds {count} seed options, not one")
        return text if text.endswith("\n") else text + "\n"
    entry = corners()[name or corner_name()]
    values = parameters(name)
    lines = [f".include {PDK_ROOT}/asap7/models/ngspice/7nm_{entry['process'].upper()}.pm", f".temp {values.pop('temp')}"]
    lines += [f".param {key}={value}" for key, value in values.items()]
    if seed is not None:
        lines.append(f".option seed={int(seed)}")
    return "\n".join(lines) + "\n"


def bench_cells(bench):
    """The schematic files of a bench's leaf cells, from the configuration."""
    table = tomllib.loads(CONFIG.read_text())
    schematics = {entry["name"]: entry["schematic"] for entry in table.get("cell", [])}
    for entry in table.get("bench", []):
        if entry["name"] == bench:
            names = entry["cell"] if isinstance(entry["cell"], list) else [entry["cell"]]
            return [ROOT / schematics[name] for name in names]
    raise KeyError(f"no bench {bench} in {CONFIG}")


def cells(bench):
    """The leaf cells: signoff's netlist when it runs the bench, else the project's own files."""
    if os.environ.get("SIGNOFF_NETLIST"):
        return f'.include "{os.environ["SIGNOFF_NETLIST"]}"\n'
    return "".join(f'.include "{path}"\n' for path in dict.fromkeys(bench_cells(bench)))


def include(*names):
    """Leaf cells by file name under spice/, for a bench that signoff does not run. Under signoff its netlist is used."""
    if os.environ.get("SIGNOFF_NETLIST"):
        return f'.include "{os.environ["SIGNOFF_NETLIST"]}"\n'
    return "".join(f'.include "{ROOT / "spice" / name}"\n' for name in names)


def parents(*names):
    """Levels above the leaf cells, which every bench includes from spice/."""
    return "".join(f'.include "{ROOT / "spice" / name}"\n' for name in names)


def run_folder(name):
    """Each run has a folder of its own: signoff's, or build/NAME/CORNER."""
    base = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "runs" / corner_name()
    folder = base / name
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def spiceinit(folder):
    """Start-up file for a run outside signoff: one thread and the BSIM-CMG model."""
    if os.environ.get("SPICE_USERINIT_DIR"):
        return os.environ["SPICE_USERINIT_DIR"]
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
             f"osdi {PDK_ROOT}/asap7/models/osdi/bsimcmg.osdi", f"setcs sourcepath = ( $sourcepath '{ROOT}' )"]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    return str(folder)


# RUN ACCOUNTS
# Every ngspice run of this process, failed attempts included, with its own CPU time from wait4 and its accepted time
# points (0 for a run with no transient, or one that stopped before ngspice printed them).

class Account:
    def __init__(self, path, cpu_s, wall_s, points, failed):
        self.path, self.cpu_s, self.wall_s, self.points, self.failed = Path(path), cpu_s, wall_s, points, failed


_accounts = []
_accounts_lock = threading.Lock()


def accounts():
    with _accounts_lock:
        return list(_accounts)


def total_points():
    """Time points of every ngspice run of this process."""
    return sum(account.points for account in accounts())


def _logged_points(log):
    found = re.findall(r"(?im)^\s*Transient timepoints\s*=\s*(\d+)", log)
    return int(found[-1]) if found else 0


def account_table(base=None):
    """One line a run: its path below base, CPU s, wall s and time points."""
    lines = []
    for account in accounts():
        path = account.path
        if base is not None:
            try:
                path = path.relative_to(base)
            except ValueError:
                pass
        lines.append(f"{str(path):44s} {account.cpu_s:8.1f} {account.wall_s:8.1f} {account.points:8d}"
                     + ("  failed" if account.failed else ""))
    return lines


_running = set()
_running_lock = threading.Lock()
_stopping = threading.Event()


def stop_runs():
    """Kill every ngspice run of this process and refuse new ones until resume_runs."""
    with _running_lock:
        _stopping.set()
        for process in _running:
            process.kill()


def resume_runs():
    _stopping.clear()


def run(deck, folder, name="run", priority=None):
    """Run one deck in batch mode, holding a slot of the pool at the given priority (a lower number goes first;
    by default NENFOLD_PRIORITY, else 5). Returns the log text; any ngspice error raises SimulationError."""
    if priority is None:
        priority = int(os.environ.get("NENFOLD_PRIORITY") or 5)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    # Under -b a control block that ends without quit lets ngspice run the analysis once more.
    control = re.search(r"(?ims)^\.control\b(.*?)^\.endc\b", deck)
    if control and re.search(r"(?im)^\s*(run|tran|op)\b", control[1]) and not re.search(r"(?im)^\s*quit\b", deck):
        deck = re.sub(r"(?im)^\.endc\b", "quit\n.endc", deck, count=1)
    path.write_text(deck if deck.rstrip().lower().endswith(".end") else deck + "\n.end\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=spiceinit(folder), OMP_NUM_THREADS="1")
    with slot(priority):
        with _running_lock:
            if _stopping.is_set():
                raise SimulationError(f"{folder / name} not run: the bench stopped its runs")
            began = time.time()
            process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-b", path.name], cwd=folder, env=environment,
                                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
            _running.add(process)
        log = process.stdout.read()
        process.stdout.close()

        # wait4 in place of wait, for the run's own CPU time
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        wall = time.time() - began
        with _running_lock:
            _running.discard(process)
    (folder / f"{name}.log").write_text(log)
    found = [line for line in log.split("\n") if ERRORS.search(line) and "measure" not in line.lower()]
    failed = process.returncode != 0 or bool(found)
    with _accounts_lock:
        _accounts.append(Account(folder / name, usage.ru_utime + usage.ru_stime, wall, _logged_points(log), failed))
    if failed:
        raise SimulationError(f"ngspice failed in {folder / name}.log: {(found or ['exit code %d' % process.returncode])[0].strip()}")
    if "Transient op finished" in log and os.environ.get("NENFOLD_STRICT_OP"):
        raise SimulationError(f"operating point found only by the transient fallback in {folder / name}.log")
    return log


def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, by vector name."""
    import numpy
    path = Path(path)
    if not path.exists():
        raise FileNotFoundError(f"no waveform file {path}")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if not names or names[0].lower() != "time":
        raise ValueError(f"{path}: first line is not a header that starts with time")
    data = numpy.loadtxt(lines[1:], ndmin=2)
    if data.shape[1] != len(names) or data.shape[0] < 2:
        raise ValueError(f"{path}: {data.shape[1]} columns under {len(names)} names, {data.shape[0]} rows")
    return {name.lower(): data[:, index] for index, name in enumerate(names)}


KIT_NETLIST = PDK_ROOT / "asap7" / "netlist" / "asap7sc7p5t_28_R.sp"


def kit_cells(folder, names):
    """Kit subcircuits with their parasitic children, written to the run folder for .include.

    The kit's SPICE view uses M cards with W, and ngspice binds the BSIM-CMG model only to N cards, so each card is
    renamed and its W dropped (the fin count sets the width).
    """
    text = KIT_NETLIST.read_text()
    blocks = {match[1]: match[0] for match in re.finditer(r"(?ims)^\.subckt\s+(\S+).*?^\.ends[^\n]*\n", text)}
    wanted = []

    def add(name):
        if name in wanted:
            return
        if name not in blocks:
            raise KeyError(f"no subcircuit {name} in {KIT_NETLIST}")
        wanted.append(name)
        for line in re.sub(r"\n\+", " ", blocks[name]).split("\n"):
            if line[:1].lower() == "x":
                add([word for word in line.split() if "=" not in word][-1])

    for name in names:
        add(name)
    cards = re.sub(r"(?m)^M(\S+)(.*?) W=\S+", r"N\1\2", "".join(blocks[name] for name in wanted))
    path = Path(folder) / "kit_cells.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(cards)
    return path
