#!/usr/bin/env python3
"""Merge the parallel fingers of an extracted netlist into one device each, for simulation time.

    python3 benches/parallel.py IN.spice OUT.spice

Magic writes every finger and every array unit of a drawn block as a device of its own (ring_core: 120,
ring_bias: 156, against 28 and 40 in their schematics), and each costs a model evaluation at every Newton
iteration: the spur bench at tt took 2.2 times as long on the raw extraction. Fingers in parallel (the same
model, w and l, the same gate and body, the same pair of drain and source nets in either order) become one
device with m = k, so the simulator evaluates it once, and mult = k, by which the kit's models scale their
mismatch (sigma / sqrt(l w mult)): the merged device has the k fingers' mean, mismatch and noise. Its
diffusion areas and perimeters are the fingers' mean (ngspice's m multiplies them back to the sum), each
finger's taken with drain and source in the group's order. A device whose drain, gate, source and body are
all one net carries no current and no charge, and is left out. Resistors, capacitors and every other line
are kept as they are.
"""
import re
import sys
from collections import OrderedDict
from pathlib import Path

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
SWAP = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
AREAS = ("ad", "pd", "as", "ps")


# SPICE's scale suffixes, as Magic writes them past 1000 (ps=1.25776k); meg and mil before m
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(t|g|meg|k|mil|m|u|n|p|f)?", re.I)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15}


class NetlistError(ValueError):
    """A line this script cannot read: never merged or passed on silently."""


def number(text):
    """A SPICE number with an optional scale suffix (1.5k, 2meg, 3e-6); anything else raises ValueError."""
    m = NUMBER.fullmatch(text)
    if not m:
        raise ValueError(text)
    return float(m.group(1)) * SCALE.get((m.group(2) or "").lower(), 1.0)


def parse_mos(line):
    """(name, [d, g, s, b], model, {param: float}) of a kit MOSFET instance line, or None for any other line."""
    f = line.split()
    if len(f) < 6 or not f[0][0] in "xX" or not MOS.match(f[5]):
        return None
    params = {}
    for tok in f[6:]:
        key, eq, value = tok.partition("=")
        if not eq:
            raise NetlistError(f"unparsed parameter {tok!r} in: {line}")
        try:
            params[key.lower()] = number(value)
        except ValueError:
            raise NetlistError(f"parameter {tok!r} is not a number in: {line}") from None
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"no {key} in: {line}")
    if "m" in params or "mult" in params:
        raise NetlistError(f"already multiplied: {line}")
    return f[0], f[1:5], f[5], params


def merge(text):
    """The netlist text with each subcircuit's parallel MOSFETs merged (see the module's doc)."""
    out, groups, order = [], None, None
    lines = re.sub(r"\n\+", " ", text).splitlines()
    for line in lines:
        low = line.strip().lower()
        if low.startswith(".subckt"):
            if groups is not None:
                raise NetlistError(".subckt inside .subckt")
            groups, order = OrderedDict(), []
            out.append(line)
            continue
        if low.startswith(".ends"):
            if groups is None:
                raise NetlistError(".ends without .subckt")
            out += emit(groups)
            groups = None
            out.append(line)
            continue
        dev = parse_mos(line) if groups is not None else None
        if dev is None:
            out.append(line)
            continue
        name, (d, g, s, b), model, p = dev
        if d == g == s == b:
            continue   # no current, no charge
        swapped = s < d
        key = (min(d, s), g, max(d, s), b, model, p["w"], p["l"], tuple(sorted(set(p) - set(AREAS) - {"w", "l"})))
        for k in key[7]:
            if k not in ("nf",):
                raise NetlistError(f"parameter {k} would be lost in: {line}")
        areas = {(SWAP[k] if swapped else k): p.get(k, 0.0) for k in AREAS}
        groups.setdefault(key, []).append((name, areas, p.get("nf")))
    if groups is not None:
        raise NetlistError("no .ends after the last .subckt")
    return "\n".join(out) + "\n"


def emit(groups):
    lines = []
    for (d, g, s, b, model, w, l, _), members in groups.items():
        k = len(members)
        mean = {a: sum(m[1][a] for m in members) / k for a in AREAS}
        nfs = {m[2] for m in members}
        if len(nfs) != 1:
            raise NetlistError(f"fingers of {members[0][0]} differ in nf: {sorted(map(str, nfs))}")
        nf = nfs.pop()
        name = members[0][0] if k == 1 else f"{members[0][0]}_x{k}"
        extra = f" nf={nf:g}" if nf is not None else ""
        mult = f" m={k} mult={k}" if k > 1 else ""
        lines.append(f"{name} {d} {g} {s} {b} {model} " + " ".join(f"{a}={mean[a]:.6g}" for a in AREAS)
                     + f" w={w:g} l={l:g}{extra}{mult}")
    return lines


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__.split("\n\n")[1].strip())
    src, dst = Path(sys.argv[1]), Path(sys.argv[2])
    try:
        text = merge(src.read_text())
    except (OSError, NetlistError) as e:
        sys.exit(f"parallel.py: {src}: {e}")
    dst.parent.mkdir(parents=True, exist_ok=True)
    dst.write_text(f"* written by benches/parallel.py from {src.name}: parallel fingers merged (m, mult)\n" + text)


if __name__ == "__main__":
    main()
