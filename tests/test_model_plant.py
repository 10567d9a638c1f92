import numpy
import pytest

from nenfold.model import figures as block_figures
from nenfold.model.loop import Crossing, Gears, Loop, State
from nenfold.model.pi_filter import Gear
from nenfold.model.plant import Plant, PlantNoise, Reference
from nenfold.model.study import at_fraction, limit_cycle_entry

PERIOD = 3.2e-9


def synthetic(**options):
    return block_figures.synthetic(**options)


# OSCILLATOR PHASE

def test_constant_frequency_gives_the_known_phase_ramp():
    figures = synthetic()
    frequency = figures.dco.frequency(5, 8, 20)
    plant = Plant(figures, 16, Reference(PERIOD), start_time=1e-9, start_phase=0.25, record=True)
    end = 1e-9 + 40 * PERIOD
    moment = 1e-9
    while moment < end:
        moment = plant.advance(5, 8, 20, end).time
    assert plant.phase == pytest.approx(0.25 + frequency * 40 * PERIOD, rel=1e-12)
    edges = plant.edge_times()
    expected = 1e-9 + (numpy.arange(1, edges.size + 1) - 0.25) / frequency
    assert numpy.max(numpy.abs(edges - expected)) < 1e-18


def test_a_ring_running_slow_by_a_drift_lags_by_its_share():
    figures = synthetic()
    frequency = figures.dco.frequency(5, 8, 20)
    end = 40 * PERIOD
    for excess in (2e-4, -5e-4):
        plant = Plant(figures, 16, Reference(PERIOD), start_time=0.0, start_phase=0.0, drift=lambda moment: excess)
        moment = 0.0
        while moment < end:
            moment = plant.advance(5, 8, 20, end).time
        assert plant.phase == pytest.approx(frequency * end * (1 - excess), rel=1e-12)
    halfway = Plant(figures, 16, Reference(PERIOD), 0.0, 0.0, drift=lambda moment: 1e-3 if moment < end / 2 else 0.0)
    moment = 0.0
    while moment < end:
        moment = halfway.advance(5, 8, 20, end).time
    assert halfway.phase == pytest.approx(frequency * end * (1 - 0.5e-3), rel=1e-5)


def test_fb_comes_every_n_edges_after_its_delay():
    figures = synthetic(fb_delay=47e-12)
    frequency = figures.dco.frequency(5, 8, 20)
    plant = Plant(figures, 13, Reference(PERIOD), start_time=0.0, start_phase=0.5)
    fb = []
    moment = 0.0
    while moment < 20 * PERIOD:
        slot = plant.advance(5, 8, 20, 20 * PERIOD)
        moment = slot.time
        fb += [time for time, _ in slot.fb]
    expected = (13 * numpy.arange(1, len(fb) + 1) - 0.5) / frequency + 47e-12
    assert len(fb) > 10
    assert numpy.max(numpy.abs(numpy.array(fb) - expected)) < 1e-18


def test_cnt_edges_stop_the_slot_at_their_own_delay():
    figures = synthetic()
    frequency = figures.dco.frequency(5, 8, 20)
    plant = Plant(figures, 16, Reference(PERIOD), start_time=0.0, start_phase=0.0)
    stops = []
    while len(stops) < 8:
        slot = plant.advance(5, 8, 20, 10 * PERIOD)
        assert slot.reason == "cnt"
        stops.append(slot.time)
    expected = (numpy.array([3, 7, 11, 15, 19, 23, 27, 31])) / frequency + 40e-12
    assert numpy.max(numpy.abs(numpy.array(stops) - expected)) < 1e-18


# DETECTOR AND RETIME

