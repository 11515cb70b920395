#!/usr/bin/env python3
"""plarx_ctrl through the stock OpenROAD flow on sky130hd (flow/config.mk), then its figures.

    python3 flow/run.py              synthesis, the reset test on the netlist, place, route, final report

Runs make -C $FLOW_HOME with WORK_HOME = build/flow (variant "base"), every tool on one thread
(NUM_CORES = 1), the detailed router's seed fixed (OR_SEED in config.mk). Prints one figure a line:
setup_slack_ns, hold_slack_ns (worst of the slow and fast corners, 5 % derate in the SDC), drc_errors,
area_um2, power_mw, reset_netlist_failures, flow_cpu_min. Exits non-zero when a step fails or a figure
cannot be read.
"""
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches import cores  # noqa: E402
CONFIG = ROOT / "flow" / "config.mk"
WORK = ROOT / "build" / "flow"
VARIANT = "base"
PART = Path("sky130hd") / "plarx_ctrl" / VARIANT


def make(env, *targets):
    log = WORK / f"make_{'_'.join(targets)}.log"
    cmd = ["make", "-C", env["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}",
           f"FLOW_VARIANT={VARIANT}", "NUM_CORES=1", *targets]
    with open(log, "w") as f, cores.held():   # one core (NUM_CORES = 1), machine-wide (benches/cores.py)
        done = subprocess.run(cmd, env=env, stdout=f, stderr=subprocess.STDOUT)
    if done.returncode:
        tail = log.read_text().splitlines()[-15:]
        sys.exit("flow: make {} failed (see {}):\n{}".format(" ".join(targets), log, "\n".join(tail)))


def figures(path):
    """{name: float} from figures.tcl's file; a missing file or value is an error."""
    if not path.exists():
        sys.exit(f"flow: no figures in {path}")
    out = {}
    for line in path.read_text().splitlines():
        name, value = line.split()
        out[name] = float(value)
        if not math.isfinite(out[name]):          # no path timed: never a pass
            sys.exit(f"flow: {name} = {value} in {path}")
    for name in ("setup_slow", "setup_fast", "hold_slow", "hold_fast", "power_slow_w", "area_um2"):
        if name not in out:
            sys.exit(f"flow: {name} missing from {path}")
    return out


def drc_errors(report, log):
    """Violations in the detailed router's report (empty when clean, so a missing one is an error), checked
    against the count of the router's last iteration in its log."""
    if not report.exists() or not log.exists():
        sys.exit(f"flow: no detailed-route DRC report {report} or log {log}")
    listed = len(re.findall(r"^\s*violation type:", report.read_text(), re.M))
    counts = re.findall(r"Number of violations = (\d+)", log.read_text())
    if not counts or int(counts[-1]) != listed:
        sys.exit(f"flow: {report} lists {listed} violations, the router's log says {counts[-1:] or 'nothing'}")
    return listed


def main():
    env = dict(os.environ, TMPDIR="/tmp", TERM=os.environ.get("TERM") or "dumb")
    env.setdefault("FLOW_HOME", "/opt/orfs/flow")
    env.setdefault("PDK_ROOT", "/opt/pdk")
    WORK.mkdir(parents=True, exist_ok=True)
    for kind in ("logs", "objects", "reports", "results"):      # a fresh run every time
        shutil.rmtree(WORK / kind / PART, ignore_errors=True)

    make(env, "synth")
    results = WORK / "results" / PART
    netlist = next((p for p in (results / "1_2_yosys.v", results / "1_synth.v") if p.exists()), None)
    if netlist is None:
        sys.exit(f"flow: no synthesised netlist in {results}")
    sys.path.insert(0, str(ROOT / "tests" / "logic"))
    from reset_netlist import run_reset
    failures = run_reset(netlist, WORK / "reset_netlist")

    make(env, "finish")
    fig = figures(WORK / "reports" / PART / "plarx_figures.txt")
    drc = drc_errors(WORK / "reports" / PART / "5_route_drc.rpt", WORK / "logs" / PART / "5_2_route.log")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)

    print(f"setup_slack_ns = {min(fig['setup_slow'], fig['setup_fast']):.4f}")
    print(f"hold_slack_ns = {min(fig['hold_slow'], fig['hold_fast']):.4f}")
    print(f"drc_errors = {drc}")
    print(f"area_um2 = {fig['area_um2']:.1f}")   # standard cells but fillers and well taps
    print("# power at the slow corner (ss_100C_1v60), OpenSTA's default activity: inputs 0.1 toggles a clock")
    print("# period, ref_clk at 50 MHz and fb_clk at its 167 MHz bound")
    print(f"power_mw = {fig['power_slow_w'] * 1e3:.4f}")
    print(f"reset_netlist_failures = {failures}")
    print(f"flow_cpu_min = {(used.ru_utime + used.ru_stime) / 60:.2f}")


if __name__ == "__main__":
    main()
