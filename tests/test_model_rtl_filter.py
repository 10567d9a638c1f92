import importlib.util
import re
import shutil
import subprocess
from pathlib import Path

import numpy
import pytest

from nenfold import logic_ports
from nenfold.model import pi_filter as model_filter
from nenfold.model.loop import Gears

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
SEED = 7
ACCUMULATOR = 77                                # preset accumulator, used by the first cnt edge after hold
CNT_OFFSETS = {4: (242, 642, 1042, 1442), 3: (534, 1119, 1950)}     # ps after the reference edge, N = 16 and 13
ACQUISITION = model_filter.Gear(48, 1, latency=1)
TRACKING = model_filter.Gear(1, 6, ramp=9)
FAST_TRACKING = model_filter.Gear(1, 0, ramp=2)  # crosses coarse codes quickly, for the carries and the ends
RAMPED = model_filter.Gear(4, 2, ramp=3)        # carries both ways, each blended over 8 cycles


# SEQUENCE

def sequence(seed=SEED):
    """Reference edges as (run, up, gear, load, cnt edges after the edge), load being (band, coarse, integral in
    1/256 LSB) for the edges that do not run. Covers both gears and a shift between them, the carries at both ends
    of the fine range and the saturation at both coarse ends in each gear, carries blended over the cnt slots in
    both directions, at N = 16 and N = 13 spacing."""
    rng = numpy.random.default_rng(seed)
    edges = []

    def load(band, coarse, integral, count=2):
        for _ in range(count):
            edges.append((0, int(rng.integers(2)), TRACKING, (band, coarse, integral), 4))

    def drive(gear, cycles, bias, cnt=4):
        for _ in range(cycles):
            edges.append((1, int(rng.random() < bias), gear, None, cnt))

    # ACQUISITION GEAR AT BOTH ENDS
    load(3, 14, 47 * 256 + 128)
    drive(ACQUISITION, 100, 0.95)
    load(3, 1, 14 * 256 + 40)
    drive(ACQUISITION, 100, 0.05, cnt=3)

    # ACQUISITION, SHIFT AND TRACKING
    gears = Gears(ACQUISITION, TRACKING, 40, 8)
    load(5, 8, 30 * 256 + 77)
    for update in range(gears.tracking_start + 60):
        drive(gears.gear_at(update), 1, 0.5)

    # TRACKING GEAR AT BOTH ENDS
    load(6, 14, 58 * 256 + 3)
    drive(FAST_TRACKING, 90, 0.9)
    load(6, 1, 5 * 256 + 200)
    drive(FAST_TRACKING, 90, 0.1, cnt=3)
    drive(TRACKING, 40, 0.5)

    # CARRIES BLENDED BOTH WAYS
    load(5, 7, 50 * 256 + 9)
    drive(RAMPED, 150, 0.8)
    drive(RAMPED, 150, 0.2, cnt=3)
    return edges


def stimulus_words(edges):
    """One word an edge: {run, up, late, kp[5:0], ki_shift[2:0], ramp[3:0], cnt edges[2:0], band[2:0],
    coarse[3:0], integral[13:0]}."""
    words = []
    for run, up, gear, load, cnt in edges:
        band, coarse, integral = load or (0, 0, 0)
        word = run
        for value, width in ((up, 1), (gear.latency, 1), (gear.kp, 6), (gear.ki_shift, 3), (gear.ramp, 4), (cnt, 3),
                             (band, 3), (coarse, 4), (integral, 14)):
            word = (word << width) | value
        words.append(word)
    return words


# RTL

