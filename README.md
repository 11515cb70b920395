# Plarx

Plarx is the multiphase receive clock of a SerDes platform in SKY130: one integer-N charge-pump PLL,
50 MHz in, N = 12..16, eight phases 45 degrees apart at 600..800 MHz out to four receive lanes, 1.8 V
+-5 %, -40..125 C, at transistor level on the open sky130A kit. Its logic (plarx_ctrl) powers the loop up,
searches the ring's band, trims the pump to the measured ring gain, detects lock and loss of lock, and
parks the loop in a standby of up to 100 us, which it leaves within 2 us. The reference manual, with every
figure, its corners, its source and its run, is the datasheet (docs/datasheet.md).

## Block diagram

    ref_clk 50 MHz -> PFD -up/dn-> CP -> vctrl --+-- LPF (C1 || R2 + C2)      vctrl_set (calibration only)
                       ^                          |
                       |          band[4:0] -> RING_BIAS -vtb (band path, low-pass)-> RING_CORE (4 diff stages,
                       |                   vctrl -> RING_BIAS -vtc (control path)--->  band + control tails)
                       |                                              | 8 taps
                     fb_clk <- DIV (TSPC 2/3, P=6, S=0..4) <- buf #9  +-> PHASES -> ph[7:0] (4 lanes + route each)
    PLARX_CTRL (ref_clk): sequencer, band search, pump trim, lock/LOL, standby and wake, SPI

Leaves are xschem schematics in cells/ with the reason for each size beside the device and a page each in
docs/blocks/; the levels above are hand-written SPICE in spice/ (ring_core, phases, plarx_ring,
plarx_top). ring_core and ring_bias are drawn, each by one Magic Tcl script in layout/, and every bench
simulates their extraction. The logic is rtl/plarx_ctrl.sv; the model (model/) is the linear loop, the
edge-by-edge loop the logic bench drives, the jitter statistics, the noise transfer and the relock. The
design review's table is doc/design_review.rst; each design failure has a note in docs/failures/.

## Results

