import importlib.util
import itertools
import math
import random
import re
import shutil
import subprocess
from fractions import Fraction
from pathlib import Path

import pytest

from nenfold.model import quad_cal

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "quad_cal.sv"
UNIT = 64                                       # detector figures in 1/64 of a trim step
STUCK_LOW = -(1 << 24)                          # an offset no phase error can overcome
SEED = 11


# DETECTOR

def phase_pin(errors, offset, step, middle=quad_cal.MIDDLE):
    """Detector pin on phases in degrees, as the logic bench's plant forms it, and the true codes."""
    def pin(select, chop, trims):
        phases = [0.0] + [90.0 * (k + 1) + error + (trim - middle) * step
                          for k, (error, trim) in enumerate(zip(errors, trims))] + [360.0]
        error = 2 * phases[select + 1] - phases[select] - phases[select + 2]
        return quad_cal.decision(error, offset, chop) ^ chop
    return pin, [middle - error / step for error in errors]


def unit_pin(errors, offset):
    """Detector pin in integer units of 1/64 step, the same arithmetic as the cross-check bench in Icarus. errors
    are the untrimmed phase errors of ck90, ck180 and ck270 in those units."""
    def pin(select, chop, trims):
        phases = [0] + [error + UNIT * (trim - quad_cal.MIDDLE) for error, trim in zip(errors, trims)] + [0]
        error = 2 * phases[select + 1] - phases[select] - phases[select + 2]
        return int((error - offset if chop else error + offset) > 0) ^ chop
    return pin


def true_codes(errors):
    return [quad_cal.MIDDLE - error / UNIT for error in errors]


def worst_residual(codes, true):
    return max(abs(code - value) for code, value in zip(codes, true))


# MODEL

def test_chop_changes_the_sign_of_the_offset_only():
    assert quad_cal.decision(0.5, 1.0, False) == 1
    assert quad_cal.decision(0.5, 1.0, True) == 0
    assert quad_cal.decision(-0.5, -1.0, True) == 1
    assert quad_cal.decision(2.0, 1.0, True) == 1


def test_the_logic_bench_case_lands_within_one_code():
    pin, true = phase_pin((3.1, -2.2, 1.3), 4 * 0.45, 0.45)
    result = quad_cal.calibrate(pin)
    assert (result.codes, result.rounds, result.cycles) == ([57, 69, 61], 5, 1201)
    assert not result.fail_range and not result.fail_rounds
    assert worst_residual(result.codes, true) < 0.9


def test_each_search_lands_within_a_code_of_its_crossing():
    pin, _ = phase_pin((3.1, -2.2, 1.3), 4 * 0.45, 0.45)
    result = quad_cal.calibrate(pin)
    errors = (3.1, -2.2, 1.3)
    for select, held, code, _ in result.searches:
        phases = [0.0] + [90.0 * (k + 1) + error + (trim - 64) * 0.45 for k, (error, trim)
                          in enumerate(zip(errors, held))] + [360.0]
        phases[select + 1] = 90.0 * (select + 1) + errors[select]
        crossing = 64 - (2 * phases[select + 1] - phases[select] - phases[select + 2]) / (2 * 0.45)
        assert abs(code - crossing) <= 0.75


def test_a_half_code_trial_lowers_the_neighbour_or_raises_both_at_zero():
    assert quad_cal.half_trial([10, 20, 30], 0, 41) == [20, 19, 30]
    assert quad_cal.half_trial([10, 20, 30], 1, 41) == [9, 20, 30]
    assert quad_cal.half_trial([10, 0, 30], 2, 41) == [10, 1, 21]
    assert quad_cal.half_trial([10, 0, 30], 2, 255) == [10, 1, 127]
    assert quad_cal.half_trial([10, 20, 30], 0, 40) == [20, 20, 30]


def test_the_joint_solve_inverts_the_laplacian():
    # errors in quarter codes are (3, 2, 1), (2, 4, 2), (1, 2, 3) over 2 times the residuals, rounded half up
    assert quad_cal.correction([1, 1, 1]) == [1, 1, 1]
    assert quad_cal.correction([-2, -2, -2]) == [-1, -2, -1]
    assert quad_cal.correction([-2, 1, -2]) == [-1, 0, -1]
    assert quad_cal.correction([1, -2, -2]) == [0, -1, -1]
    assert quad_cal.correction([-2, -2, 1]) == [-1, -1, 0]
    inverse = [[3, 2, 1], [2, 4, 2], [1, 2, 3]]
    for residuals in itertools.product(range(-2, 2), repeat=3):
        errors = [Fraction(sum(a * r for a, r in zip(row, residuals)), 2 * 4) for row in inverse]
        assert quad_cal.correction(list(residuals)) == [math.floor(error + Fraction(1, 2)) for error in errors]


