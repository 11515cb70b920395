"""The logic bench's reset case (ctrl_cases.reset_no_unknown: every output known through reset and for 200
cycles after it) on the flow's synthesised netlist, with the sky130hd cells' functional Verilog models.

    python3 tests/logic/reset_netlist.py [NETLIST]    prints reset_netlist_failures = N

flow/run.py runs it after synthesis and prints its figure, which signoff/plarx.toml's row reset_netlist
judges (the flow bench). NETLIST defaults to the flow's build/flow/.../1_2_yosys.v. Not a pytest module:
the netlist exists only once the flow has run, after pytest in `make test`.
"""
import os
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
TESTS = ROOT / "tests" / "logic"
CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
NETLIST = ROOT / "build" / "flow" / "results" / "sky130hd" / "plarx_ctrl" / "base" / "1_2_yosys.v"
CASE = "reset_no_unknown"


def run_reset(netlist, folder):
    """Runs the case on `netlist` in `folder`; the number of failures (0 or 1). No result is an error."""
    from cocotb_tools.runner import get_runner
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    runner = get_runner("icarus")
    # FUNCTIONAL: the cells' behaviour without specify blocks. UNIT_DELAY empty: the flops switch with no
    # delay, as the RTL's do, since the case reads every output 1 ps after time zero (a 1 ns unit delay
    # leaves them unknown there, docs/failures/flow-netlist-reset-unit-delay.md)
    runner.build(sources=[CELLS / "primitives.v", CELLS / "sky130_fd_sc_hd.v", Path(netlist)],
                 hdl_toplevel="plarx_ctrl", build_dir=folder / "sim", always=True,
                 defines={"FUNCTIONAL": 1, "UNIT_DELAY": ""}, build_args=["-g2012"],
                 timescale=("1ns", "1ps"), log_file=folder / "build.log")
    xml = folder / "results.xml"
    xml.unlink(missing_ok=True)
    sys.path[:0] = [str(TESTS), str(ROOT)]
    runner.test(test_module="ctrl_cases", hdl_toplevel="plarx_ctrl", build_dir=folder / "sim", test_dir=folder,
                testcase=[CASE], results_xml=str(xml), timescale=("1ns", "1ps"), log_file=folder / "cocotb.log",
                seed=1)
    if not xml.exists():
        raise RuntimeError(f"no results from cocotb; see {folder / 'cocotb.log'}")
    cases = [c for c in ET.parse(xml).getroot().iter("testcase") if c.get("name") == CASE]
    if not cases:
        raise RuntimeError(f"{xml}: no result for {CASE}")
    return int(any(child.tag in ("failure", "error") for child in cases[0]))


if __name__ == "__main__":
    path = Path(sys.argv[1]) if len(sys.argv) > 1 else NETLIST
    try:
        print(f"reset_netlist_failures = {run_reset(path, ROOT / 'build' / 'run' / 'logic' / 'reset_netlist')}")
    except (OSError, RuntimeError, ET.ParseError) as e:
        sys.exit(f"reset_netlist: the case could not run: {e}")
