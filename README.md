# Plarx

Plarx is the multiphase receive clock of a SerDes platform in SKY130: one integer-N charge-pump PLL,
50 MHz in, N = 12..16, eight phases at 600..800 MHz out to four receive lanes, 1.8 V +-5 %, -40..125 C,
designed at transistor level on the open sky130A kit. Its logic (plarx_ctrl) powers the loop up, searches
the ring's band, trims the pump to the measured ring gain, detects lock and loss of lock, and parks the
loop in a standby that it leaves within 2 us. Every analog block is transistors; the loop locks from the
state calibration leaves at all five corners.

## Block diagram

    ref_clk 50 MHz -> PFD -up/dn-> CP -> vctrl --+-- LPF (C1 || R2 + C2)      vctrl_set (calibration only)
                       ^                          |
                       |          band[4:0] -> RING_BIAS -vtb (band path, 7 kHz low-pass)-> RING_CORE (4 diff stages,
                       |                   vctrl -> RING_BIAS -vtc (control path)----------->  band + control tails)
                       |                                              | 8 taps
                     fb_clk <- DIV (TSPC 2/3, P=6, S=0..4) <- buf #9  +-> PHASE_BUF x8 -> ph[7:0]
                       |                                                  (4 lanes + route each)
    PLARX_CTRL (ref_clk): sequencer, band search, pump trim, lock/LOL, standby and wake, SPI

Leaf blocks are xschem schematics in cells/ (bias_gen, ring_bias, ring_stage, phase_buf, div, pfd, cp,
vctrl_set, lpf), each with the reason for every size beside the device and a note in docs/blocks/. The
levels above are hand-written SPICE in spice/: ring_core, phases (nine buffers and the dummies that balance
the ring nodes), plarx_ring (bias, ring, phases, divider and every load they drive) and plarx_top (the
whole PLL below its logic). Two blocks are drawn, each by one Magic Tcl script in layout/: ring_core (its
four ring_stage) and ring_bias; signoff/ring.toml checks their DRC and LVS, and every bench simulates
their extraction (section Drawn blocks). The logic is rtl/plarx_ctrl.sv (docs/blocks/plarx_ctrl.md: sequence, SPI
registers). The model (model/) is the linear loop, the edge-by-edge loop that the logic bench drives
through cocotb, the jitter statistics, the noise transfer and the relock. The design review's table is
doc/design_review.rst.

## Results

Figures of **signoff run at commit 32666db**: `signoff run -j 8 signoff/plarx.toml` on that commit, 2026-12-22, on
this machine (8 cores), after `make lvs-ref layout extract` and `signoff run signoff/ring.toml` (SIGNOFF PASS ring:
DRC 0 in Magic and KLayout for both drawn cells, LVS matched, extraction, the block-alone rows, the layout fault).
Its last line was `SIGNOFF OPEN plarx (not signed off)`: 19 of 23 spec items passed, every other one stands in
signoff/pending, the four planted faults of plarx.toml were caught; rc 0. Each figure is copied from that run's
table (spec/table.md, values.csv) or its bench logs (spec/BENCH/CORNER/command.log). `.ci/run` on a clean clone
of the final commit repeats it (section Time). Only a last line of SIGNOFF PASS is signed off. Sources: the
ring, phases and spur benches simulate the drawn ring_core and ring_bias **extracted** (capacitance, fingers
merged: benches/parallel.py) with every other block as its schematic with estimated wire loads; the model's rows
come from the model fitted to block benches of the same run; the loop's from transistors (tt) or the two runs
named below.

