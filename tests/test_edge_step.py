"""DR-17: the edge model's answer must not depend on where its caller's step ends. An event at a step's end, or
a rounding error either side of it, is the same event."""
import math
from pathlib import Path

import numpy as np
import pytest

from model.edge import EdgeLoop, LoopParams, RingCurves, lock_vctrl

CURVES = Path(__file__).parent / "cases" / "ring_curves_tt.csv"
# the filter in place at tt and the pump's unit of CI b1977e3 (its README and datasheet), its trim at N = 12
C1, R2, C2 = 1.089e-12, 9.552e3, 37.71e-12
I_UNIT = 8.125e-6
TRIM, BAND = 12, 3
PERIODS = 100        # the first dropped reference edges came at k = 22 (50 MHz) and k = 33 (40 MHz)

STEP_ENDS = {
    "exact": lambda k, f: k / f,
    "minus_1e-22": lambda k, f: k / f - 1e-22,
    "plus_1e-22": lambda k, f: k / f + 1e-22,
    "one_ulp_before": lambda k, f: math.nextafter(k / f, 0.0),
    "k_times_period": lambda k, f: k * (1 / f),
}


def locked_loop(f_ref, n, step_end):
    """The loop at tt, band 3, started in lock at n f_ref (0.744 V: 600 MHz at both references, N = 12 at
    50 MHz, N = 15 at 40 MHz), advanced to step_end(k, f_ref) for k = 1..PERIODS, then to PERIODS + 1/2
    periods."""
    ring = RingCurves.from_csv(CURVES)
    p = LoopParams(ring=ring, c1=C1, r2=R2, c2=C2, i_up_unit=I_UNIT, i_dn_unit=I_UNIT, f_ref=f_ref)
    v = lock_vctrl(ring, BAND, n * f_ref)
    loop = EdgeLoop(p, v1=v, v2=v, ref_phase=0.0, phase=p.t_div * ring.f(BAND, v))
    for k in range(1, PERIODS + 1):
        loop.advance(step_end(k, f_ref), band=BAND, trim=TRIM, n=n)
    loop.advance((PERIODS + 0.5) / f_ref, band=BAND, trim=TRIM, n=n)   # every run past edge PERIODS
    return loop, v


@pytest.mark.parametrize("f_ref, n", [(50e6, 12), (40e6, 15)])
def test_fb_edges_do_not_depend_on_the_step_end(f_ref, n):
    """Stepped to k / f_ref, k / f_ref -+ 1e-22 s, one rounding error before k / f_ref and k (1 / f_ref): the
    same reference edges seen, the same fb edges within 1 fs, and the loop stays in lock (vctrl within 1 mV)."""
    runs = {name: locked_loop(f_ref, n, end) for name, end in STEP_ENDS.items()}
    ref_loop, v_lock = runs["exact"]
    assert len(ref_loop.ref_edges_seen) == PERIODS
    assert len(ref_loop.fb_edges) == PERIODS
    assert abs(ref_loop.v1 - v_lock) < 1e-3
    for name, (loop, _) in runs.items():
        assert len(loop.ref_edges_seen) == PERIODS, (name, len(loop.ref_edges_seen))
        assert len(loop.fb_edges) == len(ref_loop.fb_edges), (name, len(loop.fb_edges))
        gap = np.max(np.abs(np.array(loop.fb_edges) - np.array(ref_loop.fb_edges)))
        assert gap < 1e-15, (name, gap)
        assert abs(loop.v1 - v_lock) < 1e-3, (name, loop.v1)


@pytest.mark.parametrize("f_ref", [50e6, 40e6])
def test_reference_edge_after_a_time_a_rounding_error_before_it(f_ref):
    """ref_edges(t0, t1) for t0 one rounding error before k / f_ref, where (t0 - ref_phase) f_ref rounds to k:
    edge k is in (t0, t1]."""
    loop = EdgeLoop(LoopParams(ring=RingCurves([(0, 0.35, 5e8), (0, 1.35, 7e8)]), c1=C1, r2=R2, c2=C2,
                               i_up_unit=I_UNIT, i_dn_unit=I_UNIT, f_ref=f_ref))
    hits = 0
    for k in range(1, 2000):
        t0 = math.nextafter(k / f_ref, 0.0)
        hits += math.floor(t0 * f_ref) == k        # the product rounds up to k
        assert loop.ref_edges(t0, k / f_ref) == [k / f_ref], k
    assert hits > 0                                # the case the test is for does occur


@pytest.mark.parametrize("end", ["exact", "one_ulp_before", "one_ulp_after"])
def test_ring_edges_do_not_depend_on_the_step_end(end):
    """Every ring edge recorded (as for the jitter statistics), the ring free at 700 MHz from phase 0.3 with
    the divider at N = 14: stepped to each ring edge k - 0.3 cycles, or a rounding error either side of it,
    the same ring and fb edges within 1 fs as stepped to the middle of each ring period."""
    ring = RingCurves([(9, v, 700e6 + 250e6 * (v - 0.85)) for v in (0.35, 1.35)])
    p = LoopParams(ring=ring, c1=C1, r2=R2, c2=C2, i_up_unit=I_UNIT, i_dn_unit=I_UNIT)
    f = 700e6
    shift = {"exact": lambda t: t, "one_ulp_before": lambda t: math.nextafter(t, 0.0),
             "one_ulp_after": lambda t: math.nextafter(t, 1.0)}[end]

    def run(ends):
        loop = EdgeLoop(p, v1=0.85, v2=0.85, phase=0.3)
        loop.ring_edges = []
        for t in ends:
            loop.advance(t, band=9, trim=0, n=14, pfd_rst=1)
        loop.advance(ends[-1] + 2e-9, band=9, trim=0, n=14, pfd_rst=1)
        return loop

    at = run([shift((k - 0.3) / f) for k in range(1, 400)])
    between = run([(k + 0.2) / f for k in range(1, 400)])
    assert len(between.ring_edges) == 400 and len(between.fb_edges) == 28
    assert len(at.ring_edges) == len(between.ring_edges)
    assert np.max(np.abs(np.array(at.ring_edges) - between.ring_edges)) < 1e-15
    assert len(at.fb_edges) == len(between.fb_edges)
    assert np.max(np.abs(np.array(at.fb_edges) - between.fb_edges)) < 1e-15
