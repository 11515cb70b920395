# Relock: the wake's first fb edge lands anywhere in one ring period

Symptom: the model bench's relock at ss_hot, judged at every N and 64 held ring phases (DR-22), is
1.280 us at N = 12 and 1.140 us at N = 16, against the 1.120 us that N = 16 and eight phases
printed before. At each N the relock spans 0.08 us to its worst with the held phase alone.

Cause: the wake places the first fb edge by whole ring periods only. en_ring rises on a reference
edge and the ring runs at frequency ring_on after it (1.39 ns in band 10 at N = 12, 2.07 ns in
band 19 at N = 16, ss_hot). The divider is released two reference periods after en_ring and counts
N ring edges from the first one after its release, so with the ring at phase phi_h against the
reference grid when it starts, the first fb edge meets its reference edge with the error

    e = t_div - frac(phi_h - f ring_on) / f

which takes every value in (t_div - T, t_div] as phi_h goes round (T = 1/f, t_div = 170.8 ps). At
N = 12 (600 MHz) the first edge is 1.487 ns early at worst and 0.153 ns late at best. At N = 16
(800 MHz) the range is 1.064 ns early to 0.166 ns late. The relock grows with how early it is:

| first fb edge error | relock, N = 12 | relock, N = 16 |
|---|---|---|
| -0.17 .. +0.17 ns | 0.08 .. 0.24 us | 0.08 .. 0.24 us |
| -0.21 ns | 0.50 us | 0.48 us |
| -0.5 ns | 0.84 us | 0.84 us |
| -0.75 ns | 0.98..1.00 us | 0.98..1.00 us |
| -1.0 ns | 1.10..1.12 us | 1.10..1.12 us |
| -1.49 ns | 1.28 us | (not reached) |

The stretch row (1 us) therefore needs the first edge no more than about 0.75 ns early. The
relock row's worst is the phase where the ring edge comes just after the divider's release.

How the real ring restarts: en_ring low opens every stage's header while the tails stay biased (the
bank runs through standby, DR-21), so all eight ring nodes fall to one level and the ring keeps no
phase. On wake the headers close and the oscillation grows from whatever breaks the symmetry.
ring_turn_on kicks ring node p0 with 20 uA for 0.1 ns at en, but the extracted ring starts on the
same edges within 0.03 cycles with a 2 uA kick, a 0.2 uA kick or none (bands 10 and 19). Its own
asymmetry and the headers' turn-on set the phase. The same 20 uA kick at n0 moves the restart by
+0.14 cycles, and at p2 by -0.26 cycles (band 10) or +0.71 cycles (band 19). An imbalance of that
size decides where the ring starts, and the stages' mismatch is one. With the drawn ring's own
start as simulated (held phase 0) the error is -107 ps at N = 12 (0.22 us) and -264 ps at N = 16
(0.58 us). Three mismatch samples of ss_hot, each calibrated and fitted on its own, moved that
start so far that one die relocks in 0.08 us and another in 1.16 us (ring_on with the 20 uA kick, held
phase 0):

| sample | N = 12: ring_on, first error, relock | N = 16: ring_on, first error, relock |
|---|---|---|
| no mismatch | 1.389 ns, -107 ps, 0.22 us | 2.066 ns, -264 ps, 0.58 us |
| 1 | 1.547 ns, +47 ps, 0.08 us | 2.230 ns, -101 ps, 0.22 us |
| 2 | 1.976 ns, -1190 ps, 1.16 us | 2.539 ns, -1042 ps, 1.12 us |
| 3 | 1.622 ns, +125 ps, 0.20 us | 2.244 ns, -87 ps, 0.22 us |

The held phase of the model therefore stands for a restart phase that no part of the design sets,
and the relock row must be judged over all of them.

Fix (not built): the wake must place the first fb edge by a fraction of a ring period. A restart
timed open loop (en_ring, or a kick, one measured turn-on ahead of the reference edge) cannot do it,
because ring_on moves by 0.68 ns over the bands at ss_hot alone and by up to 0.59 ns between the
mismatch samples at N = 12, against a ring period of 1.25..1.67 ns. The design must measure the ring's phase after the restart and act on it. The
simplest such design keeps the drawn blocks and changes the top and the logic:

- plarx_ctrl samples the ring's phases ph0..ph3 (already outputs of plarx_top) on a reference
  edge once the ring is on, through two flops each. Their pattern gives the ring's phase against
  the reference to an eighth of a period.
- The divider's clock is taken from one of the four pair buffers, in either polarity. Buffer #9
  and the three dummies on pairs 1..3 are the same cell with the same load, so a select after them
  keeps every ring node's load equal (DR-5). The select goes to plarx_ring as a 3-bit code.
- At standby entry the logic stores the pattern seen in lock. At the wake it selects the clock
  phase that moves the new pattern onto the stored one and then releases the divider. The first fb
  edge then lands within an eighth of a period either way of where the locked loop had it (0.21 ns
  at N = 12), plus the sampling flops' window, and the divider's and the select's delays are inside
  the stored pattern. By the table that relocks in about 0.5 us at worst.
- A one-bit version (ph0 sampled, dclk inverted when it reads low) keeps the error within
  (t_div - T/2, t_div]: 0.66 ns early at worst at N = 12, about 0.95 us. That is too close to the
  stretch to be worth a new select.

A third way is a ring that freezes its state in standby and resumes from it. That needs ring_stage
changed, which is not part of this change.

Runs: `signoff sim signoff/plarx.toml model --corner ss_hot -j 1` at commit 9bcb7fb, run folder
build/signoff/wake-9bcb7fb/spec/model/ss_hot, 2026-12-22 (each N's relock, ring_on and first
error range). `python3 benches/fit.py ss_hot 12 --restart --folder build/run/fit/ss_hot_n12` and
the same at N = 16 (build/run/fit/ss_hot_n16), 2026-12-22 (the error and relock at each held phase,
and the ring's turn-on under each kick). The mismatch samples: `signoff sim signoff/plarx.toml phases
--corner ss_hot --samples 3 -j 1 --out build/signoff/wake-mc` for the samples' kit headers, then
`python3 benches/fit.py ss_hot N --restart --models HEADER --folder build/run/fit/ss_hot_mcS_nN` for
each sample S and N, outputs in build/run/fit/restart_mcS_nN.out, 2026-12-22.

The model does not carry the divider's release race (the divider's block note, Reset and wake),
which turns the phases whose ring edge comes less than 0.16 ns after the release from the worst
case into the best. The worst outside them is 1.22 us at N = 12.
