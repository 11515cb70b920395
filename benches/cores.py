"""The machine's cores, shared by every simulation of a test run: at most one single-threaded ngspice a core.

`make test` lets signoff run as many benches at once as the machine has cores, and a bench may keep several
ngspice runs going side by side. Each run first takes a slot: one of CORES lock files in the slot folder, held
with flock for the run and let go by the kernel when the holder ends, however it ends. So the machine is full
whenever there is work and never holds more simulations than cores, on two cores as on eight.

    CORES  = $PLARX_CORES, or the cores this process may run on (nproc: taskset narrows it)
    folder = $PLARX_SLOTS (the Makefile exports build/slots of the project that runs the tests, so that
             signoff's copies for its planted faults share it), or build/slots of this tree

Under signoff (SIGNOFF_DIR set) a bench that imports this module prints, as it exits, the CPU minutes of its
own process and of every process it waited for (ngspice, the flow's tools): `bench_cpu_min = X`, which
benches/time_table.py adds up by bench and corner for the README's Time section.

A taker waits its turn at the door (one more lock file), then takes the free slots it needs one by one; none
waits for a slot while it holds another, so no two takers wait on each other.
"""
import atexit
import fcntl
import os
import resource
import time
from contextlib import contextmanager
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
POLL = 0.05   # s between looks at the slots while every one is held


def cores():
    """The number of slots: $PLARX_CORES, or the cores this process may run on."""
    given = os.environ.get("PLARX_CORES", "").strip()
    if given:
        if not given.isdigit() or int(given) < 1:
            raise ValueError(f"PLARX_CORES={given!r}: a whole number of cores, at least 1")
        return int(given)
    return len(os.sched_getaffinity(0))


def folder():
    path = Path(os.environ.get("PLARX_SLOTS") or ROOT / "build" / "slots")
    path.mkdir(parents=True, exist_ok=True)
    return path


@contextmanager
def held(count=1):
    """Hold `count` slots (at most all of them) for the body of the with-statement."""
    total = cores()
    count = max(1, min(count, total))
    where = folder()
    door = open(where / "door", "a")
    taken = []
    try:
        fcntl.flock(door, fcntl.LOCK_EX)
        try:
            while len(taken) < count:
                for k in range(total):
                    if len(taken) == count:
                        break
                    f = open(where / f"slot{k}", "a")
                    try:
                        fcntl.flock(f, fcntl.LOCK_EX | fcntl.LOCK_NB)
                    except BlockingIOError:
                        f.close()
                        continue
                    taken.append(f)
                if len(taken) < count:
                    time.sleep(POLL)
        finally:
            fcntl.flock(door, fcntl.LOCK_UN)
        yield len(taken)
    finally:
        for f in taken:
            f.close()
        door.close()


def cpu_minutes():
    """CPU minutes (user and system) of this process and of its children that have ended."""
    own, kids = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + kids.ru_utime + kids.ru_stime) / 60


def _print_cpu():
    print(f"bench_cpu_min = {cpu_minutes():.3f}   # this bench's process and its ngspice runs", flush=True)


if os.environ.get("SIGNOFF_DIR"):
    atexit.register(_print_cpu)
