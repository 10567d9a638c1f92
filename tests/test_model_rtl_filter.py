import importlib.util
import json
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
PLANT = ROOT / "tests" / "cases" / "logic_plant_tt.json"
SEED = 7
ACCUMULATOR = 77                                # preset accumulator, used by the second cnt edge after hold
PRESETS = (32, 8, 4)                            # fine, coarse and band shown until then
ACQUISITION = model_filter.Gear(48, 1, latency=1)
TRACKING = model_filter.Gear(1, 6, ramp=9)
FAST_TRACKING = model_filter.Gear(1, 0, ramp=2)  # crosses coarse codes quickly, for the carries and the ends
RAMPED = model_filter.Gear(4, 2, ramp=3)        # carries both ways, each blended over 8 cycles


def plant_offsets(ratio):
    """ps from the reference edge, on fb in lock, to each cnt edge of a cycle: the divider's oscillator edge k of the
    logic plant at N x 312.5 MHz, plus its cnt path less its fb path."""
    divider = json.loads(PLANT.read_text())["divider"][str(ratio)]
    period = 1 / (ratio * 312.5e6)
    return tuple(round((k * period + delay - divider["fb_delay"]) * 1e12) for k, delay in divider["cnt_edges"])


CNT_OFFSETS = {16: (242, 642, 1042, 1442), 13: (534, 1119, 1950), 14: plant_offsets(14), 15: plant_offsets(15)}


# SEQUENCE

def sequence(seed=SEED):
    """Reference edges as (hold, run, up, gear, load, N), load being (band, coarse, integral in 1/256 LSB) for the
    edges that do not run. hold rises or falls just after its edge, and N changes only under hold. Covers both gears
    and a shift between them, the carries at both ends of the fine range and the saturation at both coarse ends in
    each gear, carries blended over the cnt slots in both directions at N = 13 to 16, and loads in the middle of a
    blend."""
    rng = numpy.random.default_rng(seed)
    edges = []

    def load(band, coarse, integral, ratio, hold=True, count=2):
        for _ in range(count):
            edges.append((int(hold), 0, int(rng.integers(2)), TRACKING, (band, coarse, integral), ratio))

    def drive(gear, cycles, bias, ratio):
        for _ in range(cycles):
            edges.append((0, 1, int(rng.random() < bias), gear, None, ratio))

    # ACQUISITION GEAR AT BOTH ENDS
    load(3, 14, 47 * 256 + 128, 16)
    drive(ACQUISITION, 100, 0.95, 16)
    load(3, 1, 14 * 256 + 40, 13)
    drive(ACQUISITION, 100, 0.05, 13)

    # ACQUISITION, SHIFT AND TRACKING
    gears = Gears(ACQUISITION, TRACKING, 40, 8)
    load(5, 8, 30 * 256 + 77, 16)
    for update in range(gears.tracking_start + 60):
        drive(gears.gear_at(update), 1, 0.5, 16)

    # TRACKING GEAR AT BOTH ENDS
    load(6, 14, 58 * 256 + 3, 16)
    drive(FAST_TRACKING, 90, 0.9, 16)
    load(6, 1, 5 * 256 + 200, 13)
    drive(FAST_TRACKING, 90, 0.1, 13)
    drive(TRACKING, 40, 0.5, 13)

    # CARRIES BLENDED BOTH WAYS AT EVERY N
    for ratio in (16, 13, 14, 15):
        load(5, 7, 52 * 256 + 9, ratio)
        drive(RAMPED, 20, 0.9, ratio)
        drive(RAMPED, 120, 0.1, ratio)
        drive(RAMPED, 150, 0.9, ratio)

    # LOADS DURING A BLEND
    # Loads soon after carries at N = 15, the third of which leaves the blender owing the code before the carry a
    # slot after the blend has ended
    load(5, 7, 53 * 256 + 200, 15)
    for cycles in (3, 4, 2):
        edges.extend((0, 1, int(k % 3 < 2), RAMPED, None, 15) for k in range(cycles))
        load(5, 7, 53 * 256 + 200, 15, hold=False)
    return edges


def stimulus_words(edges):
    """One word an edge: {hold, run, up, late, kp[5:0], ki_shift[2:0], ramp[3:0], N[4:0], band[2:0], coarse[3:0],
    integral[13:0]}."""
    words = []
    for hold, run, up, gear, load, ratio in edges:
        band, coarse, integral = load or (0, 0, 0)
        word = hold
        for value, width in ((run, 1), (up, 1), (gear.latency, 1), (gear.kp, 6), (gear.ki_shift, 3), (gear.ramp, 4),
                             (ratio, 5), (band, 3), (coarse, 4), (integral, 14)):
            word = (word << width) | value
        words.append(word)
    return words


# RTL

