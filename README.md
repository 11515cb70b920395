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
whole PLL below its logic). The logic is rtl/plarx_ctrl.sv (docs/blocks/plarx_ctrl.md: sequence, SPI
registers). The model (model/) is the linear loop, the edge-by-edge loop that the logic bench drives
through cocotb, the jitter statistics, the noise transfer and the relock. The design review's table is
doc/design_review.rst.

## Results

Figures of the sign-off run named "CI 1a917cd" below: `.ci/run` on a clean clone of commit 1a917cd with an
empty HOME, 2026-12-21, on this machine (8 cores). Each figure is copied from that run's bench logs
(build/signoff/plarx/spec/BENCH/CORNER/command.log) and its table (spec/table.md). Its last line was
`SIGNOFF OPEN plarx (not signed off)`: every failing row stands in signoff/pending, and the four planted
faults were caught. Only a last line of SIGNOFF PASS is signed off. The ring, phases and spur figures come
from the wire-loaded schematic (the ring is not drawn yet); the model's from the model fitted to block
benches of the same run; the loop's from transistors (tt) or from the two runs named below.

| row | limit | tt | ss_hot | ff_cold | sf_cold | fs_hot | state |
|---|---|---|---|---|---|---|---|
| band_low (ring.fmin_mhz) | <= 600 MHz | 401.43 | 360.41 | 486.98 | 407.73 | 542.00 | met |
| band_high (ring.fmax_mhz) | >= 800 MHz | 1365.69 | 1088.44 | 1685.05 | 1232.23 | 1356.69 | met |
| band_overlap (ring.overlap_pct) | >= 30 % | 163.17 | 144.81 | 173.41 | 196.15 | 128.15 | met |
| divider_every_band (ring.div_errors) | 0 | 0 | 0 | 0 | 0 | 0 | met |
| phase_spacing (worst of 30 samples) | <= 8 ps | 31.40 | 39.00 | 33.10 | 53.20 | 38.80 | pending |
| phase_spacing_3sigma (stretch) | <= 8 ps | 37.73 | | | | | missed, gates nothing |
| reference_spur (spur.spur_dbc) | <= -32 dBc | -76.02 | -74.09 | -76.96 | -84.57 | -72.61 | met |
| bandwidth_low (model.bw_min_mhz) | >= 1.875 MHz | 2.485 | 2.491 | 2.477 | 2.375 | 2.512 | met |
| bandwidth_high (model.bw_max_mhz) | <= 3.125 MHz | 2.563 | 2.561 | 2.789 | 2.669 | 2.670 | met |
| phase_margin (model.pm_min_deg) | >= 55 deg | 60.93 | 60.56 | 59.29 | 60.38 | 60.47 | met |
| jitter (model.jitter_ps, N = 12) | <= 12 ps | 41.98 | 38.24 | 43.57 | 54.20 | 32.77 | pending |
| relock (model.relock_us) | <= 2 us | | 1.100 | | | | met |
| relock_stretch | <= 1 us | | 1.100 | | | | missed, gates nothing |
| lock (loop.lock_us, worse of N = 16 and 12) | <= 10 us | 1.586 | 1.926 | 1.266 | 1.526 | 1.326 | met |
| lock_typical | <= 10 us | 1.586 | | | | | met |
| step_agreement (loop.step_err_pct) | <= 20 % | 8.09 | 11.86 | 7.57 | 7.93 | 9.33 | met |
| power (loop.power_mw) | <= 14 mW | 7.770 | | | | | met |
| logic_failures | 0 | 0 | | | | | met |
| flow_setup_slack, flow_hold_slack, flow_drc | >= 0 ns, >= 0 ns, 0 | | | | | | pending: the flow is not built |
| drift_margin (own row) | >= 50 mV | 344.2 | 148.8 | 157.7 | 48.2 | -15.5 | pending at sf_cold and fs_hot |
| drift_bandwidth_low (own row) | >= 1.875 MHz | 1.599 | 1.456 | 1.725 | 1.269 | 0 | pending |
| drift_bandwidth_high (own row) | <= 3.125 MHz | 3.876 | 4.222 | 4.217 | 4.524 | 3.915 | pending |

Which run gives the loop's figures: at tt the whole transistor loop (runs preset_n16 and preset_n12, 2.4 us
after the release). At the other corners, where a whole transistor run takes over 30 minutes, two runs
serve, as the specification allows: lock_us from the settling runs settle_n16 and settle_n12 (behavioural
ring and divider fitted in the same bench run, detector, pump, filter and vctrl_set as transistors), and
ten reference cycles on transistors alone (inlock_n16) started from settle_n16's end state with the
reference stepped 500 ps late. In every one of those the count was right (ten fb edges, N ring cycles
each) and the correction had the right sign (first errors at ss_hot -517.5, -395.2, -246.7, -123.0 ps);
step_err_pct compares inlock_n16 with the edge model started from its state.

