# lpf: the loop filter

Ports `vctrl vss` (cells/lpf.sch). C1 from vctrl to vss; R2 in series with C2 from vctrl to vss. Passive, no
power.

In the loop it turns the pump's charge into vctrl: R2 with C2 sets the stabilising zero, C1 the third pole (70 deg
at 2.5 MHz in continuous time, DR-4). The sizes come from the model, fed with the ring gain and pump current
measured at tt (loop bench, tt, N = 16: band 9, trim 17, K_vco 241.87 MHz/V, I_cp 111.97 uA):
`python3 -m model.filter --icp 111.97e-6 --kvco 241.87e6 --n 16 --c1-in-place 0.391e-12` gives C1 1.210 pF, R2
9.578 kOhm, C2 37.70 pF; the other blocks bring 0.379 pF to vctrl and R2 12 fF, so 0.819 pF of C1 is drawn. Each
device is one line in the schematic; R2's segment is also the pump's R_twin unit (DR-2). History:
docs/failures/lpf-c1-in-place-over-the-method.md.

## Sizes and their reasons (as beside each device in the schematic)

| device | size | reason |
|---|---|---|
| C1 | one MIM `cap_mim_m3_1`, W = L = 20.08 um | (W+0.15)(L+0.15) x 2 fF/um2 = 0.819 pF; with 0.379 pF from the other blocks on vctrl and R2's 12 fF, the method's 1.210 pF |
| C2 | 22 MIM units of W = L = 29.12 um (`MF=22`) | 1.714 pF each, 37.70 pF; units under the kit's 30 um limit |
| R2 | one high-po segment `res_high_po_2p85`, L = 82.90 um | 9.58 kOhm (325 Ohm/sq body plus a 115 Ohm head); cp's R_twin is 12 of the same segment. W = 2.85 for matching with R_twin: sigma(dR/R) = 2.06 %um / sqrt(W L) = 0.14 %, 3 sigma 0.4 % of the 1 % budget (W = 1.41 gives 0.87 % at 3 sigma, W = 0.69 fails) |

Both resistors have one width, so the poly CD error cancels in R2 / R_twin, and the head resistance cancels
because R_twin is a whole number of R2's segment. Each MIM's bottom plate (c1, met3) is on vss, so its substrate
parasitic is shorted; the kit's model carries none. R2's poly-to-substrate capacitance (0.106 fF/um2, 12 fF at
each end) adds 12 fF to C1.

## Measured (the present cell)

| figure | value | run |
|---|---|---|
| C1 (Im(Y)/w at 100 MHz, vctrl 0.85 V) | 0.831 pF (0.819 MIM + R2's 12 fF) | `benches/blocks/cp_corners.sh lpf_tt.sp tt`, CP_RUN=build/run/docs/cp, 2026-12-22 |
| C2 (from Im(Y)/w at 1 kHz, C1 + C2) | 37.71 pF | the same |
| R2 (1 / Re(Y) at 100 MHz) | 9.586 kOhm | the same; cp_tt.sp reads it too and prints I_cp R2 |
| MIM bottom-plate parasitic | none in the kit's model; bottom plates on vss | lpf_tt.sp |
| C1 in place (the blocks on vctrl included), at sizing | 1.210 pF | loop bench at tt, in-place fit (filter_values), 2026-12-20 |
| in place in the loop, tt: C1, R2, C2 | 1.141 pF, 9.563 kOhm, 37.711 pF | signoff run at commit 32666db, 2026-12-22 (README, Results) |

The corners were run only on the first sizes (the failure note): R2 moves -17..+20 % and C1, C2 +-12 %. The
pump's current follows 1 / R_twin, so I_cp R2 holds; R2 C2 moves by up to +35 % at ss_hot.

## Before changing a size

- R2's length: copy it to cp's R_twin line (`RT[11:0] ... L=`) and re-run benches/blocks/cp_tt.sp and lpf_tt.sp:
  R_twin must stay a whole number of R2's own segment, or DR-2 breaks.
- R2's width (2.85) only with R_twin's model (both `res_high_po_2p85`).
- The MIM orientation (bottom plate c1 on vss).

## Weak

C1 + C2 take about 20,300 um2 of MIM (22 units of C2 beside the pump); R2 C2 moves with res and cap together
(up to +35 % at ss_hot), which the model's corner rows carry, not DR-2; R2's thermal noise (12 nV/rtHz) is the
architecture's "pump + R2" jitter line, reduced only by a smaller R2.