@pytest.mark.parametrize("lateness, decision", [(10e-12, 1), (-10e-12, 0)])
def test_decision_is_read_on_the_next_rising_edge_and_not_before(lateness, decision):
    figures = synthetic()
    frequency = figures.dco.frequency(5, 8, 20)
    first_fb = 16 / frequency + figures.divider(16).fb_delay
    reference = Reference(PERIOD, start=first_fb - lateness)
    plant = Plant(figures, 16, reference, start_time=0.0, start_phase=0.0)
    plant.decisions.append((0.0, 1 - decision))
    while plant.time < reference.rise(1) + 1e-12:
        plant.advance(5, 8, 20, reference.rise(1) + 1e-12)
    assert plant.up_at(reference.rise(0) + 200e-12) == 1 - decision
    assert plant.up_at(reference.rise(1)) == decision


# NOISE

def test_white_timing_noise_accumulates_as_c_white_t_over_2():
    figures = synthetic()
    c_white = 1e-17
    frequency = figures.dco.frequency(5, 8, 20)
    plant = Plant(figures, 16, Reference(PERIOD), 0.0, 0.0, noise=PlantNoise(c_white=c_white), seed=3)
    moments = numpy.arange(1, 4001) * PERIOD
    errors = []
    for moment in moments:
        while plant.time < moment:
            plant.advance(5, 8, 20, moment)
        errors.append(moment - plant.phase / frequency)
    increments = numpy.diff(errors)
    assert numpy.var(increments) == pytest.approx(c_white * PERIOD / 2, rel=0.1)


# LIMIT CYCLE

def test_proportional_only_loop_gives_the_known_limit_cycle():
    # One LSB a cycle moves the fb edge by delta = T lsb / f. With the code changing one cycle after its decision,
    # e[k+1] = e[k] - delta d[k-1], and from e = delta/2 the loop settles into +++--- with errors of +-delta/2 and
    # +-3 delta/2: a period of 6 cycles and 3 delta peak to peak.
    figures, state = at_fraction(synthetic(code_delay=1e-12), 16, 0.0, whole=20)
    gears = Gears(Gear(4, None), Gear(4, None), 1)
    band, coarse, whole = state.band, state.coarse, int(state.integral)
    lock = figures.dco.frequency(band, coarse, whole)
    delta = PERIOD * figures.dco.lsb(band, coarse, whole) / lock
    start = State(band, coarse, float(whole), 0, delta / 2, up=1)
    loop = Loop(figures, 16, gears, Crossing(clock="ref"), period=16 / lock)
    trace = loop.track(start, 60)
    errors = trace.phase_errors[12:]
    decisions = trace.decisions[12:]
    assert numpy.ptp(errors) == pytest.approx(3 * delta, rel=0.03)
    pattern = decisions[:6]
    assert sorted(pattern) == [-1, -1, -1, 1, 1, 1]
    assert decisions == (pattern * 10)[:len(decisions)]
    assert sorted(numpy.round(numpy.unique(numpy.round(errors / delta * 2)) / 2, 1)) == [-1.5, -0.5, 0.5, 1.5]


def test_fine_code_moves_one_reference_cycle_after_the_decision():
    figures, state = at_fraction(synthetic(code_delay=1e-12), 16, 0.0, whole=20)
    gears = Gears(Gear(4, None), Gear(4, None), 1)
    whole = int(state.integral)
    loop = Loop(figures, 16, gears, Crossing(first_use=1, setup=0.0))
    trace = loop.track(State(state.band, state.coarse, float(whole), 0, 30e-12, up=0), 6)
    # Edge 0 reads the preset decision (down); fb at edge 0 is late, so edge 1 reads up, and the code in force at
    # edge 2 carries it.
    assert trace.decisions[:3] == [-1, 1, 1]
    assert trace.fine[1] == whole - 1
    assert trace.fine[2] == whole + 1


