#!/usr/bin/env python3
"""phase_buf's edge time under threshold mismatch, device by device: which device sets a phase's error.

    python3 benches/blocks/phase_buf_offset.py [--netlist build/netlist/phase_buf.spice] [--corner tt]

A copy of the cell takes a source in series with each device's gate (a gate shift dv is a threshold shift of
-dv for an nfet); one phase_buf, driven as phase_buf_tt.sp drives it (antiphase sines of the ring pair's swing
at 800 MHz) and loaded as a phase output (4 lanes, route, wire: 180 fF), its o1 tied to its nx (the cell alone,
not averaged with neighbours), runs once with every source at 0 and
once with each source at DV. The sensitivity of the output's rising edge (mean over CYCLES periods) to each
device's threshold, times that device's sigma from the kit's mismatch term, is its share:

    sigma_vth = A_vt / sqrt(l w mult) x g(l, w)   (kit: sw_mm_vth0_<model>; g: nfet_01v8's geometry factors)
    sigma_t   = sqrt(sum_i (dt_i / DV x sigma_vth_i)^2)

A spacing between two buffers then has sqrt(2) sigma_t from the buffers (without the averaging ring of
spice/phases.spice). The averaging resistor has no threshold and is left out.
"""
import argparse
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from benches.ngspice import SimError, run  # noqa: E402

DV = 5e-3          # gate shift: well inside the linear range (sigma is 4..15 mV), well above the time step's noise
F0, VCM, VA = 800e6, 1.29, 0.235
C_LOAD = 4 * 15e-15 + 100e-15 + 10e-15 + 10e-15   # lanes, route, wire (spice/phases.spice and the deck above)
SETTLE, CYCLES = 4, 6
# the kit's mismatch coefficients (models_global.spice) and nfet_01v8's geometry factors (models_fet.spice)
A_VT = {"nfet_01v8": 3.356e-3, "pfet_01v8": 5.856e-3, "nfet_01v8_lvt": 5.456e-3, "pfet_01v8_lvt": 10.89e-3,
        "pfet_01v8_hvt": 5.5e-3}


def sigma_vth(model, w, l, mult=1):
    """The kit's vth0 mismatch sigma (V) of one device; w, l in um."""
    name = model.replace("sky130_fd_pr__", "")
    if name not in A_VT:
        raise ValueError(f"no mismatch coefficient for {model}")
    s = A_VT[name] / math.sqrt(l * w * mult)
    if name == "nfet_01v8":
        s *= (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)
    return s


def devices(netlist):
    """[(name, model, w, l, mult)] of the X lines of the one .subckt in netlist (continuations joined)."""
    text = re.sub(r"\n\+", " ", netlist)
    out = []
    for line in text.splitlines():
        if not re.match(r"(?i)x\S+\s", line) or "sky130_fd_pr__res_" in line:
            continue   # a resistor has no threshold (its mismatch is not part of this deck)
        words = line.split()
        model = next((w for w in words if w.startswith("sky130_fd_pr__")), None)
        params = dict(re.findall(r"(?i)\b(w|l|mult)\s*=\s*([0-9.eE+-]+)\b", line))
        params = {k.lower(): float(v) for k, v in params.items()}
        if model is None or "w" not in params or "l" not in params:
            raise ValueError(f"not a kit device with w and l: {line[:80]}")
        out.append((words[0], model, params["w"], params["l"], params.get("mult", 1.0)))
    if not out:
        raise ValueError("no device in the netlist")
    return out


def with_gate_sources(netlist):
    """The netlist with a source vos_NAME (value {dv_NAME}) in series with each device's gate."""
    text = re.sub(r"\n\+", " ", netlist)
    out, names = [], []
    for line in text.splitlines():
        if re.match(r"(?i)x\S+\s", line) and "sky130_fd_pr__res_" not in line:
            words = line.split()
            name, gate = words[0].lower(), words[2]
            words[2] = f"g_{name}"
            out += [" ".join(words), f"vos_{name} g_{name} {gate} dc {{dv_{name}}}"]
            names.append(name)
        else:
            out.append(line)
    if not names:
        raise ValueError("no device in the netlist")
    params = ".param " + " ".join(f"dv_{n}=0" for n in names)
    return params + "\n" + "\n".join(out) + "\n", names


def deck(kit, cell, names, vdd):
    runs = ["set wr_singlescale"]
    meas = []
    for k, n in enumerate(["none"] + names):
        if n != "none":
            runs.append(f"alterparam dv_{n}={DV}")
            runs.append("reset")
        runs.append(f"tran 1p {(SETTLE + CYCLES + 1) / F0:.4g} 0 2p")
        for c in range(CYCLES):
            runs.append(f"meas tran x{c} when vd=0 rise={SETTLE + c + 1}")
            runs.append(f"meas tran r{c} when v(out)={vdd / 2} rise=1 td=$&x{c}")
        runs.append("let d = (" + " + ".join(f"(r{c} - x{c})" for c in range(CYCLES)) + f") / {CYCLES}")
        runs.append(f'echo "@@ d_{n} = $&d"')
        if n != "none":
            runs.append(f"alterparam dv_{n}=0")
        runs.append("destroy all")
    return f"""* phase_buf offset sensitivity
.include "{kit}"
{cell}
vdd vdd 0 dc {{vdd}}
ven en 0 dc {{vdd}}
vip inp 0 sin({VCM} {VA} {F0} 0 0 0)
vin inn 0 sin({VCM} {VA} {F0} 0 0 180)
xb vdd 0 en inp inn out ob ob phase_buf
cl out 0 {C_LOAD}
bvd vd 0 v=v(inp)-v(inn)
.options method=trap
.control
set num_threads=1
{chr(10).join(runs).replace("vd=0", "v(vd)=0")}
.endc
.end
"""


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--netlist", default=str(ROOT / "build" / "netlist" / "phase_buf.spice"))
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--out", default=str(ROOT / "build" / "run" / "phase_buf_offset"))
    args = ap.parse_args()
    kit = ROOT / "build" / "kit" / f"{args.corner}.spice"
    try:
        netlist = Path(args.netlist).read_text()
        devs = devices(netlist)
        cell, names = with_gate_sources(netlist)
        vdd = float(re.search(r"(?m)^\.param vdd=(\S+)", kit.read_text())[1])
        got = run(deck(kit, cell, names, vdd), Path(args.out).resolve() / args.corner, "offset",
                  ["d_none"] + [f"d_{n}" for n in names])
    except (SimError, ValueError, OSError) as e:
        sys.exit(f"phase_buf_offset.py: {e}")
    total = 0.0
    print(f"delay_ps = {got['d_none'] * 1e12:.2f}")
    for (name, model, w, l, mult), n in zip(devs, names):
        s = sigma_vth(model, w, l, mult)
        sens = (got[f"d_{n}"] - got["d_none"]) / DV
        share = sens * s
        total += share ** 2
        print(f"{name:5s} {model.replace('sky130_fd_pr__', ''):14s} w={w:<5g} l={l:<5g} sigma_vth_mv = {s * 1e3:6.2f}  "
              f"ps_per_mv = {sens * 1e9:7.3f}  sigma_t_ps = {share * 1e12:6.2f}")
    print(f"sigma_t_ps = {math.sqrt(total) * 1e12:.2f}\nsigma_spacing_ps = {math.sqrt(2 * total) * 1e12:.2f}")


if __name__ == "__main__":
    main()
