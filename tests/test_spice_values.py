from pathlib import Path

import pytest

from nenfold import spice

CASES = Path(__file__).resolve().parent / "cases"


# NGSPICE LOG

def test_log_from_ngspice():
    found = spice.values((CASES / "pulse_run.log").read_text())
    assert found["ref_rise"] == pytest.approx(1.2e-9)
    assert found["sig_fall"] == pytest.approx(0.783333e-9)
    assert found["delay"] == pytest.approx(83.333e-12)


def test_failed_measures_are_absent():
    found = spice.values((CASES / "pulse_run.log").read_text())
    assert "never_high" not in found
    assert "late_edge" not in found


# SINGLE LINES

def test_normal_line():
    assert spice.values("tdelay              =  1.234500e-10\n") == {"tdelay": pytest.approx(1.2345e-10)}


def test_trig_targ_line_keeps_its_first_number():
    found = spice.values("delay               =  8.333300e-11 targ=  2.833330e-10 trig=  2.000000e-10\n")
    assert found == {"delay": pytest.approx(8.3333e-11)}


def test_printed_figures():
    found = spice.values("f_low_ghz = 3.95\nSpacing_Error_Deg = -0.5\nband_overlap_pct = 31\n")
    assert found == {"f_low_ghz": 3.95, "spacing_error_deg": -0.5, "band_overlap_pct": 31.0}


def test_last_value_of_a_name_wins():
    assert spice.values("period = 200e-12\nperiod = 201e-12\n") == {"period": pytest.approx(201e-12)}


def test_failed_measure_drops_an_earlier_value():
    log = ("tcross = 1.0e-09\n"
           "Error: measure  tcross  when(WHEN) : out of interval\n"
           " meas tran tcross when v(a)=0.35 rise=9 failed!\n")
    assert "tcross" not in spice.values(log)


def test_failed_deck_measure():
    log = " .meas tran tbad when v(a)=2 rise=1 failed!\ntgood = 2e-9\n"
    assert spice.values(log) == {"tgood": pytest.approx(2e-9)}


@pytest.mark.parametrize("line", ["rj_ps = nan", "rj_ps = inf", "rj_ps = ", "rj_ps = 1.5.2", "rj_ps = fast"])
def test_no_number_no_value(line):
    assert "rj_ps" not in spice.values(line + "\n")