def test_a_whole_step_offset_leaves_the_codes_as_without_it():
    clean = quad_cal.calibrate(unit_pin((320, -1500, 900), 0))
    offset = quad_cal.calibrate(unit_pin((320, -1500, 900), 4 * UNIT))
    assert clean.codes == offset.codes


def test_a_stuck_detector_fails_on_the_range_in_one_round():
    result = quad_cal.calibrate(lambda select, chop, trims: 0)
    assert result.fail_range and not result.fail_rounds and result.rounds == 1 and result.codes == [64, 64, 64]


def test_codes_still_moving_at_the_round_limit_fail():
    result = quad_cal.calibrate(unit_pin((850, -850, 850), 0), max_rounds=2)
    assert result.fail_rounds and not result.fail_range and result.rounds == 2


def test_wait_and_round_limit_of_zero_read_as_one():
    result = quad_cal.calibrate(unit_pin((850, -850, 850), 0), wait=0, max_rounds=0)
    assert result.rounds == 1 and result.fail_rounds and result.cycles == 48 * 2 + 1


def test_garbled_settings_are_refused():
    with pytest.raises(ValueError):
        quad_cal.calibrate(unit_pin((0, 0, 0), 0), codes=(64, 128, 64))
    with pytest.raises(ValueError):
        quad_cal.calibrate(unit_pin((0, 0, 0), 0), wait=16)


def test_two_error_sets_the_detector_cannot_tell_apart():
    # Laplacians of (0.05, 0, 1.05) and (0.95, 0.95, 1.95) codes give the same decisions for every trim state,
    # because the detector only sees whole second differences of the trims. Their true ck180 codes are 1.85
    # codes apart, so no calibration puts ck180 within one code of both.
    first = [-64 * 0.3, -64 * 0.55, -64 * 0.8]
    second = [-64 * 1.675, -64 * 2.4, -64 * 2.175]
    a, b = unit_pin(first, 0), unit_pin(second, 0)
    rng = random.Random(SEED)
    for _ in range(2000):
        trims = tuple(rng.randrange(128) for _ in range(3))
        select, chop = rng.randrange(3), rng.randrange(2)
        assert a(select, chop, trims) == b(select, chop, trims)
    one, two = quad_cal.calibrate(a), quad_cal.calibrate(b)
    assert one.codes == two.codes
    assert abs(true_codes(second)[1] - true_codes(first)[1]) > 1.8


def sweep_cases(count, seed, reach=60):
    """Random untrimmed errors up to reach codes either way and comparator offsets within 6 steps, every other
    one a whole number of steps, in 1/64 step."""
    rng = random.Random(seed)
    cases = []
    for index in range(count):
        errors = tuple(rng.randint(-reach * UNIT, reach * UNIT) for _ in range(3))
        offset = UNIT * rng.randint(-6, 6) if index % 2 else rng.randint(-6 * UNIT, 6 * UNIT)
        cases.append((errors, offset))
    return cases


def sweep(cases):
    """Worst residual in codes, the share of cases beyond one code, and the most rounds."""
    worst, beyond, rounds = 0.0, 0, 0
    for errors, offset in cases:
        result = quad_cal.calibrate(unit_pin(errors, offset))
        assert not result.fail_range and not result.fail_rounds, (errors, offset)
        residual = worst_residual(result.codes, true_codes(errors))
        worst = max(worst, residual)
        beyond += residual > 1
        rounds = max(rounds, result.rounds)
    return worst, beyond / len(cases), rounds


def test_random_sweep_of_the_model_stays_within_its_bound():
    # The bound is 1 code from the three searches' quarter-code errors on ck180 plus half a code of rounding,
    # and the share beyond one code is that of the best estimate the detector allows (2.6 percent).
    worst, beyond, rounds = sweep(sweep_cases(1000, SEED))
    print(f"model sweep: worst residual {worst:.2f} codes, {100 * beyond:.1f} percent beyond one code, "
          f"{rounds} rounds at most")
    assert worst <= 1.5
    assert beyond <= 0.04
    assert rounds <= 8


