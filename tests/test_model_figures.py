import json

import numpy
import pytest

from nenfold.model.figures import Figures
from nenfold.model.study import dj_grid
from nenfold.model.loop import Gears
from nenfold.model.pi_filter import Gear


def raw_measurements():
    """Block measurements in the form the model bench saves them, for an oscillator near 5 GHz in band 5."""
    table = []
    for coarse in range(16):
        base = 5e9 * (1 + 0.015 * (coarse - 8) - 0.016)
        table += [[5, coarse, 0, base], [5, coarse, 63, base + 5e9 * 0.0005 * 63]]
    table += [[5, 8, 31, 5e9 * (1 - 0.016) + 5e9 * 0.0005 * 30.6], [5, 8, 32, 5e9 * (1 - 0.016) + 5e9 * 0.0005 * 32.4]]
    table += [[band, 8, 32, 5e9 * 1.18 ** (band - 5)] for band in range(8) if band != 5]
    phases = (numpy.arange(20) / 20).tolist()
    frozen_phases = (numpy.arange(16) / 16).tolist()
    ring = [{"n.xnode0.nmn1": [1e-24, 1e-20], "n.xnode0.nmp1": [2e-24, 3e-20]} for _ in frozen_phases]
    return {
        "dco": {"target_band": 5, "carry_coarse": 8, "table": table, "codebuf_delay": 20e-12,
                "isf": {"phases": phases, "delay_per_charge": (1e2 * numpy.sin(2 * numpy.pi * numpy.array(phases)) + 10).tolist(),
                        "supply_delay_per_charge": -5.0, "supply_decay": 0.5e-9, "period": 200e-12,
                        "frozen_phases": frozen_phases, "tap_delay": 8e-12},
                "ring_noise": ring, "supply_noise": {"white": 1e-23, "flicker": 1e-18}},
        "saff": {"offset": -0.2e-12, "hysteresis": 0.3e-12, "window": 1.7e-12, "clk_q": 40e-12, "retime_clk_q": 50e-12, "ref_edge": 15e-12},
        "divider": {str(ratio): {"fb_delay": 46e-12, "cnt_edges": [[index, 88e-12] for index in range(1, ratio, 4)][:ratio // 4]}
                    for ratio in (13, 14, 15, 16)},
    }


def figures_of(raw):
    return Figures.from_measurements(raw, "tt", 0.7, 25.0)


def test_measurements_give_the_figures():
    figures = figures_of(raw_measurements())
    assert figures.dco.frequency(5, 8, 0) == pytest.approx(5e9 * 0.984)
    assert figures.dco.carry_measured == pytest.approx(1.8)
    assert figures.code_delay == pytest.approx(70e-12)
    assert figures.divider(13).target == 192 and figures.divider(16).target == 256
    assert figures.noise.c_white > 0 and figures.noise.c_flicker > 0
    assert figures.dco.frequency(4, 8, 32) == pytest.approx(5e9 / 1.18, rel=1e-12)
    assert figures.dco.frequency(5, 8, 32) == pytest.approx(5e9 * 0.984 + 5e9 * 0.0005 * 32.4)


@pytest.mark.parametrize("path", [("dco", "table"), ("dco", "isf", "phases"), ("saff", "offset"), ("saff", "hysteresis"),
                                  ("divider", "16", "cnt_edges"), ("dco", "ring_noise"), ("dco", "codebuf_delay")])
def test_a_missing_block_figure_fails(path):
    raw = raw_measurements()
    place = raw
    for key in path[:-1]:
        place = place[key]
    del place[path[-1]]
    with pytest.raises(KeyError):
        figures_of(raw)


@pytest.mark.parametrize("path, value", [(("saff", "clk_q"), "fast"), (("saff", "offset"), float("nan")),
                                         (("saff", "hysteresis"), "none"),
                                         (("dco", "codebuf_delay"), -1e-12), (("divider", "13", "fb_delay"), None),
                                         (("dco", "target_band"), 9), (("dco", "isf", "supply_delay_per_charge"), "x")])
def test_a_garbled_block_figure_fails(path, value):
    raw = raw_measurements()
    place = raw
    for key in path[:-1]:
        place = place[key]
    place[path[-1]] = value
    with pytest.raises(ValueError):
        figures_of(raw)


def test_a_table_without_a_code_it_needs_fails():
    raw = raw_measurements()
    raw["dco"]["table"] = [row for row in raw["dco"]["table"] if row[:3] != [5, 3, 63]]
    with pytest.raises(KeyError):
        figures_of(raw)


def test_cnt_edges_of_the_wrong_count_fail():
    raw = raw_measurements()
    raw["divider"]["16"]["cnt_edges"] = raw["divider"]["16"]["cnt_edges"][:3]
    with pytest.raises(ValueError):
        figures_of(raw)


def test_saved_measurements_load(tmp_path):
    path = tmp_path / "blocks.json"
    path.write_text(json.dumps({"corner": "tt", "vdd": 0.7, "temperature": 25.0, "raw": raw_measurements()}))
    assert Figures.load(path).dco.band == 5
    data = json.loads(path.read_text())
    del data["raw"]
    path.write_text(json.dumps(data))
    with pytest.raises(KeyError):
        Figures.load(path)


# OSCILLATOR TABLE

def test_carry_step_and_fine_slopes():
    figures = figures_of(raw_measurements())
    dco = figures.dco
    lsb = 5e9 * 0.0005
    assert dco.frequency(5, 8, 32) - dco.frequency(5, 8, 31) == pytest.approx(1.8 * lsb)
    other = dco.frequency(5, 3, 32) - dco.frequency(5, 3, 31)
    assert other == pytest.approx(1.8 * lsb)
    slope = (dco.frequency(5, 3, 20) - dco.frequency(5, 3, 10)) / 10
    assert slope == pytest.approx((63 - 1.8) / 62 * lsb)
    forced = dco.with_carry(1.5)
    assert forced.frequency(5, 8, 32) - forced.frequency(5, 8, 31) == pytest.approx(1.5 * lsb)
    assert forced.frequency(5, 8, 63) == pytest.approx(dco.frequency(5, 8, 63))


def test_lock_code_is_fractional_and_nearest_mid_scale():
    dco = figures_of(raw_measurements()).dco
    band, coarse, fine = dco.lock_code(5e9)
    assert band == 5 and 16 < fine < 48
    assert dco.frequency(band, coarse, int(fine)) <= 5e9 <= dco.frequency(band, coarse, int(fine) + 1)


def test_a_falling_table_fails():
    raw = raw_measurements()
    for row in raw["dco"]["table"]:
        if row[:3] == [5, 4, 63]:
            row[3] = 4e9
    with pytest.raises(ValueError):
        figures_of(raw)


# GRID OF FRACTIONS

def test_dj_grid_names_the_worst_fraction_of_its_values():
    figures = figures_of(raw_measurements())
    worst, values = dj_grid(figures, 16, Gears(Gear(2, 3), Gear(1, 4), 100))
    assert sorted(values) == [k / 16 for k in range(16)]
    assert values[worst] == max(values.values())
    assert all(0 < value < 20e-12 for value in values.values())


def test_random_jitter_adds_its_sources_in_power():
    from nenfold.model import study
    from nenfold.model.loop import Crossing
    figures = figures_of(raw_measurements())
    gears = Gears(Gear(32, 2, 2), Gear(1, 4, 2), 288)
    errors = study.noisy_errors(figures, 16, gears, Crossing(), gears.tracking, cycles=1024)
    loop = study.linear_loop(figures, 16, gears.tracking, Crossing(), errors)
    assert loop.kp == 0.25 and loop.ki == 1 / 16
    rms, frequency, psd = study.random_jitter(figures, loop, 16)
    parts = sum(rms[name] ** 2 for name in ("ring", "supply", "detector", "clock"))
    assert rms["total"] == pytest.approx(numpy.sqrt(parts), rel=1e-6)
    assert 0 < rms["total"] < 10e-12