def test_a_logic_bench_can_close_the_loop_through_the_slot_api():
    # A proportional-only logic of one LSB, written against the API alone: codes change a code delay after each
    # rising reference edge, and the fb edge settles into a limit cycle of a few LSB steps about the reference.
    figures, state = at_fraction(synthetic(), 16, 0.0, whole=20)
    band, coarse, whole = state.band, state.coarse, int(state.integral)
    first_fb = (16 - 0.3) / figures.dco.frequency(band, coarse, whole) + figures.divider(16).fb_delay
    reference = Reference(PERIOD, start=first_fb - 5e-12)
    plant = Plant(figures, 16, reference, start_time=0.0, start_phase=0.3)
    fine, pending, cycle, errors = whole, None, 0, []
    while cycle < 200:
        rise = reference.rise(cycle)
        until = rise if pending is None else min(rise, pending[0])
        slot = plant.advance(band, coarse, fine, until)
        errors += [moment - reference.rise(reference.cycle_before(moment + PERIOD / 2)) for moment, _ in slot.fb]
        if slot.reason == "cnt":
            continue
        if pending is not None and slot.time == pending[0]:
            fine, pending = pending[1], None
            continue
        step = 1 if plant.up_at(rise) else -1
        pending = (rise + figures.code_delay, whole + step)
        cycle += 1
    delta = PERIOD * figures.dco.lsb(band, coarse, whole) / figures.dco.frequency(band, coarse, whole)
    tail = numpy.array(errors[-60:])
    assert numpy.ptp(tail) == pytest.approx(3 * delta, rel=0.05)
    assert abs(numpy.mean(tail)) < 2 * delta


def test_step_response_from_a_state_jumps_by_the_step_and_recovers():
    from nenfold.model import step, study
    figures, state = at_fraction(synthetic(), 16, 0.25, whole=20)
    gears = Gears(Gear(40, 3, 2), Gear(1, 5, 2), 288)
    errors = study.step_response(figures, 16, gears, state, PERIOD, Crossing(3), 16e-12, before=8, after=60)
    assert errors.size == 68
    assert numpy.max(numpy.abs(errors[:8])) < 4e-12
    assert errors[8] - errors[7] == pytest.approx(-16e-12, abs=2e-12)
    figures_of_step = step.step_figures(errors[8:], PERIOD, 16e-12)
    assert 10 * PERIOD < figures_of_step["time_to_zero"] < 30 * PERIOD
    assert figures_of_step["settling_time"] < 50 * PERIOD
    assert step.model_error_pct(errors[8:], errors[8:], PERIOD, 16e-12) == 0.0


def test_a_cold_start_locks_on_the_edge_after_the_first_window_of_the_tracking_gear():
    # Band and coarse searches end on edge 32 + 7 x 68 = 508, the filter runs from 509, and the tracking gear from
    # 509 + 160 + 4 x 16 with the shift or 509 + 160 without. A clean plant passes the first lock window.
    figures = synthetic()
    for shift, tracking in ((16, 733), (0, 669)):
        gears = Gears(Gear(48, 1, latency=1), Gear(1, 6), 160, shift)
        trace = Loop(figures, 16, gears, Crossing(), seed=3).cold_start(0.4, 3)
        assert trace.search["band"] == 5 and trace.search["coarse"] == 8
        assert trace.lock_cycle == tracking + 64


# DETECTOR ACROSS A REFERENCE STEP

def test_saff_reads_ref_low_before_a_stepped_rise():
    from nenfold.model.saff import Saff
    saff = Saff(0.0, 0.0, 1e-12, 40e-12, 50e-12)
    period = 3.2e-9
    # The reference rose at 0 and, moved 16 ps later, rises next at period + 16 ps: an fb edge 11.5 ps before that
    # rise finds ref low (fb early), though it comes 4.5 ps after one whole period.
    assert saff.decide(period + 4.5e-12, 0.0, period) == 0
    assert saff.decide(period / 2 - 1e-12, 0.0, period) == 1
    assert saff.decide(period / 2 + 1e-12, 0.0, period) == 0
    with pytest.raises(ValueError):
        saff.decide(-1e-12, 0.0, period)


