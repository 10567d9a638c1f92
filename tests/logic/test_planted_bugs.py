import importlib.util
import shutil
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
SPEC = importlib.util.spec_from_file_location("logic_run", HERE / "run.py")
logic_run = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(logic_run)

# PLANTED BUGS
# Each is a patch applied to a copy of rtl/ (file, replacements), and the
# testbench that must report at least one failure on it.
BUGS = [
    ("Deliberate test bug: decision-sign parts halved to 8 cycles.", "lock_detect.sv",
     [("parameter int PART = 16,", "parameter int PART = 8,")], "tb_lock_detect"),
    ("Deliberate test bug: decision-sign parts doubled to 32 cycles.", "lock_detect.sv",
     [("parameter int PART = 16,", "parameter int PART = 32,")], "tb_lock_detect"),
    ("Deliberate test bug: lock window halved.", "lock_detect.sv",
     [("assign last_cycle    = window_cycles - 8'd1;", "assign last_cycle    = (window_cycles >> 1) - 8'd1;")],
     "tb_lock_detect"),
    ("Deliberate test bug: lock window doubled.", "lock_detect.sv",
     [("assign last_cycle    = window_cycles - 8'd1;", "assign last_cycle    = (window_cycles << 1) - 8'd1;")],
     "tb_lock_detect"),
    ("Deliberate test bug: integral span halved.", "lock_detect.sv",
     [("assign scaled_span    = 18'(integral_span) << shift;",
       "assign scaled_span    = 18'(integral_span) << (shift - 3'd1);")], "tb_lock_detect"),
    ("Deliberate test bug: integral span doubled.", "lock_detect.sv",
     [("assign scaled_span    = 18'(integral_span) << shift;",
       "assign scaled_span    = 18'(integral_span) << (shift + 3'd1);")], "tb_lock_detect"),
    ("Deliberate test bug: count span halved to 0.", "lock_detect.sv",
     [("parameter int COUNT_SPAN = 1,", "parameter int COUNT_SPAN = 0,")], "tb_lock_detect"),
    ("Deliberate test bug: count span doubled.", "lock_detect.sv",
     [("parameter int COUNT_SPAN = 1,", "parameter int COUNT_SPAN = 2,")], "tb_lock_detect"),
    ("Deliberate test bug: slip span halved.", "lock_detect.sv",
     [("parameter int SLIP_SPAN = 2 ", "parameter int SLIP_SPAN = 1 ")], "tb_lock_detect"),
    ("Deliberate test bug: slip span doubled.", "lock_detect.sv",
     [("parameter int SLIP_SPAN = 2 ", "parameter int SLIP_SPAN = 4 ")], "tb_lock_detect"),
    ("Deliberate test bug: limit hold halved.", "lock_detect.sv",
     [("assign limit_held = at_limit && limit_cycles == last_cycle;",
       "assign limit_held = at_limit && limit_cycles == (last_cycle >> 1);")], "tb_lock_detect"),
    ("Deliberate test bug: limit hold doubled.", "lock_detect.sv",
     [("assign limit_held = at_limit && limit_cycles == last_cycle;",
       "assign limit_held = at_limit && limit_cycles == {last_cycle[6:0], 1'b1};")], "tb_lock_detect"),
    ("Deliberate test bug: carry up at 63 in place of 62.", "pi_filter.sv",
     [("CARRY_TOP  = 16'sd15872;", "CARRY_TOP  = 16'sd16128;")], "tb_pi_filter"),
    ("Deliberate test bug: carry points not moved in by the proportional term.", "pi_filter.sv",
     [("assign carry_up   = CARRY_TOP - proportional - headroom;", "assign carry_up   = CARRY_TOP - headroom;"),
      ("assign carry_down = ONE + proportional + headroom;", "assign carry_down = ONE + headroom;")],
     "tb_pi_filter"),
    ("Deliberate test bug: no headroom in a gear that blends its carries.", "pi_filter.sv",
     [("assign headroom   = (ramp != 4'd0) ? HEADROOM : 16'sd0;", "assign headroom   = 16'sd0;")], "tb_pi_filter"),
    ("Deliberate test bug: kp above 14 LSB taken as written.", "pi_filter.sv",
     [("(kp > KP_TOP) ? KP_TOP : kp", "kp")], "tb_pi_filter"),
    ("Deliberate test bug: proportional term doubled.", "pi_filter.sv",
     [("$signed({4'd0, (kp > KP_TOP) ? KP_TOP : kp, 6'd0})", "$signed({3'd0, (kp > KP_TOP) ? KP_TOP : kp, 7'd0})")],
     "tb_pi_filter"),
    ("Deliberate test bug: proportional term halved.", "pi_filter.sv",
     [("$signed({4'd0, (kp > KP_TOP) ? KP_TOP : kp, 6'd0})", "$signed({5'd0, (kp > KP_TOP) ? KP_TOP : kp, 5'd0})")],
     "tb_pi_filter"),
    ("Deliberate test bug: integral steps against the decision.", "pi_filter.sv",
     [("(decision ? step : -step)", "(decision ? -step : step)")], "tb_pi_filter"),
    ("Deliberate test bug: decision used one reference cycle late in every gear.", "pi_filter.sv",
     [("assign decision = late ? up_late : up;", "assign decision = up_late;")], "tb_pi_filter"),
    ("Deliberate test bug: late gear applies the decision of its own edge.", "pi_filter.sv",
     [("assign decision = late ? up_late : up;", "assign decision = up;")], "tb_pi_filter"),
    ("Deliberate test bug: modulator bit dropped.", "pi_filter.sv",
     [("2'b01:   fine_count <= fine_high_copy;", "2'b01:   fine_count <= fine_low_copy;"),
      ("default: fine_count <= fine_high_old_copy;", "default: fine_count <= fine_low_old_copy;")], "tb_pi_filter"),
    ("Deliberate test bug: a carry moves every slot at once.", "pi_filter.sv",
     [("coarse_count <= old_slot ? coarse_old_copy : coarse_copy;", "coarse_count <= coarse_copy;"),
      ("2'b10:   fine_count <= fine_low_old_copy;", "2'b10:   fine_count <= fine_low_copy;"),
      ("default: fine_count <= fine_high_old_copy;", "default: fine_count <= fine_high_copy;")], "tb_pi_filter"),
    ("Deliberate test bug: the blender counts slots, not time.", "pi_filter.sv",
     [("assign last_length  = {1'b1, ratio[1:0]};", "assign last_length  = 3'd4;")], "tb_pi_filter"),
    ("Deliberate test bug: the long slot taken as the first of the cycle.", "pi_filter.sv",
     [("before_last  <= index_now == last_slot - 2'd1;", "before_last  <= index_now == last_slot;")],
     "tb_pi_filter"),
    ("Deliberate test bug: the last slot takes the old code from a quarter of its length.", "pi_filter.sv",
     [("- $signed({2'b00, last_length, 9'd0});", "- $signed({3'b000, last_length, 8'd0});")], "tb_pi_filter"),
    ("Deliberate test bug: the modulator reads the fraction across the crossing without its copy.", "pi_filter.sv",
     [("assign accumulated_running  = {1'b0, accumulator} + {1'b0, fraction_copy};",
       "assign accumulated_running  = {1'b0, accumulator} + {1'b0, fraction};")], "tb_pi_filter"),
    ("Deliberate test bug: the first cnt edge after hold steps the modulator.", "pi_filter.sv",
     [("            running <= filled;\n", "            running <= 1'b1;\n"),
      ("        starting <= !filled;\n", "        starting <= hold;\n")], "tb_pi_filter"),
    ("Deliberate test bug: the modulator starts from zero after hold.", "pi_filter.sv",
     [("assign accumulated_starting = {1'b0, preset_accumulator_copy}", "assign accumulated_starting = {1'b0, 8'd0}")],
     "tb_pi_filter"),
    ("Deliberate test bug: the blend falls about twice as fast.", "pi_filter.sv",
     [("assign blend_step = 11'd1024 >> ((ramp > 4'd10) ? 4'd10 : ramp);",
       "assign blend_step = 11'd2047 >> ((ramp > 4'd10) ? 4'd10 : ramp);")], "tb_pi_filter"),
    ("Deliberate test bug: the code before a carry taken on the wrong side.", "pi_filter.sv",
     [(": upward_next ? coarse_next - 4'd1 : coarse_next + 4'd1;",
       ": upward_next ? coarse_next + 4'd1 : coarse_next - 4'd1;")], "tb_pi_filter"),
    ("Deliberate test bug: the ramp field is not clamped at 10.", "pi_filter.sv",
     [("assign blend_step = 11'd1024 >> ((ramp > 4'd10) ? 4'd10 : ramp);", "assign blend_step = 11'd1024 >> ramp;")],
     "tb_pi_filter"),
    ("Deliberate test bug: the tracking gear carries at once.", "sequencer.sv",
     [("                ramp     = carry_ramp;", "                ramp     = 4'd0;")], "tb_nenfold_logic"),
    ("Deliberate test bug: carry ramp reset to 4.", "regs.sv",
     [("CARRY_RAMP_RESET     = 4'd9;", "CARRY_RAMP_RESET     = 4'd4;")], "tb_regs"),
    ("Deliberate test bug: fine candidate wraps past 63.", "pi_filter.sv",
     [("(x_next[13:8] == 6'd63) ? 6'd63 : x_next[13:8] + 6'd1;", "x_next[13:8] + 6'd1;")], "tb_pi_filter"),
    ("Deliberate test bug: count window of 63 cycles.", "freq_counter.sv",
     [("if (cycle == 6'd63) begin", "if (cycle == 6'd62) begin")], "tb_freq_counter"),
    ("Deliberate test bug: target 128 for N = 13 to 15.", "freq_counter.sv",
     [("WIDTH'(192)", "WIDTH'(128)")], "tb_freq_counter"),
    ("Deliberate test bug: farther neighbour kept.", "freq_search.sv",
     [("upper_error_after < -lower_error_after", "upper_error_after > -lower_error_after")], "tb_freq_search"),
    ("Deliberate test bug: code 0 never measured.", "freq_search.sv",
     [("end else if (!lower_known_after && !bottom) begin", "end else if (1'b0) begin")], "tb_freq_search"),
    ("Deliberate test bug: window opened two edges after the code change.", "freq_search.sv",
     [("waiting_next = settle == 2'd2;", "waiting_next = settle == 2'd1;"),
      ("!waiting && settle == 2'd2;", "!waiting && settle == 2'd1;")], "tb_freq_search"),
    ("Deliberate test bug: chop not undone on the decision.", "quad_cal.sv",
     [("assign late          = dec ^ chop_state;", "assign late          = dec;")], "tb_quad_cal"),
    ("Deliberate test bug: chop-low code kept in place of the mean.", "quad_cal.sv",
     [("                    code[index]     <= mean;\n", "                    code[index]     <= first_half[7:1];\n")],
     "tb_quad_cal"),
    ("Deliberate test bug: decision wait fixed at one cycle.", "quad_cal.sv",
     [("if (timer == wait_length) begin", "if (timer == 4'd1) begin")], "tb_quad_cal"),
    ("Deliberate test bug: the half-code trial leaves the neighbour alone.", "quad_cal.sv",
     [("code[neighbour] <= code[neighbour] - 7'd1;", "code[neighbour] <= code[neighbour];")], "tb_quad_cal"),
    ("Deliberate test bug: a neighbour at code 0 is lowered too.", "quad_cal.sv",
     [("assign raise      = code[neighbour] == 7'd0;", "assign raise      = 1'b0;")], "tb_quad_cal"),
    ("Deliberate test bug: the joint solve is skipped.", "quad_cal.sv",
     [("                    code[0] <= solved[0];\n                    code[1] <= solved[1];\n"
       "                    code[2] <= solved[2];\n", "")], "tb_quad_cal"),
    ("Deliberate test bug: ck90's correction takes ck270's residual.", "quad_cal.sv",
     [("assign sum90  = (r90 <<< 1) + r90 + (r180 <<< 1) + r270 + 6'sd4;",
       "assign sum90  = r90 + (r180 <<< 1) + (r270 <<< 1) + r270 + 6'sd4;")], "tb_quad_cal"),
    ("Deliberate test bug: the next trim's code taken while it is lowered as a neighbour.", "quad_cal.sv",
     [("previous         <= (index_next == neighbour) ? held : code[index_next];",
       "previous         <= code[index_next];")], "tb_quad_cal"),
    ("Deliberate test bug: abort leaves the neighbour lowered.", "quad_cal.sv",
     [("            if (half_trial)\n                code[neighbour] <= held;\n", "")], "tb_quad_cal"),
    ("Deliberate test bug: the range judged on the chop-low search only.", "quad_cal.sv",
     [("first_half == 8'd255 || kept == 8'd0 || kept == 8'd255;", "first_half == 8'd255;")], "tb_quad_cal"),
    ("Deliberate test bug: illegal N taken.", "regs.sv",
     [("if (ratio_legal)\n", "if (1'b1)\n")], "tb_regs"),
    ("Deliberate test bug: bias settle of 16 cycles.", "sequencer.sv",
     [("SETTLE_LAST = 12'd31;", "SETTLE_LAST = 12'd15;")], "tb_nenfold_logic"),
    ("Deliberate test bug: no hold edge after the DCO starts in the tracking mode.", "sequencer.sv",
     [("                    grace_next = 1'b1;\n", "                    grace_next = 1'b0;\n")], "tb_nenfold_logic"),
    ("Deliberate test bug: the shift to the tracking gear is skipped.", "sequencer.sv",
     [("if (shift_length != '0 && !next_tracking) begin", "if (1'b0) begin")], "tb_preset_start"),
    ("Deliberate test bug: each shift step quarters kp.", "sequencer.sv",
     [("? from_kp >> 1 : 6'(track_kp);", "? from_kp >> 2 : 6'(track_kp);")], "tb_nenfold_logic"),
    ("Deliberate test bug: the shift steps apply the decision of their own edge.", "sequencer.sv",
     [("                ki_shift = shift_ki_shift;\n                late     = acquire_late;",
       "                ki_shift = shift_ki_shift;\n                late     = 1'b0;")], "tb_preset_start"),
    ("Deliberate test bug: shift length reset to 8.", "regs.sv",
     [("SHIFT_LENGTH_RESET   = 8'd16;", "SHIFT_LENGTH_RESET   = 8'd8;")], "tb_regs"),
    ("Deliberate test bug: a start from presets skips the acquisition gear.", "sequencer.sv",
     [("// when its length is not zero.\n                    state_next = (acquire_length == '0) ? TRACK : ACQUIRE;",
       "// when its length is not zero.\n                    state_next = TRACK;")], "tb_preset_start"),
]


@pytest.mark.parametrize("description, name, replacements, bench", BUGS, ids=[bug[0][21:] for bug in BUGS])
def test_planted_bug_fails_its_bench(tmp_path, description, name, replacements, bench):
    assert description.startswith("Deliberate test bug")
    copy = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", copy)
    text = (copy / name).read_text()
    for old, new in replacements:
        assert text.count(old) == 1, f"the planted bug no longer applies to {name}: {old!r}"
        text = text.replace(old, new)
    (copy / name).write_text(text)
    passed, failed = logic_run.run_bench(bench, logic_run.BENCHES[bench], rtl=copy, build=tmp_path, quiet=True)
    assert not any(failure.endswith("does not compile") for failure in failed), "the planted bug does not compile"
    assert failed, f"{bench} passed {passed} cases with the bug planted"


def test_clean_rtl_passes_every_bench(tmp_path):
    for bench, modules in logic_run.BENCHES.items():
        passed, failed = logic_run.run_bench(bench, modules, build=tmp_path, quiet=True)
        assert passed > 0 and not failed, (bench, failed)
