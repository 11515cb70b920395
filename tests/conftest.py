"""Shared by the tests that simulate: the tt corner's kit header and the leaf netlists, made by
`make kit netlist` (the Makefile's pytest target makes them first)."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))


@pytest.fixture
def tt_deck():
    """deck(title, body, control): a plain deck at tt with every leaf netlist included."""
    kit = ROOT / "build" / "kit" / "tt.spice"
    cells = sorted((ROOT / "build" / "netlist").glob("*.spice"))
    if not kit.exists() or not cells:
        pytest.fail("build/kit/tt.spice or build/netlist/*.spice missing: run `make kit netlist`")

    def deck(title, body, control):
        inc = "\n".join(f'.include "{p}"' for p in [kit, *cells])
        return f"* {title}\n{inc}\n.options method=trap\n{body}\n.control\nset num_threads=1\n{control}\n.endc\n.end\n"
    return deck


@pytest.fixture
def run_dir(request):
    """A run folder of the test's own under build/run/tests/."""
    folder = ROOT / "build" / "run" / "tests" / request.node.name
    folder.mkdir(parents=True, exist_ok=True)
    return folder
