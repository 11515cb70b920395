# Plarx review runs

The review table (failing case, severity, fix and the test or run that covers it) for DR-1..DR-16 and the
second reading's cases 1..5 is doc/design_review.rst. This page keeps what was run for the second reading's
cases when they were first read against the design, before the fixes that the table names; its last
column is the state as it stood then.

## Second reading: cases 1 .. 5, as first read

Each case was read against the design as it stands, and the shortest simulation that could show it was
run where the part exists. Every case held for the plan.

| case | what was run or read | outcome | state |
|---|---|---|---|
| 1 band and trim chosen cold, then heated | the loop bench's search and ring measurement (benches/loop.py `search`, `ring_frequencies`) at the tt process with the kit header's temperature set to -40 C and to 125 C (run folder build/run/case1, 2026-12-20): the search at -40 C picks band 11 for N = 16; that band spans 651..941 MHz at -40 C but 897..1056 MHz at 125 C (vctrl 0.35..1.35 V), so 800 MHz is out of reach once hot. At a fixed code and 0.85 V the ring runs 24 % faster at 125 C than at -40 C | held: the lock would be lost on heating | still open, listed (`review2-case1`); the fix belongs to the corners' work: a drift limit for bias_gen and ring_bias (a bias whose ring frequency holds over temperature at a fixed code), and the bench the case asks for (band and trim kept from -40 C to 125 C and back, over supply, checking vctrl range and bandwidth) |
| 2 relock model with no turn-on behaviour | benches/blocks/cp_wake_tt.sp at tt and ss_hot (cp_corners.sh, 2026-12-20): with bias_gen left on, cp's current was within 1 % only 240 ns (tt) and 283 ns (ss_hot) after en rises, with a 9-fold overshoot of the charge the UP bank stored while off; from a cold bias, 1.9 us. After cp's cold-start change (docs/failures/cp-cold-start-slew.md; cp_corners.sh cp_wake_tt.sp, five corners): with bias on, I_up / I_dn within 1 % 111 / 188 ns (tt) and 67 / 256 ns (ss_hot) after en; from a cold bias 0.27..0.37 us. The ring's vtail settling after en (the second cut's single tail node): docs/failures/ring-bias-wake-drift.md; the third cut's band gate wake: docs/blocks/ring_bias.md | held: the 2-cycle (40 ns) wake wait is still far shorter than the pump's turn-on | still open, listed (`review2-case2`); the wake sequence, the relock model and the transistor wake come with the logic and the model; the rule (set the wait from these measured times, or keep the slow bias branches on in standby) is in docs/blocks/plarx_ctrl.md |
| 3 bias noise left out of the jitter budget | bias_gen's .noise (benches/blocks/bias_noise.sp, tt): ib_ring carries 8.75 / 3.04 / 0.97 pA/rtHz at 100 kHz / 1 MHz / 10 MHz after its own 600 kHz filter. Estimate, not a run: with about 70 % of the ring's tail current from the bank and f about I^0.8, 3 pA/rtHz at 1 MHz is about 136 Hz/rtHz of frequency noise at 800 MHz (-80 dBc/Hz at 1 MHz, against the ring's -94 dBc/Hz budget), some 7 ps rms in a 2.5 MHz loop before ring_bias's 2 MHz filter | held in size | still open, listed (`review2-case3`); the model's jitter sum gets a bias source (bias_gen and ring_bias noise at vtail times the ring's sensitivity), with ring_bias's filter set from it |
| 4 never-reset lock count through standby | the logic is not built | not built yet | the rule (freeze lock detection from standby entry to the closed loop, new baseline, a wake-only lock window inside 2 us) is in docs/blocks/plarx_ctrl.md; listed (`review2-case4`) |
| 5 Gray count sampled as it changes | the logic is not built | not built yet | the rule (first sample on ref_clk's falling edge) is in docs/blocks/plarx_ctrl.md; listed (`review2-case5`) |
