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
                       |          band[4:0] -> RING_BIAS -vtail-> RING_CORE (4 diff stages)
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

Figures of the sign-off run named "CI c222efc" below: `.ci/run` on a clean clone of commit c222efc with an
empty HOME, 2026-12-22, on this machine (8 cores, signoff given all eight, nothing else running). Each figure
is copied from that run's bench logs (build/signoff/plarx/spec/BENCH/CORNER/command.log) and its table
(spec/table.md and values.csv). Its last lines were `SIGNOFF PASS ring` (the drawn blocks: DRC, LVS,
extraction, the block-alone rows, the layout fault) and `SIGNOFF OPEN plarx (not signed off)`: every failing
row stands in signoff/pending, and the four planted faults of plarx.toml were caught; rc 0. Only a last line
of SIGNOFF PASS is signed off. Source of each figure: the ring, phases and spur benches simulate the drawn
ring_core and ring_bias **extracted** (capacitance, fingers merged: benches/parallel.py) with every other
block as its schematic with estimated wire loads; the model's rows come from the model fitted to block benches
of the same run (the ring extracted); the loop's from transistors with the ring extracted (tt) or from the two
runs named below.

The design is that of CI b1977e3 (2026-12-21): this stop changed the benches' cost, not the circuits (section
Time). Against that run every row's figure is the same to its printed digit but two: band_high at ss_hot,
ff_cold, sf_cold and fs_hot (1008.99, 1603.91, 1118.71, 1276.55 MHz then; 1009.00, 1603.92, 1117.48, 1276.52 now): the ring bench now runs
band 31 after band 16, not band 30, and the 0.45 V run's largest step follows the band run before it, while
the frequency read 3..5 periods after the kick is not settled to 0.1 % (benches/calibrate.py, SETTLE_RISES);
and jitter (24.88, 24.44, 26.37, 32.91, 23.15 ps then): df/dvtail's two transients now run on one ring in a
deck of their own, where the kicked ring's breakpoints no longer cut their steps (tt 4933.79 -> 4918.73 MHz/V),
and the unkicked reference ring runs in its own deck on the kicked one's time points (benches/noise.py).

| row | limit | tt | ss_hot | ff_cold | sf_cold | fs_hot | source | state |
|---|---|---|---|---|---|---|---|---|
| band_low (ring.fmin_mhz) | <= 600 MHz | 374.50 | 324.57 | 479.14 | 394.31 | 475.33 | extracted | met |
| band_high (ring.fmax_mhz) | >= 800 MHz | 1278.82 | 1009.00 | 1603.92 | 1117.48 | 1276.52 | extracted | met |
| band_overlap (ring.overlap_pct) | >= 30 % | 163.86 | 145.20 | 173.26 | 192.42 | 130.46 | extracted | met |
| divider_every_band (ring.div_errors) | 0 | 0 | 0 | 0 | 0 | 0 | extracted | met |
| phase_spacing (worst of 30 samples) | <= 8 ps | 23.72 | 24.66 | 27.18 | 29.92 | 32.04 | extracted | pending |
| phase_spacing_3sigma (stretch) | <= 8 ps | 26.02 | | | | | extracted | missed, gates nothing |
| reference_spur (spur.spur_dbc) | <= -32 dBc | -76.22 | -75.04 | -79.05 | -88.49 | -74.03 | extracted | met |
| bandwidth_low (model.bw_min_mhz) | >= 1.875 MHz | 2.515 | 2.419 | 2.469 | 2.430 | 2.471 | model | met |
| bandwidth_high (model.bw_max_mhz) | <= 3.125 MHz | 2.590 | 2.566 | 2.823 | 2.636 | 2.566 | model | met |
| phase_margin (model.pm_min_deg) | >= 55 deg | 60.72 | 60.41 | 59.11 | 60.40 | 60.81 | model | met |
| jitter (model.jitter_ps, N = 12) | <= 12 ps | 24.82 | 24.51 | 26.27 | 32.96 | 23.16 | model (estimate) | pending |
| relock (model.relock_us) | <= 2 us |  | 1.120 |  |  |  | model | met |
| relock_stretch | <= 1 us |  | 1.120 |  |  |  | model | missed, gates nothing |
| lock (loop.lock_us, worse of N = 16 and 12) | <= 10 us | 1.626 | 2.066 | 1.026 | 1.246 | 1.606 | transistors / two runs | met |
| lock_typical | <= 10 us | 1.626 |  |  |  |  | transistors | met |
| step_agreement (loop.step_err_pct) | <= 20 % | 7.86 | 15.65 | 8.15 | 10.68 | 10.54 | model vs transistors | met |
| power (loop.power_mw) | <= 14 mW | 8.915 |  |  |  |  | transistors | met |
| logic_failures | 0 | 0 |  |  |  |  | RTL and model | met |
| flow_setup_slack, flow_hold_slack, flow_drc | >= 0 ns, >= 0 ns, 0 | 0.398, 0.107, 0 | | | | | sky130hd flow | met |
| reset_netlist (own row: the reset case on the synthesised netlist) | 0 | 0 | | | | | Icarus | met |
| drift_margin (own row) | >= 50 mV | 467.4 | 383.8 | 255.4 | 149.7 | 136.0 | model | met |
| drift_bandwidth_low (own row) | >= 1.875 MHz | 1.803 | 1.783 | 1.951 | 1.580 | 1.893 | model | pending at tt, ss_hot, sf_cold |
| drift_bandwidth_high (own row) | <= 3.125 MHz | 3.501 | 3.350 | 3.799 | 4.000 | 3.370 | model | pending |