BENCH = """`timescale 1ps / 1fs
module tb_cross;
    logic clk = 1'b0, cnt = 1'b0, hold = 1'b1, run = 1'b0, up = 1'b0, late = 1'b0;
    logic [5:0] kp = '0;
    logic [2:0] ki_shift = '0;
    logic [3:0] ramp = '0;
    logic [2:0] load_band = 3'd4;
    logic [3:0] load_coarse = 4'd8;
    logic [13:0] load_integral = 14'd8192;
    logic [2:0] band, band_reference;
    logic [3:0] coarse, integral_coarse;
    logic [5:0] fine;
    logic [13:0] integral;
    logic [9:0] integral_code;
    logic at_limit;
    logic [41:0] words [0:LAST];
    logic [2:0] cnt_edges = 3'd4;
    int edge_index = -1;

    pi_filter dut (.clk, .cnt, .hold, .run, .up, .kp, .ki_shift, .late, .ramp, .load_band, .load_coarse, .load_integral,
                   .preset_band(3'd4), .preset_coarse(4'd8), .preset_fine(6'd32), .preset_accumulator(8'dACCUMULATOR),
                   .band, .coarse, .fine, .integral, .band_reference, .integral_coarse, .integral_code, .at_limit);

    initial $readmemh("STIMULUS", words);

    // inputs change on the falling edge before the rising edge they are for
    initial begin
        for (int k = 0; k <= LAST; k++) begin
            #1600;
            {run, up, late, kp, ki_shift, ramp, cnt_edges, load_band, load_coarse, load_integral} = words[k];
            if (k == 2) hold = 1'b0;
            #1600 clk = 1'b1;
            edge_index = k;
            #1600 clk = 1'b0;
        end
        #3200;
        $display("DONE");
        $finish;
    end

    int offsets4 [4] = '{CNT4};
    int offsets3 [3] = '{CNT3};

    always @(posedge clk) begin : slots
        int count;
        int offset;
        realtime at;
        count = cnt_edges;
        #1 $display("R %0d %0d %0d %0d", edge_index, integral, integral_coarse, band_reference);
        at = 1;
        for (int j = 0; j < count; j++) begin
            offset = (count == 4) ? offsets4[j] : offsets3[j];
            #(offset - at) cnt = 1'b1;
            #1 $display("C %0d %0d %0d %0d", edge_index, fine, coarse, band);
            #99 cnt = 1'b0;
            at = offset + 100;
        end
    end
endmodule
"""


