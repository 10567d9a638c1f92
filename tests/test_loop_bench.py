import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import loop  # noqa: E402
from nenfold import logic_ports  # noqa: E402
from nenfold.model import study  # noqa: E402
from nenfold.model.dco import LocalTable  # noqa: E402

PERIOD = loop.PERIOD


# REGISTER PROGRAM

def parse(text):
    rows = []
    for line in text.strip().splitlines():
        moment, *bits = line.split()
        assert all(bit in ("0s", "1s") for bit in bits)
        rows.append((float(moment), [int(bit[0]) for bit in bits]))
    return rows


def fields(bits):
    names = logic_ports.nodes(loop.PROGRAM_FIELDS)
    value = dict(zip(names, bits))
    word = sum(value[f"wdata{bit}"] << bit for bit in range(16))
    addr = sum(value[f"addr{bit}"] << bit for bit in range(4))
    return value["rst"], value["we"], addr, word


def test_program_holds_each_write_over_its_edge():
    edges = [1e-9, 2e-9, 3e-9]
    word = logic_ports.pack("PRESET", band=5, coarse=7, integer=29)
    rows = parse(loop.program(edges, {1: ("PRESET", word)}))
    assert [moment for moment, _ in rows] == pytest.approx([0.0, 1.5e-9, 2.5e-9, 3e-9 + loop.PROGRAM_SPACING / 2])
    assert fields(rows[0][1]) == (1, 0, 0, 0)                           # reset over the first edge
    assert fields(rows[1][1]) == (0, 1, logic_ports.address("PRESET"), word)
    assert fields(rows[2][1]) == (0, 0, 0, 0)


def test_program_bit_order_is_most_significant_first():
    rows = parse(loop.program([1e-9, 2e-9], {1: ("FRACTION", 0x8001)}))
    names = logic_ports.nodes(loop.PROGRAM_FIELDS)
    bits = dict(zip(names, rows[1][1]))
    assert names.index("wdata15") < names.index("wdata0")
    assert bits["wdata15"] == 1 and bits["wdata0"] == 1 and bits["wdata1"] == 0


@pytest.mark.parametrize("edges, writes", [([1e-9, 2e-9], {2: ("PRESET", 0)}), ([2e-9, 1e-9], {})])
def test_program_refuses_a_write_off_its_edges_or_falling_edges(edges, writes):
    with pytest.raises(ValueError):
        loop.program(edges, writes)


def test_start_writes_split_the_integral():
    writes = loop.start_writes(5, 7, 29 * 256 + 200, 17)
    assert logic_ports.unpack("PRESET", writes[2][1]) == {"band": 5, "coarse": 7, "integer": 29}
    assert logic_ports.unpack("FRACTION", writes[3][1]) == {"fraction": 200, "accumulator": 17}
    assert logic_ports.unpack("CONTROL", writes[4][1])["mode"] == logic_ports.MODES["force"]
    assert logic_ports.unpack("CONTROL", loop.track_writes(5, 7, 29 * 256, 0)[5][1])["mode"] == logic_ports.MODES["track"]


# REFERENCE

def levels(text):
    values = text.split()
    return [float(moment) for moment in values[::2]], values[1::2]


def test_reference_source_falls_at_each_rise():
    times, values = levels(loop.reference_pwl([1e-9, 1.4e-9, 1.4e-9 + PERIOD]))
    falls = [times[k] - loop.EDGE / 2 for k in range(1, len(times)) if values[k - 1] == "{vdd}" and values[k] == "0"]
    assert falls == pytest.approx([1e-9, 1.4e-9, 1.4e-9 + PERIOD], abs=1e-15)


def test_reference_source_refuses_edges_too_close():
    with pytest.raises(ValueError):
        loop.reference_pwl([1e-9, 1e-9 + 5e-12])


def alignment(frequency=5e9):
    # Two short divider periods while the ring starts, then whole ones from 3.13 ns after the release.
    release = 2e-9
    fb = release + numpy.array([0.73e-9, 1.53e-9, 3.13e-9, 3.13e-9 + 16 / frequency, 3.13e-9 + 32 / frequency])
    cnt = release + 0.1e-9 + numpy.arange(40) * 4 / frequency
    ring = release + 0.05e-9 + numpy.arange(40) / frequency
    return {"release": release, "measured": {30: frequency}, "first_code": 30, "fb": fb, "cnt": cnt,
            "ref_delay": 40e-12, "first_end": release + 7.5e-9, "code_delay": 60e-12, "first_ring": ring}


def slow_ring(release, frequency, until, excess):
    """Ring edges from the release, each period longer by excess (in ppm) until the moment until."""
    edges = [release + 0.05e-9]
    while edges[-1] < release + 8e-9:
        edges.append(edges[-1] + (1 + (excess * 1e-6 if edges[-1] < until else 0.0)) / frequency)
    return numpy.array(edges)