### From the same run

- Calibration at tt, as the logic does it (64-cycle search at mid, 1024-cycle in-band counts at the guard
  levels, 1024-cycle gain counts): band / trim / lock vctrl / bandwidth for N = 12..16: 2 / 13 / 0.867 V /
  2.563 MHz; 3 / 15 / 0.947 / 2.549; 4 / 14 / 0.829 / 2.559; 6 / 16 / 0.829 / 2.504; 7 / 18 / 0.938 / 2.485.
  The gain is local, from f at the lock point +-25 mV (DR-13): 255.4 MHz/V at N = 12, 238.2 at N = 16.
  Filter in place: C1 1.076 pF, R2 9.551 kOhm, C2 37.71 pF.
- Lock at tt from calibration's end state (vctrl and C2 at 0.85 V, reference 0.3 of a period after the
  release, first error about -6 ns): N = 16 1.586 us, final phase +38.7 ps; N = 12 1.506 us, +36.3 ps.
- Power at tt, 800 MHz (N = 16), eight phases each loaded by 4 x 15 fF and 100 fF, by block, averaged over
  the end of the whole run (DR-7):

  | block | bias_gen | ring_bias | ring_core | phase_buf x 12 | div | pfd | cp | vctrl_set | total |
  |---|---|---|---|---|---|---|---|---|---|
  | mW | 0.072 | 0.173 | 1.266 | 5.766 | 0.091 | 0.017 | 0.384 | 0.000 | 7.770 |

- Relock at ss_hot (edge model fitted in the same run: detector reset delay 465.7 ps, divider delay
  170.4 ps, standby leakage into vctrl 0.040 nA, ring turn-on 5.4 ns, pump wake 50 ns as measured in its
  standby state): after 100 us of standby (droop 0.085 mV), wake to within 20 ps of the final phase at eight
  held ring phases 0.94, 1.02, 1.10, 0.18, 0.22, 0.48, 0.70, 0.84 us; the worst is 1.100 us.
