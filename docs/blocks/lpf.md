# lpf: the loop filter

Ports `vctrl vss` (cells/lpf.sch). C1 from vctrl to vss; R2 in series with C2 from vctrl to vss.
Passive, no power. First cut at tt; the corners had a quick look only.

## What it does in the loop

It turns the pump's charge into vctrl: C2 with R2 sets the stabilising zero, C1 the third pole
(70 deg at 2.5 MHz in continuous time, DR-4). The first sizes were the architecture's values,
from equation (2.8) of the top-down PLL method at N = 14, K_vco = 250 MHz/V, I_cp = 100 uA. They are
now sized by the model from the ring gain and the pump current measured at tt (loop bench, tt, N = 16:
band 9, trim 17, K_vco 241.87 MHz/V, I_cp 111.97 uA; in-place C1 1.671 pF against lpf's own 1.292 pF):
`python3 -m model.filter --icp 111.97e-6 --kvco 241.87e6 --n 16 --c1-in-place 0.391e-12` gives C1 1.210 pF
(0.819 pF drawn, the other blocks bringing 0.379 pF and R2 12 fF), R2 9.578 kOhm, C2 37.70 pF at 70 deg
and 2.5 MHz. Each device is one line in the schematic; R2's length is also cp's R_twin segment.

## Sizes and their reasons

| device | size | reason |
|---|---|---|
| C1 | one MIM `cap_mim_m3_1`, W = L = 20.08 um | (W+0.15)(L+0.15) x 2 fF/um2 = 0.819 pF; with 0.379 pF from the other blocks on vctrl and R2's 12 fF, the method's 1.210 pF |
| C2 | 22 MIM units of W = L = 29.12 um (`MF=22`) | 1.714 pF each, 37.70 pF; units under the kit's 30 um limit; 18,650 um2 of MIM |
| R2 | one high-po segment `res_high_po_2p85`, L = 82.90 um | 9.58 kOhm (325 Ohm/sq body plus a 115 Ohm head). W = 2.85 for matching with the pump's R_twin (below) |

Width of R2. The kit gives high-po a mismatch of 2.06 %um / sqrt(W L). R2 against R_twin must
match to 1 % (the bandwidth budget's "R2/R_twin match 1"). At W = 2.85, L = 78.6: sigma = 0.14 %,
3 sigma 0.4 %. W = 1.41 (L = 39) gives 0.28 %, 3 sigma 0.85 %, too close to the budget; W = 0.69
gives 1.7 % at 3 sigma and fails. The systematic width error (poly CD) cancels in R2/R_twin
because both are the same width; so does the head resistance, because R_twin is a whole number
(15) of R2's own segment. R2's area is 224 um2, R_twin's 3,400 um2: cheap.

Bottom plates. Each MIM's bottom plate (c1, met3) goes to vss, so whatever parasitic the layout
adds there (met3 to substrate) is shorted. The kit's `cap_mim_m3_1` model carries no bottom-plate
parasitic at all: the AC deck sees none. What it does see is R2's poly-to-substrate capacitance
(0.106 fF/um2, half at each end: 12 fF at vctrl, 12 fF at the C2 node), which adds 12 fF to C1.

## Measured at tt (1.8 V, 27 C)

`benches/blocks/lpf_tt.sp` drives vctrl at 0.85 V with an AC source: Im(Y)/w at 1 kHz is C1 + C2,
Re(Y) at 100 MHz (where C2 is 40 Ohm) is 1/R2, Im(Y)/w at 100 MHz is C1; the small series-branch
terms are taken out exactly in the deck.

| figure | value | deck |
|---|---|---|
| C1 | 0.831 pF (0.819 MIM + 12 fF of R2's poly-substrate cap); 1.210 pF in place (loop bench, tt) | lpf_tt.sp, after the resize (cp_corners.sh lpf_tt.sp tt) |
| C2 | 37.71 pF | lpf_tt.sp, after the resize |
| R2 | 9.586 kOhm | lpf_tt.sp, after the resize; also cp_tt.sp, which prints I_cp R2 from it |
| MIM bottom-plate parasitic | none in the kit's model; bottom plates on vss | lpf_tt.sp |

Quick look at the corners (`benches/blocks/cp_corners.sh lpf_tt.sp`), run on the first sizes (C1 1.280 pF, R2 9.10
kOhm, C2 39.81 pF), before the resize; not re-run since:

| corner | C1 | C2 | R2 |
|---|---|---|---|
| tt | 1.292 pF | 39.82 pF | 9.10 kOhm |
| ss_hot (res, cap high, 125 C) | 1.453 pF | 44.68 pF | 10.95 kOhm |
| ff_cold (res, cap low, -40 C) | 1.141 pF | 35.22 pF | 7.57 kOhm |
| sf_cold (-40 C) | 1.292 pF | 39.82 pF | 8.84 kOhm |
| fs_hot (125 C) | 1.292 pF | 39.82 pF | 9.65 kOhm |

R2 moves -17..+20 % over the corners and C1, C2 +-12 %. The pump's current follows 1/R_twin, so
I_cp R2 stays code x k x vdd / 15 (cp_tt.sp at every corner); what is left is the C1, C2 spread,
which moves the zero and pole (R2 C2) by the product of the two, up to +35 % at ss_hot.

## What a reader must not change without re-running

- R2's length without copying it to cp's R_twin line (`RT[14:0] ... L=`) and re-running
  benches/blocks/cp_tt.sp: R_twin must stay 15 segments of R2's own segment, or DR-2 breaks.
- R2's width (2.85) without changing R_twin's model too (both `res_high_po_2p85`).
- The MIM orientation (bottom plate c1 on vss).

## Weak, and why

- C1 + C2 take about 20,300 um2 of MIM; the floorplan must place the 22 units of C2 beside the pump.
- The model's R2 C2 product moves with res and cap together (up to +35 % at ss_hot); the
  bandwidth budget's "C1/C2 and sampled-loop shift 3 %" line does not cover that, the model's
  corner rows must (DR-2 holds I_cp R2, not R2 C2).
- R2's thermal noise (4kTR, 12 nV/rtHz) is the architecture's "pump + R2" jitter line: the model
  carries it; nothing here reduces it short of a smaller R2.
