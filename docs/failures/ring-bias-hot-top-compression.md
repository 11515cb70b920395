# ring_bias: at 125 C the ring's gain over 1.25..1.35 V falls under 0.8 of the band's chord

Symptom (open): the second cut meets DR-13 at tt and ff_cold (least local gain over chord 0.86 and 0.85) but
not hot: at fs_hot the bands 4..12 reach 0.72..0.79 and band 31 0.52; at ss_hot band 31 reaches 0.65 (bands
0..12: 0.84..0.89). The weak step is always the last one, 1.25..1.35 V (fs_hot band 8: 201 MHz/V over
0.35..0.45 V, 143 over 1.25..1.35 V, chord 188). Runs: ring_sweep.py fs_hot / ss_hot, bands 0..12 and 31 at
seven levels, build/run/ringbias/fin_fs_hot_own and fin_ss_hot_own, 2026-12-21.

Cause: not the V-to-I. In DC (the tail diode alone, bias_gen feeding), the tail current's step over
1.15..1.35 V is 0.90 of its 0.35..1.35 V average at fs_hot 125 C for band 8 and 0.84 for band 31 (nv 1.16
and 1.11 V there), and 0.95..1.05 at the other corners (build/run/ringbias/dc/final_dc.txt). The rest is the
ring's own tuning curve, which compresses at high tail current when hot (slow PMOS loads at fs).

Fix (not done; the second cut's corner runs were already under way): an expansive term at the top, e.g.
a small lvt follower branch beside each native one, whose current grows faster than linearly above
about 0.8 V, sized so the 1.25..1.35 V step at fs_hot rises by about 10 %; or more sense headroom for M35
(wider, or its own enable twin). Then re-run ring_sweep.py at all five corners.
