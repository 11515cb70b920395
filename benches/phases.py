#!/usr/bin/env python3
"""Phases bench (rows phase_spacing, phase_spacing_3sigma): the eight phases of plarx_ring at about 800 MHz, one
mismatch sample a run, no phase trim; the drawn ring_core and ring_bias extracted (signoff/plarx.toml).

    python3 benches/phases.py                  under signoff (SIGNOFF_* set; the header carries the sample's seed)
    python3 benches/phases.py --corner tt      by hand: build/kit/tt.spice, no mismatch

One ngspice run picks the band and vctrl and measures: a binary search over the band at vctrl 0.85 V keeps each
bit while f stays below 800 MHz (short transients: one period after two), and stops at the first band whose f
there is within ACCEPT of 800 MHz (vctrl then stays well inside the guard levels); the band found then runs at
1.05 V, and vctrl goes to where the line through the two points meets 800 MHz; the measured transient runs
there, and once more a step on if its f is off by over F_TOL.
Each probe ends at ph0's third rising edge, the last its measure reads (ngspice's autostop on the deck's one .meas
card, probe_end); T_SEARCH bounds it. The measured run stops first at T_SHORT, just past its last measured edge, and
runs again to T_RUN only if that edge is not there. ngspice's time points up to a transient's end do not depend on
where it ends, so f, band, vctrl and every figure are those of the full-length runs (by hand on the decks of tt
and ff_cold sample 1, and all 30 tt samples under signoff, 2026-12-22: the same to the last printed digit).
The spacings are those of the buffer outputs ph0..ph7 (their lane, route and wire loads in place), rising
through vdd/2, averaged over MEAS periods after SETTLE:

    spacing_err_ps = max_k |mean(t(ph_k+1) - t(ph_k)) - T/8|,  k = 0..7, ph8 = ph0 one period later
"""
import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches.bench import Bench, logic  # noqa: E402
from benches.edges import WrdataError, read_wrdata, rising_edges  # noqa: E402
from benches.ngspice import SimError, run  # noqa: E402
from benches.ring import KICK, RING, MeasureError, band_lines, probe_lines  # noqa: E402

F_TARGET = 800e6
V_MID, V_UP = 0.85, 1.05
V_MIN, V_MAX = 0.45, 1.25     # guard levels: the picked vctrl stays inside
F_TOL = 0.015                 # the measured run within 1.5 % of 800 MHz, or it runs once more
ACCEPT = 0.05                 # the search stops at a band within 5 % of 800 MHz at 0.85 V: vctrl then moves under
                              # 0.2 V at the ring's least gain (about 200 MHz/V), inside the guard levels
T_SEARCH = 5.5e-9             # a search transient's limit: the second period after the kick (within 1 %), to 450 MHz;
                              # each probe stops at its third rising edge (PROBE_RISES, autostop): 2.72..3.54 ns at tt
                              # (signoff sim signoff/plarx.toml phases --corner tt, 2026-12-22)
PROBE_RISES = (2, 3)          # a probe's f: ph0's period between these rising edges
STEP_PROBE = 25e-12           # the probes' largest step: a 50th of the period at 800 MHz; 40 ps (18 steps a cycle at
                             # band 16) doubled ff_cold's Newton iterations in rejected steps
                             # (docs/failures/ring-step-coarser-than-the-cycle.md)
STEP = 25e-12                 # trap's largest step in the measured run: from 20 ps the figure moves 0.2 %, at 10 ps
                              # 0.07 %, at 40 ps 2.9 % (tt, one mismatch sample)
SETTLE, MEAS = 3, 4           # periods dropped, periods averaged
T_RUN = (SETTLE + MEAS + 1.3) / F_TARGET + 1e-9   # the ring's first edge within 1 ns; f up to F_TOL low
F_SHORT = 0.05                # the measured run stops first at T_SHORT, past its last measured edge at f up to 5 % low
T_SHORT = (SETTLE + MEAS) / ((1 - F_SHORT) * F_TARGET) + 1e-9 + 2 * STEP   # the first edge within 1 ns, then
                              # SETTLE + MEAS periods, and two steps; a run with fewer edges there runs again to T_RUN.
                              # Its time points up to T_SHORT are those of the T_RUN run (by hand, tt and ff_cold
                              # sample 1, 2026-12-22: equal to the last digit)
