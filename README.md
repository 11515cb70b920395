# Plarx

Plarx is the multiphase receive clock of a SerDes platform in SKY130: one integer-N charge-pump PLL,
50 MHz in, eight phases at 600..800 MHz out to four receive lanes, 1.8 V +-5 %, -40..125 C, designed at
transistor level on the open sky130A kit. It holds band search, pump trim, lock detection and a standby
it leaves within 2 us (the logic is not built yet: see Pending). This is the first cut: every analog block
is transistors and the whole loop locks from power-up at four of the five corners (not at fs_hot, N = 12).

## Block diagram

    ref_clk 50 MHz -> PFD -up/dn-> CP -> vctrl --+-- LPF (C1 || R2 + C2)      vctrl_set (search only)
                       ^                          |
                       |          band[4:0] -> RING_BIAS -vtail-> RING_CORE (4 diff stages)
                       |                                              | 8 taps
                     fb_clk <- DIV (TSPC 2/3, P=6, S=0..4) <- buf #9  +-> PHASE_BUF x8 -> ph[7:0]
                       |                                                  (4 lanes + route each)
    PLARX_CTRL (ref_clk): sequencer, band search, pump trim, lock/LOL, standby, SPI   (not built yet)

Leaf blocks are xschem schematics in cells/ (bias_gen, ring_bias, ring_stage, phase_buf, div, pfd, cp,
vctrl_set, lpf), each with the reason for every size beside the device and a note in docs/blocks/. The
levels above are hand-written SPICE in spice/: ring_core (four ring_stage, wire loads), phases (nine
buffers and the dummies that balance the ring nodes), plarx_ring (bias, ring, phases, divider and every
load they drive) and plarx_top (the whole PLL). The ports between blocks: docs/blocks/README.md.

## Results

Figures of the sign-off run in CI, named "CI 87a09e8" below: `.ci/run` on a clean clone of commit 87a09e8
with an empty HOME, 2026-12-21, on this machine (8 cores). Each figure is copied from that run's bench logs
(build/signoff/plarx/spec/BENCH/CORNER/command.log) and its table (build/signoff/plarx/spec/table.md). The
run's last line was `SIGNOFF OPEN plarx (not signed off): 1 passed; open: spec; ...` (faults: 2 of 2 caught). "pending" means the row stands in signoff/pending with its reason; the short
reason is repeated here. Figures from runs by hand are not in this table.

| row | limit | tt | ss_hot | ff_cold | sf_cold | fs_hot | state |
|---|---|---|---|---|---|---|---|
| band_low, band_high, band_overlap (ring bench) | <= 600 MHz, >= 800 MHz, >= 30 % | | | | | | pending: the ring bench is not built |
| divider_every_band (ring bench) | 0 | | | | | | pending: the ring bench is not built; at tt a pytest run stands in (DR-6, below) |
| phase_spacing (30 mismatch samples) | <= 8 ps | | | | | | pending: the phases bench is not built |
| phase_spacing_3sigma (stretch) | <= 8 ps | | | | | | not built (stretch, gates nothing) |
| reference_spur | <= -32 dBc | | | | | | pending: the spur bench is not built |
| bandwidth_low (model.bw_min_mhz) | >= 1.875 MHz | 2.365 | 2.362 | 2.326 | 2.298 | 1.922 | met |
| bandwidth_high (model.bw_max_mhz) | <= 3.125 MHz | 2.447 | 2.487 | 2.519 | 2.505 | 2.472 | met |
| phase_margin (model.pm_min_deg) | >= 55 deg | 60.67 | 60.18 | 59.23 | 60.30 | 60.58 | met |
| jitter (model) | <= 12 ps | | | | | | pending: the model's jitter is not built |
| jitter_stretch | <= 9 ps | | | | | | not built (stretch) |
| relock (model, ss_hot) | <= 2 us | | | | | | pending: the relock model and the logic's wake are not built |
| relock_stretch (ss_hot) | <= 1 us | | | | | | not built (stretch) |
| lock (loop.lock_us, worse of N = 12, 16) | <= 10 us | 2.465 | 2.945 | 1.805 | 2.505 | fails: N = 12 not locked in its run (its N = 16 data give 2.33 us through benches/edges.py) | pending at fs_hot: the band picked for N = 12 leaves vctrl at 0.37 V, the pump's compliance end; band centring comes with the corners' work |
| lock_typical (tt) | <= 10 us | 2.465 | | | | | met |
| step_agreement (loop.step_err_pct) | <= 20 % | 47.07 | 44.68 | 49.75 | 46.39 | none (the bench stopped: no lock at N = 12) | pending: the linear model misses the first reference periods; the edge model comes next |
| power (tt, loop.power_mw) | <= 14 mW | 7.701 | | | | | met |
| logic_failures | 0 | | | | | | pending: plarx_ctrl and its bench are not built |
| flow_setup_slack, flow_hold_slack, flow_drc | >= 0 ns, >= 0 ns, 0 | | | | | | pending: the logic's flow is not built |