def test_cycle_zero_is_the_first_whole_divider_period_after_the_ring_settles():
    found = alignment()
    fb, zero = loop.cycle_zero(found, 5e9)
    assert zero == 2 and fb[zero] == pytest.approx(found["release"] + 3.13e-9, abs=1e-16)
    late = dict(found, fb=found["release"] + numpy.array([1.0e-9, 2.5e-9, 5.7e-9, 8.9e-9]))
    fb, zero = loop.cycle_zero(late, 5e9)
    assert fb[zero] == pytest.approx(late["release"] + 5.7e-9, abs=1e-16)


def test_cycle_zero_waits_a_divider_period_for_a_ring_still_settling():
    found = alignment()
    fb = found["release"] + numpy.array([0.73e-9, 1.53e-9, 3.13e-9, 6.33e-9])
    settling = dict(found, fb=fb, first_ring=slow_ring(found["release"], 5e9, found["release"] + 4.0e-9, 200))
    fb_found, zero = loop.cycle_zero(settling, 5e9)
    assert zero == 3 and fb_found[zero] == pytest.approx(found["release"] + 6.33e-9, abs=1e-16)
    barely = dict(settling, first_ring=slow_ring(found["release"], 5e9, found["release"] + 4.0e-9, 40))
    assert loop.cycle_zero(barely, 5e9)[1] == 2
    assert loop.ring_departure(settling["first_ring"], 5e9, found["release"] + 1e-9) == pytest.approx(200, rel=1e-6)
    never = dict(settling, first_ring=slow_ring(found["release"], 5e9, found["release"] + 9e-9, 200))
    with pytest.raises(ValueError):
        loop.cycle_zero(never, 5e9)


def test_ring_drift_reads_the_first_code_and_ends_settled():
    found = alignment()
    release = found["release"]
    settling = dict(found, first_ring=slow_ring(release, 5e9, release + 4.0e-9, 200), settled_at=15e-9)
    times, values = loop.ring_drift(settling)
    assert times[-1] == 15e-9 and values[-1] == 0.0
    assert numpy.all(numpy.diff(times) > 0)
    early = values[:-1][times[:-1] < 3.0e-9]
    late = values[:-1][times[:-1] > 5.5e-9]
    assert early.size and late.size
    assert numpy.allclose(early, 200e-6, rtol=1e-6) and numpy.allclose(late, 0.0, atol=1e-9)
    drift = loop.drift_from((times, values), 3e-9)
    assert drift(-2.5e-9) == pytest.approx(200e-6, rel=1e-6)
    assert drift(13e-9) == 0.0 and drift(20e-9) == 0.0
    with pytest.raises(ValueError):
        loop.ring_drift(dict(settling, settled_at=1e-9))


def test_ring_drift_marks_stop_before_a_settled_reading_in_the_first_code():
    found = alignment()
    release = found["release"]
    split = dict(found, first_ring=slow_ring(release, 5e9, release + 4.0e-9, 200), drift_until=5.0e-9,
                 settled_at=6.2e-9)
    times, values = loop.ring_drift(split)
    assert times[-1] == 6.2e-9 and values[-1] == 0.0
    assert times[-2] + 3 * 1e-9 / 5 <= 5.0e-9 + 1e-18
    whole, _ = loop.ring_drift(dict(split, drift_until=None, settled_at=15e-9))
    assert whole[-2] > 5.0e-9


def test_settled_reading_takes_the_edges_inside_its_window():
    edges = 1e-9 + numpy.arange(60) / 5e9
    assert loop.settled_reading(edges, 3e-9, 8e-9) == pytest.approx(5e9, rel=1e-9)
    slower = numpy.concatenate([edges[:20], edges[19] + numpy.arange(1, 40) / 4.9e9])
    assert loop.settled_reading(slower, edges[19] + 0.1e-9, 12e-9) == pytest.approx(4.9e9, rel=1e-9)
    with pytest.raises(ValueError):
        loop.settled_reading(edges, 3e-9, 3.9e-9)


def test_split_alignment_plans_hold_the_first_code_and_take_the_others_after():
    fit = {"band": 2, "coarse": 8, "fine": 34}
    rises, writes, codes = loop.alignment_plan(fit, loop.ALIGN_FIRST_STEPS, loop.ALIGN_FIRST_CODE)
    first = loop.program_edges()
    assert codes == [35, 36] and len(rises) == len(first) + 2
    assert rises[len(first)] == pytest.approx(first[-1] + loop.ALIGN_FIRST_CODE)
    assert writes[len(first)][0] == "PRESET"
    rises, writes, codes = loop.alignment_plan(fit, loop.ALIGN_SPLIT_STEPS, loop.ALIGN_SPLIT_HOLD)
    assert codes == [35, 36, 34, 37] and len(rises) == len(first) + 4
    assert rises[len(first)] == pytest.approx(first[-1] + loop.ALIGN_SPLIT_HOLD)
    assert numpy.diff(rises[len(first) + 1:]) == pytest.approx([loop.ALIGN_SLOT] * 2)
    assert [writes[len(first) + k][0] for k in range(3)] == ["PRESET"] * 3