Figures of **CI f73649f-2core** (section Time): the third cut, whose jitter attempt split the ring's bias into a
band path behind a low-pass and a control path and spent the ring's power line (architecture, Noise and
matching), with the model's repairs (DR-17, DR-22) and the logic's refusal of bad inputs. Sources: *extracted* =
the drawn ring_core and ring_bias from signoff's extraction with every other block as its schematic with
estimated wire loads; *model* = the loop model fitted to block benches in the same run; *transistors* = the
whole loop at tt, and at the other corners a settling run with a behavioural ring and ten transistor cycles in
lock. The run's last lines were `SIGNOFF PASS ring` (DRC, LVS and extraction of the drawn blocks) and `SIGNOFF
OPEN plarx`: 19 of 23 spec items passed, every planted fault caught, what failed in signoff/pending. Per-figure
detail (calibration, power by block, relock by N and phase, jitter by path, the locked loop's J_per and J_abs,
the flow, the drawn blocks, the runs outside CI) is in the datasheet. The second cut's figures (CI c222efc)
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
| relock (model.relock_us, worst of N = 12..16, 64 held phases) | <= 2 us |  | 1.280 |  |  |  | model; the ring's fast start after a wake is not modelled | met (1.120 at N = 16 alone) |
| relock_stretch | <= 1 us |  | 1.280 |  |  |  | model | missed, gates nothing |
| lock (loop.lock_us, worse of N = 16 and 12) | <= 10 us | 1.546 | 1.966 | 1.006 | 1.286 | 1.526 | transistors / two runs | met |
| lock_typical | <= 10 us | 1.546 |  |  |  |  | transistors | met |
| step_agreement (loop.step_err_pct) | <= 20 % | 11.14 | 15.71 | 9.20 | 11.53 | 11.44 | model vs transistors | met |
| power (loop.power_mw) | <= 14 mW | 10.954 |  |  |  |  | transistors | met (8.915) |
| logic_failures | 0 | 0 |  |  |  |  | RTL and model | met |
| flow_setup_slack, flow_hold_slack, flow_drc | >= 0 ns, >= 0 ns, 0 | 0.391, 0.098, 0 | | | | | sky130hd flow | met |
| reset_netlist (own row: the reset case on the synthesised netlist) | 0 | 0 | | | | | Icarus | met |
| drift_margin (own row) | >= 50 mV | 440.9 | 270.2 | 330.7 | 148.1 | 66.3 | model | met |
| drift_bandwidth_low (own row) | >= 1.875 MHz | 1.828 | 2.109 | 1.730 | 1.563 | 1.897 | model | pending at tt, ff_cold, sf_cold |
| drift_bandwidth_high (own row) | <= 3.125 MHz | 3.655 | 2.849 | 3.842 | 3.873 | 3.553 | model | pending but at ss_hot |


## How to run

Tools the project needs: ngspice 45, xschem, Magic, Netgen, KLayout, OpenROAD with its flow scripts
($FLOW_HOME), Yosys, Icarus Verilog 13, Verilator, the sky130A kit under $PDK_ROOT, Python 3.11, and
`signoff`, this machine's sign-off command (`signoff help`). `signoff run signoff/ring.toml` judges the
drawn blocks and `signoff run signoff/plarx.toml` every row of the specification. Only a last line of
SIGNOFF PASS is signed off; SIGNOFF OPEN means that what failed stands in signoff/pending.

    make loop     # the main job: the loop bench at tt through signoff (lock time, power, step agreement)
    make test     # the tests: pytest, then signoff/ring.toml and signoff/plarx.toml, then signoff/pending

Both install the Python packages they use and build what they simulate. `.ci/run` runs `make test`.
`make help` lists the other targets (netlists, layout, extraction, the flow, the five-corner loop and
power-up runs, plots).

## Time

Runs of `.ci/run` on a clean clone with an empty HOME, on this machine, 2026-12-22. CPU is the user and system time
of the whole run (`/usr/bin/time`); a bench's core-minutes are the sums of the `bench_cpu_min` line each of its
runs prints (benches/cores.py), added up by `python3 benches/time_table.py build/signoff/plarx`.

| run | cores | wall time (limit 100 min on 2 cores) | core-minutes (budget 180) | rc | last lines |
|---|---|---|---|---|---|
| CI aac9f4b (third cut) | 8 | 24:49 | 145.0 | 0 | SIGNOFF PASS ring, SIGNOFF OPEN plarx |
| **CI f73649f-2core** (the model's repairs, the logic's bad inputs) | 2 (`taskset -c 0,1`) | 65:47 (make test 3946 s) | 123.5 | 0 | the same; pytest 296 passed and DR-4's strict expected failure |

CI f73649f-2core ran while the signoff run at commit f73649f (`signoff run -j 6 signoff/plarx.toml`, a clean clone
on the other six cores) ran beside it; both printed the same values.csv, line for line. Core-minutes of each bench
against its share of the architecture's budget (CI's time):

| bench | budget | CI aac9f4b (8 cores) | CI f73649f-2core |
|---|---|---|---|
| loop (tt: two whole transistor runs; others: settling runs and the run in lock) | 45 | 37.5 | 35.6 |
| model (calibration, drift, jitter from 40 ISF kicks, the locked loop's J_per and J_abs, relock at N = 12..16) | 35 | 35.0 | 35.0 |
| phases (30 samples a corner) | 20 | 19.0 | 20.6 |
| ring | 20 | 14.9 | 14.6 |
| flow (no corner, one process) | 15 | 7.3 | 7.2 |
| spur | 10 | 4.9 | 4.9 |
| logic (no corner) | 3 | 0.4 | 0.5 |

The phases bench ran over its 20-minute share by 0.6 in CI f73649f-2core on the same cell and netlist as CI
d8ea947-2core (17.9, 62:12 and 116.1 core-minutes in all): CPU time per run moves by a sixth from run to run on this machine. The model bench sits at its
line (the relock at every N added about 1.4 core-minutes, the locked-loop run about 1.0; 37.1 in the six-core run
beside it). The whole run stays well inside the 180 core-minutes and the 100 minutes on two cores.
The rest (builds, pytest with one test a core, signoff/ring.toml, signoff's planted faults) took about 5 core-minutes.
The history of CI's time is in
docs/failures/ci-one-core-idle-on-two.md and phases-bench-cost.md.

## Pending

signoff/pending lists every row not met and every part not built, each with its reason and best figure; `make
test` prints it. In short: phase spacing under mismatch after three recorded attempts (the third, averaged phases,
was built and not kept: it cost two met rows; by its analysis the row is out of reach); jitter at ff_cold and
sf_cold after three recorded attempts (met at tt, ss_hot and fs_hot); the loop's bandwidth at the far temperature
with the trim kept (drift_margin itself is met); the review's DR-4 and DR-13 misses; the aligned wake (relock's
first fb edge on its reference edge) not built; vctrl_set's guard levels that follow vdd.