This is the third cut, the jitter row's third attempt (architecture, Noise and matching): the ring's bias split
into a band path (the bank into its own diode, to the ring's band tails through a 1 MOhm, 22 pF low-pass near
7 kHz, bypassed by plarx_ctrl's band_byp while the band moves and after standby) and a control path (the V-to-I
copied 8 x through a mirror degenerated in its ratio into its own diode, to the ring's control tails); the ring
with two tails at L = 1 a stage, a header for standby, its input pair ten times as wide (docs/blocks/ring_bias.md,
ring_core.md, the failure note jitter-bias-path-over-budget.md, Attempt 3). CI c222efc's figures (the second cut)
stand in brackets where a row moved.

| row | limit | tt | ss_hot | ff_cold | sf_cold | fs_hot | source | state |
|---|---|---|---|---|---|---|---|---|
| band_low (ring.fmin_mhz) | <= 600 MHz | 279.77 | 237.95 | 385.94 | 301.51 | 383.40 | extracted | met |
| band_high (ring.fmax_mhz) | >= 800 MHz | 1424.24 | 1088.67 | 1948.60 | 1306.67 | 1361.51 | extracted | met |
| band_overlap (ring.overlap_pct) | >= 30 % | 152.95 | 200.88 | 160.80 | 174.26 | 127.29 | extracted | met |
| divider_every_band (ring.div_errors) | 0 | 0 | 0 | 0 | 0 | 0 | extracted | met |
| phase_spacing (worst of 30 samples) | <= 8 ps | 19.78 | 23.65 | 20.23 | 26.40 | 22.18 | extracted | pending (23.72..32.04) |
| phase_spacing_3sigma (stretch) | <= 8 ps | 24.16 | | | | | extracted | missed, gates nothing |
| reference_spur (spur.spur_dbc) | <= -32 dBc | -78.13 | -75.70 | -78.54 | -87.66 | -73.88 | extracted | met |
| bandwidth_low (model.bw_min_mhz) | >= 1.875 MHz | 2.474 | 2.451 | 2.475 | 2.490 | 2.479 | model | met |
| bandwidth_high (model.bw_max_mhz) | <= 3.125 MHz | 2.649 | 2.601 | 2.769 | 2.621 | 2.643 | model | met |
| phase_margin (model.pm_min_deg) | >= 55 deg | 60.05 | 59.68 | 58.86 | 60.05 | 59.99 | model | met |
| jitter (model.jitter_ps, N = 12) | <= 12 ps | 11.81 | 9.95 | 14.84 | 16.49 | 10.27 | model (estimate) | pending (24.82..32.96) |
| jitter_stretch | <= 9 ps | 11.81 | 9.95 | 14.84 | 16.49 | 10.27 | model (estimate) | missed, gates nothing |
| relock (model.relock_us) | <= 2 us |  | 1.120 |  |  |  | model | met |
| relock_stretch | <= 1 us |  | 1.120 |  |  |  | model | missed, gates nothing |
| lock (loop.lock_us, worse of N = 16 and 12) | <= 10 us | 1.546 | 1.966 | 1.006 | 1.286 | 1.526 | transistors / two runs | met |
| lock_typical | <= 10 us | 1.546 |  |  |  |  | transistors | met |
| step_agreement (loop.step_err_pct) | <= 20 % | 11.14 | 15.71 | 9.20 | 11.53 | 11.44 | model vs transistors | met |
| power (loop.power_mw) | <= 14 mW | 10.954 |  |  |  |  | transistors | met (8.915) |
| logic_failures | 0 | 0 |  |  |  |  | RTL and model | met |
| flow_setup_slack, flow_hold_slack, flow_drc | >= 0 ns, >= 0 ns, 0 | 0.285, 0.105, 0 | | | | | sky130hd flow | met |
| reset_netlist (own row: the reset case on the synthesised netlist) | 0 | 0 | | | | | Icarus | met |
| drift_margin (own row) | >= 50 mV | 440.9 | 270.2 | 330.7 | 148.1 | 66.3 | model | met |
| drift_bandwidth_low (own row) | >= 1.875 MHz | 1.828 | 2.109 | 1.730 | 1.563 | 1.897 | model | pending at tt, ff_cold, sf_cold |
| drift_bandwidth_high (own row) | <= 3.125 MHz | 3.655 | 2.849 | 3.842 | 3.873 | 3.553 | model | pending but at ss_hot |

signoff/ring.toml on the same commit, the drawn blocks alone (extracted ring_core and ring_bias with their nine
phase buffers, ib_in from a 10 uA source): LVS matched (ring_core 36 devices, ring_bias 54), zero DRC errors in
both decks, the planted fault layout_tap_on_wrong_node caught.

Which run gives the loop's figures: at tt the whole transistor loop (runs preset_n16 and preset_n12, 2.1 us
after the release, the ring extracted). At the other corners two runs serve, as the specification allows:
lock_us from the settling runs (behavioural ring and divider fitted in the same bench run to the extracted ring;
detector, pump, filter and vctrl_set as transistors) and ten reference cycles on transistors alone (inlock_n16)
from settle_n16's end state with the reference stepped 500 ps late; step_err_pct compares inlock_n16 with the
edge model started from its state.

