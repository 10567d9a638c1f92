import numpy
import pytest

from nenfold import dcobench, measure

PERIODS = (190.0e-12, 189.9e-12)
SWITCHES = numpy.array([1.0, 1.76, 2.52, 3.28]) * 1e-9
CODES = [0, 1, 0, 1, 0]
SETTLE = 0.3e-9
STEP = 0.02e-12


def ring_edges(periods, switches, codes, kicks, stop, drift=0.0, start=0.0):
    """Rising edges of a ring whose period follows each slot's code at once, with each change's kick added to every
    later edge and the period drifting by drift (s/s) about the middle of the run."""
    time = numpy.arange(start, stop, STEP)
    period = numpy.asarray(periods)[numpy.asarray(codes)[numpy.searchsorted(switches, time)]]
    period = period + drift * (time - (start + stop) / 2)
    rate = 1 / period
    phase = numpy.concatenate(([0.0], numpy.cumsum(0.5 * (rate[1:] + rate[:-1]) * STEP)))
    for switch, kick, code in zip(switches, kicks, codes[1:]):
        phase -= (time > switch) * kick / periods[code]
    found = numpy.flatnonzero(numpy.floor(phase[1:]) > numpy.floor(phase[:-1]))
    fraction = (numpy.floor(phase[found + 1]) - phase[found]) / (phase[found + 1] - phase[found])
    return time[found] + fraction * STEP


def windows(switches, first, last):
    starts = [first] + [switch + SETTLE for switch in switches]
    return list(zip(starts, list(switches) + [last]))


# KNOWN KICKS

@pytest.mark.parametrize("up, down", [(3e-12, -2e-12), (-2e-12, 3e-12), (0.5e-12, 0.2e-12)])
def test_kicks_of_each_sign_come_back(up, down):
    kicks = [up, down, up, down]
    edges = ring_edges(PERIODS, SWITCHES, CODES, kicks, 4.2e-9)
    found, periods, residual = measure.slot_kicks(edges, windows(SWITCHES, 0.2e-9, 4.1e-9), SWITCHES, CODES)
    assert found == pytest.approx(kicks, abs=0.01e-12)
    assert periods == pytest.approx(PERIODS, rel=1e-6)
    assert residual < 0.01e-12


def test_a_change_of_period_alone_is_no_kick():
    edges = ring_edges((190e-12, 180e-12), SWITCHES, CODES, [0.0] * 4, 4.2e-9)
    found, _, _ = measure.slot_kicks(edges, windows(SWITCHES, 0.2e-9, 4.1e-9), SWITCHES, CODES)
    assert found == pytest.approx([0.0] * 4, abs=0.01e-12)


def test_slow_drift_of_both_periods_is_fitted_out():
    kicks = [4e-12, -1e-12, 4e-12, -1e-12]
    edges = ring_edges(PERIODS, SWITCHES, CODES, kicks, 4.2e-9, drift=3e-5)
    found, _, _ = measure.slot_kicks(edges, windows(SWITCHES, 0.2e-9, 4.1e-9), SWITCHES, CODES)
    assert found == pytest.approx(kicks, abs=0.01e-12)


def test_edges_inside_the_settling_span_are_not_used():
    kicks = [2e-12, 1e-12, 2e-12, 1e-12]
    edges = ring_edges(PERIODS, SWITCHES, CODES, kicks, 4.2e-9)
    disturbed = edges.copy()
    for switch in SWITCHES:
        inside = (edges > switch) & (edges < switch + SETTLE)
        disturbed[inside] += 7e-12
    found, _, _ = measure.slot_kicks(disturbed, windows(SWITCHES, 0.2e-9, 4.1e-9), SWITCHES, CODES)
    assert found == pytest.approx(kicks, abs=0.01e-12)


# LARGEST KICK

@pytest.mark.parametrize("values, largest", [((3e-12, -5e-12, 0.4e-12, -0.1e-12), 5e-12),
                                             ((-5e-12, 3e-12, -0.1e-12, 0.4e-12), 5e-12),
                                             ((0.1e-12, 0.2e-12, -0.9e-12, 0.7e-12), 0.9e-12),
                                             ((0.2e-12, 0.1e-12, 0.7e-12, -0.9e-12), 0.9e-12)])
def test_largest_kick_in_either_order(values, largest):
    names = ["coarse_to_new", "coarse_to_old", "fine_up", "fine_down"]
    assert dcobench.largest_kick(dict(zip(names, values))) == pytest.approx(largest)
    assert dcobench.largest_kick(dict(zip(names[::-1], values[::-1]))) == pytest.approx(largest)


@pytest.mark.parametrize("components", [{"coarse_to_new": 1e-12, "coarse_to_old": 1e-12, "fine_up": 1e-12},
                                        {"coarse_to_new": 1e-12, "coarse_to_old": 1e-12, "fine_up": 1e-12,
                                         "fine_down": float("nan")},
                                        {"coarse_to_new": 1e-12, "coarse_to_old": "1", "fine_up": 1e-12,
                                         "fine_down": 1e-12},
                                        {"coarse_to_new": True, "coarse_to_old": 1e-12, "fine_up": 1e-12,
                                         "fine_down": 1e-12},
                                        [1e-12] * 4])
