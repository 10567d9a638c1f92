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
    release = 2e-9
    fb = release + numpy.arange(1, 4) * 16 / frequency
    cnt = release + numpy.arange(1, 20) * 4 / frequency
    return {"release": release, "measured": {30: frequency}, "first_code": 30, "fb": fb, "cnt": cnt,
            "ref_delay": 40e-12}


def test_placed_rises_put_the_first_decision_before_the_fb_edge():
    found = alignment()
    rises, first = loop.placed_rises(found, 5e9, 5e-12, PERIOD, 3)
    assert rises[:5] == pytest.approx(loop.program_edges())
    fb = found["fb"][found["fb"] >= found["release"] + loop.TRACK_START][0]
    assert rises[first] + found["ref_delay"] == pytest.approx(fb - 5e-12, abs=1e-16)
    assert numpy.diff(rises[first - 1:]) == pytest.approx([PERIOD] * (len(rises) - first))


def test_placed_rises_scale_the_fb_edge_to_the_preset_frequency():
    found = alignment()
    slow, first = loop.placed_rises(found, 5e9 * (1 - 1e-3), 0.0, PERIOD, 1)
    fast, _ = loop.placed_rises(found, 5e9, 0.0, PERIOD, 1)
    fb = found["fb"][found["fb"] >= found["release"] + loop.TRACK_START][0]
    assert slow[first] - fast[first] == pytest.approx((fb - found["release"]) * 1e-3, rel=2e-3)


def test_placed_rises_step_the_later_edges():
    found = alignment()
    plain, first = loop.placed_rises(found, 5e9, 5e-12, PERIOD, 4)
    stepped, _ = loop.placed_rises(found, 5e9, 5e-12, PERIOD, 4, step_cycle=2, step=16e-12)
    shift = numpy.array(stepped) - numpy.array(plain)
    cycle0 = first + 1
    assert shift[:cycle0 + 2] == pytest.approx(0.0, abs=1e-18)
    assert shift[cycle0 + 2:] == pytest.approx(16e-12, abs=1e-18)


def test_predicted_cnt_edges_count_before_the_moment():
    found = alignment()
    assert loop.predicted_cnt_edges(found, 5e9, found["release"] + 10.5 * 4 / 5e9) == 10
    with pytest.raises(ValueError):
        loop.predicted_cnt_edges(found, 5e9, 1e-6)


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
