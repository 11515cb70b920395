"""rtl/plarx_ctrl.sv's reset synchronisers in Icarus: tests/logic/reset_sync_cases.py's cases, each a known
edge count (the logic acts from the third reference edge after rst_n's release, the fb counter from the
third fb edge)."""
import sys
from pathlib import Path

import pytest

from benches import logic

ROOT = Path(__file__).resolve().parents[2]
CASES = ["release_on_third_ref_edge", "fb_counter_on_third_fb_edge"]


def test_reset_synchronisers():
    from cocotb_tools.runner import get_runner
    folder = ROOT / "build" / "run" / "tests" / "reset_sync"
    folder.mkdir(parents=True, exist_ok=True)
    runner = get_runner("icarus")
    runner.build(sources=[logic.RTL], hdl_toplevel="plarx_ctrl", build_dir=folder / "sim", always=True,
                 build_args=["-g2012"], timescale=("1ns", "1ps"), log_file=folder / "build.log")
    xml = folder / "results.xml"
    xml.unlink(missing_ok=True)
    sys.path[:0] = [str(logic.TESTS), str(ROOT)]
    # under pytest the runner exits on a failed case: the results file names it
    try:
        runner.test(test_module="reset_sync_cases", hdl_toplevel="plarx_ctrl", build_dir=folder / "sim",
                    test_dir=folder, testcase=CASES, results_xml=str(xml), timescale=("1ns", "1ps"),
                    log_file=folder / "cocotb.log", seed=1)
    except SystemExit:
        pass
    if not xml.exists():
        pytest.fail(f"no results from cocotb; see {folder / 'cocotb.log'}")
    failed = [name for name, passed in logic.results(xml, CASES).items() if not passed]
    assert not failed, f"failed: {', '.join(failed)} (see {folder / 'cocotb.log'})"