def rtl_slots(folder, edges, source=RTL / "pi_filter.sv"):
    """Integral and coarse after every reference edge and fine, coarse and band after every cnt edge, from
    rtl/pi_filter.sv in Icarus. The first cnt edge reads the values a cnt path settles to 1 ps after it, before
    the falling reference edge."""
    folder = Path(folder)
    stimulus = folder / "stimulus.hex"
    stimulus.write_text("".join(f"{word:011x}\n" for word in stimulus_words(edges)))
    text = BENCH.replace("LAST", str(len(edges) - 1)).replace("ACCUMULATOR", str(ACCUMULATOR))
    text = text.replace("STIMULUS", str(stimulus))
    text = text.replace("CNT4", ", ".join(map(str, CNT_OFFSETS[4]))).replace("CNT3", ", ".join(map(str, CNT_OFFSETS[3])))
    bench = folder / "tb_cross.sv"
    bench.write_text(text)
    image = folder / "tb_cross.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(source), str(bench)],
                           stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    assert built.returncode == 0, built.stdout[-2000:]
    done = subprocess.run(["vvp", "-n", str(image)], stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    assert done.returncode == 0 and re.search(r"(?m)^DONE$", done.stdout), done.stdout[-2000:]
    return parse_slots(done.stdout)


def parse_slots(text):
    slots = []
    for line in text.splitlines():
        if line.startswith(("R ", "C ")):
            kind, *values = line.split()
            slots.append((kind, *map(int, values)))
    if not slots:
        raise ValueError("the bench printed no slot")
    return slots


# MODEL

def model_slots(edges, module=model_filter):
    """The same slots from the model's PiFilter and Modulator. The filter starts from the first edge's load, which
    is also what the RTL's registers hold after it."""
    band, coarse, integral = edges[0][3]
    pi = module.PiFilter(band, coarse, integral, TRACKING)
    modulator = blender = None
    slots = []
    for index, (run, up, gear, load, cnt) in enumerate(edges):
        if run:
            pi.gear = module.Gear(gear.kp, gear.ki_shift, gear.kp_shift, gear.latency, gear.ramp)
            pi.update(up)
        else:
            pi.load(*load, up)
        slots.append(("R", index, pi.integral, pi.coarse, pi.band))
        for _ in range(cnt):
            if index < 2:
                slots.append(("C", index, 32, 8, 4))
                continue
            if modulator is None:
                modulator, blender = module.Modulator(ACCUMULATOR), module.Modulator(0)
            coarse, fine = module.slot_code(pi.coarse, modulator.step(pi.x), blender.bit(pi.blend, module.BLEND_FRACTION), pi.direction)
            slots.append(("C", index, fine, coarse, pi.band))
    return slots


def differences(rtl, model):
    if len(rtl) != len(model):
        return [f"{len(rtl)} RTL slots against {len(model)} model slots"]
    return [f"{kind} edge {rtl_slot[1]}: RTL {rtl_slot[2:]}, model {model_slot[2:]}"
            for rtl_slot, model_slot in zip(rtl, model) for kind in [rtl_slot[0]]
            if rtl_slot != model_slot]


def planted_model(folder, replacements):
    """A copy of the model's filter module with the replacements made, loaded under its own name."""
    text = Path(model_filter.__file__).read_text()
    for old, new in replacements:
        assert text.count(old) == 1, f"the planted bug no longer applies: {old!r}"
        text = text.replace(old, new)
    path = Path(folder) / "planted_pi_filter.py"
    path.write_text(text)
    spec = importlib.util.spec_from_file_location("planted_pi_filter", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# TESTS

def test_the_sequence_reaches_every_case():
    edges = sequence()
    slots = model_slots(edges)
    reference = [slot for slot in slots if slot[0] == "R"]
    coarse = [slot[3] for slot in reference]
    integral = [slot[2] for slot in reference]
    fine = [slot[2] for slot in slots if slot[0] == "C"]
    assert 0 in coarse and 15 in coarse
    top = {gear.kp: 62 * 256 - gear.proportional - gear.headroom - 1 for gear in (ACQUISITION, FAST_TRACKING)}
    bottom = {gear.kp: 256 + gear.proportional + gear.headroom for gear in (ACQUISITION, FAST_TRACKING)}
    for kp in top:
        assert any(slot[2] == top[kp] and slot[3] == 15 for slot, edge in zip(reference, edges) if edge[2].kp == kp)
        assert any(slot[2] == bottom[kp] and slot[3] == 0 for slot, edge in zip(reference, edges) if edge[2].kp == kp)
    for gear in (ACQUISITION, FAST_TRACKING):
        steps = {after - before for before, after, edge in zip(coarse, coarse[1:], edges[1:])
                 if edge[0] and edge[2] == gear}
        assert {1, -1} <= steps
    assert len({edge[2] for edge in edges if edge[0]}) >= 7           # both gears, four steps, fast and ramped
    assert max(integral) < 64 * 256
    cnt_coarse = [(slot[1], slot[3]) for slot in slots if slot[0] == "C"]
    held = {slot[1]: slot[3] for slot in reference}
    blended = [(index, code) for index, code in cnt_coarse if index >= 2 and code != held[index]]
    assert {code - held[index] for index, code in blended} == {1, -1}
    assert len(blended) >= 20


def test_rtl_filter_matches_the_model_at_every_slot(tmp_path):
    edges = sequence()
    found = differences(rtl_slots(tmp_path, edges), model_slots(edges))
    assert found == [], found[:5]


RTL_BUGS = [
    ("Deliberate test bug: saturation at coarse 0 holds the integral at 1.",
     [("                carried     = carry_down;\n", "                carried     = ONE;\n")]),
    ("Deliberate test bug: late gear applies the decision of its own edge.",
     [("assign decision = late ? up_late : up;", "assign decision = up;")]),
    ("Deliberate test bug: no carry down from coarse 1.",
     [("            if (integral_coarse != 4'd0) begin", "            if (integral_coarse > 4'd1) begin")]),
    ("Deliberate test bug: the blend modulator's bit picks the new code.",
     [("coarse_count <= blended[10] ? coarse_old : integral_coarse;",
       "coarse_count <= blended[10] ? integral_coarse : coarse_old;")]),
]


@pytest.mark.parametrize("description, replacements", RTL_BUGS, ids=[bug[0][21:] for bug in RTL_BUGS])
def test_a_planted_rtl_bug_is_caught(tmp_path, description, replacements):
    assert description.startswith("Deliberate test bug")
    source = tmp_path / "pi_filter.sv"
    shutil.copy(RTL / "pi_filter.sv", source)
    text = source.read_text()
    for old, new in replacements:
        assert text.count(old) == 1, f"the planted bug no longer applies: {old!r}"
        text = text.replace(old, new)
    source.write_text(text)
    edges = sequence()
    assert differences(rtl_slots(tmp_path, edges, source), model_slots(edges))


MODEL_BUGS = [
    ("Deliberate test bug: saturation at coarse 15 ignores the proportional term and the headroom.",
     [("                integral = top - 1\n", "                integral = CARRY_TOP - 1\n")]),
    ("Deliberate test bug: the model's latency is ignored.",
     [("applied = self.previous if self.gear.latency else int(bool(up))", "applied = int(bool(up))")]),
    ("Deliberate test bug: the modulator's carry out dropped.",
     [("        return min(max(whole + self.bit(fraction), 0), FINE_TOP)",
       "        return min(max(whole + 0 * self.bit(fraction), 0), FINE_TOP)")]),
    ("Deliberate test bug: every slot takes the new code at a carry.",
     [("    if not old:\n        return coarse, fine", "    if True:\n        return coarse, fine")]),
    ("Deliberate test bug: the blend falls by twice the ramp step.",
     [("            self.blend = max(self.blend - self.gear.ramp_step, 0)",
       "            self.blend = max(self.blend - 2 * self.gear.ramp_step, 0)")]),
]


@pytest.mark.parametrize("description, replacements", MODEL_BUGS, ids=[bug[0][21:] for bug in MODEL_BUGS])
def test_a_planted_model_bug_is_caught(tmp_path, description, replacements):
    assert description.startswith("Deliberate test bug")
    module = planted_model(tmp_path, replacements)
    edges = sequence()
    assert differences(rtl_slots(tmp_path, edges), model_slots(edges, module))


def test_a_garbled_bench_output_fails():
    with pytest.raises(ValueError):
        parse_slots("DONE\n")


# GEAR SCHEDULE OF THE SEQUENCER

TOP_SOURCES = [RTL / f"{name}.sv" for name in
               ("regs", "sequencer", "freq_counter", "freq_search", "pi_filter", "lock_detect", "quad_cal",
                "nenfold_logic")]
SCHEDULE_ACQUIRE = 12
SCHEDULE_SHIFT = 5

SCHEDULE_BENCH = """`timescale 1ps / 1fs
module tb_schedule;
    logic [25:0] din = '0;
    logic [25:0] dout;
    logic [20:0] dtrim;
    logic [19:0] dstat;
    nenfold_logic dut (.din, .dout, .dtrim, .dstat);

    task automatic edge_pair();
        #1600 din[0] = 1'b1;
        #1600 din[0] = 1'b0;
    endtask

    task automatic write(input [3:0] where, input [15:0] value);
        din[25:5] = {value, where, 1'b1};
        edge_pair();
        din[5] = 1'b0;
    endtask

    initial begin
        din[1] = 1'b1;
        repeat (2) edge_pair();
        din[1] = 1'b0;
        write(4'd2, 16'h{gears:04x});
        write(4'd3, 16'd{acquire});
        write(4'd15, 16'h{shift:04x});
        din[25:5] = {16'h0001, 4'd0, 1'b1};
        #1600;
        // each line: the gear in force before the rising edge it names, counted from W
        for (int k = 0; k <= {edges}; k++) begin
            $display("G %0d %0d %0d %0d %0d", k, dut.run, dut.kp, dut.ki_shift, dut.late);
            din[0] = 1'b1;
            #1600 din[0] = 1'b0;
            din[5] = 1'b0;
            #1600;
        end
        $display("DONE");
        $finish;
    end
endmodule
"""


def schedule_gears():
    return Gears(model_filter.Gear(48, 1, latency=1), model_filter.Gear(1, 6), SCHEDULE_ACQUIRE - 1, SCHEDULE_SHIFT)


def schedule_mismatches(folder, sources=TOP_SOURCES):
    """Edges from W + 2 on whose gear in the top differs from the model's schedule. A start from presets with
    ACQUIRE = A holds on the edge after W, so the acquisition gear runs A - 1 updates from W + 2."""
    gears = schedule_gears()
    last = 2 + gears.tracking_start + 4
    words = {"GEARS": logic_ports.pack("GEARS", acquire_kp=48, acquire_ki_shift=1, track_kp=1, track_ki_shift=6),
             "SHIFT": logic_ports.pack("SHIFT", shift_length=SCHEDULE_SHIFT, acquire_late=1)}
    text = SCHEDULE_BENCH.replace("{gears:04x}", f"{words['GEARS']:04x}").replace("{shift:04x}", f"{words['SHIFT']:04x}")
    text = text.replace("{acquire}", str(SCHEDULE_ACQUIRE)).replace("{edges}", str(last))
    bench = Path(folder) / "tb_schedule.sv"
    bench.write_text(text)
    image = Path(folder) / "tb_schedule.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, sources), str(bench)],
                           stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    assert built.returncode == 0, built.stdout[-2000:]
    done = subprocess.run(["vvp", "-n", str(image)], stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    assert done.returncode == 0 and re.search(r"(?m)^DONE$", done.stdout), done.stdout[-2000:]
    rows = [tuple(map(int, line.split()[1:])) for line in done.stdout.splitlines() if line.startswith("G ")]
    assert len(rows) == last + 1
    mismatches = []
    for edge, run, kp, ki_shift, late in rows[2:]:
        gear = gears.gear_at(edge - 2)
        if (run, kp, ki_shift, late) != (1, gear.kp, gear.ki_shift, gear.latency):
            mismatches.append((edge, (run, kp, ki_shift, late), (gear.kp, gear.ki_shift, gear.latency)))
    return mismatches


def test_sequencer_shift_matches_the_model_schedule(tmp_path):
    assert len(schedule_gears().steps) == 4
    assert schedule_mismatches(tmp_path) == []


SEQUENCER_BUGS = [
    ("Deliberate test bug: each shift step quarters kp.",
     [("? from_kp >> 1 : 6'(track_kp);", "? from_kp >> 2 : 6'(track_kp);")]),
    ("Deliberate test bug: each shift step one update longer.",
     [("if (step_timer == shift_length - 8'd1) begin", "if (step_timer == shift_length) begin")]),
]


@pytest.mark.parametrize("description, replacements", SEQUENCER_BUGS, ids=[bug[0][21:] for bug in SEQUENCER_BUGS])
def test_a_planted_sequencer_bug_is_caught(tmp_path, description, replacements):
    assert description.startswith("Deliberate test bug")
    sources = []
    for source in TOP_SOURCES:
        shutil.copy(source, tmp_path / source.name)
        sources.append(tmp_path / source.name)
    path = tmp_path / "sequencer.sv"
    text = path.read_text()
    for old, new in replacements:
        assert text.count(old) == 1, f"the planted bug no longer applies: {old!r}"
        text = text.replace(old, new)
    path.write_text(text)
    assert schedule_mismatches(tmp_path, sources)
