import threading
import time

import pytest

from nenfold import spice


def test_pool_never_holds_more_runs_than_slots(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "SLOTS", 2)
    monkeypatch.setattr(spice, "SLOT_FOLDER", tmp_path)
    monkeypatch.setattr(spice, "SLOT_POLL", 0.01)
    lock = threading.Lock()
    running = []
    most = []

    def work():
        with spice.slot() as index:
            with lock:
                running.append(index)
                most.append(len(running))
            time.sleep(0.05)
            with lock:
                running.remove(index)

    threads = [threading.Thread(target=work) for _ in range(6)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert max(most) == 2
    assert len(most) == 6


def test_slot_is_released_after_an_error(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "SLOTS", 1)
    monkeypatch.setattr(spice, "SLOT_FOLDER", tmp_path)
    try:
        with spice.slot():
            raise RuntimeError("run failed")
    except RuntimeError:
        pass
    with spice.slot() as index:
        assert index == 0


def test_time_points_read_and_missing():
    assert spice.time_points("Transient timepoints = 4990\n", "log") == 4990
    try:
        spice.time_points("no such line\n", "log")
    except spice.SimulationError:
        return
    raise AssertionError("a log with no time points must fail")


def test_urgent_waiter_goes_first(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "SLOTS", 1)
    monkeypatch.setattr(spice, "SLOT_FOLDER", tmp_path)
    monkeypatch.setattr(spice, "SLOT_POLL", 0.01)
    order = []
    holder_in = threading.Event()
    release = threading.Event()

    def holder():
        with spice.slot(5):
            holder_in.set()
            release.wait()

    def waiter(priority, name):
        with spice.slot(priority):
            order.append(name)

    first = threading.Thread(target=holder)
    first.start()
    holder_in.wait()
    threads = [threading.Thread(target=waiter, args=(9, "late")), threading.Thread(target=waiter, args=(1, "urgent"))]
    for thread in threads:
        thread.start()
    time.sleep(0.1)
    release.set()
    for thread in [first, *threads]:
        thread.join()
    assert order == ["urgent", "late"]


def test_dead_waiter_does_not_block(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "SLOTS", 1)
    monkeypatch.setattr(spice, "SLOT_FOLDER", tmp_path)
    queue = tmp_path / "queue"
    queue.mkdir()
    (queue / "0-999999999-1-1").touch()
    with spice.slot(5) as index:
        assert index == 0
    assert not (queue / "0-999999999-1-1").exists()


# RUN ACCOUNTS

RC_DECK = "* rc\nV1 a 0 pulse(0 1 0 1n 1n 5n 10n)\nR1 a b 1k\nC1 b 0 1p\n.control\ntran 10p 20n\nrusage tranpoints\n.endc\n.end\n"


def accounts_since(count):
    return spice.accounts()[count:]


def test_every_run_is_counted_with_its_points(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "SLOT_FOLDER", tmp_path / "slots")
    before, points = len(spice.accounts()), spice.total_points()
    log = spice.run(RC_DECK, tmp_path, "rc")
    with pytest.raises(spice.SimulationError):
        spice.run(RC_DECK.replace("R1 a b 1k", "X1 a b nosuch"), tmp_path, "bad")
    rc, bad = accounts_since(before)
    assert rc.points == spice.time_points(log, "rc") > 2000 and not rc.failed
    assert rc.path == tmp_path / "rc" and rc.cpu_s >= 0 and rc.wall_s > 0
    assert bad.points == 0 and bad.failed
    assert spice.total_points() - points == rc.points
    assert [line.split()[0] for line in spice.account_table(tmp_path)[-2:]] == ["rc", "bad"]
    assert spice.account_table(tmp_path)[-1].endswith("failed")


def test_logged_points_of_a_failed_transient():
    assert spice._logged_points("Transient timepoints = 2817\n") == 2817
    assert spice._logged_points("Transient timepoints = 12\nTransient timepoints = 40\n") == 40
    assert spice._logged_points("doAnalyses: TRAN:  Timestep too small\n") == 0


def test_stopped_runs_are_killed_and_refused_until_resumed(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "SLOT_FOLDER", tmp_path / "slots")
    long_deck = RC_DECK.replace("tran 10p 20n", "tran 10p 1")
    failures = []

    def long_run():
        try:
            spice.run(long_deck, tmp_path, "long")
        except spice.SimulationError as error:
            failures.append(str(error))

    thread = threading.Thread(target=long_run)
    thread.start()
    time.sleep(1.0)
    began = time.time()
    spice.stop_runs()
    thread.join(timeout=30)
    assert not thread.is_alive() and time.time() - began < 30
    assert failures and "long" in failures[0]
    with pytest.raises(spice.SimulationError, match="stopped its runs"):
        spice.run(RC_DECK, tmp_path, "refused")
    spice.resume_runs()
    assert spice.time_points(spice.run(RC_DECK, tmp_path, "after"), "after") > 2000