def test_sweep_picks_the_worst_in_either_order():
    near = ((20, 20, 20), 0)                    # 0.31 codes
    far = ((5, 275, 997), -6 * UNIT)            # 1.30 codes
    assert sweep([near, far]) == sweep([far, near]) == (pytest.approx(1.296875), 0.5, 5)
    assert sweep([near])[:2] == (pytest.approx(0.3125), 0.0)


# RTL CROSS-CHECK

BENCH = """`timescale 1ps / 1fs
module tb_cross;
    logic clk = 1'b0, rst = 1'b1, start = 1'b0, abort = 1'b0, dec = 1'b0;
    logic [3:0] wait_cycles = 4'd4, max_rounds = 4'd10;
    logic [2:0] write = 3'b000;
    logic [6:0] write_data = '0;
    logic [6:0] trim90, trim180, trim270;
    logic [1:0] select;
    logic chop, busy, done, fail_range, fail_rounds;
    logic [3:0] rounds;
    int errors [4];
    int offset;
    int settle = 4;
    int file, fields, cycles;
    int initial90, initial180, initial270, wait_field, round_field;
    logic [23:0] states [$];

    quad_cal dut (.clk, .rst, .start, .abort, .clear(1'b0), .dec, .wait_cycles, .max_rounds, .write, .write_data,
                  .trim90, .trim180, .trim270, .select, .chop, .busy, .done, .fail_range, .fail_rounds, .rounds);

    always #1600 clk = ~clk;

    // DETECTOR
    // The pin after an edge is the decision on the state shown settle edges earlier.
    function automatic logic decide(input logic [23:0] state);
        int phases [5];
        int error;
        logic late;
        phases[0] = 0;
        phases[4] = 0;
        phases[1] = errors[1] + UNIT * (int'(state[6:0]) - 64);
        phases[2] = errors[2] + UNIT * (int'(state[13:7]) - 64);
        phases[3] = errors[3] + UNIT * (int'(state[20:14]) - 64);
        error = 2 * phases[state[22:21] + 1] - phases[state[22:21]] - phases[state[22:21] + 2];
        late = state[23] ? (error - offset > 0) : (error + offset > 0);
        return late ^ state[23];
    endfunction

    always @(posedge clk) begin
        logic [23:0] shown;
        #1;
        states.push_front({chop, select, trim270, trim180, trim90});
        if (states.size() > settle + 1) void'(states.pop_back());
        shown = (states.size() > settle) ? states[settle] : {2'b0, 2'd3, 21'd0};
        dec = (shown[22:21] != 2'd3) ? decide(shown) : 1'b0;
    end

    // TRIALS
    always @(posedge clk) begin
        if (busy && !rst && !dut.finishing && dut.timer == dut.wait_length)
            $display("T %0d %0d %0d %0d %0d", select, chop, trim90, trim180, trim270);
    end

    initial begin
        file = $fopen("CASES", "r");
        repeat (2) @(negedge clk);
        rst = 1'b0;
        while (1) begin
            fields = $fscanf(file, "%d %d %d %d %d %d %d %d %d\\n", errors[1], errors[2], errors[3], offset,
                             initial90, initial180, initial270, wait_field, round_field);
            if (fields != 9) break;
            wait_cycles = wait_field;
            max_rounds = round_field;
            settle = (wait_field == 0) ? 1 : wait_field;
            @(negedge clk);
            write = 3'b001;
            write_data = initial90;
            @(negedge clk);
            write = 3'b010;
            write_data = initial180;
            @(negedge clk);
            write = 3'b100;
            write_data = initial270;
            @(negedge clk);
            write = 3'b000;
            start = 1'b1;
            @(negedge clk);
            start = 1'b0;
            cycles = 0;
            while (!done && cycles < 20000) begin
                @(negedge clk);
                cycles++;
            end
            $display("E %0d %0d %0d %0d %0d %0d %0d", cycles, rounds, fail_range, fail_rounds, trim90, trim180, trim270);
        end
        $display("DONE");
        $finish;
    end
endmodule
"""


def write_cases(folder, cases):
    """Case file of the cross-check bench, one line a case: three errors and the offset in 1/64 step, the three
    trims written before the start, the decision wait and the round limit."""
    path = Path(folder) / "cases.txt"
    path.write_text("".join(" ".join(map(str, (*errors, offset, *codes, wait, limit))) + "\n"
                            for errors, offset, codes, wait, limit in cases))
    return path