def test_model_step_response_turns_one_cycle_after_the_step():
    from nenfold.model import figures as model_figures, study
    from nenfold.model.loop import Crossing, Gears, State
    from nenfold.model.pi_filter import Gear
    figures = model_figures.synthetic(lsb=0.00055)
    scaled, state = study.at_fraction(figures, 16, 0.25)
    gears = Gears(Gear(48, 1, latency=1), Gear(1, 6), 0)
    start = State(state.band, state.coarse, state.integral, 0, 5e-12, 1)
    errors = study.step_response(scaled, 16, gears, start, 3.2e-9, Crossing(), 16e-12, 2, 8)
    # fb 5 ps late, then the reference 16 ps later from cycle 2: the decision on cycle 2 (fb early) is read on
    # edge 3 and turns the proportional term in cycle 3, so the error at edge 4 is already smaller than at edge 3.
    assert errors[2] < -10e-12
    assert errors[4] > errors[3]


# DETECTOR HYSTERESIS

def test_saff_threshold_follows_the_last_decision_in_either_order():
    from nenfold.model.saff import Saff
    period = 3.2e-9
    # Flips at +1 ps from the early side and -1 ps from the late side. fb 0.5 ps before the rise at one period keeps
    # a down decision down and an up decision up; 1.5 ps before it, or 1.5 ps after, every history agrees.
    saff = Saff(0.0, 2e-12, 1e-12, 40e-12, 50e-12)
    assert saff.threshold == pytest.approx(1e-12)
    assert saff.decide(period - 0.5e-12, 0.0, period) == 0
    assert saff.decide(period + 1.5e-12, period, period) == 1
    assert saff.threshold == pytest.approx(-1e-12)
    assert saff.decide(period - 0.5e-12, period, period) == 1
    assert saff.decide(period - 1.5e-12, 0.0, period) == 0
    assert saff.threshold == pytest.approx(1e-12)
    saff.last = 1
    assert saff.decide(period - 0.5e-12, period, period) == 1
    saff.last = 0
    assert saff.decide(period - 0.5e-12, 0.0, period) == 0


@pytest.mark.parametrize("last", [2, -1, None, True, 0.5])
def test_saff_refuses_a_garbled_last_decision(last):
    from nenfold.model.saff import Saff
    with pytest.raises(ValueError):
        Saff(0.0, 1e-12, 1e-12, 40e-12, 50e-12, last=last)


@pytest.mark.parametrize("up, decision", [(0, -1), (1, 1)])
def test_track_starts_the_detector_memory_from_the_state(up, decision):
    # With flips at +2 ps and -2 ps, fb about 1 ps early at edge 0 is read on edge 1 as the state's own decision.
    figures, state = at_fraction(synthetic(hysteresis=4e-12), 16, 0.5)
    trace = Loop(figures, 16, Gears(Gear(1, 6), Gear(1, 6), 0), Crossing()).track(
        State(state.band, state.coarse, state.integral, 0, -0.5e-12, up=up), 4)
    assert -2e-12 < trace.phase_errors[0] < 0
    assert trace.decisions[1] == decision


def test_hysteresis_lengthens_the_proportional_limit_cycle_by_four_cycles_a_grid_step():
    # As in the limit cycle without hysteresis above, but each half of the pattern runs on past its flip until the
    # error passes the threshold of the last decision: 3 more grid points of delta for each delta of the half
    # hysteresis past delta / 2, so 6, 10 and 14 cycles and 3, 5 and 7 delta peak to peak.
    figures, state = at_fraction(synthetic(code_delay=1e-12), 16, 0.0, whole=20)
    band, coarse, whole = state.band, state.coarse, int(state.integral)
    lock = figures.dco.frequency(band, coarse, whole)
    delta = PERIOD * figures.dco.lsb(band, coarse, whole) / lock
    for hysteresis, pattern, peak in ((0.0, 6, 3), (1.25, 10, 5), (3.25, 14, 7)):
        held, _ = at_fraction(synthetic(code_delay=1e-12, hysteresis=hysteresis * delta), 16, 0.0, whole=20)
        loop = Loop(held, 16, Gears(Gear(4, None), Gear(4, None), 1), Crossing(clock="ref"), period=16 / lock)
        trace = loop.track(State(band, coarse, float(whole), 0, delta / 2, up=1), 200)
        _, found = limit_cycle_entry(trace.phase_errors, trace.decisions, 1e-15)
        assert found == pattern
        assert numpy.ptp(trace.phase_errors[100:]) == pytest.approx(peak * delta, rel=0.03)


