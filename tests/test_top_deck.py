"""DR-5: the loop deck holds every load of the PLL, and every bench that simulates spice/plarx_ring.spice
measures the ring with the loads it has in the PLL. Read from the SPICE files; nothing is simulated."""
import re
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPICE = ROOT / "spice"


def subckts(text):
    """{name: (ports, [element lines])} of every .subckt in a SPICE text (continuation lines joined)."""
    text = re.sub(r"\n\+", " ", text)
    out = {}
    for name, ports, body in re.findall(r"(?ims)^\.subckt\s+(\S+)\s+([^\n]*)\n(.*?)^\.ends", text):
        lines = [re.split(r"\s;", line)[0].strip() for line in body.splitlines()]
        out[name.lower()] = (ports.split(), [line for line in lines if line and not line.startswith("*")])
    return out


def params(text):
    return dict(re.findall(r"(\w+)=(\S+)", " ".join(re.findall(r"(?im)^\.param\s+(.*)$", text))))


@pytest.fixture(scope="module")
def deck():
    files = ["plarx_top.spice", "plarx_ring.spice", "phases.spice", "ring_core.spice"]
    missing = [f for f in files if not (SPICE / f).exists()]
    if missing:
        pytest.fail(f"spice/ lacks {missing}")
    text = "\n".join((SPICE / f).read_text() for f in files)
    return subckts(text), params(text), text


def instances(lines):
    return [line.split() for line in lines if line[0].lower() == "x"]


def test_nothing_behavioural_in_spice(deck):
    _, _, text = deck
    bad = [line for line in text.splitlines() if re.match(r"\s*[bBaAnN]\w*\s", line)]
    assert not bad, f"behavioural elements under spice/: {bad}"


def test_lane_and_route_loads_on_every_phase(deck):
    cells, par, _ = deck
    assert (par.get("lanes"), par.get("c_lane"), par.get("c_route")) == ("4", "15f", "100f")
    _, lines = cells["plarx_ring"]
    loads = {w[1] for w in (line.split() for line in lines) if w[0].lower().startswith("c")
             and w[3] == "{lanes*c_lane+c_route}" and w[2] == "vss"}
    assert loads == {f"ph{k}" for k in range(8)}


def test_wire_loads(deck):
    cells, par, _ = deck
    assert par.get("wire") == "1"
    caps = lambda cell: {w[1]: w[3] for w in (l.split() for l in cells[cell][1]) if w[0].lower().startswith("c")}  # noqa: E731
    ring = caps("ring_core")
    assert all(ring.get(f"{s}{k}") == "{15f*wire}" for s in "pn" for k in range(4)), ring
    buf = caps("phases")
    assert all(buf.get(o) == "{10f*wire}" for o in [f"ph{k}" for k in range(8)] + ["dclk"]), buf
    top = caps("plarx_ring")
    assert top.get("dclk") == "{5f*wire}" and top.get("fb_clk") == "{5f*wire}", top


def test_nine_buffers_and_equal_ring_node_loads(deck):
    cells, _, _ = deck
    bufs = [w for w in instances(cells["phases"][1]) if w[-1] == "phase_buf"]
    outs = [w[6] for w in bufs]
    assert set(f"ph{k}" for k in range(8)) | {"dclk"} <= set(outs), outs
    taps = Counter(node for w in bufs for node in (w[4], w[5]))
    nodes = [f"{s}{k}" for s in "pn" for k in range(4)]
    assert len({taps[n] for n in nodes}) == 1, f"ring nodes carry unequal buffer inputs: {dict(taps)}"


def test_every_block_in_the_loop_deck(deck):
    cells, _, _ = deck
    ring = {w[-1] for w in instances(cells["plarx_ring"][1])}
    top = {w[-1] for w in instances(cells["plarx_top"][1])}
    assert ring == {"bias_gen", "ring_bias", "ring_core", "phases", "div"}
    assert top == {"plarx_ring", "pfd", "cp", "vctrl_set", "lpf"}


def test_port_counts_match(deck):
    """Every instance in spice/ has as many nodes as its subcircuit has ports (leaves from build/netlist)."""
    cells, _, _ = deck
    leaves = subckts("\n".join(p.read_text() for p in (ROOT / "build" / "netlist").glob("*.spice")))
    if not leaves:
        pytest.fail("build/netlist is empty: run `make netlist`")
    known = {**leaves, **cells}
    for name, (_, lines) in cells.items():
        for w in instances(lines):
            nodes = [x for x in w[1:-1] if "=" not in x]
            assert w[-1] in known, f"{name}: {w[0]} instantiates unknown {w[-1]}"
            assert len(nodes) == len(known[w[-1]][0]), f"{name}: {w[0]} has {len(nodes)} nodes, {w[-1]} has {len(known[w[-1]][0])} ports"
