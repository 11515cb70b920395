"""Relock after standby on the edge model: droop, the worst of the held phases, wrong inputs."""
import pytest

from benches.edges import NoLock
from model import relock
from model.edge import LoopParams, RingCurves

C1, R2, C2 = 1.28e-12, 9.1e3, 39.8e-12


def params(i_leak):
    ring = RingCurves([(9, v, 700e6 + 250e6 * (v - 0.85)) for v in (0.35, 1.35)])
    return LoopParams(ring=ring, c1=C1, r2=R2, c2=C2, i_up_unit=6.5e-6, i_dn_unit=6.5e-6, i_leak=i_leak)


WAKE = dict(band=9, trim=15, n=14, ring_on_s=5e-9, cp_on_s=50e-9)


def test_droop_slows_the_relock():
    """30 nA of leakage for 100 us droops vctrl by i t / (C1 + C2) = 73 mV, about 18 MHz of ring error on
    wake: every phase's relock and the worst are longer than with no leakage; a negative leakage droops down."""
    clean = relock.relock(params(0.0), **WAKE)
    for i_leak in (30e-9, -30e-9):
        drooped = relock.relock(params(i_leak), **WAKE)
        assert drooped.droop_v == pytest.approx(i_leak * 100e-6 / (C1 + C2), rel=0.01)
        assert drooped.worst_s > clean.worst_s + 0.1e-6
    assert clean.droop_v == 0.0
    assert 0 < clean.worst_s < 2e-6


def test_worst_phase_found_in_both_orders():
    """The held phases give unequal relocks; the longest is picked whether tried forwards or backwards."""
    phases = [k / 8 for k in range(8)]
    forward = relock.relock(params(5.6e-9), phases=phases, **WAKE)
    backward = relock.relock(params(5.6e-9), phases=phases[::-1], **WAKE)
    values = list(forward.by_phase.values())
    assert max(values) > min(values) + 0.2e-6
    assert forward.worst_phase == backward.worst_phase
    assert forward.worst_s == backward.worst_s == max(values)
    assert forward.by_phase == backward.by_phase


def test_wrong_inputs_fail():
    with pytest.raises(ValueError, match="held_phase"):
        relock.relock_once(params(0.0), held_phase=1.2, **WAKE)
    with pytest.raises(ValueError, match="band 3"):
        relock.relock(params(0.0), **dict(WAKE, band=3))
    with pytest.raises(ValueError, match="does not reach"):
        relock.relock(params(0.0), **dict(WAKE, n=20))     # 1 GHz is past the band's 825 MHz


def test_no_relock_is_no_number():
    """A pump that never turns on leaves the drooped loop unlocked: NoLock names the phase."""
    with pytest.raises(NoLock, match="held phase"):
        relock.relock(params(30e-9), **dict(WAKE, cp_on_s=10e-6))


def test_worst_ratio_found_in_both_orders():
    """DR-22: the ratio with the longest worst relock is picked whichever order the ratios come in."""
    def result(worst):
        return relock.Relock(worst_s=worst, worst_phase=0.5, by_phase={0.5: worst}, droop_v=0.0)

    by_n = {12: result(1.28e-6), 13: result(1.22e-6), 16: result(1.14e-6)}
    for order in (by_n, dict(reversed(list(by_n.items())))):
        n, r = relock.worst_of(order)
        assert n == 12 and r.worst_s == 1.28e-6
    with pytest.raises(ValueError, match="no divide ratio"):
        relock.worst_of({})


def test_default_phases():
    """At least 32 held phases by default (DR-22), each tried once."""
    r = relock.relock(params(0.0), **WAKE)
    assert relock.PHASES >= 32 and len(r.by_phase) == relock.PHASES
    assert sorted(r.by_phase) == [k / relock.PHASES for k in range(relock.PHASES)]


def test_first_fb_error_known_answer():
    """The ring runs from its held phase once on, so at the divider's release it sits at
    phase_h + f (2 T_ref - ring_on) = phase_h + 24.5 cycles (700 MHz, 5 ns); the first fb edge comes
    (14 - frac) / f later plus t_div (300 ps), against the reference edge 14 / f after the release:
    error = t_div - frac(phase_h + 0.5) / f, within 1 ps, and the smallest error relocks fastest."""
    phases = [0.0, 0.1, 0.3, 0.45, 0.55, 0.7, 0.9]
    r = relock.relock(params(0.0), phases=phases, **WAKE)
    for ph in phases:
        assert r.first_error[ph] == pytest.approx(300e-12 - ((ph + 0.5) % 1) / 700e6, abs=1e-12)
    nearest = min(phases, key=lambda ph: abs(r.first_error[ph]))
    assert nearest == 0.7 and r.by_phase[nearest] == min(r.by_phase.values())
    assert r.by_phase[0.45] > r.by_phase[nearest] + 0.5e-6