### From the same run

- Calibration at tt (64-cycle search at mid, 1024-cycle in-band counts at the guard levels, 1024-cycle gain
  counts, trim = round(2701 / dc)): band / trim / lock vctrl / local gain / bandwidth for N = 12..16: 6 / 10 /
  0.795 V / 260.6 MHz/V / 2.512 MHz; 7 / 11 / 0.891 / 252.5 / 2.474; 8 / 11 / 0.824 / 292.3 / 2.649; 10 / 12 /
  0.837 / 283.1 / 2.613; 11 / 13 / 0.936 / 277.7 / 2.603. Filter in place at tt: C1 1.141 pF, R2 9.563 kOhm, C2
  37.711 pF. The filter, the pump's unit and the logic's constant 2701 are the second cut's: the ring's local
  gain rose (about 250..300 MHz/V at the lock points, 220..260 before), the trims fell to 10..13 of 31, and
  every bandwidth lands within 2.45..2.77 MHz at the five corners, so nothing was re-sized.
- Lock at tt from calibration's end state (vctrl and C2 at 0.85 V): N = 16 1.546 us, final phase +42.0 ps;
  N = 12 0.606 us, +35.0 ps.
- Power at tt, 800 MHz (N = 16), eight phases each loaded by 4 x 15 fF and 100 fF, by block, averaged over
  the end of the whole run (DR-7), against the plan's lines (architecture, Noise and matching):

  | block | bias_gen | ring_bias | ring_core | phase_buf x 12 | div | pfd | cp | vctrl_set | total |
  |---|---|---|---|---|---|---|---|---|---|
  | mW | 0.072 | 0.647 | 3.160 | 6.584 | 0.091 | 0.017 | 0.384 | 0.000 | 10.954 |
  | plan | 0.1 (with pfd) | 0.5 | 3.4 | 7.5 | 0.1 | | 0.5 | | 12.1 |

  ring_bias is over its line by 0.15 mW (its 8 x control copy: the control path's noise falls with the control
  diode's current); the total is under the table's 12.1 mW, and 12.42 mW with the logic's 1.47 mW from the flow.
- Relock at ss_hot (edge model fitted in the same run: detector reset delay 465.9 ps, divider delay 170.4 ps,
  standby leakage into vctrl 0.0145 nA, ring turn-on 2.07 ns measured with band_byp closed as the logic holds it,
  so the band gate's wake is in it, pump wake 50 ns): after 100 us of standby (droop 0.027 mV), wake to within
  20 ps of the final phase at eight held ring phases 0.58, 0.76, 0.90, 0.98, 1.06, 1.12, 0.08, 0.22 us; the
  worst is 1.120 us.
- Jitter by source at N = 12 (ps rms, 10 kHz..25 MHz; an estimate from the ring's impulse sensitivity from 40
  charge kicks, .noise at the cycle's bias points, the two tail gates' .noise through their own df/dv, and the
  pump's; not a noisy transient). The bias column is both paths together (their correlation in it); band and
  control are each path alone:

  | corner | ring | bias | band | control | pump | R2 | divider and detector | total |
  |---|---|---|---|---|---|---|---|---|
  | tt | 8.27 | 8.34 | 0.23 | 8.35 | 1.00 | 0.76 | 0.14 | 11.81 |
  | ss_hot | 6.60 | 7.31 | 0.24 | 7.31 | 1.16 | 0.77 | 0.14 | 9.95 |
  | ff_cold | 10.21 | 10.70 | 0.16 | 10.71 | 0.90 | 0.76 | 0.15 | 14.84 |
  | sf_cold | 12.76 | 10.36 | 0.21 | 10.37 | 1.00 | 0.86 | 0.14 | 16.49 |
  | fs_hot | 6.91 | 7.48 | 0.19 | 7.48 | 1.10 | 0.74 | 0.15 | 10.27 |

  Against the plan's lines (ring 6.5, band 1.5, control 3): the band path is met everywhere, the ring and the
  control path are not; the third attempt's record and what is out of reach are in
  docs/failures/jitter-bias-path-over-budget.md (Attempt 3).
- Spur: V1 (vctrl's 50 MHz ripple) 38.7 uV at tt, a static offset of 77.5 ps.
- Logic bench (cocotb on Icarus around the edge model with the tt ring curves of tests/cases/): eleven cases
  (band_bypass among them) and the Verilator lint, no failure.
- Planted faults (signoff's fault check, same run): dr5_phase_load_dropped, dr3_vctrl_set_weak,
  dr1_search_n_x_64 and dr2_vr_from_bias (plarx.toml) and layout_tap_on_wrong_node (ring.toml), each caught.
- The logic's OpenROAD flow (flow/run.py, sky130hd, both Liberty corners with a 5 % derate): setup slack
  0.285 ns, hold slack 0.105 ns, 0 DRC violations, the reset case on the synthesised netlist passed, 20,437 um^2
  of cells, 1.47 mW at the slow corner (OpenSTA's default activity).

The lock transient at tt, N = 16, from the same run (docs/plots/lock.py, `make plots`):

![lock at tt, N = 16](docs/lock_tt.png)

Phase noise by source at tt, N = 12, from the same run's model bench (docs/plots/phase_noise.py):

![phase noise by source](docs/phase_noise_tt.png)

The datasheet is docs/datasheet.md: its figures are still the second cut's (CI b1977e3), as its head says. The
ring's tuning curves at tt below are the second cut's too (CI b1977e3, docs/plots/tuning.py), not redrawn for the
third cut (the ring bench measures only the bands that bear on a row):

![tuning curves](docs/tuning_tt.png)

## Drawn blocks

ring_core (5,070 um^2) and ring_bias (96.6 x 256.3 um, 24,768 um^2) are each drawn by one Magic Tcl script
(layout/ring_core.tcl, layout/ring_bias.tcl: the kit's device generators, the block's own placement and
wiring; what is placed where and why is in each script's head and in the Drawn sections of
docs/blocks/ring_core.md and ring_bias.md, with their runs). The ring's eight taps are equal: the four stages sit
around one channel in which every ring node is one full-width track with two drops across it, so every
stage-to-stage link has the same length and neighbours; pairs and loads are common-centroid with dummies, guard
rings surround each row, and vtb, vtc and slp run outside the ring nodes. Each ring node carries 31.4..33.3 fF of
extracted wiring (the pair ten times as wide), and the extracted ring runs at 0.877..0.928 of the wire-loaded
schematic at tt (benches/xfactor.py by hand on commit 2ff2009, ring_bias as its schematic on both sides,
docs/blocks/ring_core.md; not run again on the final ring_bias). ring_bias's band gate vtb stays out of the routing
channel and away from the logic lines; its resistors extract at the schematic's lengths. Both pass
signoff/ring.toml on the commit named under Results.

![ring_core](docs/layout_ring_core.png)

![ring_bias](docs/layout_ring_bias.png)

## Runs outside CI

Every run in this section is of the second cut (the designs of the commits named), not of the third cut
under Results; they were not run again on it.


- `make loop-corners`, the whole transistor loop from calibration's end state (both N as whole transistor
  runs, 2.4 us after the release) at the five corners, on the design of commit 1a917cd (the wire-loaded
  schematic, before the ring was drawn), started 07:59 UTC on 2026-12-21 (build/run/loop-corners/CORNER.txt):

  | corner | lock N = 16 / N = 12, us | final phase N = 16 / N = 12, ps | step_err_pct | exit |
  |---|---|---|---|---|
  | tt | 1.586 / 1.506 | 38.72 / 36.29 | 8.09 | 0 |
  | ss_hot | 1.506 / 1.806 | 49.38 / 48.22 | 7.36 | 0 |
  | sf_cold | 1.086 / 1.446 | 41.73 / 30.82 | 7.86 | 0 |
  | fs_hot | 1.286 / 1.286 | 37.04 / 33.68 | 4.81 | 0 |
  | ff_cold | 1.066 / 1.126 | 36.40 / 20.58 | 8.15 | 0 |

  On transistors alone the loop locks at all five corners, 1.07..1.81 us after the release; the whole runs
  lock 0.04..0.14 us sooner than CI's settling runs with the behavioural ring at the four other corners.
- `make powerup-corners`, the lock from power-up on transistors (a 50 ns supply ramp, bias_gen and the pump
  settling, the release at 1.0 us, codes from the corner's calibration), lock time counted from the start of
  the supply's ramp (build/run/powerup-corners/CORNER.txt). On the design of commit 565c980 (the design of
  CI b1977e3), `make -j5 powerup-corners` started 19:10 UTC on 2026-12-21; on commit a6d132b (the first
  drawing of both ring blocks), started 15:31 UTC the same day, one corner at a time:

  | corner | 565c980: band N = 16 / N = 12 | 565c980: lock N = 16 / N = 12, us | a6d132b: lock N = 16 / N = 12, us |
  |---|---|---|---|
  | tt | 9 / 3 | 2.345 / 2.685 | 2.185 / 1.845 |
  | ss_hot | 15 / 6 | 2.985 / 3.185 | 2.525 / 3.025 |
  | ff_cold | 4 / 0 | 2.005 / 2.065 | 1.905 / 1.985 |
  | sf_cold | 8 / 3 | 2.325 / 1.805 | 1.845 / 2.405 |
  | fs_hot | 7 / 1 | 2.485 / 2.605 (run alone on commit 0ac05eb, below) | 2.265 / 2.585 |

  On the design of CI b1977e3 the loop locks from power-up at all five corners, 0.8..2.2 us after the release.
  fs_hot was not measured in the five-corner run (ten power-up runs at once, each ngspice holding about 2.7 GB
  with every vector kept, outgrew the machine's 23 GB and one was killed); the power-up decks now keep only
  the vectors they read, and `make build/run/powerup-corners/fs_hot.txt` on commit 0ac05eb (the same
  design; only the benches' `save` lines differ), started 01:15 UTC on 2026-12-22, gave the fs_hot row: bands
  7 / 1, lock 2.485 / 2.605 us from the supply's ramp, exit 0.
- The crossings the specification allows (slow and cold, fast and hot at low supply, passives against
  transistors) for every block: docs/crossings.md. Every block works there; cp misses its 2 % mismatch at
  fast-and-hot (3.85 % at code 8), reported in docs/failures/cp-trim-switch-hot-leakage.md.
- The jitter estimate at N = 16 and 12 at all five corners (benches/noise.py by hand): N = 12 was the worse
  at every corner, which is why CI runs N = 12 alone.

## How to run

Tools this project needs: ngspice 45, xschem, Magic, Netgen and KLayout (signoff's DRC and LVS of the drawn
blocks), Icarus Verilog 13, Verilator, the sky130A kit under $PDK_ROOT, Python 3.11 with numpy, scipy, control, cocotb, pytest, pytest-xdist and matplotlib, and `signoff`, the
sign-off command of this machine (`signoff help`). `signoff run signoff/ring.toml` judges the drawn blocks (DRC, LVS,
extraction, a row on the block alone, the layout fault) and `signoff run signoff/plarx.toml` every row of
the specification; only a last line of SIGNOFF PASS is signed off (SIGNOFF OPEN means all that failed stands
in signoff/pending).

    make loop     # the main job: the loop bench at tt through signoff (lock time, power, step agreement)
    make test     # the tests: pytest, then signoff run signoff/ring.toml and signoff/plarx.toml, then signoff/pending

Both install the Python packages they need (`make deps`) and build what they simulate (netlists, the drawn
blocks' layout and extraction). .ci/run runs `make test`. Other targets: `make netlist`, `make kit` (model
headers for the design decks in benches/blocks/), `make layout`, `make lvs-ref`, `make extract`, `make
extraction-factor`, `make flow` (the logic's OpenROAD flow, as the flow bench runs it), `make loop-corners`,
`make powerup-corners`, `make plots`. The layout pictures come from
`$PYTHON_EXE docs/plots/layout.py` (KLayout's Python module) after `make extract`.

### Time

**CI aac9f4b** (the third cut): `.ci/run` on a clean clone of commit aac9f4b with an empty HOME, 2026-12-22, on all
eight cores: 24:49 of wall time, 145.0 core-minutes of CPU (budget 180), rc 0, last lines `SIGNOFF PASS ring` and
`SIGNOFF OPEN plarx` (19 of 23), every row's value equal to the signoff run at commit 32666db under Results
(spec/values.csv compared value for value). **CI d8ea947-2core**: `.ci/run` on a clean clone of commit d8ea947 (the third cut; aac9f4b's design, docs changed
since) with an empty HOME, as a two-core machine runs it (`taskset -c 0,1 .ci/run`, nproc 2), 2026-12-22: 62:12 of wall
time (limit 100 minutes), make test 3721 s, 116.1 core-minutes of CPU (user 6843 s, system 125 s; budget 180), rc 0,
last lines `SIGNOFF PASS ring` and `SIGNOFF OPEN plarx` (19 of 23), pytest 275 passed and the DR-4 strict expected
failure, every figure of the Results table equal to its spec/values.csv (73 figures compared, and the largest phase
spacing error at each corner). Its benches (benches/time_table.py): loop 35.4, model 31.6, phases
17.9, ring 13.8, flow 7.2, spur 5.1, logic 0.3 core-minutes, 111.3 in all; other work on the five helper branches ran on
the other six cores during it. The bench table below is the second cut's (CI c222efc); the third cut's, by the signoff run at commit
32666db (benches/time_table.py): loop 37.5, model 35.0 (40 ISF kicks, was 25.7), phases 19.0, ring 14.9, flow 7.3,
spur 4.9, logic 0.4 core-minutes.

The second cut's runs:

Two runs of `.ci/run` on clean clones of commit c222efc with an empty HOME, 2026-12-22, on this machine with
nothing else running: **CI c222efc** on all eight cores, and **CI c222efc-2core** as a two-core machine runs
it (`taskset -c 0,1 .ci/run`: nproc says 2). CPU is the user and system time of the whole `.ci/run` from
`/usr/bin/time`; a bench's core-minutes are the sums of the `bench_cpu_min` line each of its runs prints as it
exits (its own process and its ngspice runs: benches/cores.py), added up by `python3 benches/time_table.py`.

| run | cores | wall time | make test | core-minutes (budget 180) | rc | last lines |
|---|---|---|---|---|---|---|
| CI c222efc | 8 | 19:58 | 1196 s | 108.6 | 0 | SIGNOFF PASS ring, SIGNOFF OPEN plarx |
| CI c222efc-2core | 2 | 58:10 (limit 100 minutes) | 3488 s | 108.6 | 0 | SIGNOFF PASS ring, SIGNOFF OPEN plarx |
| CI 2be9f93 (the commit that first recorded these; comments and docs changed since c222efc) | 8 | 19:03 | 1142 s | 104.9 | 0 | the same, every row's value the same |

Core-minutes of each bench (8 cores / 2 cores) at each corner, against its share of the architecture's budget
(CI's time), and the wall time from its first run's start to its last run's end:

| bench | budget | tt | ss_hot | ff_cold | sf_cold | fs_hot | sum | wall, 8 / 2 cores |
|---|---|---|---|---|---|---|---|---|
| loop (tt: two whole transistor runs; others: two settling runs and the run in lock) | 45 | 20.4 / 21.9 | 4.4 / 4.1 | 5.0 / 4.9 | 4.1 / 4.4 | 3.7 / 4.1 | 37.5 / 39.4 | 11:03 / 22:40 |
| model (calibration, drift, jitter, relock at ss_hot) | 35 | 5.8 / 5.2 | 4.9 / 4.6 | 5.5 / 5.7 | 4.9 / 4.8 | 4.6 / 4.5 | 25.7 / 24.8 | 6:27 / 25:19 |
| phases (30 samples a corner) | 20 | 2.5 / 2.3 | 2.4 / 2.5 | 3.6 / 4.0 | 3.4 / 3.2 | 2.8 / 2.8 | 14.7 / 15.0 | 3:30 / 8:28 |
| ring | 20 | 2.6 / 2.5 | 2.8 / 2.7 | 2.5 / 2.7 | 2.7 / 2.8 | 2.1 / 1.9 | 12.7 / 12.6 | 2:47 / 7:09 |
| flow (no corner) | 15 | 7.6 / 6.8 | | | | | 7.6 / 6.8 | 7:38 / 6:46 |
| spur | 10 | 0.9 / 1.0 | 0.8 / 1.0 | 1.2 / 1.2 | 1.1 / 1.0 | 0.8 / 0.8 | 4.8 / 4.9 | 1:11 / 2:53 |
| logic (no corner) | 3 | 0.3 / 0.4 | | | | | 0.3 / 0.4 | 0:22 / 0:31 |
| all benches | 148 | | | | | | 103.2 / 103.9 | |

The rest, 5.4 / 4.7 core-minutes: the builds, pytest (266 passed and the DR-4 strict expected failure, 1:50 /
1:52 of wall time, one test a core), signoff/ring.toml (DRC, LVS, extraction, the block-alone rows, the layout
fault) and signoff's own work with its four planted faults. Both runs printed the same figure for every row
(spec/values.csv equal, value for value). On two cores the machine was full until the flow (6:46, one
process, the last bench signoff starts: it starts the benches in the order of the specification's rows) ran
alone at the end. CPU time per run moves by a sixth from run to run on this machine (the loop's tt whole runs:
20.4 and 21.9 here, 23.8 by hand the same day, 26.7 in CI b1977e3 on the same design); at half again, the
two-core run would take about 87 minutes.

What changed since CI b1977e3 (187.5 core-minutes in 48:48 on eight cores, over the budget; on two cores it
had not finished in 120 minutes, docs/failures/ci-one-core-idle-on-two.md):
- Cores: signoff runs one bench a core (JOBS = nproc), and every ngspice run, the flow and the logic bench
  first take one of nproc machine-wide slots (benches/cores.py), so a bench keeps as many runs going as it
  has and the machine holds at most one simulation a core; pytest runs one test a core (pytest-xdist).
- ring (32.8 -> 12.7): only the bands that can bear on a row (from band 0 up to the first band at 840 MHz or
  more at 0.45 V, the highest band the search can probe above it, and band 31; the band order checked
  monotonic on every pair of neighbouring points, or the bench fails), the divider at each N's own visited
  bands and the fastest probed band at both N (at tt 10 runs, 18 before), each run ending past the last edge
  it reads; only ph0 (and fb) kept. At tt 36 level transients, 64 before; figures as stated under Results.
- phases (32.9 -> 14.7): each search probe ends at the edge it reads (ngspice's autostop on one .meas card),
  the measured run stops just past its last measured edge and runs again to full length only when short, only
  the eight phases are kept, and python-control is imported on first use (every sample paid about 2 s of CPU
  importing it through the ring bench's module): every sample's figures unchanged to the last digit
  (docs/failures/phases-bench-cost.md).
- model (43.2 -> 25.7): the corner's calibration and drift's calibrations at -40 and 125 C step through the
  same ngspice runs (`option temp`, each analysis's temperature checked; 17 runs, 35 before), and the ISF's
  unkicked reference ring runs in a deck of its own on the kicked deck's time points, with df/dvtail's two
  transients on one ring (the jitter figures moved, as stated under Results).
- loop (45.6 -> 37.5): its decks other than the whole runs keep only the vectors they read. The tt whole runs'
  length (2.1 us after the release) was tried shorter on CI's own data and kept: cut to 2.0 us, the final
  phase's fit over the tail moves and lock at N = 12 reads 1.586 us, not 1.626.
- Not cut: the kick count and spacing of the ISF (the estimate already reads low by them: signoff/pending,
  jitter), the ring's settling periods and steps, the flow.

## Pending

signoff/pending lists, with its reason and best figure, every row not met and every part not built; `make
test` prints it. In short: phase spacing under mismatch (two recorded attempts; the third, averaged phases, is
DR-19, not built); jitter at ff_cold and sf_cold after three recorded attempts (met at tt, ss_hot and fs_hot:
the ring's tails and the control path's diode, at the power lines, are what is left); the loop's bandwidth at
the far temperature with the trim kept (drift_margin itself is met at every corner); the design review's DR-4
and DR-13 misses and DR-17, DR-19, DR-22 not built; and vctrl_set's guard levels that follow vdd.

## Files

cells/ (xschem leaves and symbols), spice/ (levels above, top deck), layout/ (Magic Tcl of ring_core and
ring_bias), rtl/ (plarx_ctrl), benches/ (loop.py, the model and loop benches' entry; calibrate, drift, noise,
fit; ring, phases, spur, logic; cores.py, the machine-wide core slots every simulation takes; time_table.py,
the Time section's core-minutes from a run's logs; parallel.py, which merges an extraction's parallel fingers; xfactor.py;
drawn/, the block-alone deck of signoff/ring.toml; design decks in blocks/; behavioural ring and divider in
behavioural/), model/ (filter synthesis, linear loop, edge-by-edge
loop, jitter statistics, noise transfer, relock), flow/ (the logic's OpenROAD flow), tests/ (pytest and cocotb; cases/, faults/), doc/
(design review table), docs/ (blocks/, failures/, crossings, bring-up, review runs, plots), signoff/
(plarx.toml, ring.toml, the locked limits' copy, pending), Makefile, .ci/run.
