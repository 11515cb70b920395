#!/usr/bin/env python3
"""plarx_ctrl's sign-off bench: Verilator's lint, then every case of tests/logic/ctrl_cases.py in Icarus through
cocotb, closed around the edge model at tt. Prints `failures = K` and the name of each failing case.

    python3 benches/logic.py                  every case (under signoff: in $SIGNOFF_DIR)
    python3 benches/logic.py --case NAME ...  some cases; --strict exits 1 when one fails

Exits non-zero when the cases could not run: a missing tool, a failed build, or a case without a result.
"""
import argparse
import os
import subprocess
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches import cores  # noqa: E402

RTL = ROOT / "rtl" / "plarx_ctrl.sv"
TESTS = ROOT / "tests" / "logic"
CASES = ("reset_no_unknown", "n12_found", "n16_found", "out_of_band_err", "top_band_end", "slow_ring_loses_lock",
         "standby_held_until_lock", "n_written_while_locked", "wake_eight_phases", "fb_at_reference_edge",
         "band_bypass", "spi_n_out_of_range", "spi_frame_cut_short", "fb_absent_err", "ref_stops_while_locked")
LINT = "verilator_lint"


def lint(folder):
    """verilator --lint-only -Wall: True when clean."""
    done = subprocess.run(["verilator", "--lint-only", "-Wall", str(RTL)], cwd=folder, capture_output=True,
                          text=True)
    (folder / "lint.log").write_text(done.stdout + done.stderr)
    return done.returncode == 0


def results(xml, names):
    """{case: passed} from cocotb's results file; a case asked for and not in it is an error."""
    found = {}
    for case in ET.parse(xml).getroot().iter("testcase"):
        found[case.get("name")] = not any(child.tag in ("failure", "error") for child in case)
    missing = [n for n in names if n not in found]
    if missing:
        raise RuntimeError(f"{xml}: no result for {', '.join(missing)}")
    return {n: found[n] for n in names}


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--case", nargs="+", choices=CASES + (LINT,), default=list(CASES + (LINT,)))
    ap.add_argument("--strict", action="store_true", help="exit 1 when a case fails")
    args = ap.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "run" / "logic" / "bench"))
    folder.mkdir(parents=True, exist_ok=True)

    with cores.held():   # one core for the lint and the cases, machine-wide (benches/cores.py)
        outcome = cases(args, folder)
    failed = [n for n in args.case if not outcome[n]]
    for name in failed:
        print(f"failed: {name}")
    print(f"failures = {len(failed)}")
    if failed and args.strict:
        sys.exit(1)


def cases(args, folder):
    """{case: passed} for the lint and the cocotb cases asked for."""
    outcome = {}
    if LINT in args.case:
        outcome[LINT] = lint(folder)
    names = [n for n in args.case if n != LINT]
    if names:
        from cocotb_tools.runner import get_runner
        runner = get_runner("icarus")
        log = folder / "cocotb.log"
        runner.build(sources=[RTL], hdl_toplevel="plarx_ctrl", build_dir=folder / "sim", always=True,
                     build_args=["-g2012"], timescale=("1ns", "1ps"), log_file=folder / "build.log")
        xml = folder / "results.xml"
        xml.unlink(missing_ok=True)
        # the runner hands its own sys.path to the simulator's Python as PYTHONPATH
        sys.path[:0] = [str(TESTS), str(ROOT)]
        runner.test(test_module="ctrl_cases", hdl_toplevel="plarx_ctrl", build_dir=folder / "sim", test_dir=folder,
                    testcase=names, results_xml=str(xml), timescale=("1ns", "1ps"), log_file=log, seed=1)
        if not xml.exists():
            sys.exit(f"logic: no results from cocotb; see {log}")
        outcome.update(results(xml, names))
    return outcome


if __name__ == "__main__":
    try:
        main()
    except (OSError, RuntimeError, ET.ParseError, subprocess.SubprocessError) as e:
        sys.exit(f"logic: the cases could not run: {e}")
