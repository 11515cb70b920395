"""layout/ring_core.tcl: its device-size variables draw the schematic's devices (cells/ring_stage.sch), finger for
finger where the models' width bins follow the schematic's fingers, and the planted layout fault still applies."""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "ring_core.tcl"
SCH = ROOT / "cells" / "ring_stage.sch"


def tcl_sizes():
    """The script's `set NAME value` lines for numbers: {NAME: float}."""
    out = {}
    for m in re.finditer(r"^set (\w+) ([0-9.]+)\b", SCRIPT.read_text(), re.M):
        out[m.group(1)] = float(m.group(2))
    return out


def sch_devices():
    """{name: {W, L, nf, model}} of the schematic's transistors."""
    out = {}
    for m in re.finditer(r"^C \{sky130_fd_pr/(\w+)\.sym\} .*?\{(name=M\w+ [^}]*)\}", SCH.read_text(), re.M):
        p = dict(kv.split("=", 1) for kv in m.group(2).split())
        out[p["name"]] = {"W": float(p["W"]), "L": float(p["L"]), "nf": int(p["nf"]), "model": m.group(1)}
    return out


# device: (fingers variable or count, finger width variable, length variable, the kit cell's name in the script)
DRAWN = {
    "M1": ("PAIR_N", "PAIR_W", "PAIR_L", "sky130_fd_pr__nfet_01v8_lvt"),
    "M2": ("PAIR_N", "PAIR_W", "PAIR_L", "sky130_fd_pr__nfet_01v8_lvt"),
    "M5": ("M56_N", "LOAD_W", "LOAD_L", "sky130_fd_pr__pfet_01v8_lvt"),
    "M6": ("M56_N", "LOAD_W", "LOAD_L", "sky130_fd_pr__pfet_01v8_lvt"),
    "M3": ("M34_N", "LOAD_W", "LOAD_L", "sky130_fd_pr__pfet_01v8_lvt"),
    "M4": ("M34_N", "LOAD_W", "LOAD_L", "sky130_fd_pr__pfet_01v8_lvt"),
    "M7": ("M7_N", "M7_W", "M7_L", "sky130_fd_pr__nfet_01v8"),
    "M8": ("M8_N", "M8_W", "M8_L", "sky130_fd_pr__nfet_01v8"),
    "MH": ("MH_N", "MH_W", "MH_L", "sky130_fd_pr__pfet_01v8"),
}


def test_every_schematic_device_is_drawn_at_its_size():
    sizes, devs = tcl_sizes(), sch_devices()
    assert set(devs) == set(DRAWN), "a device of ring_stage.sch that the script does not draw, or the reverse"
    text = SCRIPT.read_text()
    for name, (n, w, l, kit) in DRAWN.items():
        d = devs[name]
        assert sizes[n] * sizes[w] == pytest.approx(d["W"]), f"{name}: {n} x {w} is not the schematic's W"
        assert sizes[l] == pytest.approx(d["L"]), f"{name}: {l} is not the schematic's L"
        assert kit == "sky130_fd_pr__" + d["model"] and re.search(rf"KIT {kit} w \${w} l \${l}\b", text), name


def test_multi_finger_devices_keep_the_schematic_finger():
    """The kit's models are binned by finger width: a tail must mirror its ring_bias diode finger for finger
    (docs/failures/ring-core-layout-tail-finger-width.md), and so must the header's fingers be the schematic's."""
    sizes, devs = tcl_sizes(), sch_devices()
    for name in ("M7", "M8", "MH"):
        n, w, _, _ = DRAWN[name]
        assert sizes[n] == devs[name]["nf"] and sizes[w] == pytest.approx(devs[name]["W"] / devs[name]["nf"]), name


def test_planted_fault_patch_applies_exactly():
    if not shutil.which("patch"):
        pytest.fail("patch is not installed")
    patch = ROOT / "tests" / "faults" / "layout_tap_on_wrong_node.patch"
    done = subprocess.run(["patch", "--dry-run", "-p1", "-d", str(ROOT), "-i", str(patch)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "fuzz" not in done.stdout, done.stdout   # its context lines are the script's own, not near ones
