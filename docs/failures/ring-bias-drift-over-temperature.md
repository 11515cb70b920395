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

Model bench (`signoff sim signoff/plarx.toml model --corner C -j 1`, build/run/drift/model_tall_C):

| corner | drift_margin, mV (>= 50), before / after | drift_bandwidth_low, MHz (>= 1.875) | drift_bandwidth_high, MHz (<= 3.125) | jitter at N = 12, ps (<= 12) |
|---|---|---|---|---|
| tt | 437.3 / 386.3 | 1.793 / 1.691 | 3.661 / 3.803 | 33.97 / 39.03 |
| ss_hot | -360 / 300.3 | 0 / 1.626 | 3.138 / 3.735 | 32.09 / 36.84 |
| ff_cold | 417.3 / 218.6 | 1.839 / 1.725 | 3.725 / 3.842 | 35.92 / 39.89 |
| sf_cold | 178.1 / -45.8 | 1.541 / 0 | 3.809 / 4.462 | 40.07 / 47.88 |
| fs_hot | -72.3 / -48.3 | 0 / 0 | 3.809 / 3.707 | 29.23 / 31.52 |

The same runs meet bandwidth_low, bandwidth_high and phase_margin at every corner (2.456..2.610 MHz,
59.05..60.64 deg) and relock at ss_hot (1.14 us; the bench runs relock at ss_hot only, so the other corners
print no relock figure). Ring bench (`signoff sim signoff/plarx.toml ring --corner C -j 1`,
build/run/drift/ring_tall_C): band 0 at 0.45 V 343.7 / 501.2 / 516.0 MHz and band 31 at 1.25 V 1013.4 /
1641.1 / 1287.9 MHz at ss_hot / ff_cold / fs_hot (862 MHz at ss_hot before), overlap at least 127.0 %, no
divider error (all five corners: the block note ring_core at commit 6a3ab52, section Drawn).

What changed:
- ss_hot: all four cases lock. The ss ring now reaches 800 MHz at -40 C (before, no band did at N = 16).
  The least margin is N = 12 chosen at 125 C (band 6, trim 15), held at -40 C at 0.650 V.
- sf_cold, newly missed: N = 16 chosen at -40 C lands in band 7 at 0.828 V; at 125 C band 7 spans
  603.9..791.9 MHz over 0.35..1.35 V, so 800 MHz needs 1.396 V. The sf ring slows about 13 % from -40 to
  125 C (section Fix), a band spans about 27 %: a target near a band's middle at one end only just fits at
  the other, and the faster ring moved the target inside the band.
- fs_hot: N = 12 chosen at -40 C (band 3, trim 11); at 125 C band 3 spans 608.2..769.6 MHz, 600 MHz only
  near 0.302 V. The same drift as before, in the other direction (the fs ring runs faster hot).
- The bandwidth rows: the ring's gain at the lock point moves with temperature and the trim stays (ss_hot,
  N = 12 chosen at 125 C: 188.7 MHz/V there, 283.0 at -40 C, giving 3.735 MHz). Not a matter of speed.
- jitter rose 10..19 % at every corner, in the bias path (36.68 ps at tt, 43.17 at sf_cold). The likely
  cause, not separated by a run: the faster ring needs less tail current for the same frequency, so more of
  vtail's noise reaches f.
- ff_cold: 600 MHz now lies in band 0 (0.569 V at -40 C); any further speed-up is limited by band 0's low
  end there.

Kept: the second pass. It removes the ss_hot failure, which was structural (no band reached 800 MHz at -40 C),
and leaves two drift_margin misses of -46 and -48 mV (before: -360 and -72). Both come from the drift over
temperature, which runs in opposite directions at sf_cold and fs_hot. The costs are the sf_cold margin and
10..19 % more jitter on a row already missed by about three times. Whether to keep it depends on the jitter
remedy: a low-pass on vtail (the jitter row's next step, not run) would act on the bias path's share whatever
the ring's speed.
Next: a CTAT term that does not follow the NMOS corner (sf_cold and fs_hot, opposite signs), a trim that
follows the gain's temperature drift (both bandwidth rows), then the five corners again.

## The third cut

The third cut (the bias split into band and control paths, the ring redrawn) first gave drift_margin 14.2 mV at
fs_hot (signoff run at commit 868d97f, 2026-12-22): the band held from -40 C needed 0.364 V at 125 C, N = 12; the
ring ran relatively faster hot at fs than the second cut. Fix: the reference mix's PTAT share from 4/10 to 3/10 of
bias_gen's current (M28 m=3) and RC from 75 to 68 kOhm, so the mix is within 1 % at tt and flatter over temperature
(on a by-hand model bench with the schematic ring_bias beside the drawn ring_core it moved fs_hot's N = 12 point
from 0.229 to 0.418 V). Run: signoff run at commit 32666db: drift_margin 66.3 mV at fs_hot, 148.1 at sf_cold,
270.2..440.9 elsewhere.
