#!/usr/bin/env python3
import argparse
import math
import re
import resource
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from nenfold import measure, spice  # noqa: E402

HERE = Path(__file__).resolve().parent
LIBRARY = spice.ROOT / "build" / "cosim" / "loop_core.so"
KIT = spice.PDK_ROOT / "asap7" / "netlist" / "asap7sc7p5t_28_R.sp"

# OPERATING POINT
N = 16
F_REF = 312.5e6
PERIOD = 1 / F_REF
F_TARGET = N * F_REF
BAND, COARSE, FINE = 4, 8, 30                   # lock code is 4, 8, 32
PHASE_ERROR = 30e-12                            # fb late at the sources
CYCLES = 120
HOLD_CYCLES = 32

# TIMING
REF_DELAY = 200e-12
REF_EDGE = 20e-12
FIRST_EDGE = REF_DELAY + REF_EDGE / 2
OUTPUT_EDGE = 20e-12
TMAX = 1e-12

# FRONT ENDS
# Both sources are inverted and pass through a kit inverter, which gives the
# buffers a real source impedance. The SAFF samples ref on the fb edge, so its
# output is high when fb was late and the retime flop passes it on at the
# falling reference edge.
TRANSISTOR_FRONT_END = """\
Xrefdrive 0 vdd ref_source ref_in INVx1_ASAP7_75t_R
Cref_in ref_in 0 {0.15f*wirescale}
Xrefbuf ref_in ref refb vdd 0 refbuf
Cclock ref 0 {1f*wirescale} $ logic clock pin

Xfbdrive 0 vdd fb_source fb_in INVx1_ASAP7_75t_R
Cfb_in fb_in 0 {0.15f*wirescale}
Xfbbuf fb_in fb vdd 0 fbbuf
Cfb fb 0 {1.5f*wirescale}

Xsaff fb ref refb saff_q saff_qb vdd 0 saff
Xretime ref saff_q up vdd 0 retime
Cup up 0 {1f*wirescale} $ logic input
adecision [up] [up_d] bridge_in
"""

IDEAL_FRONT_END = """\
Bref ref 0 V = {vdd} - v(ref_source)
Bfbinvert fb 0 V = {vdd} - v(fb_source)
adetector [ref fb] [ref_d fb_d] bridge_in
asaff ref_d fb_d NULL NULL saff_q saff_qb flop_saff
aclock_n clk_d clk_n inverter
aretime saff_q clk_n NULL NULL up_d up_b flop_retime
.model flop_saff d_dff clk_delay=20p set_delay=20p reset_delay=20p rise_delay=1p fall_delay=1p ic=0
.model flop_retime d_dff clk_delay=30p set_delay=30p reset_delay=30p rise_delay=1p fall_delay=1p ic=0
.model inverter d_inverter rise_delay=10p fall_delay=10p
"""


def kit_cells(folder, names=("INVx1_ASAP7_75t_R",)):
    """Kit subcircuits with their parasitic children, M cards renamed to N for the OSDI models."""
    text = KIT.read_text()
    blocks = {match[1]: match[0] for match in re.finditer(r"(?ims)^\.subckt\s+(\S+).*?^\.ends[^\n]*\n", text)}
    wanted = []

    def add(name):
        if name in wanted:
            return
        if name not in blocks:
            raise KeyError(f"no subcircuit {name} in {KIT}")
        wanted.append(name)
        for line in re.sub(r"\n\+", " ", blocks[name]).split("\n"):
            if line[:1].lower() == "x":
                add([word for word in line.split() if "=" not in word][-1])

    for name in names:
        add(name)
    cards = re.sub(r"(?m)^M(\S+)(.*?) W=\S+", r"N\1\2", "".join(blocks[name] for name in wanted))
    path = Path(folder) / "kit_cells.sp"
    path.write_text(cards)
    return path


def bus(name, width):
    return [f"{name}{bit}" for bit in reversed(range(width))]


def weighted_sum(nodes):
    width = len(nodes)
    return " + ".join(f"{2 ** (width - 1 - index)} * v({node})" for index, node in enumerate(nodes))


def preset_nodes():
    """Supply or ground for each preset bit, most significant first as din packs them."""
    bits = f"{N - 13:02b}{FINE:06b}{COARSE:04b}{BAND:03b}"
    return ["high" if bit == "1" else "0" for bit in bits]