def test_cycle_zero_refuses_a_first_code_that_ends_too_soon():
    found = dict(alignment(), first_end=alignment()["release"] + 3.0e-9)
    with pytest.raises(ValueError):
        loop.cycle_zero(found, 5e9)


def test_start_rises_place_the_first_decision_and_cycle_zero_on_their_fb_edges():
    found = alignment()
    offsets = [0.0, 0.0, 10e-12, 10e-12]
    rises, zero = loop.start_rises(found, 5e9, -0.6e-12, -0.4e-12, PERIOD, offsets)
    assert rises[:5] == pytest.approx(loop.program_edges())
    assert zero == 7 and len(rises) == 7 + len(offsets)
    at_saff = numpy.array(rises) + found["ref_delay"]
    assert at_saff[6] == pytest.approx(found["fb"][1] + 0.6e-12, abs=1e-16)
    assert at_saff[7] == pytest.approx(found["fb"][2] + 0.4e-12, abs=1e-16)
    assert numpy.diff(at_saff[7:]) == pytest.approx([PERIOD, PERIOD + 10e-12, PERIOD], abs=1e-16)
    assert loop.program_edges()[-1] < rises[5] < rises[6] - 0.2e-9


def test_start_rises_scale_the_fb_edges_to_the_preset_frequency():
    found = alignment()
    slow, zero = loop.start_rises(found, 5e9 * (1 - 1e-3), 0.0, 0.0, PERIOD, [0.0])
    fast, _ = loop.start_rises(found, 5e9, 0.0, 0.0, PERIOD, [0.0])
    assert slow[zero] - fast[zero] == pytest.approx(3.13e-9 * 1e-3, rel=2e-3)


def test_start_rises_take_the_modulator_shifts():
    found = alignment()
    plain, zero = loop.start_rises(found, 5e9, 0.0, 0.0, PERIOD, [0.0, 0.0])
    moved, _ = loop.start_rises(found, 5e9, 0.0, 0.0, PERIOD, [0.0, 0.0], (0.2e-12, -0.3e-12))
    assert moved[zero - 1] - plain[zero - 1] == pytest.approx(0.2e-12, abs=1e-18)
    assert moved[zero] - plain[zero] == pytest.approx(-0.3e-12, abs=1e-18)


def test_track_edge_keeps_its_pulse_off_the_fb_edges():
    fb = numpy.array([2.5e-9])
    edge = loop.track_edge(1.0e-9, 3.0e-9, fb)
    high = min(edge - 1.0e-9, 3.0e-9 - edge) / 2
    assert not (edge - loop.EDGE < fb[0] < edge + high + loop.EDGE)
    assert edge < 3.0e-9
    with pytest.raises(ValueError):
        loop.track_edge(1.0e-9, 1.1e-9, fb)


def test_cnt_before_counts_scaled_edges_before_the_moment():
    found = alignment()
    count, predicted = loop.cnt_before(found, 5e9, found["release"] + 0.1e-9 + 10.5 * 4 / 5e9)
    assert count == 11 and predicted.size == 40
    with pytest.raises(ValueError):
        loop.cnt_before(found, 5e9, 1e-6)


# MODULATOR SHARE OF THE START

def test_dither_shift_is_zero_on_a_whole_code():
    assert loop.dither_shift(0.0, numpy.arange(1, 10) * 0.8e-9, 50e-12, 0, 0, 7e-9, 5e-4) == 0.0


def test_dither_shift_of_a_half_fraction():
    # Slots of 0.8 ns: the floor code over the first two, since the first cnt edge does not step, then bits 0, 1, 0
    # from a zero accumulator, half an LSB below and above the mean each. The fb edge at 4.0 ns is late by three
    # slots' half LSB (a first step on the first cnt edge would give one).
    cnt = numpy.arange(1, 10) * 0.8e-9
    shift = loop.dither_shift(0.0, cnt, 0.0, 128, 0, 4.0e-9, 5e-4)
    assert shift == pytest.approx(5e-4 * 0.5 * 2.4e-9, rel=1e-9)
    # From an accumulator of 128 the first bit is 1, which makes up for one of the two floor slots.
    assert loop.dither_shift(0.0, cnt, 0.0, 128, 128, 1.6e-9, 5e-4) == pytest.approx(4e-13, rel=1e-9)
    assert loop.dither_shift(0.0, cnt, 0.0, 128, 128, 2.4e-9, 5e-4) == pytest.approx(2e-13, rel=1e-9)