def rtl_runs(folder, cases, source=RTL):
    """Trials and outcome of every case from rtl/quad_cal.sv in Icarus."""
    folder = Path(folder)
    text = BENCH.replace("CASES", str(write_cases(folder, cases))).replace("UNIT", str(UNIT))
    bench = folder / "tb_cross.sv"
    bench.write_text(text)
    image = folder / "tb_cross.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(source), str(bench)],
                           stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    assert built.returncode == 0, built.stdout[-2000:]
    done = subprocess.run(["vvp", "-n", str(image)], stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    assert done.returncode == 0 and re.search(r"(?m)^DONE$", done.stdout), done.stdout[-2000:]
    return parse_runs(done.stdout)


def parse_runs(text):
    """One (trials, outcome) a case from the bench's T and E lines; a stray or short line raises ValueError."""
    runs, trials = [], []
    for line in text.splitlines():
        kind, *values = line.split() or [""]
        if kind == "T":
            if len(values) != 5:
                raise ValueError(f"trial line {line!r}")
            select, chop, *trims = map(int, values)
            trials.append((select, chop, tuple(trims)))
        elif kind == "E":
            if len(values) != 7:
                raise ValueError(f"end line {line!r}")
            cycles, rounds, fail_range, fail_rounds, *codes = map(int, values)
            runs.append((trials, (cycles, rounds, bool(fail_range), bool(fail_rounds), codes)))
            trials = []
    if not runs:
        raise ValueError("the bench printed no case")
    return runs


def model_runs(cases, module=quad_cal):
    runs = []
    for errors, offset, codes, wait, limit in cases:
        result = module.calibrate(unit_pin(errors, offset), codes, wait, limit)
        runs.append((result.trials, (result.cycles, result.rounds, result.fail_range, result.fail_rounds,
                                     result.codes)))
    return runs


def differences(rtl, model):
    if len(rtl) != len(model):
        return [f"{len(rtl)} RTL cases against {len(model)} model cases"]
    found = []
    for index, ((rtl_trials, rtl_end), (model_trials, model_end)) in enumerate(zip(rtl, model)):
        if rtl_end != model_end:
            found.append(f"case {index}: RTL ends {rtl_end}, model {model_end}")
        if rtl_trials != model_trials:
            first = next((k for k, pair in enumerate(zip(rtl_trials, model_trials)) if pair[0] != pair[1]),
                         min(len(rtl_trials), len(model_trials)))
            found.append(f"case {index}: trial {first} of {len(rtl_trials)} and {len(model_trials)}")
    return found


def cross_cases():
    """The logic bench's case, ck90 past the range, a stuck detector, the round limit, ck90 near code 0 with and
    without a pinned chop state, ck270 pinned by the offset with chop high only, written trims with a neighbour at code 0, a longer wait, zero fields, and random
    cases."""
    step = 0.45
    bench = tuple(round(UNIT * error / step) for error in (3.1, -2.2, 1.3))
    middle = (64, 64, 64)
    cases = [
        (bench, 4 * UNIT, middle, 4, 10),
        ((UNIT * 89, 0, 0), 0, middle, 4, 10),
        ((0, 0, 0), STUCK_LOW, middle, 4, 10),
        ((850, -850, 850), 0, middle, 4, 2),
        ((UNIT * 63 + 40, UNIT * 20, -UNIT * 10), 150, middle, 4, 10),
        ((UNIT * 61 - 13, UNIT * 20, -UNIT * 10), 150, middle, 4, 10),
        ((0, UNIT * 5, -UNIT * 62), 4 * UNIT, middle, 4, 10),
        ((-UNIT * 30, 700, -400), -3 * UNIT, (0, 127, 5), 6, 10),
        ((1000, -2000, 500), 77, (90, 30, 100), 0, 0),
    ]
    rng = random.Random(SEED)
    for errors, offset in sweep_cases(5, SEED + 1):
        cases.append((errors, offset, tuple(rng.randrange(128) for _ in range(3)), 4, 10))
    return cases


def test_cross_cases_reach_every_ending():
    runs = model_runs(cross_cases())
    ends = [end for _, end in runs]
    assert any(end[2] for end in ends) and any(end[3] for end in ends)
    assert sum(not end[2] and not end[3] for end in ends) >= 8
    raised = [trims for trials, _ in runs for select, chop, trims in trials if select != 1 and trims[1] == 1]
    assert raised, "no half-code trial raised a neighbour at code 0"


def test_rtl_matches_the_model_trial_by_trial(tmp_path):
    cases = cross_cases()
    rtl = rtl_runs(tmp_path, cases)
    found = differences(rtl, model_runs(cases))
    assert found == [], found[:5]
    worst = max(worst_residual(end[4], true_codes(case[0]))
                for case, (_, end) in zip(cases, rtl) if not end[2] and not end[3])
    print(f"RTL cross-check: {len(cases)} cases, worst residual {worst:.2f} codes where the calibration passed")
    assert worst <= 1.5


def test_random_sweep_of_the_rtl_stays_within_its_bound(tmp_path):
    cases = [(errors, offset, (64, 64, 64), 4, 10) for errors, offset in sweep_cases(30, SEED + 2)]
    rtl = rtl_runs(tmp_path, cases)
    assert differences(rtl, model_runs(cases)) == []
    assert not any(end[2] or end[3] for _, end in rtl)
    residuals = [worst_residual(end[4], true_codes(case[0])) for case, (_, end) in zip(cases, rtl)]
    print(f"RTL sweep: {len(cases)} cases, worst residual {max(residuals):.2f} codes, "
          f"{sum(value > 1 for value in residuals)} beyond one code, {max(end[1] for _, end in rtl)} rounds at most")
    assert max(residuals) <= 1.5


RTL_BUGS = [
    ("Deliberate test bug: the half-code trial leaves the neighbour alone.",
     [("code[neighbour] <= code[neighbour] - 7'd1;", "code[neighbour] <= code[neighbour];")]),
    ("Deliberate test bug: ck180's correction halved.",
     [("assign step[1] = sum180 >>> 2;", "assign step[1] = sum180 >>> 3;")]),
    ("Deliberate test bug: the mean rounds down.",
     [("{2'b00, kept} + 10'd3;", "{2'b00, kept} + 10'd1;")]),
    ("Deliberate test bug: a neighbour at code 0 is lowered too.",
     [("assign raise      = code[neighbour] == 7'd0;", "assign raise      = 1'b0;")]),
]


@pytest.mark.parametrize("description, replacements", RTL_BUGS, ids=[bug[0][21:] for bug in RTL_BUGS])
def test_a_planted_rtl_bug_is_caught(tmp_path, description, replacements):
    assert description.startswith("Deliberate test bug")
    source = tmp_path / "quad_cal.sv"
    shutil.copy(RTL, source)
    text = source.read_text()
    for old, new in replacements:
        assert text.count(old) == 1, f"the planted bug no longer applies: {old!r}"
        text = text.replace(old, new)
    source.write_text(text)
    cases = cross_cases()
    assert differences(rtl_runs(tmp_path, cases, source), model_runs(cases))


MODEL_BUGS = [
    ("Deliberate test bug: the model solves with ck270's residual in place of ck90's.",
     [("r90, r180, r270 = residuals", "r270, r180, r90 = residuals")]),
    ("Deliberate test bug: the model judges the range on the chop-low search only.",
     [("any(half in (0, 255) for half in halves)", "halves[0] in (0, 255)")]),
    ("Deliberate test bug: the model's half-code neighbour of ck180 is ck270.",
     [("HALF_NEIGHBOUR = (1, 0, 1)", "HALF_NEIGHBOUR = (1, 2, 1)")]),
]


def planted_model(folder, replacements):
    text = Path(quad_cal.__file__).read_text()
    for old, new in replacements:
        assert text.count(old) == 1, f"the planted bug no longer applies: {old!r}"
        text = text.replace(old, new)
    path = Path(folder) / "planted_quad_cal.py"
    path.write_text(text)
    spec = importlib.util.spec_from_file_location("planted_quad_cal", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("description, replacements", MODEL_BUGS, ids=[bug[0][21:] for bug in MODEL_BUGS])
def test_a_planted_model_bug_is_caught(tmp_path, description, replacements):
    assert description.startswith("Deliberate test bug")
    module = planted_model(tmp_path, replacements)
    cases = cross_cases()
    assert differences(rtl_runs(tmp_path, cases), model_runs(cases, module))


def test_a_garbled_bench_output_fails():
    with pytest.raises(ValueError):
        parse_runs("DONE\n")
    with pytest.raises(ValueError):
        parse_runs("T 1 0 64 64\nE 1 1 0 0 64 64 64\n")
