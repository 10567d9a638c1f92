"""Cases of the logic bench, each with the outcome expected of it and its limit in reference cycles."""

import math
from dataclasses import dataclass

from nenfold import logic_ports


def _reset(register, field):
    return next(reset for name, _, _, reset in logic_ports.REGISTERS[register][1] if name == field)


def _ramp_cycles():
    """Lock, then the ramp from fine 32 to the carry at a third of the tracking gear's integral slew, and two lock
    windows at the top code. The slew follows the reset-default ki_shift, so the limit does too."""
    window = 16 * 2 ** _reset("LOCK", "lock_window")
    ramp = math.ceil(1.5 * 32 * 3 * 2 ** _reset("GEARS", "track_ki_shift"))
    return 12 * window + ramp + 4 * window


@dataclass(frozen=True)
class Case:
    name: str
    expected: str
    cycles: int                                 # every run of the case together


CASES = (
    Case("cold_start_n13", "N = 13 from reset at the reset-default gears: lock asserted within the specification's "
         "cold-start time of reset release, and held over the next lock window", 2200),
    Case("cold_start_n14", "the same at N = 14", 2200),
    Case("cold_start_n15", "the same at N = 15", 2200),
    Case("cold_start_n16", "the same at N = 16", 2200),
    Case("dco_short_of_target", "DCO scaled so that its top code runs 1 percent under N × 312.5 MHz at N = 16: both "
         "searches end pinned at their top codes, out_of_range is set from the end of the band search on, and lock "
         "stays low over the cold-start time", 1600),
    Case("ramp_to_coarse_limit", "tracking start at a lock code on coarse 14, then the DCO slowed at a third of the "
         "tracking gear's integral slew: lock holds until the integral carries into coarse 15, falls on the lock "
         "window's length of edges at coarse 15 (the code-limit rule), and STATUS shows lock lost", _ramp_cycles()),
    Case("carry_blend_29_5", "tracking start at fine 44 of coarse 6 with the plant's coarse step set to 29.5 LSB at "
         "every boundary, then the DCO slowed at a third of the tracking gear's integral slew past two carries up "
         "and sped up back past two carries down: lock holds throughout and the phase error stays within the DJ "
         "limit", 24000),
    Case("carry_blend_31_7", "the same with a coarse step of 31.7 LSB", 24000),
    Case("carry_hard_every_boundary", "carry ramp 0, so each carry moves every cnt slot at once: tracking start at "
         "fine 40 of coarse 0 of the plant as measured, settled for 640 edges, then the DCO slowed at 1/128 LSB a cycle through all 15 "
         "boundaries; the phase excursion from each carry's edge is the one the model's filter gives on the same "
         "plant and drift from the logic's state on that edge, within 15 percent and the model's limit-cycle swing "
         "ahead of the carry, and the worst excursion passes the DJ limit", 66000),
    Case("carry_ramp_n15", "N = 15 on the plant's own coarse steps: tracking start at fine 44 of coarse 6, then the "
         "DCO slowed at a third of the tracking gear's integral slew past two carries up and sped up back past two "
         "carries down: lock holds throughout, and the phase error at the SAFF and the TIE of the oscillator's edges "
         "stay within the DJ limit", 24000),
    Case("carry_tolerance_n15", "N = 15 with every boundary's carry error at the model's tolerance there, the largest "
         "whole LSB whose first crossing of coarse 7 to 8 stays under 7 ps in the model, of the sign the model finds "
         "worse: from lock 2 LSB inside the carry point, the model's slow drift through one carry up and, from a "
         "second start, one carry down; lock holds and the TIE stays within the DJ limit in both", 11000),
    Case("relock_after_jump", "cold start at N = 16, lock, then the DCO 2 percent faster at once: lock falls, STATUS "
         "shows lock lost, the band search starts again, and lock returns within the cold-start time of its fall",
         5200),
    Case("illegal_ratio", "in lock at N = 16, writes of N = 12, 17, 0 and 31 and of 16 with bit 5 set are each "
         "refused: DIVIDE still reads 16, STATUS bit 2 is set and the divider program stays at 16; a legal write "
         "clears the bit, and lock holds throughout", 900),
    Case("register_readback", "every register reads its reset value from nenfold/logic_ports.py; every writable "
         "field reads back all ones, all zeros and both alternating patterns; every legal N reads back and sets "
         "the divider program; the outputs show the PRESET fields and trims as written; writes to read-only "
         "registers and to unused addresses change nothing, and those addresses read 0", 400),
    Case("proportional_latency", "tracking gear at its largest kp and ki_shift in lock at N = 16: every SAFF "
         "decision is the one the logic reads on the next rising edge, and every fine code of the cnt slots after "
         "that edge lies on that decision's side of the integral, so the proportional term reaches the fine code "
         "one reference cycle after the decision", 400),
    Case("lock_rule_integral_span", "integral samples of the first lock window exactly at the span (the high side "
         "and the low side): lock on W + 69; the same windows by the least step past it: lock low on W + 69, and "
         "on W + 130 after a clean window", 700),
    Case("lock_rule_decision_part", "one 16-cycle part of the first window with a single decision of the other "
         "sign: lock on W + 69; with none: lock low on W + 69 and on W + 130", 350),
    Case("lock_rule_code_limit", "in lock with a 128-cycle window, the coarse code held at 0 for 127 consecutive "
         "samples: lock holds; for 128: lock falls on the edge of the 128th sample", 1300),
    Case("lock_rule_count_span", "the first count 1 above or 1 below target: lock on W + 69; 2 above or below: lock "
         "low on W + 69 and on W + 133 after a count on target", 700),
    Case("lock_rule_slip_span", "in lock, counts 1 above (or below) target in two windows: lock holds; in three: "
         "lock falls on the edge after the third of them", 1400),
    Case("fine_range_low_end", "tracking start at a lock code of fine 2.5 with the largest acquisition kp, which "
         "drives x past the fine range: lock asserted and held over three lock windows, and no fine code ever more "
         "than 32 from the integral (the 6-bit word never wraps)", 1200),
    Case("fine_range_high_end", "the same at fine 60.5", 1200),
    Case("quad_cal_offset", "forced codes with calibration, untrimmed errors of 3.1, -2.2 and 1.3 degrees at 0.45 "
         "degrees a step and a comparator offset of 4 steps: calibration done without failure, every trim search "
         "in both chop states within one code of its own zero crossing, and each final trim within one code of "
         "its true code", 2400),
    Case("quad_cal_sign_fixed", "a comparator stuck low, and then ck90 40 degrees late (past the trim range): in "
         "both, the calibration ends with cal_done and cal_fail and STATUS shows the range failure, not the round "
         "limit", 4800),
)


def names():
    return [case.name for case in CASES]
