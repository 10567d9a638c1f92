import threading
import time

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