### From the same run, at tt

- Lock, N = 16 / N = 12: 2.265 / 2.465 us after power-up, final phase +37.5 / +31.1 ps (fb after the
  reference). The sequencer's bias-settle wait releases the loop at 1 us.
- Band and trim picked as the logic will (DR-1, DR-3): N = 16 band 9, trim 17 (K_vco 240.4 MHz/V, I_cp
  106.3 uA); N = 12 band 4, trim 14 (220.3 MHz/V, 87.6 uA). Filter as measured in place: C1 1.163 pF,
  R2 9.552 kOhm, C2 37.71 pF.
- DR-2, I_cp R2 through bias_gen: 1.015 V at N = 16 (trim 17), 0.837 V at N = 12 (trim 14), that is
  vdd/30 a trim code.
- DR-7, power at 800 MHz (N = 16), eight phases each loaded by 4 x 15 fF and 100 fF, by block, averaged
  over the last microsecond of the N = 16 run:

  | block | bias_gen | ring_bias | ring_core | phase_buf x 12 | div | pfd | cp | vctrl_set | total |
  |---|---|---|---|---|---|---|---|---|---|
  | mW | 0.072 | 0.116 | 1.266 | 5.766 | 0.091 | 0.017 | 0.373 | 0.000 | 7.701 |

- DR-3 (trim unit 6.5 uA, top code, vctrl_set's drive of 150 uA) and DR-6 (the divider at the top of
  every band, N = 12 and 16) are pytest runs at tt in the same CI (tests/test_blocks_tt.py,
  tests/test_div_band_tops.py): passed.
- DR-5: tests/test_top_deck.py reads the top deck's loads; its planted fault is caught (signoff's
  fault check, same run).

The lock transient at tt, N = 16, from the same run (docs/plots/lock.py, `make plots`):

![lock at tt, N = 16](docs/lock_tt.png)

## How to run

Tools this project needs: ngspice 45, xschem, the sky130A kit under $PDK_ROOT, Python 3.11 with numpy,
scipy, control, cocotb, pytest and matplotlib, and `signoff`, the sign-off command of this machine
(`signoff help`). `signoff run signoff/plarx.toml` judges every row of the specification; only a last
line of SIGNOFF PASS is signed off (SIGNOFF OPEN means all that failed stands in signoff/pending).

    make loop     # the main job: the loop bench at tt through signoff (lock time and power)
    make test     # the tests: pytest, then signoff run signoff/plarx.toml, then signoff/pending

.ci/run installs the Python packages and runs `make test`. Other targets: `make netlist` (xschem
leaves to build/netlist/), `make kit` (model headers for the design decks in benches/blocks/), `make
plots`. By hand: `python3 benches/loop.py model|loop --corner tt [--behavioural ring,div,...]` runs the
loop bench outside signoff (the behavioural stand-ins of benches/behavioural/ only by hand).

### Time on this machine (8 cores)

- The whole CI, CI 87a09e8 (`.ci/run` on a clean clone): 100 minutes (make test 6013 s); pytest took 4.1 minutes of it
  (33 tests) and the sign-off run the rest. The issue's aim of 60 minutes is missed; it is under CI's limit
  of two hours.
- The loop bench at one corner, in that run: 56.6 minutes at tt (00:39 to 01:36, its start and last log
  line), with the five corners and the model bench side by side on the 8 cores; fs_hot 51 minutes; the
  slowest, sf_cold, 87.5 minutes (00:47:36 to 02:15:04). Each corner's bench is the block measurements (about 3 minutes), then
  two transistor runs side by side: N = 16 for 3.5 us, N = 12 for 4.1 us with the reference step.
- What sets the bench's length: the release wait (1 us, now that bias_gen and cp start fast), 2.5 us for
  the lock to come and be seen holding (ss_hot's slow tail), 0.6 us after the step; at most 25 ps a step.
  The N = 16 run at sf_cold (and at ff_cold) needs about twice the time a time point of the other
  corners' runs, which is not understood yet.

## Pending

signoff/pending lists, with its reason, every row of the specification not met yet and every part not
built yet; `make test` prints it. In short: the logic (plarx_ctrl), the edge-by-edge model and its
jitter and relock figures, the ring, phases and spur benches, the corners' band centring, the drawn
ring and bias bank, and the logic's flow.

## Files

cells/ (xschem leaves and symbols), spice/ (levels above, top deck), benches/ (loop.py, the design decks
in blocks/, behavioural stand-ins in behavioural/), model/ (filter synthesis, linear loop), tests/
(pytest; cases/, fixtures/, faults/), docs/ (blocks/, failures/, review.md, plots), signoff/ (plarx.toml,
the locked limits' copy, pending), Makefile, .ci/run.
