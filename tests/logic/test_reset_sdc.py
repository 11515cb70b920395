"""flow/constraint.sdc's reset section in OpenSTA on small hand-written sky130hd netlists with plarx_ctrl's
ports: rst_n may reach the four synchroniser flops' RESET_B only (through buffers), is a false path there,
and the synchronised reset is timed for recovery into the flops it clears."""
import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
SDC = ROOT / "flow" / "constraint.sdc"
LIB = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
       / "sky130_fd_sc_hd__ss_100C_1v60.lib")
SYNC = [r"\rst_ref_q[0]$_DFF_PN0_", r"\rst_ref_q[1]$_DFF_PN0_", r"\rst_fb_q[0]$_DFF_PN0_", r"\rst_fb_q[1]$_DFF_PN0_"]


def netlist(sync_reset=("rst_n",) * 4, data_reset="rst_ref", names=SYNC, buffered=False):
    """plarx_ctrl's ports around two synchronisers (ref_clk, fb_clk) and one ref_clk flop driving lock, its
    RESET_B on `data_reset`; sync_reset gives each synchroniser flop's RESET_B net."""
    clocks = ["ref_clk", "ref_clk", "fb_clk", "fb_clk"]
    d = ["one", "rst_ref_mid", "one", "rst_fb_mid"]
    q = ["rst_ref_mid", "rst_ref", "rst_fb_mid", "rst_fb"]
    flops = "\n".join(f"  sky130_fd_sc_hd__dfrtp_1 {names[k]} (.CLK({clocks[k]}), .D({d[k]}), .Q({q[k]}), "
                      f".RESET_B({sync_reset[k]}));" for k in range(4))
    buf = "  sky130_fd_sc_hd__buf_4 rst_buf (.A(rst_n), .X(rst_b));\n" if buffered else ""
    outs = "spi_miso band trim s en_bias en_ring en_cp pfd_rst div_rst_n vset_en vset lol err band_byp"
    return f"""module plarx_ctrl (ref_clk, rst_n, fb_clk, spi_sclk, spi_csn, spi_mosi, standby, lock, {outs.replace(' ', ', ')});
  input ref_clk, rst_n, fb_clk, spi_sclk, spi_csn, spi_mosi, standby;
  output lock, {outs.replace(' ', ', ')};
  wire one, rst_b, rst_ref_mid, rst_ref, rst_fb_mid, rst_fb;
  sky130_fd_sc_hd__conb_1 \\rst_ref_q[0]$_DFF_PN0__3  (.HI(one));
{buf}{flops}
  sky130_fd_sc_hd__dfrtp_1 lock_q (.CLK(ref_clk), .D(standby), .Q(lock), .RESET_B({data_reset}));
endmodule
"""


def run_sdc(tmp_path, text):
    """Reads `text` and the SDC in sta; (exit code, output)."""
    (tmp_path / "net.v").write_text(text)
    script = tmp_path / "run.tcl"
    script.write_text(f"""read_liberty {LIB}
read_verilog {tmp_path / 'net.v'}
link_design plarx_ctrl
if {{ [catch {{ source {SDC} }} msg] }} {{ puts "SDC_ERROR $msg"; exit 1 }}
puts "== from rst_n"
report_checks -from [get_ports rst_n] -format end
puts "== into lock_q"
report_checks -to [get_pins lock_q/RESET_B] -format end
exit 0
""")
    if not LIB.exists():
        pytest.fail(f"no Liberty file {LIB}")
    done = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr


def test_synchronisers_only(tmp_path):
    code, out = run_sdc(tmp_path, netlist())
    assert code == 0 and "SDC_ERROR" not in out, out
    _, from_rst_n, into_lock = out.split("== ")
    assert "No paths found." in from_rst_n, f"a path from rst_n is timed:\n{out}"
    assert "lock_q/RESET_B" in into_lock and "asynchronous" in into_lock, f"no recovery check into lock_q:\n{out}"


def test_through_a_buffer(tmp_path):
    code, out = run_sdc(tmp_path, netlist(sync_reset=("rst_b",) * 4, buffered=True))
    assert code == 0 and "SDC_ERROR" not in out, out


def test_rst_n_beyond_the_synchronisers_fails(tmp_path):
    code, out = run_sdc(tmp_path, netlist(data_reset="rst_n"))
    assert code != 0 and "rst_n reaches 5 pins" in out, out


def test_rst_n_into_another_flop_fails(tmp_path):
    code, out = run_sdc(tmp_path, netlist(sync_reset=("rst_n", "rst_n", "rst_n", "one"), data_reset="rst_n"))
    assert code != 0 and "rst_n reaches lock_q/RESET_B" in out, out


def test_synchronisers_missing_fails(tmp_path):
    code, out = run_sdc(tmp_path, netlist(names=["s0", "s1", "s2", "s3"]))
    assert code != 0 and "0 reset synchroniser flops" in out, out
