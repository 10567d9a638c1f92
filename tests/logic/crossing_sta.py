#!/usr/bin/env python3
import argparse
import gzip
import json
import os
import re
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
BUILD = ROOT / "build" / "logic" / "crossing_sta"

# LIBRARY
# The kit's RVT standard cells at the slow corner (SS, 0.63 V, 100 C), as the
# OpenROAD flow installs them.
LIBERTY = ("asap7sc7p5t_SEQ_RVT_SS_nldm_220123.lib", "asap7sc7p5t_SIMPLE_RVT_SS_nldm_211120.lib.gz",
           "asap7sc7p5t_INVBUF_RVT_SS_nldm_220122.lib.gz", "asap7sc7p5t_AO_RVT_SS_nldm_211120.lib.gz",
           "asap7sc7p5t_OA_RVT_SS_nldm_211120.lib.gz")
DONT_USE = ("*x1p*_ASAP7*", "*xp*_ASAP7*", "SDF*", "ICG*")

# WINDOW
# The first cnt edge after a reference edge in lock, at N = 16: 242 ps at tt
# in the divider bench, 238 ps on the logic plant. One DCO period at 5 GHz
# is 200 ps.
WINDOWS = (242, 200)
COUNT_PERIOD = 800                              # four DCO periods at 5 GHz, the shortest slot
SKEW_BETWEEN = 50                               # the reference and cnt trees
SKEW_WITHIN = 25                                # inside either tree
CHECKS = ("crossing", "ports", "count", "reference")


class StaError(RuntimeError):
    pass


def flow_home():
    return Path(os.environ.get("FLOW_HOME") or "/opt/orfs/flow")


def liberty_files(folder):
    """The SS liberty files, unpacked into folder; a missing one stops the run."""
    source = flow_home() / "platforms" / "asap7" / "lib" / "NLDM"
    folder.mkdir(parents=True, exist_ok=True)
    files = []
    for name in LIBERTY:
        path = source / name
        if not path.is_file():
            raise StaError(f"missing liberty file {path}")
        target = folder / name.removesuffix(".gz")
        if not target.is_file() or target.stat().st_mtime < path.stat().st_mtime:
            target.write_bytes(gzip.decompress(path.read_bytes()) if name.endswith(".gz") else path.read_bytes())
        files.append(target)
    return files


def synthesis_script(rtl, liberty, netlist):
    # opt -full is left out of the fine stage, because opt_share would merge
    # the blender's parallel adders back behind their selects. Hierarchy is
    # kept, so that ABC maps the count-clock side for its own critical path.
    dont_use = " ".join(f"-dont_use {cell}" for cell in DONT_USE)
    libraries = " ".join(f"-liberty {path}" for path in liberty)
    sequential = next(path for path in liberty if "_SEQ_" in path.name)
    return "\n".join([
        f"read_slang {rtl} --top pi_filter --keep-hierarchy",
        "synth -top pi_filter -run :fine",
        "opt -fast",
        "memory_map",
        "opt",
        "techmap",
        "opt -fast",
        f"dfflibmap -liberty {sequential} {dont_use}",
        "opt",
        "setundef -zero",
        f"abc -script {flow_home() / 'scripts' / 'abc_speed.script'} {libraries} {dont_use}",
        "splitnets",
        "opt_clean -purge",
        "rename -wire",
        "autoname",
        "hilomap -singleton -hicell TIEHIx1_ASAP7_75t_R H -locell TIELOx1_ASAP7_75t_R L",
        f"write_verilog -noattr -noexpr {netlist}",
        "",
    ])


def run(command, log, **options):
    done = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, **options)
    log.write_text(done.stdout)
    if done.returncode != 0:
        raise StaError(f"{command[0]} failed, see {log}")
    return done.stdout


# REPORTS

def flop_outputs(netlist):
    """Instance name to the net on its Q or QN pin, for every flop of the netlist."""
    outputs = {}
    for instance, pins in re.findall(r"DFF\w*_ASAP7_75t_R\s+(\S+)\s*\((.*?)\);", Path(netlist).read_text(), re.S):
        found = re.search(r"\.QN?\(([^)]*)\)", pins)
        if found:
            outputs[instance.lstrip("\\")] = found.group(1).strip().lstrip("\\")
    return outputs


