import sys
import threading
import time
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import crossings  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

FAKE = """
import sys
sys.path.insert(0, {root!r})
from nenfold import spice
mode = sys.argv[1]
folder = spice.run_folder("fake")
header = spice.header() if mode != "wrong_header" else spice.header().replace(".temp", ".temp 25\\n* ")
(folder / "run.sp").write_text("* fake bench\\n" + header + ".end\\n")
print("alpha = 1.5")
if mode != "missing":
    print("beta = 2")
if mode == "garbled":
    print("beta = nan")
sys.exit(3 if mode == "crash" else 0)
"""


# ENVIRONMENT

def test_slow_cold_crossing_moves_only_the_temperature():
    found = crossings.environment("ss_cold", {"SIGNOFF_HEADER": "/tmp/header.spice", "SIGNOFF_TEMP": "125", "PATH": "x"})
    assert found["CORNER"] == "ss"
    assert float(found["SIGNOFF_TEMP"]) == -40
    assert float(found["SIGNOFF_VDD"]) == 0.665
    assert float(found["SIGNOFF_RSCALE"]) == 1.2 and float(found["SIGNOFF_CSCALE"]) == 1.2
    assert "SIGNOFF_HEADER" not in found
    assert found["SIGNOFF_DIR"].endswith("crossings/ss_cold")
    assert found["PATH"] == "x"


def test_fast_hot_and_passive_crossings():
    hot = crossings.environment("ff_hot", {})
    assert (hot["CORNER"], float(hot["SIGNOFF_VDD"]), float(hot["SIGNOFF_TEMP"])) == ("ff", 0.665, 125)
    assert float(hot["SIGNOFF_CSCALE"]) == 0.8
    light = crossings.environment("ss_rc_low", {})
    assert (light["CORNER"], float(light["SIGNOFF_TEMP"]), float(light["SIGNOFF_RSCALE"])) == ("ss", 125, 0.8)
    heavy = crossings.environment("ff_rc_high", {})
    assert (heavy["CORNER"], float(heavy["SIGNOFF_VDD"]), float(heavy["SIGNOFF_CSCALE"])) == ("ff", 0.735, 1.2)


# FIGURES

def test_figures_read():
    lines = ["run folder: build/x\n", "f_low_ghz = 1.134\n", "# a note = 3 words\n", "latch_start_ok = 1\n"]
    assert crossings.parse_figures(lines) == {"f_low_ghz": 1.134, "latch_start_ok": 1.0}


@pytest.mark.parametrize("lines", [["f_low_ghz = 1.1x"], ["f_low_ghz = nan"], ["f_low_ghz = 1.1", "f_low_ghz = 1.2"]])
def test_garbled_figures_fail(lines):
    with pytest.raises(crossings.GarbledOutput):
        crossings.parse_figures(lines)


# DECK HEADERS

def test_header_of_the_crossing_passes_and_a_wrong_one_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    corner, values = crossings.values_at("ss_cold")
    for key, value in crossings.environment("ss_cold", {}).items():
        monkeypatch.setenv(key, value)
    text = crossings.spice.header(seed=2)
    assert crossings.header_errors(text, "ss", values) == []
    assert any(".temp" in error for error in crossings.header_errors(text.replace(".temp -40", ".temp 125"), "ss", values))
    assert any("cscale" in error for error in crossings.header_errors(text.replace(".param cscale=1.2\n", ""), "ss", values))
    assert any("7nm_FF" in error for error in crossings.header_errors(text, "ff", values))


# RUNS

@pytest.fixture
def fake_bench(tmp_path, monkeypatch):
    script = tmp_path / "fake.py"
    script.write_text(FAKE.format(root=str(ROOT)))
    monkeypatch.setattr(crossings, "RUNS", tmp_path / "runs")

    def bench(mode):
        monkeypatch.setitem(crossings.BENCHES, "fake", crossings.Bench((str(script), mode), "fake", 1, ("alpha", "beta")))
        return crossings.run_job("ss_cold", "fake", echo=lambda line: None)
    return bench


def test_a_clean_run_is_kept_with_its_figures(fake_bench):
    record = fake_bench("clean")
    assert record["status"] == "ran", record["problems"]
    assert record["figures"] == {"alpha": 1.5, "beta": 2.0}
    assert record["cpu_s"] >= 0 and record["decks"] == 1


@pytest.mark.parametrize("mode, problem", [("crash", "exit code 3"), ("missing", "missing figures: beta"),
                                           ("garbled", "garbled"), ("wrong_header", ".temp")])
def test_a_failing_run_fails(fake_bench, mode, problem):
    record = fake_bench(mode)
    assert record["status"] == "failed"
    assert any(problem in text for text in record["problems"])


def test_main_fails_when_a_bench_fails(fake_bench, monkeypatch):
    fake_bench("clean")
    monkeypatch.setitem(crossings.BENCHES, "fake", crossings.Bench((crossings.BENCHES["fake"].command[0], "missing"),
                                                                   "fake", 1, ("alpha", "beta"), ("ss_cold",)))
    assert crossings.main(["--bench", "fake", "--crossing", "ss_cold"]) == 1


# SCHEDULE

def test_schedule_holds_the_slot_limit_and_one_bench_a_crossing():
    lock = threading.Lock()
    running = []
    worst = {"runs": 0, "same_crossing": False}

    def runner(crossing, bench):
        with lock:
            running.append((crossing, bench))
            worst["runs"] = max(worst["runs"], sum(crossings.BENCHES[name].runs for _, name in running))
            worst["same_crossing"] |= len({name for name, _ in running}) < len(running)
        time.sleep(0.02)
        with lock:
            running.remove((crossing, bench))
        return {"crossing": crossing, "bench": bench, "status": "ran", "problems": [], "cpu_s": 0}

    jobs = crossings.jobs_for(list(crossings.CROSSINGS), list(crossings.BENCHES))
    records = crossings.schedule(jobs, runner, echo=lambda line: None)
    assert len(records) == len(jobs)
    assert worst["runs"] <= crossings.SLOTS
    assert not worst["same_crossing"]


def test_a_crashing_runner_is_a_failed_job():
    def runner(crossing, bench):
        raise RuntimeError("no such file")

    records = crossings.schedule([("ss_cold", "saff")], runner, echo=lambda line: None)
    assert records[0]["status"] == "failed"


def test_model_runs_only_at_the_slow_and_fast_crossings():
    jobs = crossings.jobs_for(list(crossings.CROSSINGS), ["model"])
    assert jobs == [("ss_cold", "model"), ("ff_hot", "model")]


def test_a_corner_name_moves_nothing():
    corner, values = crossings.values_at("ff")
    assert corner == "ff" and values["temp"] == -40 and values["vdd"] == 0.735 and values["rscale"] == 0.8
    assert crossings.jobs_for(["tt"], ["model"]) == [("tt", "model")]
