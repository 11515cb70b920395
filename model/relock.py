"""Relock after standby, as the logic sequences it, on the edge model.

Standby (DR-16's state): detector reset, ring off, divider in reset, the pump enabled with both currents
steered into its dump, vctrl_set off; only the leakage i_leak moves vctrl, onto C1 + C2. Wake (DR-8):
en_ring on a reference rising edge, WAKE_WAIT reference cycles, the divider released on a reference
rising edge and the detector on the following falling edge; the ring reaches its frequency ring_on_s
after en_ring and the pump delivers its current cp_on_s after the detector's release.
"""
from dataclasses import dataclass

from benches.edges import NoLock, lock_time, phase_errors
from model.edge import EdgeLoop, lock_vctrl

WAKE_WAIT = 2          # reference cycles from en_ring to the divider's release (the logic's default)
T_STANDBY = 100e-6     # s, the specification's standby before the relock is timed
T_RELOCK_RUN = 4e-6    # s after the wake request over which the relock is judged
PHASES = 64            # held ring phases tried, k / PHASES of a ring period (DR-22: at least 32; 64 holds both
                       # k / 32 and (k + 1/2) / 32, the grid whose worst came 20 ns above k / 32's at N = 12..16)


@dataclass(frozen=True)
class Relock:
    worst_s: float          # s, the longest relock of the phases tried
    worst_phase: float      # ring cycles (fraction) that gave it
    by_phase: dict          # {phase: relock_s}
    droop_v: float          # V, vctrl's move over the standby
    first_error: dict = None   # {phase: s}, the first fb edge less the reference edge it meets


def relock_once(p, *, band, trim, n, held_phase, ring_on_s, cp_on_s, settle=50, t_standby=T_STANDBY,
                t_run=T_RELOCK_RUN):
    """Relock time (s) from the wake request to the first fb edge from which every phase error stays
    within 20 ps of the final phase (benches/edges.py lock_time), vctrl's standby droop (V), and the first
    fb edge's error against the reference edge the detector pairs it with (s, + late).

    The loop starts locked (vctrl at the band's lock point, fb on the reference) and runs `settle`
    reference periods; standby begins on a reference edge and the ring stops with its phase set to
    held_phase (cycles, its fraction of a ring period against the reference grid); the wake request
    comes just after the reference edge t_standby later, so the logic raises en_ring one period after it.
    The real ring keeps no phase in standby (every node falls to one level), so held_phase stands for the
    phase that whatever starts it again gives it.
    """
    if not (0 <= held_phase < 1 and ring_on_s >= 0 and cp_on_s >= 0):
        raise ValueError(f"held_phase {held_phase!r} must lie in [0, 1), turn-on times >= 0")
    f_ref = p.f_ref
    v = lock_vctrl(p.ring, band, n * f_ref, p.ring_scale)
    f0 = p.ring_scale * p.ring.f(band, v)
    loop = EdgeLoop(p, v1=v, v2=v, ref_phase=0.0, phase=p.t_div * f0)
    run = dict(band=band, trim=trim, n=n)

    # marks in half reference periods, each time h / (2 f_ref): the model's own expression for its edges
    def at(h):
        return h / (2 * f_ref)

    for k in range(1, settle + 1):
        loop.advance(at(2 * k), **run)

    # standby
    h_sleep = 2 * settle
    loop.advance(at(h_sleep + 1), **run, en_ring=0, pfd_rst=1, div_rst_n=0)
    loop.phase = int(loop.phase) + held_phase
    v_sleep = loop.v1
    h_wake_req = h_sleep + 2 * round(t_standby * f_ref)
    loop.advance(at(h_wake_req), **run, en_ring=0, pfd_rst=1, div_rst_n=0)
    droop = loop.v1 - v_sleep

    # wake: en_ring, ring at frequency after ring_on_s, divider release, detector on the falling edge
    t_wake_req = at(h_wake_req)
    t_en = at(h_wake_req + 2)
    t_rel = at(h_wake_req + 2 + 2 * WAKE_WAIT)
    t_pfd = at(h_wake_req + 3 + 2 * WAKE_WAIT)
    t_cp = t_pfd + cp_on_s
    held = dict(en_ring=0, pfd_rst=1, div_rst_n=0)
    for t_mark, state in sorted([(t_en + ring_on_s, dict(held, en_ring=1)),
                                 (t_rel, dict(en_ring=1, pfd_rst=1, div_rst_n=1)),
                                 (t_pfd, dict(en_ring=1, pfd_rst=0, div_rst_n=1, en_cp=0)),
                                 (t_cp, dict(en_ring=1, pfd_rst=0, div_rst_n=1, en_cp=1))], key=lambda m: m[0]):
        loop.advance(t_mark, **run, **held)
        held = state
    t_end = t_wake_req + t_run
    h = 2 * (int(loop.t * f_ref) + 1)
    while loop.t < t_end:
        loop.advance(min(at(h), t_end), **run, **held)
        h += 2

    fresh = [t for t in loop.fb_edges if t > t_rel]
    refs = [t for t in loop.ref_edges_seen if t > t_pfd]
    t_fb, err = phase_errors(refs, fresh)
    return lock_time(t_fb - t_wake_req, err).lock_s, droop, float(err[0])


def relock(p, *, band, trim, n, ring_on_s, cp_on_s, phases=None, **kw):
    """Relock at each held ring phase (default k / PHASES): the worst, its phase and all of them.
    A phase that does not relock within the run raises NoLock naming it."""
    phases = [k / PHASES for k in range(PHASES)] if phases is None else list(phases)
    if not phases:
        raise ValueError("no phases to try")
    by_phase, first, droop = {}, {}, None
    for ph in phases:
        try:
            by_phase[ph], droop, first[ph] = relock_once(p, band=band, trim=trim, n=n, held_phase=ph,
                                                         ring_on_s=ring_on_s, cp_on_s=cp_on_s, **kw)
        except NoLock as e:
            raise NoLock(f"held phase {ph:.3f}: {e}") from e
    worst = max(by_phase, key=by_phase.get)
    return Relock(worst_s=by_phase[worst], worst_phase=worst, by_phase=by_phase, droop_v=droop, first_error=first)


def worst_of(by_n):
    """The divide ratio whose worst relock is the longest, and its Relock, from {n: Relock}."""
    if not by_n:
        raise ValueError("no divide ratio to judge")
    n = max(by_n, key=lambda k: by_n[k].worst_s)
    return n, by_n[n]
