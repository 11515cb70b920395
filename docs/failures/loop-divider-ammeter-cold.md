# Loop bench: an ammeter on the divider doubled the Newton iterations at sf_cold

- Symptom: the loop bench took 87.5 minutes at sf_cold against 56.6 at tt (CI 87a09e8, README). A 0.34 us
  run of the loop deck at N = 16 (preset start, `rusage all`; run folders build/run/loop/h7/CORNER,
  short_n16, 2026-12-21) showed where:

  | corner | time points | Newton iterations | a point | rejected |
  |---|---|---|---|---|
  | tt | 13834 | 63204 | 4.6 | 2 |
  | sf_cold | 15798 | 144924 | 9.2 | 608 |
  | ff_cold | 14768 | 100416 | 6.8 | 311 |

- Search: plarx_ring alone at sf_cold (100 ns, vctrl forced, divider released at 15 ns) gave 9.2
  iterations a point; the ring core alone 3.6, the divider alone on a clean clock 3.7, ring core and
  buffers 4.3, all of them without ammeters 4.6. Copies of plarx_ring with ammeters taken out one group at
  a time: with vi_ring alone, vi_buf alone, or vi_bias and vi_rb alone the run took 4026 points and 18569
  iterations, no rejection; with vi_ring, vi_buf and vi_div kept it took 4545 points, 40867 iterations and
  160 rejections. The divider's ammeter does it.
- Cause: the 0 V source on the divider's supply adds its branch current to Newton's unknowns, and that
  current must settle within reltol |I| + abstol at every iteration. The divider's 104 MOSFETs (TSPC flops)
  draw almost nothing between clock edges at -40 C, so the tolerance falls to abstol's 1 pA; the likely
  reading is that the charge moving inside its flops at each iteration keeps that current from meeting it.
  At tt the whole deck, this ammeter included, takes 4.6 iterations a point; the hot corners were not run.
- Fix: no ammeter on the divider (spice/plarx_ring.spice); its power is the supply's current less the
  other seven ammeters' (benches/loop.py, block_power), and the reference's driver has its own supply so
  that the deck's vdd feeds the PLL alone.
- Shown fixed: the same 0.34 us deck at sf_cold without the divider's ammeter: 13832 points, 63985
  iterations (4.6 a point), 1 rejection, as at tt.
- Not fixed: ff_cold. Its 6.8 iterations a point do not come from the ammeters (plarx_ring alone, with and
  without them: 4280 points, 28704 iterations, 85 rejections either way). They come with the phase
  buffers and the divider at 25 ps steps: ring core alone 3.9 a point, with the buffers 5.2 and 173
  rejections. Loading the three dummy buffers' open outputs with 10 fF gave 4.3 a point but 408
  rejections; 12.5 ps steps gave 4.0 a point and none rejected, but 13 % more iterations in all; 20 ps
  steps gave 9.3 a point. Open: the cause is not found.