- Jitter by source at N = 12 (ps rms, 10 kHz..25 MHz; an estimate from the ring's impulse sensitivity,
  .noise at the cycle's bias points, the bias path's .noise and the pump's, not a noisy transient):

  | corner | ring | bias | pump | R2 | divider and detector | total |
  |---|---|---|---|---|---|---|
  | tt | 14.83 | 39.25 | 1.12 | 0.74 | 0.15 | 41.98 |
  | ss_hot | 13.02 | 35.92 | 1.31 | 0.79 | 0.14 | 38.24 |
  | ff_cold | 15.45 | 40.71 | 1.03 | 0.85 | 0.16 | 43.57 |
  | sf_cold | 22.47 | 49.30 | 1.14 | 0.98 | 0.15 | 54.20 |
  | fs_hot | 13.49 | 29.83 | 1.25 | 0.72 | 0.15 | 32.77 |

  The bias path (vtail's noise from the tail diode's flicker and the bank filter's resistor, times the
  ring's 4..6 GHz/V sensitivity to vtail) is ten times its 3.5 ps line of the budget, and the ring's own
  noise two to three times its 6.5 ps (docs/failures/jitter-bias-path-over-budget.md).
- Spur: V1 (vctrl's 50 MHz ripple) 66.3 uV at tt with K_vco 238.5 MHz/V measured in the same run, a static
  offset of 89.9 ps; 16.3..120.2 uV over the corners.
- Logic bench (cocotb on Icarus around the edge model with the tt ring curves): ten cases and the Verilator
  lint, no failure: N = 12 and 16 found, a target outside every band raises err, a target at the top band's
  end, a 1 % slow ring trips loss of lock, standby asked during the search is held, N written while locked,
  wake at eight reference phases with lock reported 1.42..1.44 us after the wake, fb jittering +-100 ps
  about the reference edge with lock held, the reset test (no unknown output).
- Planted faults (signoff's fault check, same run): dr5_phase_load_dropped, dr3_vctrl_set_weak,
  dr1_search_n_x_64 and dr2_vr_from_bias, each caught by its test.

The lock transient at tt, N = 16, from the same run (docs/plots/lock.py, `make plots`):

![lock at tt, N = 16](docs/lock_tt.png)

Phase noise by source at tt, N = 12, from a run by hand of benches/noise.py (its picture names the run):

![phase noise by source](docs/phase_noise_tt.png)

### Runs outside CI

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
  settling, the release at 1.0 us, codes from the corner's calibration), at the five corners on the design
  of commit 6dc942a (the wire-loaded schematic, before the ring was drawn), started 09:49 UTC on 2026-12-21
  (build/run/powerup-corners/CORNER.txt); lock time counted from the start of the supply's ramp:

  | corner | band N = 16 / N = 12 | lock N = 16 / N = 12, us | exit |
  |---|---|---|---|
  | tt | 7 / 2 | 2.585 / 2.505 | 0 |
  | ss_hot | 12 / 4 | 2.865 / 3.165 | 0 |
  | ff_cold | 3 / 0 | 1.945 / 2.205 | 0 |
  | sf_cold | 6 / 1 | 2.085 / 2.525 | 0 |
  | fs_hot | 5 / 0 | 2.005 / 2.165 | 0 |

  The loop locks from power-up at every corner, 0.9..2.2 us after the release. Not yet re-run on the drawn
  ring's extraction.
- The crossings the specification allows (slow and cold, fast and hot at low supply, passives against
  transistors) for every block: docs/crossings.md. Every block works there; cp misses its 2 % mismatch at
  fast-and-hot (3.85 % at code 8), reported in docs/failures/cp-trim-switch-hot-leakage.md.
- The jitter estimate at N = 16 and 12 at all five corners (benches/noise.py by hand): N = 12 was the worse
  at every corner, which is why CI runs N = 12 alone.

## How to run

Tools this project needs: ngspice 45, xschem, Icarus Verilog 13, Verilator, the sky130A kit under
$PDK_ROOT, Python 3.11 with numpy, scipy, control, cocotb, pytest and matplotlib, and `signoff`, the
sign-off command of this machine (`signoff help`). `signoff run signoff/plarx.toml` judges every row of the
specification; only a last line of SIGNOFF PASS is signed off (SIGNOFF OPEN means all that failed stands in
signoff/pending).

    make loop     # the main job: the loop bench at tt through signoff (lock time, power, step agreement)
    make test     # the tests: pytest, then signoff run signoff/plarx.toml, then signoff/pending

Both install the Python packages they need (`make deps`). .ci/run runs `make test`. Other targets: `make
netlist`, `make kit` (model headers for the design decks in benches/blocks/), `make loop-corners`, `make
powerup-corners`, `make plots`.

### Time

CI 1a917cd took 44.5 minutes on 8 cores (make test 2665 s; `make loop-corners` ran beside it at the
lowest priority), and its processes used 264.8 core-minutes
(user and system time of the whole .ci/run, measured with `/usr/bin/time`): over the budget of 180
core-minutes, and so too long for a machine with 2 cores. Core-minutes of each bench in that run, taken
as its wall minutes from its start to its log's end at each corner (signoff ran eight benches at once, and
each bench runs one ngspice at a time); the loop bench at tt runs its two whole runs side by side, so its
figure is ngspice's own count of their time (24.9 minutes of wall time):

| bench | tt | ss_hot | ff_cold | sf_cold | fs_hot | sum |
|---|---|---|---|---|---|---|
| model (calibration, drift, jitter, relock at ss_hot) | 13.5 | 13.4 | 13.9 | 12.3 | 12.0 | 65.2 |
| loop | 46.2 | 10.7 | 13.5 | 9.3 | 8.4 | 88.1 |
| phases (30 samples a corner) | 8.9 | 10.5 | 17.7 | 13.5 | 7.5 | 58.1 |
| ring | 7.8 | 9.1 | 17.2 | 8.6 | 6.8 | 49.5 |
| spur | 1.7 | 1.7 | 2.9 | 1.9 | 1.4 | 9.6 |
| logic (no corner) | 0.5 | | | | | 0.5 |

pytest took 3.7 minutes (190 passed, one strict expected failure: DR-4) and the planted faults 46 s. ff_cold
costs up to twice the other corners in every bench: the ring's phase buffers and divider take more Newton
iterations there, for a reason not found yet (docs/failures/loop-divider-ammeter-cold.md). The budget is
not met in this issue; the loop bench (whole transistor runs at tt), ff_cold, and the phases and ring benches
are where it must be found.

## Pending

signoff/pending lists, with its reason and best figure, every row not met and every part not built; `make
test` prints it. In short: phase spacing under mismatch, jitter (the bias path into the ring's tail), drift
over temperature at sf_cold and fs_hot and the bandwidth at the far temperature, the drawn ring and its
layout fault, the logic's OpenROAD flow, the datasheet; and the design review's DR-4 and DR-13 misses.

## Files

cells/ (xschem leaves and symbols), spice/ (levels above, top deck), rtl/ (plarx_ctrl), benches/ (loop.py,
the model and loop benches' entry; calibrate, drift, noise, fit; ring, phases, spur, logic; design decks in
blocks/; behavioural ring and divider in behavioural/), model/ (filter synthesis, linear loop, edge-by-edge
loop, jitter statistics, noise transfer, relock), tests/ (pytest and cocotb; cases/, faults/), doc/
(design review table), docs/ (blocks/, failures/, crossings, bring-up, review runs, plots), signoff/
(plarx.toml, the locked limits' copy, pending), Makefile, .ci/run.
