"""benches/cores.py: the machine-wide slots that every ngspice run takes (one a core)."""
import fcntl
import threading

import pytest

from benches import cores


@pytest.fixture
def slots(tmp_path, monkeypatch):
    monkeypatch.setenv("PLARX_SLOTS", str(tmp_path))
    monkeypatch.setenv("PLARX_CORES", "2")
    return tmp_path


def locked(path):
    """True when another open file description cannot take path's lock."""
    with open(path, "a") as f:
        try:
            fcntl.flock(f, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            return True
        fcntl.flock(f, fcntl.LOCK_UN)
        return False


def test_held_takes_slots_and_lets_them_go(slots):
    with cores.held() as n:
        assert n == 1
        assert [locked(slots / f"slot{k}") for k in range(2)] == [True, False]
        with cores.held() as m:            # a second taker (another thread or process) gets the other one
            assert m == 1
            assert locked(slots / "slot1")
    assert not locked(slots / "slot0") and not locked(slots / "slot1")
    assert not locked(slots / "door")


def test_more_than_the_machine_is_the_machine(slots):
    with cores.held(5) as n:
        assert n == 2
        assert locked(slots / "slot0") and locked(slots / "slot1")


def test_never_more_holders_than_cores(slots):
    inside, most, lock = [0], [0], threading.Lock()
    go = threading.Barrier(6)

    def work():
        go.wait()
        for _ in range(5):
            with cores.held():
                with lock:
                    inside[0] += 1
                    most[0] = max(most[0], inside[0])
                for _ in range(20000):   # some work while holding
                    pass
                with lock:
                    inside[0] -= 1

    threads = [threading.Thread(target=work) for _ in range(6)]
    for t in threads:
        t.start()
    for t in threads:
        t.join()
    assert 1 <= most[0] <= 2
    assert inside[0] == 0


def test_cores_follows_the_affinity_or_the_variable(monkeypatch):
    import os
    monkeypatch.delenv("PLARX_CORES", raising=False)
    assert cores.cores() == len(os.sched_getaffinity(0))
    monkeypatch.setenv("PLARX_CORES", "3")
    assert cores.cores() == 3
    for bad in ("0", "two", "-1"):
        monkeypatch.setenv("PLARX_CORES", bad)
        with pytest.raises(ValueError):
            cores.cores()