signoff/ring.toml in the same run, the drawn blocks alone (extracted ring_core and ring_bias with their
nine phase buffers, ib_in from a 10 uA source): band 0 at 0.45 V 339.6..513.1 MHz (limit <= 600), band 31
at 1.25 V 1075.5..1728.2 MHz (>= 800) over the five corners; zero DRC errors in both decks; LVS matched
(ring_core 28 devices, ring_bias 58); planted fault layout_tap_on_wrong_node caught by LVS.

Which run gives the loop's figures: at tt the whole transistor loop (runs preset_n16 and preset_n12, 2.1 us
after the release, ring extracted). At the other corners, where a whole transistor run takes over 30
minutes, two runs serve, as the specification allows: lock_us from the settling runs settle_n16 and
settle_n12 (behavioural ring and divider as XSPICE event models, fitted in the same bench run to the
extracted ring; detector, pump, filter and vctrl_set as transistors), and ten reference cycles on
transistors alone (inlock_n16) started from settle_n16's end state with the reference stepped 500 ps late.
In every one of those the count was right (ten fb edges, 16 ring cycles each) and the correction had the
right sign (first errors at ss_hot -491.9, -359.5, -216.1, -100.0 ps); step_err_pct compares inlock_n16
with the edge model started from its state.

### From the same run

- Calibration at tt, as the logic does it (64-cycle search at mid, 1024-cycle in-band counts at the guard
  levels, 1024-cycle gain counts, trim = round(2701 / dc)): band / trim / lock vctrl / local gain /
  bandwidth for N = 12..16: 3 / 12 / 0.942 V / 221.3 MHz/V / 2.560 MHz; 4 / 11 / 0.840 / 256.6 / 2.515;
  6 / 13 / 0.855 / 235.4 / 2.530; 8 / 13 / 0.733 / 252.9 / 2.536; 9 / 15 / 0.856 / 239.1 / 2.590. At
  ss_hot N = 16 lands in band 15 at 165.5 MHz/V (band 26 at 103.9 MHz/V on the first drawing). Filter in
  place at tt: C1 1.089 pF, R2 9.552 kOhm, C2 37.71 pF.
- Lock at tt from calibration's end state (vctrl and C2 at 0.85 V, reference 0.3 of a period after the
  release, first error about -6.3 ns): N = 16 1.346 us, final phase +37.2 ps; N = 12 1.626 us, +38.6 ps.
- Power at tt, 800 MHz (N = 16), eight phases each loaded by 4 x 15 fF and 100 fF, by block, averaged over
  the end of the whole run (DR-7):

  | block | bias_gen | ring_bias | ring_core | phase_buf x 12 | div | pfd | cp | vctrl_set | total |
  |---|---|---|---|---|---|---|---|---|---|
  | mW | 0.072 | 0.232 | 1.434 | 6.656 | 0.091 | 0.017 | 0.413 | 0.000 | 8.915 |

  Against CI 6a76420 (8.635 mW): phase_buf's second attempt at the phase spacing costs 0.72 mW (over the
  architecture's 6.45 mW line for the phases block), the faster drawn ring needs less tail current.
- Relock at ss_hot (edge model fitted in the same run: detector reset delay 465.5 ps, divider delay
  170.4 ps, standby leakage into vctrl 0.012 nA, ring turn-on 7.89 ns, pump wake 50 ns as measured in its
  standby state): after 100 us of standby (droop 0.018 mV), wake to within 20 ps of the final phase at eight
  held ring phases 0.96, 1.04, 1.12, 0.18, 0.22, 0.52, 0.74, 0.86 us; the worst is 1.120 us.
