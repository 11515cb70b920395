"""The loop benches' shared parts: the corner's models and cells, the run folder, and plain decks of
the whole PLL (spice/plarx_top.spice) or of any block, driven by static logic sources."""
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# The architecture's numbers (Loop and Logic sections).
F_REF = 50e6
N_LOCK = (16, 12)             # the lock row: the worse of N = 16 and N = 12
N_ALL = (12, 13, 14, 15, 16)  # the model's rows: over N = 12..16
W_SEARCH, W_GAIN = 64, 1024   # reference cycles in the search and gain windows (DR-1, DR-3)
V_SEL = {0: 0.45, 1: 0.55, 2: 0.85, 3: 1.15, 4: 1.25}   # vctrl_set's nominal levels, by sel: guard, gain, mid,
                                                         # gain, guard (DR-12: guard levels inside 0.35..1.35 V)
I_UNIT = 8.125e-6             # pump trim unit (DR-3): 6.5 uA until 2026-12-21, now x 1.25 (cp's R_twin of 12 segments)
TRIM_K = 2701                 # trim = round(TRIM_K / dc), dc the gain counts' difference: 100 uA (N/14)
                              # (250 MHz/V / K_vco) in units of I_UNIT with K_vco = dc N f_ref / (W_GAIN x 0.6 V),
                              # so N cancels (2700.6, rounded as the logic holds it; 3376 with the 6.5 uA unit)
LOCK_TOL = 20e-12             # the lock row: within 20 ps of the final phase
T_RAMP = 50e-9                # power-up (make powerup-corners): supply ramp
T_REL = 1.0e-6                # power-up: the sequencer's bias-settle wait, then the release
                              # (bias_gen within 1 % in 0.29..0.48 us, cp from a cold bias in 0.27..0.37 us more)
T_LOCK_RUN = 2.5e-6           # power-up: time after release in which the lock must come and hold
T_HOLD = 40e-9                # preset start: vctrl_set holds vctrl and C2 at sel 2 from the operating point while
                              # the kicked ring reaches full swing (about 10 ns), then lets go with the divider
REF_PHASE = 0.3               # preset start: the reference rises 0.3 of a period after the release (arbitrary, fixed)
T_RUN = 2.1e-6                # whole transistor run after the release: the settling at tt (1.51..1.59 us in CI 1a917cd)
                              # and a tail of 0.5 us that edges.lock_time judges it by (2.4 us until 2026-12-21: CI's time;
                              # 2.0 us read 1.55 us on an earlier design)
T_SETTLE = 4e-6               # settling run (behavioural ring and divider) after the release, at every corner (3 us left
                              # edges.lock_time too short a tail to judge at sf_cold and fs_hot: the run of 24d7000)
T_MAX_SETTLE = 0.5e-9         # its largest step: the behavioural ring's and divider's edges are breakpoints (XSPICE,
                              # benches/behavioural/ring_div.spice), so the step follows the pump and detector; 1 ns
                              # gave the same lock and final phase at ff_cold, N = 12 (docs/failures/loop-settle-run-cost.md)
TR_FB = 100e-12               # the behavioural fb's ramp (the b-source model's four 25 ps steps until 2026-12-21)
N_TRAN = 10                   # the run in lock: reference periods on transistors alone, after the step
STEP = 0.5e-9                 # reference phase step at the start of the run in lock
T_D = 1e-9                    # estimated reset and divider delay in the sampled margin (DR-4: 1..2 deg at 2.5 MHz)
N_STEP = 16                   # the run in lock and the tt step agreement at N = 16, the slower run
T_MAX = 25e-12                # trap's largest step: 50 a cycle at 800 MHz (the house's rule for frequency), and a
                              # divisor of the reference's corners (all on a 25 ps grid): 33.3 ps at N = 12
                              # ended in "timestep too small" at a reference corner (docs/failures/loop-timestep-off-reference-grid.md)
BEHAVIOURAL = ("bias_gen", "ring", "phase_buf", "div", "pfd", "cp", "vctrl_set", "lpf")
PORTS = ("ref en_bias en_ring band_byp en_cp pfd_rst div_rst_n vset_en vset2 vset1 vset0 b4 b3 b2 b1 b0 "
         "t4 t3 t2 t1 t0 s2 s1 s0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 fb vctrl").split()