BENCH = """`timescale 1ps / 1fs
module tb_cross;
    logic clk = 1'b0, cnt = 1'b0, hold = 1'b1, run = 1'b0, up = 1'b0, late = 1'b0;
    logic hold_next = 1'b1;
    logic [5:0] kp = '0;
    logic [2:0] ki_shift = '0;
    logic [3:0] ramp = '0;
    logic [4:0] ratio = 5'd16, ratio_next = 5'd16;
    logic [2:0] load_band = 3'd4;
    logic [3:0] load_coarse = 4'd8;
    logic [13:0] load_integral = 14'd8192;
    logic [2:0] band, band_reference;
    logic [3:0] coarse, integral_coarse;
    logic [5:0] fine;
    logic [13:0] integral;
    logic [9:0] integral_code;
    logic at_limit;
    logic [42:0] words [0:LAST];
    int edge_index = -1;

    pi_filter dut (.clk, .cnt, .hold, .run, .up, .kp, .ki_shift, .late, .ramp, .ratio, .load_band, .load_coarse,
                   .load_integral, .preset_band(3'd4), .preset_coarse(4'd8), .preset_fine(6'd32),
                   .preset_accumulator(8'dACCUMULATOR), .band, .coarse, .fine, .integral, .band_reference,
                   .integral_coarse, .integral_code, .at_limit);

    initial $readmemh("STIMULUS", words);

    // inputs change on the falling edge before the rising edge they are for, hold and N just after it
    initial begin
        for (int k = 0; k <= LAST; k++) begin
            #1600;
            {hold_next, run, up, late, kp, ki_shift, ramp, ratio_next, load_band, load_coarse, load_integral} = words[k];
            #1600 clk = 1'b1;
            edge_index = k;
            #10 hold = hold_next;
            ratio = ratio_next;
            #1590 clk = 1'b0;
        end
        #3200;
        $display("DONE");
        $finish;
    end

    int offsets16 [4] = '{CNT16};
    int offsets13 [3] = '{CNT13};
    int offsets14 [3] = '{CNT14};
    int offsets15 [3] = '{CNT15};

    function automatic int offset(input int n, input int j);
        case (n)
            13:      return offsets13[j];
            14:      return offsets14[j];
            15:      return offsets15[j];
            default: return offsets16[j];
        endcase
    endfunction

    always @(posedge clk) begin : slots
        int n;
        int at;
        n = ratio_next;
        #1 $display("R %0d %0d %0d %0d", edge_index, integral, integral_coarse, band_reference);
        at = 1;
        for (int j = 0; j < n / 4; j++) begin
            #(offset(n, j) - at) cnt = 1'b1;
            #1 $display("C %0d %0d %0d %0d", edge_index, fine, coarse, band);
            #99 cnt = 1'b0;
            at = offset(n, j) + 100;
        end
    end
endmodule
"""


def rtl_slots(folder, edges, source=RTL / "pi_filter.sv"):
    """Integral and coarse after every reference edge and fine, coarse and band after every cnt edge, from
    rtl/pi_filter.sv in Icarus."""
    folder = Path(folder)
    stimulus = folder / "stimulus.hex"
    stimulus.write_text("".join(f"{word:011x}\n" for word in stimulus_words(edges)))
    text = BENCH.replace("LAST", str(len(edges) - 1)).replace("ACCUMULATOR", str(ACCUMULATOR))
    text = text.replace("STIMULUS", str(stimulus))
    for ratio, offsets in CNT_OFFSETS.items():
        text = text.replace(f"CNT{ratio}", ", ".join(map(str, offsets)))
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

