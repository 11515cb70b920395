# lpf: the first sizes' C1 was 1.67 pF in place, not the method's 1.28 pF

Symptom. The first sizes were the architecture's values, from equation (2.8) of the top-down PLL method at
N = 14, K_vco = 250 MHz/V, I_cp = 100 uA: C1 1.280 pF, R2 9.10 kOhm, C2 39.81 pF. In the loop bench at tt
(N = 16, in-place fit of the vctrl node) C1 read 1.671 pF in place against lpf's own 1.292 pF, and the ring gain
and pump current were not the method's: band 9, trim 17, K_vco 241.87 MHz/V, I_cp 111.97 uA (2026-12-20).

Cause. Every block on vctrl adds capacitance to C1: 0.379 pF from the other blocks (vctrl_set's Miller capacitor
was part of it until it moved off vctrl: docs/failures/vctrl_set-miller-cap-on-vctrl.md) and R2's own 12 fF of
poly-to-substrate capacitance. The method's inputs were the plan's, not the measured ones.

Fix (commit 7e864bf, 2026-12-20). The filter is sized by the model from the measured gain and current, with the
in-place capacitance taken off C1: `python3 -m model.filter --icp 111.97e-6 --kvco 241.87e6 --n 16 --c1-in-place
0.391e-12` gives C1 1.210 pF (0.819 pF drawn), R2 9.578 kOhm, C2 37.70 pF at 70 deg and 2.5 MHz.

Shown fixed. benches/blocks/lpf_tt.sp after the resize (cp_corners.sh lpf_tt.sp tt): C1 0.831 pF, C2 37.71 pF,
R2 9.586 kOhm; 1.210 pF in place (loop bench, tt). The same figures on 2026-12-22 (CP_RUN=build/run/docs/cp).

The corners, run on the first sizes only (`benches/blocks/cp_corners.sh lpf_tt.sp`, before the resize; not re-run
since):

| corner | C1 | C2 | R2 |
|---|---|---|---|
| tt | 1.292 pF | 39.82 pF | 9.10 kOhm |
| ss_hot (res, cap high, 125 C) | 1.453 pF | 44.68 pF | 10.95 kOhm |
| ff_cold (res, cap low, -40 C) | 1.141 pF | 35.22 pF | 7.57 kOhm |
| sf_cold (-40 C) | 1.292 pF | 39.82 pF | 8.84 kOhm |
| fs_hot (125 C) | 1.292 pF | 39.82 pF | 9.65 kOhm |

R2 moves -17..+20 % over the corners and C1, C2 +-12 %. The pump's current follows 1/R_twin, so I_cp R2 stays
code x k x vdd / 15 (cp_tt.sp at every corner, with the 15-segment R_twin of the time); what is left is the C1, C2
spread, which moves the zero and pole (R2 C2) by the product of the two, up to +35 % at ss_hot. The bandwidth
budget's "C1/C2 and sampled-loop shift 3 %" line does not cover that; the model's corner rows must (DR-2 holds
I_cp R2, not R2 C2).

The width of R2 as the block note gave it (the schematic's figure for W = 1.41 is 0.87 % at 3 sigma). The kit
gives high-po a mismatch of 2.06 %um / sqrt(W L). R2 against R_twin must match to 1 % (the bandwidth budget's
"R2/R_twin match 1"). At W = 2.85, L = 78.6: sigma = 0.14 %, 3 sigma 0.4 %. W = 1.41 (L = 39) gives 0.28 %,
3 sigma 0.85 %, too close to the budget; W = 0.69 gives 1.7 % at 3 sigma and fails. R2's area is 224 um2,
R_twin's 3,400 um2 (15 segments): cheap. C2's 22 units take 18,650 um2 of MIM.
