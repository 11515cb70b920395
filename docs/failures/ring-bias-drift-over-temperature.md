# ring_bias: the ring ran 25 % faster at 125 C than at -40 C, and band 0 reached 600 MHz at fs_hot

Symptom: with bias_gen's own current (spice/plarx_ring, vctrl forced, divider in reset), the first cut's ring at a
fixed code and vctrl 0.85 V ran faster hot at every corner: f(125 C) / f(-40 C) = 1.25 at tt's band 9,
1.44 at tt's band 0, 1.61 at fs_hot's band 0. Band 0 at 0.45 V gave 608.1 MHz at fs_hot (DR-12). A band
chosen at one end of the range could not hold its target at the other (a band's drift allowance is about
5..8 %).

| corner | band 0 at 0.45 V (own T) | band 31 at 1.25 V (own T) | band 0 at 0.85 V, -40 / 125 C | band 9 at 0.85 V, -40 / 125 C | f(125)/f(-40) at 0.85 V, bands 0 / 4 / 9 / 15 / 31 |
|---|---|---|---|---|---|
| tt | 377.2 | 1471.4 | 395.1 / 567.5 | 738.9 / 923.3 | 1.436 / 1.316 / 1.250 / 1.208 / 1.085 |
| ss_hot | 384.5 | 1155.2 | < 320 (a) / 442.5 | 640.4 / 761.1 | (a) / 1.271 / 1.188 / 1.147 / 1.100 |
| ff_cold | 412.2 | 1784.3 | 522.6 / 744.5 | 903.3 / 1149.0 | 1.425 / 1.324 / 1.272 / 1.240 / 1.127 |
| sf_cold | < 320 (a) | 1236.3 | 364.5 / 490.6 | 742.9 / 849.0 | 1.346 / 1.216 / 1.143 / 1.104 / 1.037 |
| fs_hot | 608.1 | 1471.1 | 412.8 / 662.5 | 735.2 / 992.8 | 1.605 / 1.440 / 1.350 / 1.291 / 1.109 |

(a) fewer than eight periods between 10 and 35 ns: below 320 MHz. Run: benches/blocks/ring_sweep.py CORNER
--bands 0,4,9,15,31 --vc 0.35,0.45,0.85,1.25,1.35 --temps=-40,T,125, run folders build/run/ringbias/base_CORNER,
2026-12-21 (the first cut's cells/ring_bias.sch).

Cause: bias_gen's constant-gm current rises with temperature (1/mu: 7.35 uA at -40 C, 10.0 at 27 C, 14.45 at
125 C at tt, DC sweep), and the lvt V-to-I's threshold falls; at a fixed tail current the ring itself slows
about 11 % from -40 to 125 C, which offset only part of it. At fs_hot, bias_gen gives 14.36 uA.

Tried (ring_sweep.py at tt, bands 0 / 9 / 31, f(125 C) / f(-40 C) at 0.85 V):
- bank unit from a V_GS/R branch (V_GS of an NMOS at a quarter of the mix, forced across 75 kOhm of high-po)
  plus 2/10 of bias_gen's current: 1.004 / 0.922 / 0.934 (the mix was flat over temperature; the ring's own
  slowing showed). Run folder build/run/ringbias/v2_tt.
- the same with 4/10 of bias_gen's current and the native V-to-I: 1.042 / 0.957 / 0.943 (build/run/ringbias/
  v5_tt). Kept: the mix of 4/10 bias_gen (PTAT) and V_GS/R (CTAT) rises about 10 % over -40..125 C, which
  the ring's own slowing takes back at tt.
- a centring integrator was not tried: it needs the logic to hold it (DR-15).

