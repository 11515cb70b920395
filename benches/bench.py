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
V_SEL = {0: 0.35, 1: 0.55, 2: 0.85, 3: 1.15, 4: 1.35}   # vctrl_set's nominal levels, by sel
I_UNIT = 6.5e-6               # pump trim unit (DR-3)
TRIM_K = 100e-6 / I_UNIT * 250e6 / 14   # trim = round(TRIM_K N / K_vco): 100 uA (N/14)(250 MHz/V / K_vco)
LOCK_TOL = 20e-12             # the lock row: within 20 ps of the final phase
T_RAMP = 50e-9                # supply ramp at power-up
T_REL = 1.0e-6                # the sequencer's bias-settle wait: forced vctrl ends, divider and detector released
                              # (bias_gen within 1 % in 0.29..0.48 us, cp from a cold bias in 0.27..0.37 us more)
T_LOCK_RUN = 2.5e-6           # time after release in which the lock must come and hold (ss_hot, N = 12, with 2 us:
                              # the phase entered its band 1.9 us after release, too late to be seen holding)
STEP = 0.5e-9                 # reference phase step for the model-transistor comparison
T_D = 1e-9                    # estimated reset and divider delay in the sampled margin (DR-4: 1..2 deg at 2.5 MHz)
T_STEP_RUN = 0.6e-6           # run after the step: 30 reference periods, about 1.6 of the loop zero's R2 C2
N_STEP = 12                   # the step rides on the N = 12 run: the N = 16 run is the slower one at sf_cold
T_MAX = 25e-12                # trap's largest step: 50 a cycle at 800 MHz (the house's rule for frequency), and a
                              # divisor of the reference's corners (50 ps edges on a 10 ns grid): 33.3 ps at N = 12
                              # ended in "timestep too small" at a reference corner (docs/failures/loop-timestep-off-reference-grid.md)
BEHAVIOURAL = ("bias_gen", "ring", "phase_buf", "div", "pfd", "cp", "vctrl_set", "lpf")
PORTS = ("ref en_bias en_ring en_cp pfd_rst div_rst_n vset_en vset2 vset1 vset0 b4 b3 b2 b1 b0 "
         "t4 t3 t2 t1 t0 s2 s1 s0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 fb vctrl").split()



class Bench:
    """One corner's run: where the models and cells come from, and the run folder."""

    def __init__(self, corner, behavioural=(), folder=None):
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
            self.cells = []
            for cell in ("bias_gen", "ring_bias", "ring_stage", "phase_buf", "div", "pfd", "cp", "vctrl_set", "lpf"):
                block = "ring" if cell in ("ring_bias", "ring_stage") else cell
                if block in behavioural:
                    continue
                path = ROOT / "build" / "netlist" / f"{cell}.spice"
                if not path.exists():
                    sys.exit(f"loop.py: {path} is missing: run `make netlist` first")
                self.cells.append(str(path))
            for block in behavioural:
                names = ("ring_bias", "ring_core") if block == "ring" else (block,)
                self.cells += [str(ROOT / "benches" / "behavioural" / f"{name}.spice") for name in names]
        self.behavioural = tuple(behavioural)
        self.folder.mkdir(parents=True, exist_ok=True)

    def includes(self):
        """Models, cells and the SPICE levels above them, in the order ngspice needs."""
        files = list(self.models) + list(self.cells)
        if "ring" not in self.behavioural:
            files.append(str(ROOT / "spice" / "ring_core.spice"))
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
    return "\n".join(f"v{p} {p} 0 dc {vdd if values.get(p, 0) else 0}" for p in PORTS[1:23])


def bits(prefix, code, width=5):
    return {f"{prefix}{i}": (code >> i) & 1 for i in range(width)}