def test_hysteresis_lengthens_the_tracking_gears_limit_cycle():
    # The tracking gear at a lock-code fraction of 7/16, on the RTL's crossing: 8, 12, 16 and 20 cycles for 0, 1, 2
    # and 3 ps.
    gears = Gears(Gear(48, 1, latency=1), Gear(1, 6), 0)
    found = []
    for hysteresis in (0.0, 1e-12, 2e-12, 3e-12):
        figures, state = at_fraction(synthetic(hysteresis=hysteresis), 16, 7 / 16)
        trace = Loop(figures, 16, gears, Crossing(first_use=2)).track(state, 400)
        found.append(limit_cycle_entry(trace.phase_errors, trace.decisions, 0.05e-12)[1])
    assert found == [8, 12, 16, 20]


# REFERENCE PATTERNS AND STATES IN THE LIMIT CYCLE

def test_reference_offsets_move_only_their_own_cycles():
    reference = Reference(PERIOD, 1e-9, 16e-12, 3, offsets=[-4e-12, 4e-12])
    assert [reference.rise(k) - 1e-9 - k * PERIOD for k in range(5)] == pytest.approx(
        [-4e-12, 4e-12, 0.0, 16e-12, 16e-12], abs=1e-20)
    assert reference.cycle_before(1e-9 - 5e-12) == -1 and reference.cycle_before(1e-9 - 3e-12) == 0
    with pytest.raises(ValueError):
        Reference(PERIOD, offsets=[PERIOD / 3])


def test_alternating_reference_reverses_every_decision():
    from nenfold.model import study
    figures, state = at_fraction(synthetic(lsb=0.00055), 16, 0.25)
    gears = Gears(Gear(48, 1, latency=1), Gear(1, 6), 0)
    # From fb on the reference, the reference 4 ps earlier on even cycles and 4 ps later on odd ones.
    offsets = [(-1) ** (k + 1) * 4e-12 for k in range(12)]
    start = State(state.band, state.coarse, state.integral, 0, -offsets[0], 0)
    trace = study.run_from(figures, 16, gears, Crossing(), start, PERIOD, 12, offsets=offsets)
    decisions = numpy.asarray(trace.decisions[1:])
    assert numpy.all(decisions[1:] != decisions[:-1])


def test_edge_state_starts_a_run_on_the_limit_cycle_it_came_from():
    from nenfold.model import study
    figures, _ = at_fraction(synthetic(lsb=0.00055), 16, 0.5625)
    gears = Gears(Gear(48, 1, latency=1), Gear(1, 6), 0)
    trace, pattern, entry, exact = study.limit_cycle_states(figures, 16, gears, Crossing(), PERIOD, 0.0, 0.3e-12)
    assert exact and pattern == 8
    for cycle in (entry + 3, entry + 5):
        state = study.state_at(trace, cycle)
        assert state.accumulator == trace.starts[cycle][3] and state.phase_error == trace.phase_errors[cycle]
        again = study.run_from(figures, 16, gears, Crossing(),
                               study.edge_state(figures, 16, gears, Crossing(), state, PERIOD), PERIOD, 20)
        assert again.phase_errors == pytest.approx(trace.phase_errors[cycle:cycle + 20], abs=1e-16)
        assert again.decisions == trace.decisions[cycle:cycle + 20]
        assert [start[3] for start in again.starts] == [start[3] for start in trace.starts[cycle:cycle + 20]]
        # Taken as it stands, the state misses: its accumulator is applied a divider period before edge 0.
        plain = study.run_from(figures, 16, gears, Crossing(), state, PERIOD, 20)
        assert plain.starts[0][3] != state.accumulator or plain.phase_errors[0] != state.phase_error