DRAWN = ("ring_core", "ring_bias")   # drawn in Magic (layout/): benches simulate signoff's extraction of them
CELLS = ("bias_gen", "ring_bias", "ring_core", "phase_buf", "div", "pfd", "cp", "vctrl_set", "lpf")


class Bench:
    """One corner's run: where the models and cells come from, and the run folder. Under signoff the cells are
    $SIGNOFF_NETLIST (the drawn blocks extracted). By hand: build/extracted/merged/ for the drawn blocks (`make
    extract`: signoff's extraction, fingers merged), or with schematic=True (or PLARX_SCHEMATIC=1) their
    schematics with estimated wire loads (build/netlist/ring_core.spice: ring_stage and spice/ring_core.spice),
    as before the ring was drawn."""

    def __init__(self, corner, behavioural=(), folder=None, schematic=None):
        if os.environ.get("SIGNOFF_HEADER"):
            if behavioural:
                sys.exit("loop.py: --behavioural is for runs by hand; signoff simulates the transistors")
            self.corner = os.environ["SIGNOFF_CORNER"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.models = [os.environ["SIGNOFF_HEADER"]]
            self.cells = [os.environ["SIGNOFF_NETLIST"]]
        else:
            self.corner = corner
            kit = ROOT / "build" / "kit" / f"{corner}.spice"
            if not kit.exists():
                sys.exit(f"loop.py: {kit} is missing: run `make kit netlist` first")
            self.vdd = float(next(line.split("=")[1] for line in kit.read_text().splitlines()
                                  if line.startswith(".param vdd=")))
            self.folder = Path(folder) if folder else ROOT / "build" / "run" / "loop" / corner
            self.models = [str(kit)]
            if schematic is None:
                schematic = os.environ.get("PLARX_SCHEMATIC") == "1"
            self.cells = []
            for cell in CELLS:
                block = "ring" if cell in ("ring_bias", "ring_core") else cell
                if block in behavioural:
                    continue
                drawn = cell in DRAWN and not schematic
                path = ROOT / "build" / ("extracted/merged" if drawn else "netlist") / f"{cell}.spice"
                if not path.exists():
                    sys.exit(f"loop.py: {path} is missing: run `make {'extract' if drawn else 'netlist'}` first")
                self.cells.append(str(path))
            for block in behavioural:
                names = ("ring_bias", "ring_core") if block == "ring" else (block,)
                self.cells += [str(ROOT / "benches" / "behavioural" / f"{name}.spice") for name in names]
        self.behavioural = tuple(behavioural)
        self.folder.mkdir(parents=True, exist_ok=True)

    def includes(self):
        """Models, cells and the SPICE levels above them, in the order ngspice needs."""
        files = list(self.models) + list(self.cells)
        phases = ROOT / "spice" / "phases.spice"
        if not phases.exists() and not os.environ.get("SIGNOFF_HEADER"):
            phases = ROOT / "benches" / "behavioural" / "phases.spice"   # by hand, until the ring's level exists
        files += [str(phases), str(ROOT / "spice" / "plarx_ring.spice"), str(ROOT / "spice" / "plarx_top.spice")]
        return "\n".join(f'.include "{f}"' for f in files)

    def deck(self, title, sources, control, top=True, body=""):
        """A plain deck: title, includes, supply, control sources, the PLL (or only `body`), control.
        The supply is a steady {vdd} unless the sources give their own `vdd` line (the loop's ramp)."""
        if not any(line.startswith("vdd ") for line in sources.splitlines()):
            sources = "vdd vdd 0 dc {vdd}\n" + sources
        dut = ("xtop vdd 0 " + " ".join(PORTS) + " plarx_top\n") if top else ""
        if top and "ring" in self.behavioural:
            dut += ".ic v(xtop.xr.xring.phi)=0\n"   # the behavioural ring's phase integrator starts at 0 cycles
        return (f"* {title} ({self.corner})\n{self.includes()}\n.param vdd={self.vdd}\n"
                f".options method=trap klu\n{sources}\n{dut}{body}\n.control\nset num_threads=1\n{control}\n.endc\n.end\n")


def logic(values, vdd):
    """Static sources for the logic's outputs: {port: 0/1}; ports not given are 0."""
    return "\n".join(f"v{p} {p} 0 dc {vdd if values.get(p, 0) else 0}" for p in PORTS[1:24])


def bits(prefix, code, width=5):
    return {f"{prefix}{i}": (code >> i) & 1 for i in range(width)}