- Jitter by source at N = 12 (ps rms, 10 kHz..25 MHz; an estimate from the ring's impulse sensitivity,
  .noise at the cycle's bias points, the bias path's .noise and the pump's, not a noisy transient):

  | corner | ring | bias | pump | R2 | divider and detector | total |
  |---|---|---|---|---|---|---|
  | tt | 13.81 | 20.60 | 0.98 | 0.64 | 0.15 | 24.82 |
  | ss_hot | 12.12 | 21.26 | 1.13 | 0.71 | 0.14 | 24.51 |
  | ff_cold | 15.57 | 21.13 | 0.91 | 0.77 | 0.16 | 26.27 |
  | sf_cold | 21.98 | 24.52 | 0.99 | 0.78 | 0.15 | 32.96 |
  | fs_hot | 12.69 | 19.34 | 1.08 | 0.68 | 0.14 | 23.16 |

  The bias path is still six times its 3.5 ps line of the budget after ring_bias's second attempt, and the
  ring's own noise two to three times its 6.5 ps (docs/failures/jitter-bias-path-over-budget.md). The
  ring's devices are read from the extraction (benches/noise.py, ring_devices).
- Spur: V1 (vctrl's 50 MHz ripple) 65.0 uV at tt with K_vco 237.7 MHz/V measured in the same run, a static
  offset of 84.8 ps; 13.6..114.7 uV over the corners.
- Logic bench (cocotb on Icarus around the edge model with the tt ring curves of tests/cases/, measured on
  the schematic): ten cases and the Verilator lint, no failure.
- Planted faults (signoff's fault check, same run): dr5_phase_load_dropped, dr3_vctrl_set_weak,
  dr1_search_n_x_64 and dr2_vr_from_bias (plarx.toml) and layout_tap_on_wrong_node (ring.toml), each caught.
- The logic's OpenROAD flow (flow/run.py, sky130hd, both Liberty corners with a 5 % derate), the flow bench:
  setup slack 0.398 ns, hold slack 0.107 ns, 0 DRC violations, the reset case on the synthesised netlist
  passed (own row reset_netlist), 20,436 um^2 of cells, 1.43 mW at the slow corner (OpenSTA's default
  activity). rst_n now passes a reset synchroniser in each clock domain (docs/blocks/plarx_ctrl.md, Reset).

The lock transient at tt, N = 16, from CI b1977e3 (the same design and the same figures: docs/plots/lock.py, `make plots`):

![lock at tt, N = 16](docs/lock_tt.png)

Phase noise by source at tt, N = 12, from CI b1977e3's model bench (docs/plots/phase_noise.py; CI c222efc's jitter at tt is 0.06 ps lower, Results):

![phase noise by source](docs/phase_noise_tt.png)

The datasheet is docs/datasheet.md (its figures from CI b1977e3); the ring's tuning curves at tt, all 32 bands, from CI b1977e3 (docs/plots/tuning.py; the ring bench now measures only the bands that can bear on a row, 18 at tt):

![tuning curves](docs/tuning_tt.png)

## Drawn blocks

ring_core (36.7 x 54.0 um) and ring_bias (108.3 x 197.2 um) are each drawn by one Magic Tcl script
(layout/ring_core.tcl, layout/ring_bias.tcl: the kit's device generators, the block's own placement and
wiring; what is placed where and why is in each script's head and in docs/blocks/ring_core.md and
ring_bias.md). The ring's eight taps are equal: the four stages sit around one channel in which every ring
node is one full-width track with two drops across it (the channel's two outer shields only), so every
stage-to-stage link has the same length and neighbours; pairs and loads are common-centroid with dummies,
guard rings surround each row, and vtail runs outside the ring nodes. A second pass on ring_core (the pmos
row as 4 um fingers, metal only where a via needs it, the channel's inner shields dropped) cut each ring
node's extracted wiring from 23.8..25.1 fF to 16.0..17.7 fF, and the extracted ring now runs at 0.982..1.110
of the wire-loaded schematic (15 fF a node), 0.821..0.937 before (benches/xfactor.py's code at the five
corners, run by hand on the tree of commit c818be9, before ring_bias's second attempt: docs/blocks/ring_core.md,
Drawn). ring_bias was redrawn for the jitter row's second attempt (a quieter tail diode and bank: 58 devices,
21,361 um^2, 19,206 before). Both pass signoff/ring.toml in the CI run named under Results.

![ring_core](docs/layout_ring_core.png)

![ring_bias](docs/layout_ring_bias.png)

## Runs outside CI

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
test` prints it. In short: phase spacing under mismatch and jitter (the bias path into the ring's tail and
the ring's own noise), each after two recorded attempts; the loop's bandwidth at the far temperature with
the trim kept (drift_margin itself is met at every corner since ring_core's second pass); the design
review's DR-4 and DR-13 misses; and vctrl_set's guard levels that follow vdd. CI's time is met since CI
c222efc (108.6 core-minutes of 180; 58:10 on two cores, of 100 minutes: section Time). rst_n's reset synchronisers, which the flow's run asked for, are built
(docs/blocks/plarx_ctrl.md, Reset).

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