def test_largest_kick_refuses_garbled_components(components):
    with pytest.raises(ValueError):
        dcobench.largest_kick(components)


# BAD INPUT

def good_case():
    edges = ring_edges(PERIODS, SWITCHES, CODES, [1e-12] * 4, 4.2e-9)
    return edges, windows(SWITCHES, 0.2e-9, 4.1e-9), list(SWITCHES), list(CODES)


def test_a_missing_edge_fails():
    edges, spans, switches, codes = good_case()
    with pytest.raises(ValueError):
        measure.slot_kicks(numpy.delete(edges, 12), spans, switches, codes)


@pytest.mark.parametrize("change", ["nan edge", "descending", "empty window", "switch inside window", "one code",
                                    "code two", "short switches", "two slots", "text"])
def test_garbled_input_fails(change):
    edges, spans, switches, codes = good_case()
    if change == "nan edge":
        edges[5] = numpy.nan
    elif change == "descending":
        edges = edges[::-1]
    elif change == "empty window":
        spans[2] = (switches[1] + SETTLE, switches[1] + SETTLE + 1e-12)
    elif change == "switch inside window":
        switches[1] = spans[2][0] + 50e-12
    elif change == "one code":
        codes = [0] * 5
    elif change == "code two":
        codes[2] = 2
    elif change == "short switches":
        switches = switches[:-1]
    elif change == "two slots":
        spans, switches, codes = spans[:2], switches[:1], codes[:2]
    elif change == "text":
        spans = "windows"
    with pytest.raises(ValueError):
        measure.slot_kicks(edges, spans, switches, codes)


# THE KICK DECK'S WAVEFORM

def kick_wave(kicks, vdd=0.7):
    """A waveform of the kick deck with a ring that kicks by kicks[direction] at each change, f5 and every other
    changing line crossing 15 ps after the code source and c3 25 ps after, and a constant code buffer current."""
    codes, slots = dcobench.kick_plan(5, 6, lambda code: 5.2e9)
    starts, stop = dcobench.schedule(codes, slots)
    size = dcobench.KICK_CHANGES + 1
    periods = {codes[0]: 190e-12, codes[1]: 189.9e-12, codes[size]: 195.7e-12, codes[size + 1]: 195.62e-12}
    names = [name for pair in dcobench.KICK_DIRECTIONS for name in pair]
    change_kicks = []
    for number in range(1, len(codes)):
        if number == size:
            change_kicks.append(0.0)
        else:
            pair, place = divmod(number, size)
            change_kicks.append(kicks[names[2 * pair + (0 if place % 2 == 1 else 1)]])
    switches = numpy.asarray(starts[1:]) + 15e-12
    code_list = list(periods)
    index = [code_list.index(code) for code in codes]
    edges = ring_edges([periods[code] for code in code_list], switches, index, change_kicks, stop + 0.5e-9,
                       start=0.5e-9)
    time = numpy.arange(0.0, stop, 0.25e-12)
    phase = numpy.interp(time, edges, numpy.arange(edges.size), left=-1, right=edges.size)
    wave = {"time": time, "t0": vdd / 2 * (1 + numpy.clip(8 * numpy.sin(2 * numpy.pi * phase), -1, 1)),
            "i(vcode)": numpy.full(time.size, -1e-6)}
    wave["t0"][time < edges[0] - 100e-12] = 0.0
    for line in set(dcobench.KICK_LINES["coarse"] + dcobench.KICK_LINES["fine"]):
        delay = 25e-12 if line == "c3" else 15e-12
        level = numpy.zeros(time.size)
        for number, start in enumerate(starts[1:], 1):
            level[time > start + delay] = number % 2
        wave[line] = vdd * level
    return wave, starts, stop


def test_kick_deck_waveform_gives_each_direction_its_own_kick():
    kicks = {"coarse_to_new": 4e-12, "coarse_to_old": -1.5e-12, "fine_up": 0.5e-12, "fine_down": -0.2e-12}
    wave, starts, stop = kick_wave(kicks)
    figures = dcobench.kick_figures(wave, starts, stop, 0.7)
    assert dcobench.kick_components(figures) == pytest.approx(kicks, abs=0.02e-12)
    assert figures["coarse_line_spread"] == pytest.approx(10e-12, abs=0.5e-12)
    assert figures["fine_line_spread"] == pytest.approx(0.0, abs=0.5e-12)
    assert figures["quiescent_a"] == pytest.approx(1e-6, rel=1e-4)
    assert figures["coarse_energy"] == pytest.approx(0.0, abs=1e-18)


def test_kick_deck_waveform_without_the_f5_line_fails():
    wave, starts, stop = kick_wave({"coarse_to_new": 1e-12, "coarse_to_old": 1e-12, "fine_up": 0.0,
                                    "fine_down": 0.0})
    del wave["f5"]
    with pytest.raises(KeyError):
        dcobench.kick_figures(wave, starts, stop, 0.7)


def test_kick_deck_with_a_slot_missing_fails():
    wave, starts, stop = kick_wave({"coarse_to_new": 1e-12, "coarse_to_old": 1e-12, "fine_up": 0.0,
                                    "fine_down": 0.0})
    with pytest.raises(ValueError):
        dcobench.kick_figures(wave, starts[:-1], stop, 0.7)
