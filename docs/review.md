# Plarx review table

Each finding of the plan's design review (Plarx plan: design review, DR-1..DR-11) with the test or run in
the project that answers it, or the part it comes with and why that part is not here yet. The second part
holds the cases of the second review of the plan (issue "Cases from a second review of the plan").
"Run" names the command and the figure; the figures themselves stand in the README with the run that
made them.

## First review: DR-1 .. DR-11

| finding | answered by | state |
|---|---|---|
| DR-1 search compared with N x 64 | benches/loop.py `search()`: fb counted over 64 reference cycles and compared with 64; the loop bench prints the band it picks at N = 12..16 (`loop.n12_band` .. `loop.n16_band`) and the loop then locks on it | run here at tt; the logic's own band search and its cases at N = 12 and 16 come with plarx_ctrl (pending `DR-1`) |
| DR-2 I_cp R2 followed mobility | cp's V/R stage forces a poly-divider fraction of vdd across R_twin (docs/blocks/cp.md); the loop bench prints I_cp R2 through bias_gen (`loop.n16_icp_r2_v`, `model.n16_icp_r2_v`) | run here at tt; the other corners run in CI but the bands there are not brought up (pending `plarx:spec:bandwidth_*`) |
| DR-3 gain too coarse, trim too short | loop.py `gain_and_trim()`: counts over 1024 cycles at 0.55 and 1.15 V; trim = clip(round(k N / K_vco)) over 1..31 of 6.5 uA; tests/test_blocks_tt.py checks the trim unit, the top code and vctrl_set's drive of 150 uA at tt | run here at tt |
| DR-4 margin without the sampling lag | model/loop.py `sampled_phase_margin()` (exp(-s T_ref/2) and a delay); tests/test_loop_tf.py; the model bench's `pm_min_deg` uses it | run here; the cross-check with the edge model's overshoot comes with the edge model (pending `DR-4`) |
| DR-5 band rows on a ring the PLL does not contain | spice/plarx_top.spice holds every load (lanes x c_lane + c_route on each phase, nine buffers, the dummies that balance the ring nodes, wire loads); tests/test_top_deck.py reads the top deck; every measurement of loop.py runs on the whole PLL deck | run here |
| DR-6 span and the divider at the band tops | tests/test_blocks_tt.py: the divider divides right at the top of every band at tt (band tops measured on the whole PLL deck) | run here at tt; the row divider_every_band comes with the ring bench (pending) |
| DR-7 power sum | the power row at tt from the transistor loop (`loop.power_mw`) and power by block from the same run (`loop.power_*_mw`, README) | run here at tt |
| DR-8 first divider edge on wake | pfd has its rst port; the loop deck releases the divider on a reference rising edge and the detector's reset on the next falling edge | the relock model and the transistor wake come with the model and the logic (pending `DR-8`) |
| DR-9 lock detection could not see a slip | comes with plarx_ctrl | pending `DR-9` |
| DR-10 in-band test not the rows' test | loop.py `search()` decides err from counts at the compliance ends (vctrl_set's 0.35 and 1.35 V levels, measured) | run here at tt; the logic bench's out-of-band target comes with plarx_ctrl (pending `DR-10`) |
| DR-11 jitter allocation | comes with the model's jitter by source | pending `DR-11` |

## Second review: cases 1 .. 5

Each case was read against the design as it stands, and the shortest simulation that could show it was
run where the part exists. Every case held for the plan.

| case | what was run or read | outcome | state |
|---|---|---|---|
| 1 band and trim chosen cold, then heated | the loop bench's search and ring measurement (benches/loop.py `search`, `ring_frequencies`) at the tt process with the kit header's temperature set to -40 C and to 125 C (run folder build/run/case1, 2026-12-20): the search at -40 C picks band 11 for N = 16; that band spans 651..941 MHz at -40 C but 897..1056 MHz at 125 C (vctrl 0.35..1.35 V), so 800 MHz is out of reach once hot. At a fixed code and 0.85 V the ring runs 24 % faster at 125 C than at -40 C | held: the lock would be lost on heating | still open, listed (`review2-case1`); the fix belongs to the corners' work: a drift limit for bias_gen and ring_bias (a bias whose ring frequency holds over temperature at a fixed code), and the bench the case asks for (band and trim kept from -40 C to 125 C and back, over supply, checking vctrl range and bandwidth) |
| 2 relock model with no turn-on behaviour | benches/blocks/cp_wake_tt.sp at tt and ss_hot (cp_corners.sh, 2026-12-20): with bias_gen left on, cp's current was within 1 % only 240 ns (tt) and 283 ns (ss_hot) after en rises, with a 9-fold overshoot of the charge the UP bank stored while off; from a cold bias, 1.9 us. After cp's cold-start change (docs/failures/cp-cold-start-slew.md; cp_corners.sh cp_wake_tt.sp, five corners): with bias on, I_up / I_dn within 1 % 111 / 188 ns (tt) and 67 / 256 ns (ss_hot) after en; from a cold bias 0.27..0.37 us. The ring's vtail settling after en: docs/blocks/ring_bias.md | held: the 2-cycle (40 ns) wake wait is still far shorter than the pump's turn-on | still open, listed (`review2-case2`); the wake sequence, the relock model and the transistor wake come with the logic and the model; the rule (set the wait from these measured times, or keep the slow bias branches on in standby) is in docs/blocks/plarx_ctrl.md |
| 3 bias noise left out of the jitter budget | bias_gen's .noise (benches/blocks/bias_noise.sp, tt): ib_ring carries 8.75 / 3.04 / 0.97 pA/rtHz at 100 kHz / 1 MHz / 10 MHz after its own 600 kHz filter. Estimate, not a run: with about 70 % of the ring's tail current from the bank and f about I^0.8, 3 pA/rtHz at 1 MHz is about 136 Hz/rtHz of frequency noise at 800 MHz (-80 dBc/Hz at 1 MHz, against the ring's -94 dBc/Hz budget), some 7 ps rms in a 2.5 MHz loop before ring_bias's 2 MHz filter | held in size | still open, listed (`review2-case3`); the model's jitter sum gets a bias source (bias_gen and ring_bias noise at vtail times the ring's sensitivity), with ring_bias's filter set from it |
| 4 never-reset lock count through standby | the logic is not built | not built yet | the rule (freeze lock detection from standby entry to the closed loop, new baseline, a wake-only lock window inside 2 us) is in docs/blocks/plarx_ctrl.md; listed (`review2-case4`) |
| 5 Gray count sampled as it changes | the logic is not built | not built yet | the rule (first sample on ref_clk's falling edge) is in docs/blocks/plarx_ctrl.md; listed (`review2-case5`) |
