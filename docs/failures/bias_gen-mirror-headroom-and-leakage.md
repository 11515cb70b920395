# bias_gen: regular-Vt mirror lost headroom at ss_hot; lvt mirror leaked when off at fs_hot

Symptom 1: with lvt PMOS mirrors and no vbn pull-down, en low drew 262 nA at fs_hot. vbn had
floated up to 0.45 V, and MN2 was on.
Cause 1: MP1 (lvt, Vgs = 0) leaks 36 nA at 125 C into the MN1 diode. That raised vbn, and MN2
(4 x MN1) conducted from vbp, which MPE1 held at vdd.

Symptom 2: with regular-Vt PMOS mirrors instead (|Vt| about 1.0 V at L=4 in this kit), ib_ring
moved 12.8 % for vdd 1.62..1.80 V at ss_hot.
Cause 2: MP2's Vsg of about 1.3 V left vbp near 0.48 V, so MN2 (source at 0.23 V) sat at the edge
of triode.

Fix: keep the lvt mirror for headroom (vbp is about 1.0 V) and hold vbn at vss with en low (MNE,
driven through a minimum inverter). The outputs' own lvt leakage (36 nA each at fs_hot, into their
loads) stays. It is noted as weak at hot corners.

Shown fixed by benches/blocks/bias_dc.sp (corners.sh bias_dc.sp): en-low supply 45 pA at tt, 110 nA at
fs_hot (was 262 nA); ib_ring over vdd +-5 % is 2.0 % at tt and 2.7 % at ss_hot.

Still open at the corners (bias_dc.sp at five corners, `benches/blocks/corners.sh bias_dc.sp`, 2026-12-20, the
cell of commit 38d9996; the five corners' table is in bias_gen-settle-too-slow-for-release.md):
- en-low leakage at hot: the lvt outputs leak 36 nA each into their loads at fs_hot; 139 nA in all (110 nA before
  the start-up sequencer; the rest is the replica's lvt devices).
- MPE2 (regular Vt, L=0.15) leaks 12 nA into vbpf at fs_hot, 2.3 mV through Rf, so ib_* read 1.2 % low there
  (before and after the sequencer). Not changed: a longer MPE2 would move the fs_hot currents by more than the 1 %
  the sequencer's change was allowed.
- No cascode: 4.9 % over vdd +-5 % at fs_hot, 2.8 % over output 0.4..1.2 V.
- The current follows 1/mu: 7.1 uA at sf_cold to 14.3 uA at fs_hot (x2); the receiving blocks take that range.