Fix (partial): cells/ring_bias.sch takes its bank unit from that mix (M28..M34, RC); bias_gen is unchanged.
The mix narrows the corner spread too: at each corner's own temperature it gives 0.87 (ss_hot) .. 1.17
(ff_cold) of tt's current, against 0.71 .. 1.43 for bias_gen alone (DC sweep, build/run/ringbias/dc), and
band 0 at 0.45 V is 542.6 MHz at fs_hot. With it, f(125 C) / f(-40 C) at 0.85 V over bands 2..12 is
0.895..0.915 at ss_hot, 0.99..1.05 at ff_cold, 0.856..0.873 at sf_cold and 1.04..1.15 at fs_hot (ring_sweep.py,
build/run/ringbias/fin_*): the drift case holds at tt, ss_hot and ff_cold and fails at sf_cold (held from
-40 C: 700 and 800 MHz above the band at 125 C) and fs_hot (held from -40 C: 600 MHz below the band at 125 C,
700 MHz at 0.39 V). The sign follows the NMOS corner; the V_GS/R branch is the likely cause (its V_GS falls
faster with temperature at a higher threshold). Next: a CTAT term that does not follow the NMOS corner
(the kit's pnp V_BE over high-po), then the five corners again.

## Attempt 2: a faster drawn ring (2026-12-21)

Changed: the drawn ring_core only (layout/ring_core.tcl; the failure note "ring_core layout: 25 fF a ring
node against the schematic's 15 fF estimate", section Second pass): each ring node's extracted wiring fell
from 23.8..25.1 fF to 16.0..17.7 fF, with the devices' total W and L unchanged (LVS matched). ring_bias,
bias_gen, the bands, the pump and the logic are as they were. Runs: `signoff sim signoff/plarx.toml ring|model
--corner C -j 1 --out build/run/drift/FOLDER` on the tree of commit c818be9, 2026-12-21; "before" is the
pending list's figure (CI 6a76420, the previous drawing).

| figure | ss_hot before | ss_hot after | fs_hot before | fs_hot after |
|---|---|---|---|---|
| drift_margin (>= 50 mV) | -360 | 300.3 | -72.3 | -48.3 |
| drift_bandwidth_low (>= 1.875 MHz) | 0 | 1.626 | 0 | 0 |
| drift_bandwidth_high (<= 3.125 MHz) | 3.138 | 3.735 | 3.809 | 3.707 |
| jitter at N = 12 (<= 12 ps) | 32.09 | 36.84 | 29.23 | 31.52 |
| bandwidth_low / high, MHz | | 2.461 / 2.597 | | 2.529 / 2.610 |
| phase_margin, deg | | 60.22 | | 60.61 |
| ring bench: band_high (band 31 at 1.25 V), MHz | 862 | 1013.4 | | 1287.9 |
| ring bench: band_low (band 0 at 0.45 V), MHz | | 343.7 | | 516.0 |
| ring bench: overlap, % / divider errors | | 143.59 / 0 | | 126.95 / 0 |

Run folders: model_tall_ss_hot, model_tall_fs_hot, ring_tall_ss_hot, ring_tall_fs_hot (the model bench's
relock row runs at ss_hot only: 1.14 us there; at fs_hot it prints no relock figure by design).

The four cases (band and trim chosen at one end, kept at the other) at ss_hot now all lock: N = 12 chosen
at -40 C (band 4, trim 9) holds 600 MHz at 125 C at 0.972 V; chosen at 125 C (band 6, trim 15) it holds it
at -40 C at 0.650 V, the least margin (300.3 mV); N = 16 at 0.950 V (band 13, from -40 C) and 0.690 V
(band 15, from 125 C). The faster ring reaches 800 MHz on the ss ring at -40 C, which it did not before.

Still failing, and why:
- drift_bandwidth at ss_hot: the ring's gain at the lock point moves with temperature and the trim stays.
  N = 12 chosen at 125 C: 188.7 MHz/V there (2.552 MHz), 283.0 MHz/V at -40 C (3.735 MHz); chosen at -40 C:
  195.2 MHz/V and 55.7 uA at 125 C (1.626 MHz). The same at fs_hot (3.707 MHz, N = 16 chosen at 125 C,
  251.1 MHz/V at -40 C). Not a matter of the ring's speed.
- drift_margin at fs_hot: N = 12 chosen at -40 C (band 3, trim 11); at 125 C band 3 spans 608.2..769.6 MHz
  over 0.35..1.35 V, 600 MHz only near 0.302 V. The fs ring runs faster hot (the bias mix follows the NMOS
  corner, section Fix above); the faster drawing moved the band up a little, not the drift.
- jitter rose at both corners (the bias path: 34.97 ps at ss_hot, 28.92 at fs_hot; the ring's own 11.52
  and 12.47 ps); not analysed here.
- tt, ff_cold and sf_cold were not run on this drawing.

Kept: the drawing (lower node capacitance helps every corner's top band and is what the pending list asked
for at ss_hot). Next: the CTAT term that does not follow the NMOS corner (fs_hot's margin), a trim that
follows the gain's temperature drift (both bandwidth rows), then the five corners of the model bench.