SLOPE_MIN = 150e6             # Hz/V, the least slope the probes may give the step to vctrl: the ring's least local gain
                              # near 800 MHz is 190 MHz/V (model bench, five corners, 2026-12-22, commit 868d97f); the
                              # probes read one period each, early after the kick, and at sf_cold sample 5 they gave
                              # about 73 MHz/V: the step went to 0.47 V, where the measured run held too few edges
PHASES = [f"ph{k}" for k in range(8)]


def spacing_errors(edges, settle=SETTLE, meas=MEAS):
    """Mean spacing of each phase to the next (ph7 to ph0 one period later) minus T/8, over the `meas` periods
    after the first `settle` edges of ph0; edges: rising-edge times of ph0..ph7. Returns (errors, T)."""
    if len(edges) != 8:
        raise MeasureError(f"{len(edges)} phases, 8 needed")
    e = [np.asarray(x, float) for x in edges]
    if e[0].size < settle + meas + 1:
        raise MeasureError(f"ph0 has {e[0].size} rising edges, {settle + meas + 1} needed")
    t0 = e[0][settle:settle + meas + 1]
    period = (t0[-1] - t0[0]) / meas
    rows = [t0[:meas]]
    for k in range(1, 8):
        # the edge of ph_k that follows each ph0 edge by less than a period
        idx = np.searchsorted(e[k], rows[0])
        if idx[-1] >= e[k].size:
            raise MeasureError(f"ph{k} has no edge after ph0's last measured edge")
        t = e[k][idx]
        if np.any(t - rows[0] >= period):
            raise MeasureError(f"ph{k} skips an edge")
        rows.append(t)
    rows.append(t0[1:meas + 1])
    spacing = np.diff(np.array(rows), axis=0).mean(axis=1)
    if np.any(spacing <= 0) or np.any(spacing >= period / 2):
        raise MeasureError(f"phases out of order: spacings {np.round(spacing * 1e12, 1)} ps")
    return spacing - period / 8, period


