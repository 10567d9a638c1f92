import importlib.util
import json
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent
SPEC = importlib.util.spec_from_file_location("crossing_sta", HERE / "crossing_sta.py")
crossing_sta = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(crossing_sta)


def report(folder, slacks, name="report.json"):
    checks = [{"slack": slack * 1e-12, "data_arrival_time": 100e-12, "required_time": (100 + slack) * 1e-12,
               "startpoint": f"a{index}/Q", "endpoint": f"b{index}/D"} for index, slack in enumerate(slacks)]
    path = Path(folder) / name
    path.write_text(json.dumps({"checks": checks}))
    return path


# REPORTS

@pytest.mark.parametrize("slacks", [(30.0, -20.0), (-20.0, 30.0)])
def test_the_least_slack_is_taken_in_either_order(tmp_path, slacks):
    found = crossing_sta.worst(report(tmp_path, slacks))
    assert found["slack"] == pytest.approx(-20.0)
    assert found["required"] - found["arrival"] == pytest.approx(-20.0)


def test_a_report_without_a_path_fails(tmp_path):
    with pytest.raises(crossing_sta.StaError):
        crossing_sta.worst(report(tmp_path, ()))


def test_a_garbled_or_missing_report_fails(tmp_path):
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"checks": [{"slack": 1e-12}]}')
    for path in (garbled, tmp_path / "missing.json"):
        with pytest.raises(crossing_sta.StaError):
            crossing_sta.worst(path)


def test_a_flop_is_named_by_its_register(tmp_path):
    netlist = tmp_path / "netlist.v"
    netlist.write_text("  DFFHQx4_ASAP7_75t_R \\chain_AO21x1_ASAP7_75t_R_Y_D (\n    .CLK(cnt),\n    .D(_01_),\n"
                       "    .Q(\\coarse_copy[0] )\n  );\n")
    outputs = crossing_sta.flop_outputs(netlist)
    assert crossing_sta.pin_name("slots/chain_AO21x1_ASAP7_75t_R_Y_D/D", outputs) == "slots/coarse_copy[0]"
    assert crossing_sta.pin_name("ratio[1]", outputs) == "ratio[1]"


def test_missing_liberty_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    with pytest.raises(crossing_sta.StaError):
        crossing_sta.liberty_files(tmp_path / "liberty")


# THE RTL AT SS

def test_the_crossing_and_the_count_clock_close_at_ss(tmp_path):
    results = crossing_sta.timing(crossing_sta.ROOT / "rtl" / "pi_filter.sv", tmp_path, windows=(242, 200))

    # the window moves the crossing's required time one for one
    assert results["crossing", "max", 242]["slack"] - results["crossing", "max", 200]["slack"] == pytest.approx(42, abs=0.2)
    for check in ("crossing", "count"):
        assert results[check, "max", 242]["slack"] > 0, results[check, "max", 242]
    for (check, delay, window), path in results.items():
        if delay == "min":
            assert path["slack"] > 0, (check, window, path)


def test_a_crossing_through_the_modulator_add_is_caught(tmp_path):
    # Deliberate test bug: the modulator reads the fraction across the crossing without its copy.
    source = tmp_path / "pi_filter.sv"
    text = (crossing_sta.ROOT / "rtl" / "pi_filter.sv").read_text()
    old = "assign accumulated_running  = {1'b0, accumulator} + {1'b0, fraction_copy};"
    assert text.count(old) == 1, "the planted bug no longer applies"
    source.write_text(text.replace(old, old.replace("fraction_copy", "fraction")))
    results = crossing_sta.timing(source, tmp_path / "run", windows=(242,))
    assert results["crossing", "max", 242]["slack"] < -100