def deck(folder, ideal):
    fine, coarse, band = bus("fine", 6), bus("coarse", 4), bus("band", 7)
    code_nodes = ["locked"] + fine + coarse + band
    preset_bits = bus("n", 2) + bus("fine_preset", 6) + bus("coarse_preset", 4) + bus("band_preset", 3)
    start = FIRST_EDGE + 100e-12
    release = FIRST_EDGE + 1.5 * PERIOD

    def sharpness(frequency):
        return f"{2.197 / (2 * math.pi * frequency * OUTPUT_EDGE):.4g}"

    template = (HERE / "loop_behavioural.sp").read_text()
    return template.format(
        header=spice.header(),
        cells="" if ideal else spice.include("refbuf.sp", "fbbuf.sp", "saff.sp", "retime.sp"),
        kit=kit_cells(folder),
        ref_delay=f"{REF_DELAY:.6g}", ref_low=f"{PERIOD / 2 - REF_EDGE:.6g}", ref_period=f"{PERIOD:.6g}",
        front_end=IDEAL_FRONT_END if ideal else TRANSISTOR_FRONT_END,
        band_sum=" + ".join(f"v({node})" for node in band), coarse_sum=weighted_sum(coarse), fine_sum=weighted_sum(fine),
        f_centre_ghz="5.0", f_target=f"{F_TARGET:.10g}", n=N, cnt_ratio=N // 4,
        t_start=f"{start:.6g}", t_start_end=f"{start + 1e-12:.6g}", t_phase=f"{FIRST_EDGE + PHASE_ERROR:.10g}",
        sharp_osc=sharpness(F_TARGET), sharp_fb=sharpness(F_REF), sharp_cnt=sharpness(F_TARGET * (N // 4) / N),
        t_release=f"{release:.6g}", t_release_end=f"{release + 20e-12:.6g}",
        preset_nodes=" ".join(preset_nodes()), preset_bits=" ".join(preset_bits),
        code_bits=" ".join(f"{node}_d" for node in code_nodes), code_nodes=" ".join(code_nodes),
        library=LIBRARY, waveform=folder / "loop.txt",
        tstep="1p", tstop=f"{FIRST_EDGE + (CYCLES + 0.5) * PERIOD:.6g}", tmax=f"{TMAX:.3g}",
    )


def per_cycle(wave, edges, level):
    """Phase error of the fb edge nearest each reference edge at the SAFF, and the codes half a cycle later."""
    fb_edges = measure.crossings(wave["time"], wave["v(fb)"], level, "rise")
    if fb_edges.size < edges.size - 2:
        raise ValueError(f"{fb_edges.size} fb edges for {edges.size} reference edges")
    rows = []
    for cycle, edge in enumerate(edges):
        nearest = fb_edges[numpy.argmin(numpy.abs(fb_edges - edge))]
        middle = edge + PERIOD / 2
        sample = {name: float(numpy.interp(middle, wave["time"], wave[f"v({name})"])) for name in ("fine", "coarse", "locked")}
        rows.append((edge, cycle, (nearest - edge) * 1e12, round(sample["fine"]), round(sample["coarse"]), sample["locked"] > level))
    return rows


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--ideal-detector", action="store_true", help="ideal flops in place of the buffers, SAFF and retime flop")
    ideal = parser.parse_args().ideal_detector
    if not LIBRARY.exists():
        raise SystemExit(f"no co-simulation library {LIBRARY}, run benches/cosim_build.sh first")
    folder = spice.run_folder("loop_behavioural_ideal" if ideal else "loop_behavioural")
    print(f"run folder: {folder}")

    # SIMULATION
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = spice.run(deck(folder, ideal), folder, "loop_behavioural")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    points = re.search(r"(?im)^\s*Transient timepoints\s*=\s*(\d+)", log)
    if not points:
        raise SystemExit(f"no step count in {folder / 'loop_behavioural.log'}")

    # PER CYCLE
    wave = spice.read_wrdata(folder / "loop.txt")
    level = float(numpy.max(wave["v(ref)"])) / 2
    edges = measure.crossings(wave["time"], wave["v(ref)"], level, "rise")
    locked, first_cycle = measure.lock_held(wave["time"], wave["v(locked)"], edges, HOLD_CYCLES, level)
    rows = per_cycle(wave, edges, level)

    with open(folder / "cycles.txt", "w") as table:
        table.write("time cycle phase_error_ps fine coarse locked\n")
        for row in rows:
            table.write(f"{row[0]:.12e} {row[1]} {row[2]:.4f} {row[3]} {row[4]} {int(row[5])}\n")

    # FIGURES
    tail = numpy.array([row[2] for row in rows[-HOLD_CYCLES:]])
    print(f"transistor_front_end = {0 if ideal else 1}")
    print(f"locked = {locked}")
    print(f"lock_cycle = {first_cycle if first_cycle is not None else -1}")
    print(f"cycles = {len(edges)}")
    print(f"phase_error_first_ps = {rows[0][2]:.2f}")
    print(f"phase_error_peak_ps = {max(abs(row[2]) for row in rows):.2f}")
    print(f"phase_error_pp_hold_ps = {tail.max() - tail.min():.2f}")
    print(f"fine_last = {rows[-1][3]}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"steps = {int(points[1])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