def deck(bench):
    vdd = bench.vdd
    sources = logic({"en_bias": 1, "en_ring": 1}, vdd) + f"\nvctl vctrl 0 dc {V_MID}\n{KICK}"

    def probe(f_name):
        return probe_lines(vdd, f_name, T_SEARCH, STEP_PROBE, *PROBE_RISES)

    clamp = [f"if vc < {V_MIN}", f"let vc = {V_MIN}", "end", f"if vc > {V_MAX}", f"let vc = {V_MAX}", "end"]
    final = ["alter vctl dc = $&vc", "unset autostop", f"tran {STEP:.3g} {T_SHORT:.4g} 0 {STEP:.3g}",
             *rise_count(vdd, "nrise"), f"if nrise < {SETTLE + MEAS + 1}",
             "destroy all", f"tran {STEP:.3g} {T_RUN:.4g} 0 {STEP:.3g}", "end",
             "wrdata phases.dat " + " ".join(f"v({p})" for p in PHASES),
             f"meas tran ta when v(ph0)={vdd / 2} rise={SETTLE + 1}",
             f"meas tran tb when v(ph0)={vdd / 2} rise={SETTLE + MEAS + 1}",
             f"let ffin = {MEAS} / (tb - ta)", "destroy all"]
    # control vectors made before any analysis live in the const plot and outlast `destroy all`
    # autostop ends a probe's transient once every .meas card of the deck (probe_end) holds: ngspice reads the
    # variable as each transient starts
    # only the eight phases are kept (every vector kept: a sixth more analysis time, the same measures)
    lines = ["save " + " ".join(f"v({p})" for p in PHASES), "set wr_singlescale", "set wr_vecnames", "set autostop",
             "let band = 0", "let bit = 16", "let trial = 0", "let bv = 0", "let fp = 0", "let fmid = 0",
             "let fup = 0", "let vc = 0", "let slope = 0", "let ffin = 0",
             f"alter vctl dc={V_MID}",
             "while bit > 0.5", "let trial = band + bit", *band_lines(vdd, "trial"), *probe("fp"),
             f"if fp < {F_TARGET:g}", "let band = trial", "let fmid = fp", "end",
             f"if abs(fp / {F_TARGET:g} - 1) < {ACCEPT:g}", "let band = trial", "let fmid = fp", "let bit = 0", "end",
             "let bit = bit / 2", "end",
             *band_lines(vdd, "band"), "if fmid = 0", *probe("fmid"), "end",
             f"alter vctl dc={V_UP}", *probe("fup"),
             f"let slope = (fup - fmid) / {V_UP - V_MID:g}", f"if slope < {SLOPE_MIN:g}", f"let slope = {SLOPE_MIN:g}", "end",
             f"let vc = {V_MID} + ({F_TARGET:g} - fmid) / slope", *clamp,
             *final, f"if abs(ffin / {F_TARGET:g} - 1) > {F_TOL:g}",
             # the probes' short periods set f off by more than F_TOL (ff_cold): one step from the measured f
             f"let vc = vc + ({F_TARGET:g} - ffin) / slope", *clamp, *final, "end",
             'echo "@@ band = $&band"', 'echo "@@ vctrl = $&vc"',
             # ngspice -b would otherwise run the deck once more after the control section, and the .meas card on
             # that run's operating point fails
             "quit"]
    return bench.deck("phases bench: band and vctrl for 800 MHz, then the eight phases", sources, "\n".join(lines),
                      top=False, body=RING + probe_end(vdd))


def rise_count(vdd, name):
    """Control lines: `name` = ph0's rising crossings of vdd/2 in the last transient (a time point above vdd/2 after
    one not above it), counted before any meas reads an edge, so that a run short of the edge is run again rather
    than failing its meas. The count is a mean times a length, rounded: 8 came out below 8 in 5 of 30 tt samples."""
    return [f"let above = pos(v(ph0) - {vdd / 2})", "let npts = length(above)",
            f"let {name} = floor(mean(pos(above[1,npts-1] - above[0,npts-2])) * (npts - 1) + 0.5)"]


def probe_end(vdd):
    """The deck's one .meas card: a probe's last rising edge of ph0 through vdd/2, at which autostop ends the probe.
    ngspice evaluates it after every transient (the measured run has the edge too, so it never fails there)."""
    return f".meas tran probe_end when v(ph0)={vdd / 2} rise={PROBE_RISES[1]}\n"


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt", help="by hand only; under signoff the corner is signoff's")
    args = ap.parse_args()
    bench = Bench(args.corner, folder=ROOT / "build" / "run" / "benches" / "phases" / args.corner)
    try:
        picked = run(deck(bench), bench.folder, "phases", ["band", "vctrl"])
        d = read_wrdata(bench.folder / "phases.dat", [f"v({p})" for p in PHASES])
        err, period = spacing_errors([rising_edges(d["time"], d[f"v({p})"], bench.vdd / 2) for p in PHASES])
    except (SimError, MeasureError, WrdataError, OSError) as e:
        sys.exit(f"phases.py: {e}")
    print(f"spacing_err_ps = {np.max(np.abs(err)) * 1e12:.3f}\nf_mhz = {1e-6 / period:.2f}\n"
          f"band = {picked['band']:.0f}\nvctrl_v = {picked['vctrl']:.4f}")
    for k, e in enumerate(err):
        print(f"err_{k}{(k + 1) % 8}_ps = {e * 1e12:.3f}")


if __name__ == "__main__":
    main()