def model_slots(edges, module=model_filter, owed=None):
    """The same slots from the model's PiFilter, Modulator and Blender, with the crossing of the loop model's
    Crossing(first_use=2): a reference edge's values are used from the second cnt edge after it, which starts slot 1
    of the cycle. The first cnt edge after hold shows the presets and does not step. The filter starts from the
    first edge's load, which is also what the RTL's registers hold after it. owed, when given, collects the edges
    of the slots that took the old code with no blend left."""
    band, coarse, integral = edges[0][4]
    pi = module.PiFilter(band, coarse, integral, TRACKING)
    held = True
    modulator = blender = crossed = None
    slot_index = 0
    skip = False
    slots = []
    for index, (hold, run, up, gear, load, ratio) in enumerate(edges):
        if run:
            pi.gear = module.Gear(gear.kp, gear.ki_shift, gear.kp_shift, gear.latency, gear.ramp)
            pi.update(up)
        else:
            pi.load(*load, up)
        slots.append(("R", index, pi.integral, pi.coarse, pi.band))
        waiting = (pi.band, pi.coarse, pi.x, pi.blend, pi.direction)
        if held and not hold:
            modulator, blender, slot_index, skip = module.Modulator(ACCUMULATOR), module.Blender(), 0, True
        held = hold
        for cnt_after in range(1, ratio // 4 + 1):
            if hold:
                slots.append(("C", index, *PRESETS))
                continue
            slot_index = (slot_index + 1) % (ratio // 4)
            if cnt_after == 2:
                crossed, slot_index = waiting, 1
            if skip:
                skip = False
                slots.append(("C", index, *PRESETS))
                continue
            band_used, coarse_used, x, blend, direction = crossed
            fine = modulator.step(x)
            old = blender.bit(blend, module.slot_length(ratio, slot_index))
            if old and not blend and owed is not None:
                owed.append(index)
            coarse_out, fine_out = module.slot_code(coarse_used, fine, old, direction)
            slots.append(("C", index, fine_out, coarse_out, band_used))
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
    assert 0 in coarse and 15 in coarse
    top = {gear.kp: 62 * 256 - gear.proportional - gear.headroom - 1 for gear in (ACQUISITION, FAST_TRACKING)}
    bottom = {gear.kp: 256 + gear.proportional + gear.headroom for gear in (ACQUISITION, FAST_TRACKING)}
    for kp in top:
        assert any(slot[2] == top[kp] and slot[3] == 15 for slot, edge in zip(reference, edges) if edge[3].kp == kp)
        assert any(slot[2] == bottom[kp] and slot[3] == 0 for slot, edge in zip(reference, edges) if edge[3].kp == kp)
    for gear in (ACQUISITION, FAST_TRACKING):
        steps = {after - before for before, after, edge in zip(coarse, coarse[1:], edges[1:])
                 if edge[1] and edge[3] == gear}
        assert {1, -1} <= steps
    assert len({edge[3] for edge in edges if edge[1]}) >= 7           # both gears, four steps, fast and ramped
    assert max(integral) < 64 * 256

    # slots on the code before a carry, both ways at every N: the first cnt slot of a cycle uses the values of the
    # edge before, the others those of its own edge
    held = {slot[1]: slot[3] for slot in reference}
    offsets = {ratio: [] for ratio in (13, 14, 15, 16)}
    first = None
    for slot in slots:
        if slot[0] == "R":
            first = True
            continue
        hold, run, _, _, _, ratio = edges[slot[1]]
        used = slot[1] - 1 if first else slot[1]
        first = False
        if not hold and run and edges[used][1]:
            offsets[ratio].append(slot[3] - held[used])
    for ratio, found in offsets.items():
        assert found.count(1) >= 10 and found.count(-1) >= 10, ratio

    # a hold at every N, and a slot owed to the code before a carry after a load
    assert {edge[5] for edge in edges if edge[0]} == {13, 14, 15, 16}
    owed = []
    model_slots(edges, owed=owed)
    assert any(not edges[index][1] for index in owed)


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
    ("Deliberate test bug: the blender's bit picks the new code.",
     [("coarse_count <= old_slot ? coarse_old_copy : coarse_copy;",
       "coarse_count <= old_slot ? coarse_copy : coarse_old_copy;")]),
    ("Deliberate test bug: the blender counts slots, not time.",
     [("assign last_length  = {1'b1, ratio[1:0]};", "assign last_length  = 3'd4;")]),
    ("Deliberate test bug: the cnt domain reads the reference registers without copies.",
     [("assign accumulated_running  = {1'b0, accumulator} + {1'b0, fraction_copy};",
       "assign accumulated_running  = {1'b0, accumulator} + {1'b0, fraction};"),
      ("coarse_count <= old_slot ? coarse_old_copy : coarse_copy;",
       "coarse_count <= old_slot ? coarse_old : integral_coarse;")]),
    ("Deliberate test bug: the first cnt edge after hold steps the modulator.",
     [("            running <= filled;\n", "            running <= 1'b1;\n"),
      ("        starting <= !filled;\n", "        starting <= hold;\n")]),
    ("Deliberate test bug: a load keeps the code before the last carry.",
     [("            moved_since_load_next = 1'b0;\n", "")]),
    ("Deliberate test bug: the run of equal decisions stops at 3, so the blend ramp never holds.",
     [("? ((run_length == 3'd4) ? 3'd4 : run_length + 3'd1) : 3'd1;",
       "? ((run_length == 3'd3) ? 3'd3 : run_length + 3'd1) : 3'd1;")]),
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
    ("Deliberate test bug: the blender counts slots and takes the old code on its carry out, as the RTL once did.",
     [("        self.error += blend * length\n        if 2 * self.error >= BLEND_ONE * length:\n"
       "            self.error -= BLEND_ONE * length\n",
       "        self.error += blend\n        if self.error >= BLEND_ONE:\n            self.error -= BLEND_ONE\n")]),
    ("Deliberate test bug: the blender weights every slot alike.",
     [("        self.error += blend * length\n", "        length = SLOT\n        self.error += blend * length\n")]),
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
