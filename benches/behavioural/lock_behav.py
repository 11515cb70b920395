"""Run the behavioural loop deck and print its lock: lock_us, the final phase error and f_out.

    python3 benches/behavioural/lock_behav.py

Runs loop_behav.sp with ngspice (one process, one thread) in build/run/behav, reads its wrdata file
with benches/edges.py and prints `name = value` lines. No lock, a failed run or a missing file is a
failure (exit 1), never a number.
"""
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from benches.edges import NoLock, WrdataError, lock_from_file, read_wrdata, rising_edges  # noqa: E402

DECK = ROOT / "benches/behavioural/loop_behav.sp"
RUN = ROOT / "build/run/behav"
DATA = RUN / "loop_behav.dat"
N = 16  # the deck's divide ratio (s = 4)
VDD = 1.8


def fail(msg):
    print(f"lock_us = no lock  # {msg}")
    sys.exit(1)


def main():
    RUN.mkdir(parents=True, exist_ok=True)
    DATA.unlink(missing_ok=True)
    t0 = time.monotonic()
    with open(RUN / "loop_behav.log", "w") as log:
        rc = subprocess.run(["ngspice", "-b", str(DECK)], cwd=RUN, stdout=log, stderr=subprocess.STDOUT).returncode
    run_s = time.monotonic() - t0
    text = (RUN / "loop_behav.log").read_text(errors="replace")
    if rc != 0 or "error" in text.lower() or not DATA.exists():
        fail(f"ngspice exit {rc}; see {RUN / 'loop_behav.log'}")
    try:
        lock = lock_from_file(DATA, vdd=VDD)
        d = read_wrdata(DATA, columns=("fb_clk",))
    except (NoLock, WrdataError) as e:
        fail(str(e))
    t_fb = rising_edges(d["time"], d["fb_clk"], VDD / 2)
    tail = t_fb[-max(8, len(t_fb) // 5):]
    f_out = N / np.mean(np.diff(tail))
    print(f"lock_us = {lock.lock_s * 1e6:.3f}")
    print(f"final_phase_ps = {lock.final_s * 1e12:.2f}")
    print(f"final_spread_ps = {lock.spread_s * 1e12:.2f}")
    print(f"f_out_mhz = {f_out / 1e6:.3f}")
    print(f"run_s = {run_s:.1f}")


if __name__ == "__main__":
    main()