def test_local_pattern_is_the_longest_swing():
    from nenfold.model import study
    assert study.local_pattern([1, 1, -1, -1, -1, -1, 1, 1, 1, 1, -1, -1, -1, 1, 1, 1, -1]) == 8
    assert study.local_pattern([-1, 1, 1, 1, -1, -1, -1, 1, 1, 1, 1, 1, -1]) == 10
    with pytest.raises(ValueError):
        study.local_pattern([1, 1, 1, -1, -1])


# SLOT KICKS

def test_a_kick_moves_every_later_edge_by_its_delay():
    figures = synthetic()
    runs = []
    for kick in (0.0, 1.5e-12, -0.5e-12):
        plant = Plant(figures, 16, Reference(PERIOD), start_time=0.0, start_phase=0.0, record=True)
        while plant.time < 2e-9:
            plant.advance(5, 8, 20, 2e-9)
        plant.kick(kick)
        while plant.time < 4e-9:
            plant.advance(5, 8, 20, 4e-9)
        runs.append(plant.edge_times())
    late = runs[0] > 2e-9 + 2e-12
    assert numpy.all(runs[1][late] - runs[0][late] == pytest.approx(1.5e-12, abs=1e-18))
    assert numpy.all(runs[2][late] - runs[0][late] == pytest.approx(-0.5e-12, abs=1e-18))
    assert numpy.array_equal(runs[1][runs[0] < 2e-9], runs[0][runs[0] < 2e-9])


def test_each_slot_change_takes_its_own_kick():
    figures = synthetic()
    figures.slot_kick = block_figures.slot_kicks({"coarse_to_new": 1e-12, "coarse_to_old": -2e-12,
                                                  "fine_up": 3e-13, "fine_down": -4e-13})
    loop = Loop(figures, 16, Gears(Gear(48, 1, latency=1), Gear(1, 6, ramp=9), 0))
    loop.slot_codes = None
    assert loop._kick(8, 23) == 0.0
    found = []
    for before, after in (((7, 55), (8, 23)), ((8, 23), (7, 55)), ((8, 31), (8, 32)), ((8, 32), (8, 31)),
                          ((8, 30), (8, 31)), ((8, 23), (8, 23))):
        loop.slot_codes = before
        found.append(loop._kick(*after))
    assert found == pytest.approx([1e-12, -2e-12, 3e-13, -4e-13, 3e-13 / 63, 0.0])
    # A boundary of kind k switches 2^(k + 1) coarse units with f5, so it takes 2^(k + 1) / 16 of the MSB's kick
    shares = []
    for before, after in (((0, 55), (1, 23)), ((2, 23), (1, 55)), ((3, 55), (4, 23)), ((12, 23), (11, 55)),
                          ((8, 15), (8, 16)), ((8, 16), (8, 15))):
        loop.slot_codes = before
        shares.append(loop._kick(*after))
    assert shares == pytest.approx([1e-12 / 8, -2e-12 / 4, 1e-12 / 2, -2e-12 / 2, 3e-13 * 31 / 63, -4e-13 * 31 / 63])


def test_slot_kicks_need_every_change():
    with pytest.raises(KeyError):
        block_figures.slot_kicks({"coarse_to_new": 1e-12, "coarse_to_old": 0.0, "fine_up": 0.0})
    with pytest.raises(ValueError):
        block_figures.slot_kicks({"coarse_to_new": "late", "coarse_to_old": 0.0, "fine_up": 0.0, "fine_down": 0.0})
