import argparse
import json
import os
import resource
import shutil
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
HERE = Path(__file__).resolve().parent
sys.path[:0] = [str(ROOT), str(HERE)]

from logic_bench.catalog import CASES  # noqa: E402

TOP = "nenfold_logic"
TIMESCALE = ("1ps", "1fs")


class BenchFailure(RuntimeError):
    pass


def tools():
    """What the bench needs; a missing piece stops it."""
    missing = [tool for tool in ("iverilog", "vvp") if shutil.which(tool) is None]
    if missing:
        raise BenchFailure(f"missing tool: {', '.join(missing)}")
    try:
        import cocotb  # noqa: F401
        from cocotb_tools.runner import get_runner
        import nenfold.model.plant  # noqa: F401
        from logic_bench import plant
        plant.load_figures()
    except (ImportError, OSError, KeyError, ValueError) as error:
        raise BenchFailure(f"cannot run the cases: {type(error).__name__}: {error}") from None
    return get_runner


def read_records(path):
    """Last record of every case; a case with only its start line did not finish."""
    found = {}
    if path.is_file():
        for number, line in enumerate(path.read_text().splitlines(), 1):
            try:
                entry = json.loads(line)
                found[entry["name"]] = entry
            except (json.JSONDecodeError, KeyError, TypeError):
                raise BenchFailure(f"{path} line {number} cannot be read") from None
    return found


def cocotb_verdicts(path):
    """Test name to True (passed) or False, from cocotb's results file."""
    verdicts = {}
    if not path or not Path(path).is_file():
        return verdicts
    for case in ElementTree.parse(path).getroot().iter("testcase"):
        failed = case.find("failure") is not None or case.find("error") is not None
        verdicts[case.get("name")] = not failed
    return verdicts


def run_cases(get_runner, folder, sources):
    records = folder / "records.jsonl"
    records.unlink(missing_ok=True)
    runner = get_runner("icarus")
    runner.build(sources=[str(path) for path in sources], hdl_toplevel=TOP, build_args=["-g2012"],
                 build_dir=str(folder / "sim"), always=True, timescale=TIMESCALE, log_file=str(folder / "build.log"))
    environment = {"LOGIC_BENCH_RECORDS": str(records),
                   "PYTHONPATH": os.pathsep.join([str(ROOT), str(HERE), os.environ.get("PYTHONPATH", "")])}
    results = None
    try:
        results = runner.test(test_module="logic_bench.cases", hdl_toplevel=TOP, build_dir=str(folder / "sim"),
                              test_dir=str(folder), extra_env=environment, timescale=TIMESCALE, seed=1,
                              log_file=str(folder / "cases.log"))
    except SystemExit as error:
        print(f"cocotb ended with {error}")
    except Exception as error:
        print(f"cocotb failed: {type(error).__name__}: {error}")
    return read_records(records), cocotb_verdicts(results)


def main():
    parser = argparse.ArgumentParser(description="self-checking cocotb bench of nenfold_logic around the model's plant")
    parser.add_argument("--rtl", type=Path, default=ROOT / "rtl", help="folder of the RTL, for a planted bug's copy")
    arguments = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    print(f"run folder {folder}")
    started = time.process_time()

    import logic_reset
    try:
        unknown = logic_reset.unknown_outputs(logic_reset.sources(arguments.rtl), folder / "reset")
    except logic_reset.ResetBenchError as error:
        print(f"reset test failed: {error}")
        unknown = None

    try:
        get_runner = tools()
        found, verdicts = run_cases(get_runner, folder, logic_reset.sources(arguments.rtl))
    except BenchFailure as error:
        print(f"logic bench cannot run: {error}")
        found, verdicts = {}, {}

    # CASES
    failures = 0
    ran = 0
    for case in CASES:
        entry = found.get(case.name)
        if entry is None or "checks" not in entry:
            failures += 1
            ran += entry is not None
            print(f"case {case.name} FAIL {'did not finish' if entry else 'did not run'}")
            continue
        ran += 1
        failed = [check for check in entry["checks"] if not check["passed"]]
        if not entry["checks"] or verdicts.get(case.name) is not (not failed):
            failed.append({"name": "cocotb's verdict agrees", "passed": False,
                           "detail": f"cocotb gave {verdicts.get(case.name)}"})
        failures += len(failed)
        print(f"case {case.name} {'FAIL' if failed else 'PASS'} {entry['cpu_s']:.2f} s")
        for check in entry["checks"]:
            print(f"    {'pass' if check['passed'] else 'FAIL'}  {check['name']}: {check['detail']}")
        for note in entry.get("notes", []):
            print("    note  " + note.rstrip().replace("\n", "\n          "))

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"failures = {failures}")
    print(f"cases = {ran}")
    if unknown is not None:
        print(f"reset_unknown_outputs = {unknown}")
    print(f"cpu_s = {time.process_time() - started + children.ru_utime + children.ru_stime:.1f}")
    return 1 if unknown is None or not found else 0


if __name__ == "__main__":
    sys.exit(main())