def test_dither_shift_holds_the_floor_code_until_the_second_cnt_edge():
    # Release at 0.2 ns, a cnt edge before it, the first after it at 0.5 ns and a code delay of 0.1 ns. Up to the
    # second cnt edge at the ring (1.4 ns) the ring runs 0.375 LSB below the mean.
    cnt = [0.1e-9, 0.5e-9, 1.3e-9, 2.1e-9, 2.9e-9, 3.7e-9]
    assert loop.dither_shift(0.2e-9, cnt, 0.1e-9, 96, 200, 1.2e-9, 5e-4) == pytest.approx(5e-4 * 0.375e-9, rel=1e-9)

    # From accumulator 200 with fraction 96 the steps at 1.4, 2.2 and 3.0 ns give bits 1, 0, 0: 0.375 LSB below the
    # mean for 1.2 ns, 0.625 above for 0.8 ns, 0.375 below for 0.8 and 0.2 ns, so the fb edge at 3.2 ns is late by
    # 0.325 ns LSB. Stepping from the first cnt edge on would make it late by 0.125 ns LSB.
    assert loop.dither_shift(0.2e-9, cnt, 0.1e-9, 96, 200, 3.2e-9, 5e-4) == pytest.approx(5e-4 * 0.325e-9, rel=1e-9)


# ACCUMULATOR AT CYCLE 0

def test_modulator_steps_on_every_cnt_edge_but_the_first():
    assert [loop.modulator_steps(count) for count in (1, 2, 5)] == [0, 1, 4]
    for count in (0, -1):
        with pytest.raises(loop.BenchError):
            loop.modulator_steps(count)


def test_preset_accumulator_for_a_known_start():
    # 160 at cycle 0 after four cnt edges of fraction 144: three steps, so the preset is 160 - 432 mod 256 = 240
    # (four steps would give 96).
    assert loop.preset_accumulator(160, 144, 4) == 240
    assert loop.accumulator_after(240, 144, 4) == 160
    assert loop.preset_accumulator(160, 144, 1) == 160
    with pytest.raises(loop.BenchError):
        loop.preset_accumulator(160, 144, 0)
    with pytest.raises(loop.BenchError):
        loop.accumulator_after(240, 144, 0)


def test_accumulator_bookkeeping_round_trips():
    for accumulator in range(0, 256, 37):
        for fraction in (0, 1, 96, 255):
            for count in (1, 2, 5, 17):
                preset = loop.preset_accumulator(accumulator, fraction, count)
                assert 0 <= preset < 256
                assert loop.accumulator_after(preset, fraction, count) == accumulator


def test_accumulator_bookkeeping_agrees_with_the_model_on_the_rtl_crossing():
    # The model releases its ring a divider period before edge 0; the accumulator that edge 0 finds must be the
    # bench's from the cnt edges the model counted on the way.
    import pll
    from nenfold.model import figures as model_figures
    from nenfold.model.loop import Gears, Loop, State
    from nenfold.model.pi_filter import ONE
    figures, start = study.at_fraction(model_figures.synthetic(lsb=0.00055), 16, 0.5625)
    gears = Gears(pll.ACQUISITION, pll.TRACKING, 0)
    fraction = int(round(start.integral * ONE)) % ONE
    for preset in (0, 37, 200):
        model = Loop(figures, 16, gears, pll.CROSSING, None, 0, PERIOD)
        trace = model.track(State(start.band, start.coarse, start.integral, preset, -1e-12, 0, 0), 3, study.HOLD)
        count = model.cycle_counts[0]
        assert count >= 2
        assert trace.starts[0][3] == loop.accumulator_after(preset, fraction, count)


@pytest.mark.parametrize("fraction, accumulator", [(256, 0), (0, -1), (-3, 0)])
def test_dither_shift_refuses_words_outside_a_byte(fraction, accumulator):
    with pytest.raises(ValueError):
        loop.dither_shift(0.0, [0.8e-9], 0.0, fraction, accumulator, 2e-9, 5e-4)


# OSCILLATOR FIT AND SETTLING

def test_coarse_estimate_follows_the_bend_of_the_coarse_curve():
    codes = numpy.arange(16)
    frequency = 4.5e9 * numpy.exp(0.012 * codes + 0.0006 * codes ** 2)
    low, middle, high = frequency[0], frequency[8], frequency[15]
    for code in (3, 6, 11):
        assert loop.coarse_estimate(low, middle, high, frequency[code]) == code
    assert loop.coarse_estimate(low, middle, high, 1e9) == 1
    with pytest.raises(ValueError):
        loop.coarse_estimate(high, middle, low, 5e9)