def pin_name(pin, outputs):
    """A path's start or end pin, named by the register its flop holds (slots/coarse_copy[0] for a flop of the
    count-clock side), or the port."""
    *path, instance, _ = [""] + pin.split("/")
    if instance not in outputs:
        return pin
    return "/".join(part for part in path + [re.sub(r"_[A-Z]+[A-Za-z0-9]*x\w*_ASAP7_75t_R.*$", "",
                                                     outputs[instance])] if part)


def worst(path, outputs=None, optional=False):
    """The least slack of a JSON check report, with its path, in ps. A report without a path fails, or gives None
    when optional."""
    try:
        checks = json.loads(Path(path).read_text())["checks"]
        found = [{"slack": check["slack"] * 1e12, "arrival": check["data_arrival_time"] * 1e12,
                  "required": check["required_time"] * 1e12,
                  "startpoint": pin_name(check["startpoint"], outputs or {}),
                  "endpoint": pin_name(check["endpoint"], outputs or {})} for check in checks]
    except (OSError, json.JSONDecodeError, KeyError, TypeError) as error:
        raise StaError(f"{path} cannot be read: {type(error).__name__}: {error}") from None
    if not found:
        if optional:
            return None
        raise StaError(f"{path} holds no path")
    return min(found, key=lambda check: check["slack"])


def timing(rtl, folder, windows=WINDOWS):
    """Worst setup (max) and hold (min) path of every check and window, from the RTL synthesised at SS."""
    folder = Path(folder)
    reports = folder / "reports"
    reports.mkdir(parents=True, exist_ok=True)
    liberty = liberty_files(BUILD / "liberty")
    netlist = folder / "netlist.v"
    script = folder / "synthesis.ys"
    script.write_text(synthesis_script(rtl, liberty, netlist))
    run(["yosys", "-q", "-l", str(folder / "yosys.log"), str(script)], folder / "yosys.out")
    environment = dict(os.environ, CROSSING_LIBERTY=" ".join(map(str, liberty)), CROSSING_NETLIST=str(netlist),
                       CROSSING_WINDOWS=" ".join(map(str, windows)), CROSSING_COUNT_PERIOD=str(COUNT_PERIOD),
                       CROSSING_SKEW_BETWEEN=str(SKEW_BETWEEN), CROSSING_SKEW_WITHIN=str(SKEW_WITHIN),
                       CROSSING_REPORTS=str(reports))
    run(["sta", "-no_init", "-no_splash", "-exit", str(HERE / "crossing_sta.tcl")], folder / "sta.log",
        env=environment)
    outputs = flop_outputs(netlist)
    results = {}
    for window in windows:
        for name in CHECKS:
            for delay in ("max", "min"):
                found = worst(reports / f"{name}_{delay}_{window}.json", outputs, optional=name == "ports")
                if found:
                    results[name, delay, window] = found
    return results


def main():
    parser = argparse.ArgumentParser(description="synthesise pi_filter at SS and time its crossing with OpenSTA")
    parser.add_argument("--rtl", type=Path, default=ROOT / "rtl" / "pi_filter.sv")
    parser.add_argument("--revision", help="take rtl/pi_filter.sv from this git revision instead")
    arguments = parser.parse_args()

    rtl = arguments.rtl.resolve()
    folder = BUILD / (arguments.revision or "working_tree")
    folder.mkdir(parents=True, exist_ok=True)
    try:
        if arguments.revision:
            rtl = folder / "pi_filter.sv"
            rtl.write_text(run(["git", "show", f"{arguments.revision}:rtl/pi_filter.sv"], folder / "git.log",
                               cwd=ROOT))
        results = timing(rtl, folder)
    except StaError as error:
        print(f"crossing_sta failed: {error}")
        return 1

    print(f"run folder {folder}")
    print(f"SS liberty, derate 1.05 late, skew {SKEW_BETWEEN} ps between the trees and {SKEW_WITHIN} ps within, "
          f"cnt period {COUNT_PERIOD} ps")
    for (name, delay, window), path in results.items():
        print(f"{name:9s} {'setup' if delay == 'max' else 'hold':5s} window {window} ps: slack {path['slack']:7.1f} ps, "
              f"arrival {path['arrival']:7.1f} ps, required {path['required']:7.1f} ps, "
              f"{path['startpoint']} -> {path['endpoint']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