def test_ring_settling_reads_a_known_period_excess():
    # 1000 ppm slow for the first 2.2 ns after the release, then settled.
    period = 200e-12
    edges = [0.0]
    while edges[-1] < 6e-9:
        edges.append(edges[-1] + period * (1.001 if edges[-1] < 2.2e-9 else 1.0))
    found = loop.ring_settling(numpy.array(edges), 1 / period)
    assert found[0.5e-9] == pytest.approx(1000, rel=1e-6)
    assert found[loop.RING_SETTLED] == pytest.approx(0.0, abs=1e-6)
    assert loop.ring_settling(numpy.array(edges[:5]), 1 / period)[0.5e-9] is None


# LOCAL OSCILLATOR TABLE

def test_local_table_interpolates_and_finds_the_lock_code():
    table = LocalTable(5, 7, {29: 4.9972e9, 30: 5.0e9, 31: 5.0028e9})
    band, coarse, fine = table.lock_code(5.0014e9)
    assert (band, coarse) == (5, 7) and fine == pytest.approx(30.5)
    assert table.lsb(5, 7, 30) == pytest.approx(2.8e6)
    assert table.frequency(5, 7, 40) == pytest.approx(5.0e9 + 10 * 2.8e6)
    with pytest.raises(KeyError):
        table.frequency(5, 8, 30)


def test_local_table_refuses_a_falling_row_or_one_code():
    with pytest.raises(ValueError):
        LocalTable(5, 7, {29: 5.0e9, 30: 4.99e9})
    with pytest.raises(ValueError):
        LocalTable(5, 7, {29: 5.0e9})


# LIMIT-CYCLE ENTRY

def test_entry_of_a_decaying_start_into_a_known_pattern():
    pattern = numpy.array([1.0, 0.5, -0.5, -1.0, -0.5, 0.5]) * 1e-12
    cycles = 200
    errors = numpy.tile(pattern, cycles // 6 + 1)[:cycles].copy()
    decisions = numpy.where(errors > 0, 1, -1)
    errors[:20] += 4e-12 * numpy.exp(-numpy.arange(20) / 3)        # start transient
    first, found = study.limit_cycle_entry(errors, decisions, 0.3e-12)
    assert found == 6
    expected = int(numpy.flatnonzero(4e-12 * numpy.exp(-numpy.arange(20) / 3) > 0.3e-12)[-1]) + 1
    assert first == expected


def test_entry_of_a_trace_that_never_repeats():
    errors = numpy.linspace(0, 1e-11, 200)
    first, found = study.limit_cycle_entry(errors, numpy.ones(200), 0.3e-12)
    assert first is None and found is None


# PLANS OF THE TRANSISTOR RUNS

def test_detector_takes_both_flips_and_refuses_a_missing_one():
    import pll_loop
    found = pll_loop.detector({"offset": 0.0, "window": 1e-12, "flip_from_early": 1e-12, "flip_from_late": -1e-12,
                               "hysteresis": 2e-12})
    assert (found["from_early"], found["from_late"], found["hysteresis"]) == (1e-12, -1e-12, 2e-12)
    found = pll_loop.detector({"offset": 0.0, "window": 1e-12, "flip_from_early": -1e-12, "flip_from_late": 1e-12,
                               "hysteresis": -2e-12})
    assert (found["from_early"], found["from_late"], found["hysteresis"]) == (-1e-12, 1e-12, -2e-12)
    with pytest.raises(KeyError):
        pll_loop.detector({"offset": -0.2e-12, "window": 1.7e-12})
    with pytest.raises(KeyError):
        pll_loop.detector({"window": 1e-12})


def flat(offset):
    return {"offset": offset, "window": 1e-12, "flip_from_early": offset, "flip_from_late": offset, "hysteresis": 0.0}


def test_cnt_after_fb_from_the_divider_measurement():
    import pll_loop
    # fb 47 ps after oscillator edge 0, cnt edges 89 ps after edges 1, 5, 9 and 13: the first comes one oscillator
    # period plus 42 ps after fb.
    raw = {"divider": {"16": {"fb_delay": 47e-12, "cnt_edges": [[1, 89e-12], [5, 89e-12], [9, 89e-12], [13, 89e-12]]}}}
    assert pll_loop.cnt_after_fb(raw) == pytest.approx(200e-12 + 42e-12, abs=1e-16)


def synthetic_limit_cycle():
    from nenfold.model import figures as model_figures
    from nenfold.model.loop import Crossing, Gears
    from nenfold.model.pi_filter import Gear
    figures, _ = study.at_fraction(model_figures.synthetic(lsb=0.00055), 16, 0.5625)
    gears = Gears(Gear(48, 1, latency=1), Gear(1, 6), 0)
    trace, pattern, entry, _ = study.limit_cycle_states(figures, 16, gears, Crossing(), PERIOD, 0.0, 0.3e-12)
    return trace, pattern, entry


def test_plans_start_every_run_after_two_decisions_of_fb_early():
    import pll_loop
    trace, pattern, entry = synthetic_limit_cycle()
    threshold = pll_loop.detector(flat(0.0))
    planned = pll_loop.plans(trace, entry, pattern, threshold, 4e-12)
    assert set(planned) == {"limit", "alternation", "step"}
    for name, plan in planned.items():
        cycle = plan["cycle"]
        assert trace.decisions[cycle] < 0 and trace.decisions[cycle + 1] < 0
        assert trace.phase_errors[cycle] < 0
        assert len(plan["offsets"]) == plan["cycles"] + 1
    assert planned["limit"]["cycles"] == pattern + loop.LIMIT_EXTRA
    assert pll_loop.first_reversal(trace, planned["limit"]["cycle"]) == 2
    assert planned["alternation"]["offsets"][:3] == [-4e-12, 4e-12, -4e-12]
    assert planned["step"]["offsets"] == [0.0] * (loop.STEP_CYCLES + 1)


def test_plans_refuse_a_limit_cycle_above_the_threshold():
    import pll_loop
    trace, pattern, entry = synthetic_limit_cycle()
    threshold = pll_loop.detector(flat(-5e-12))
    with pytest.raises(ValueError):
        pll_loop.plans(trace, entry, pattern, threshold, 4e-12)


def test_start_states_apply_no_decision_before_cycle_zero():
    # The limit cycle applied a decision on the edge before the start cycle, but the transistor run's first
    # decision edge loads the presets, so both the plan and the run's measured state take none.
    import pll_loop
    from nenfold.model.loop import State
    trace, pattern, entry = synthetic_limit_cycle()
    cycle = entry + 3
    plan = {"cycle": cycle, "offsets": [2e-12, 0.0]}
    found = study.state_at(trace, cycle)
    assert found.applied in (-1, 1)
    planned = pll_loop.planned_state(trace, plan)
    assert planned.applied == 0 and planned.phase_error == pytest.approx(found.phase_error - 2e-12, abs=1e-18)
    assert (planned.integral, planned.accumulator, planned.up) == (found.integral, found.accumulator, found.up)
    run = {"integral": 29 * 256 + 144, "accumulator_zero": 17, "errors": numpy.array([-1.2e-12, 0.4e-12]),
           "first_read": -1}
    assert pll_loop.measured_state(run, 5, 7) == State(5, 7, 29 + 144 / 256, 17, -1.2e-12, 0, 0)
    assert pll_loop.measured_state(dict(run, first_read=1), 5, 7).up == 1


def test_folder_cost_adds_every_logged_transient(tmp_path):
    (tmp_path / "a").mkdir()
    (tmp_path / "a" / "one.log").write_text("Transient timepoints = 100\nTransient analysis time = 1.5\n")
    (tmp_path / "two.attempt1.log").write_text("Transient timepoints = 40\nTransient analysis time = 0.5\n")
    (tmp_path / "other.log").write_text("no transient here\n")
    assert loop.folder_cost(tmp_path) == {"cpu_s": 2.0, "points": 140}


# ATTEMPTS AT SMALLER STEPS

def test_bench_is_made_again_at_the_next_step_after_a_stop(monkeypatch, capsys):
    import pll_loop
    calls = []

    def attempt(saved_lock, saved_fit, tmax, only, kept, step):
        calls.append(step)
        print(f"figure = {len(calls)}")
        if len(calls) == 1:
            kept["fit"] = "first fit"
            raise loop.StepStop("limit stopped on the time step")
        assert kept["fit"] == "first fit"
        return 0

    monkeypatch.setattr(pll_loop, "main", attempt)
    assert pll_loop.run_bench(tmax=2e-12) == 0
    printed = capsys.readouterr().out
    assert calls == [2e-12, 2e-12 * loop.STEP_FACTORS[1]]
    assert "figure = 1" not in printed and "figure = 2" in printed
    assert "limit stopped on the time step" in printed


def test_stop_before_the_fit_or_at_the_last_step_fails(monkeypatch, capsys):
    import pll_loop

    def stop_at_once(saved_lock, saved_fit, tmax, only, kept, step):
        print("partial = 1")
        raise loop.StepStop("align stopped")

    monkeypatch.setattr(pll_loop, "main", stop_at_once)
    with pytest.raises(loop.StepStop):
        pll_loop.run_bench(tmax=2e-12)
    assert "partial = 1" in capsys.readouterr().out

    calls = []

    def always_stop(saved_lock, saved_fit, tmax, only, kept, step):
        calls.append(step)
        kept["fit"] = "fit"
        raise loop.StepStop("limit stopped")

    monkeypatch.setattr(pll_loop, "main", always_stop)
    with pytest.raises(loop.StepStop):
        pll_loop.run_bench(tmax=2e-12)
    assert len(calls) == len(loop.STEP_FACTORS)


# OSCILLATOR FIT

def stub_simulate(calls):
    """A stand-in oscillator deck: tap t0 runs at 4 + band/2 + fine/100 GHz in each slot, or at 0.1 GHz for fine 99,
    which leaves fewer than three edges in a slot."""
    def simulate(codes, slots, folder, name):
        calls.append((Path(folder).name, list(codes)))
        starts = numpy.cumsum([0.0] + list(slots[:-1])) + 1e-9
        stop = starts[-1] + slots[-1]
        time = numpy.linspace(0.0, stop, 400001)
        rates = [0.1e9 if fine == 99 else (4 + band / 2 + fine / 100) * 1e9 for band, _, fine in codes]
        slot = numpy.clip(numpy.searchsorted(starts, time, side="right") - 1, 0, len(codes) - 1)
        phase = numpy.concatenate([[0.0], numpy.cumsum(numpy.asarray(rates)[slot[:-1]] * numpy.diff(time))])
        return {"time": time, "t0": 0.35 * (1 + numpy.sin(2 * numpy.pi * phase))}, starts, stop, 0.0, 0
    return simulate


def test_fit_frequencies_keep_the_order_of_the_codes_over_decks_side_by_side(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(loop.dcobench, "simulate", stub_simulate(calls))
    codes = [(2, 8, 32), (3, 8, 10), (4, 8, 99), (5, 8, 0), (6, 8, 50)]
    found = loop.fit_frequencies(codes, tmp_path, decks=2)
    assert sorted(calls) == [("deck0", codes[:3]), ("deck1", codes[3:])]
    assert found[2] is None
    for value, (band, _, fine) in zip(found, codes):
        if fine != 99:
            assert value == pytest.approx(4 + band / 2 + fine / 100, rel=2e-3)


def test_fit_frequencies_refuse_no_codes(tmp_path):
    with pytest.raises(ValueError):
        loop.fit_frequencies([], tmp_path)


# LOCK CODE INSIDE THE CARRY POINTS

def test_lock_fine_range_lies_inside_the_gears_carry_points():
    import pll
    from nenfold.model.pi_filter import Gear
    # The tracking gear carries up at 62 - 0.25 - 7 = 54.75 LSB and down below 1 + 0.25 + 7 = 8.25 LSB.
    assert loop.lock_fine_range(pll.TRACKING) == (9, 54)
    # Without the blend's headroom at 61.75 and 1.25; a carry point on a whole code leaves that code out at the top
    # and keeps it at the bottom.
    assert loop.lock_fine_range(Gear(1, 6)) == (2, 61)
    assert loop.lock_fine_range(Gear(4, 6)) == (2, 60)


def stub_fit(landing, base, calls):
    """Frequencies in GHz for fit_oscillator: band 5 lies nearest 5 GHz, the coarse ends put coarse 8 nearest, and
    5 GHz lies at fine landing of coarse base and 31 LSB further up for each coarse code below it. The fine LSB is
    1/256 GHz, so whole landings come out exact."""
    def frequencies(codes, folder):
        stage = Path(folder).name
        calls.append((stage, [coarse for _, coarse, _ in codes]))
        if stage == "bands":
            return [5.0 + (band - 5) * 0.5 for band, _, _ in codes]
        if stage == "coarse":
            return [4.6, 5.4]
        return [5.0 + (fine - landing - 31 * (base - coarse)) / 256 for _, coarse, fine in codes]
    return frequencies


@pytest.mark.parametrize("landing, coarse, fine", [(9.0, 8, 9), (54.0, 8, 54), (8.9, 7, 40), (54.9, 9, 24)])
def test_fit_moves_the_coarse_code_for_a_lock_code_past_a_carry_point(monkeypatch, tmp_path, landing, coarse, fine):
    import pll
    calls = []
    monkeypatch.setattr(loop, "fit_frequencies", stub_fit(landing, 8, calls))
    found = loop.fit_oscillator(tmp_path, pll.TRACKING)
    assert (found["band"], found["coarse"], found["fine"]) == (5, coarse, fine)
    assert found["lsb_hz"] == pytest.approx(1e9 / 256, rel=1e-9)
    tried = [codes[0] for stage, codes in calls if stage.startswith("fine")]
    assert tried == ([8] if coarse == 8 else [8, coarse])


@pytest.mark.parametrize("landing, coarse", [(8.9, 1), (54.9, 14)])
def test_fit_fails_when_the_coarse_code_cannot_move(monkeypatch, tmp_path, landing, coarse):
    import pll
    monkeypatch.setattr(loop, "fit_frequencies", stub_fit(landing, coarse, []))
    monkeypatch.setattr(loop, "coarse_estimate", lambda *values: coarse)
    with pytest.raises(loop.BenchError):
        loop.fit_oscillator(tmp_path, pll.TRACKING)


# PERIOD WINDOWS

def test_a_cycles_period_window_starts_where_its_edges_codes_reach_the_ring():
    edges = numpy.array([1.0e-9, 4.2e-9, 7.4e-9])
    cnt = numpy.array([0.6e-9, 1.24e-9, 2.04e-9, 2.84e-9, 3.64e-9, 4.44e-9, 5.24e-9, 6.04e-9, 6.84e-9, 7.64e-9,
                       8.44e-9])
    marks = loop.applied_marks(edges, cnt, 63e-12)
    assert marks == pytest.approx([2.04e-9 + 63e-12, 5.24e-9 + 63e-12, 8.44e-9 + 63e-12], abs=1e-18)
    # the second cnt edge after each reference edge, never the first or the third
    assert marks[1] - edges[1] == pytest.approx(1.04e-9 + 63e-12)


def test_a_cycle_without_two_cnt_edges_after_it_fails():
    with pytest.raises(loop.BenchError):
        loop.applied_marks(numpy.array([1.0e-9, 4.2e-9]), numpy.array([1.24e-9, 2.04e-9, 4.44e-9]), 63e-12)
    with pytest.raises(loop.BenchError):
        loop.applied_marks(numpy.array([1.0e-9]), numpy.array([]), 63e-12)



# STEP RUN AGAINST THE MODEL

def step_responses(**changes):
    """The step run's reference pattern from the bench's planned state in a synthetic limit cycle, on the bench's
    gears: the unchanged model, and one with the change (latency or hysteresis)."""
    import copy
    import dataclasses
    import pll_loop
    import pll_settings
    from nenfold.model import figures as model_figures
    from nenfold.model.loop import Gears
    figures, _ = study.at_fraction(model_figures.synthetic(lsb=0.00055), 16, 0.5625)
    trace, pattern, entry, _ = study.limit_cycle_states(figures, 16, pll_settings.GEARS, pll_settings.CROSSING,
                                                        PERIOD, 0.0, 0.3e-12)
    threshold = pll_loop.detector(flat(0.0))
    planned = pll_loop.plans(trace, entry, pattern, threshold, 4e-12)["step"]
    state = pll_loop.planned_state(trace, planned)
    planned = pll_loop.place_step(figures, state, PERIOD, planned, threshold)
    gears, other = pll_settings.GEARS, figures
    if "latency" in changes:
        tracking = dataclasses.replace(gears.tracking, latency=changes["latency"])
        gears = Gears(gears.acquisition, tracking, gears.acquisition_cycles, gears.shift_cycles)
    if "hysteresis" in changes:
        other = copy.copy(figures)
        other.saff = dict(figures.saff, hysteresis=changes["hysteresis"])
    span = loop.STEP_CYCLES + 1
    base = pll_loop.model_run(figures, state, PERIOD, planned["cycles"] + 1, planned["offsets"])
    changed = pll_loop.model_run(other, state, PERIOD, planned["cycles"] + 1, planned["offsets"], gears=gears)
    return base.phase_errors[:span], changed.phase_errors[:span], base, planned["offsets"][loop.STEP_CYCLE]


def test_step_run_passes_back_through_the_lock_point_with_reversals():
    import pll_loop
    from nenfold.model import step
    errors, _, trace, size = step_responses()
    assert size < 0
    assert errors[loop.STEP_CYCLE] == pytest.approx(loop.STEP_PAST, abs=1e-16)
    assert step.passes_back(errors, loop.STEP_CYCLE)
    decisions = pll_loop.fb_decisions(trace)[loop.STEP_CYCLE - 1:loop.STEP_CYCLES]
    assert numpy.count_nonzero(decisions[1:] != decisions[:-1]) >= 2


@pytest.mark.parametrize("change", [{"latency": 1}, {"hysteresis": 3e-12}])
def test_model_error_sees_one_more_cycle_of_latency_or_hysteresis(change):
    from nenfold.model import step
    import pll_loop
    base, changed, trace, size = step_responses(**change)
    end = step.return_cycle(pll_loop.fb_decisions(trace)[:loop.STEP_CYCLES], loop.STEP_CYCLE)
    assert end is not None and end <= loop.STEP_CYCLES
    assert step.response_error_pct(changed, base, loop.STEP_CYCLE, end) > 20
    assert step.response_error_pct(base, changed, loop.STEP_CYCLE, end) > 20
    assert step.response_error_pct(base, base, loop.STEP_CYCLE, end) == 0
