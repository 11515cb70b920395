# Plarx datasheet

Plarx: multiphase receive clock for a SerDes platform, SKY130 (sky130A), 1.8 V. Reference manual of the IP
as built: what it is, its pins, its modes and their timing, its registers, what it does with bad inputs, and
every figure of the specification with its limit, its corners, its source and the run that made it.

Runs named here: **CI f73649f-2core** is `.ci/run` on a clean clone of commit f73649f with an empty HOME, on two
cores (`taskset -c 0,1`), 2026-12-22 (README, Time): the third cut with the model's repairs (DR-17, DR-22) and the
logic's refusal of bad inputs. The **signoff run at commit f73649f** (`signoff run -j 6 signoff/plarx.toml` in a
clean clone on six cores, the same day) gave every figure it printed the same. Figures that did not move since
the signoff run at commit 32666db and CI aac9f4b / d8ea947-2core (all but relock and the flow) are the same in
all of these runs. Other runs are named where they are used. Sources: *extracted* = the drawn
ring_core and ring_bias from signoff's extraction (capacitance only, fingers merged: benches/parallel.py) with every
other block as its schematic with estimated wire loads; *schematic* = no block drawn; *model* = the edge-by-edge or
linear loop fitted to block benches of the same run; *estimate* = jitter from simulated sensitivities and device
noise (ngspice has no periodic noise analysis), not a noisy transient; *transistors* = the whole loop in ngspice.

## What it is

One integer-N charge-pump PLL: 50 MHz in, N = 12..16, eight phases 45 degrees apart at 600..800 MHz out
to four receive lanes. A four-stage differential ring with a 32-band bias bank, current-steering pump with
a 5-bit trim, a passive filter (C1 || R2 + C2), a TSPC divider, a PFD of kit flip-flops, vctrl_set (forces
vctrl during calibration), and plarx_ctrl, the logic that searches the band, trims the pump to the measured
ring gain, detects lock and loss of lock, and parks the loop in standby. Supply 1.8 V +-5 %, -40..125 C.

## Pins

Analog top (spice/plarx_top.spice) and logic (rtl/plarx_ctrl.sv); the logic drives the analog top's
control pins.

| pin | dir | meaning |
|---|---|---|
| vdd, vss | supply | 1.71..1.89 V |
| ref_clk | in | 50 MHz reference, CMOS levels |
| rst_n | in | reset of the logic, active low: asserted at once, released through two flops of each clock |
| standby | in | standby request, level |
| spi_sclk, spi_csn, spi_mosi, spi_miso | in, in, in, out | SPI mode 0, 16-bit frames, at most 10 MHz |
| ph0..ph7 | out | the eight phases, 45 degrees apart, each for four lanes (4 x 15 fF) and 100 fF of route |
| lock, lol, err | out | locked; loss of lock seen (held until the next lock); calibration failed |
| vctrl | analog | the filter node (for test only) |

Inside: band[4:0], trim[4:0], s[2:0] (N = 12 + s), en_bias, en_ring, en_cp, pfd_rst, div_rst_n, vset_en,
vset[2:0] and band_byp (the bypass of ring_bias's band low-pass, DR-21) run from plarx_ctrl to the analog
top; fb_clk returns.

## Modes and their timing

| mode | what happens | timing |
|---|---|---|
| reset release | rst_n rises; the release passes two flops of ref_clk (and two of fb_clk for the fb counter); the logic acts from the third rising edge of ref_clk after it, the fourth if rst_n rises within the first flop's setup and hold window | 2 reference cycles (40 ns) |
| power-up | bias_gen and the pump settle; the detector and divider are held in reset; vctrl_set holds vctrl at 0.85 V | 50 reference cycles (1.0 us) |
| search | five trial bands MSB first at 0.85 V, 64-cycle fb counts against 64 (DR-1); the nearer of the band found and the next one up | 7 x 83 cycles |
| in band | 1024-cycle counts at the guard levels 0.45 and 1.25 V; one move to a neighbour if the target lies beyond an end | 2..4 x 1127 cycles |
| gain and trim | 1024-cycle counts at 0.55 and 1.15 V; trim = clip(round(2701 / dc), 1, 31), 8.125 uA a code | 2 x 1127 cycles |
| acquisition | vctrl_set lets go, the divider and the detector are released on the reference's edges (DR-8) | lock 1.006..1.966 us (table below) |
| lock | a running count of reference minus fb cycles holds within 1 for 256 cycles | lock output |
| loss of lock | the count moves by 2 or more: lock falls, lol rises; with auto-relock the search restarts at mid | |
| standby | honoured in lock only: ring and buffers off, divider in reset, pfd_rst high, pump biased into its dump; band, trim and the filter voltage kept | The filter voltage is held by leakage alone, so the relock figures hold for a standby of up to 100 us, the longest run; a longer standby was not run and lengthens relock. |
| wake | en_ring rises; after WAKE_WAIT cycles (default 2) the divider is released, pfd_rst falls on the next falling edge; lock after WAKE_HOLD cycles (default 64). The ring keeps no phase in standby: its first fb edge lands up to one ring period before its reference edge | relock 0.08..1.28 us at ss_hot over N and the restart phase (model, without the ring's fast start after a wake) |
| err | no band holds the target between the guard levels, or the gain counts do not rise | err output; a write of N clears it |

From rst_n's release to the acquisition the calibration takes 2 + 50 + 7 x 83 + 2 x 1127 (4 x with a
neighbour) + 2 x 1127 reference cycles: 5,141..7,395 cycles, 103..148 us.

## SPI registers

Mode 0, a 16-bit frame MSB first: write flag, 7-bit address, 8 data bits; a read shifts the register out on
spi_miso from the 9th bit.

| address | name | access | reset | bits |
|---|---|---|---|---|
| 0x00 | N | read/write | 2 | [2:0] s = N - 12 (0..4); a write restarts the search from mid and clears err; a data byte above 4 is refused (Bad inputs) |
| 0x01 | CONFIG | read/write | 1 | [0] auto-relock |
| 0x02 | WAKE_WAIT | read/write | 2 | [7:0] reference cycles from en_ring rising to the divider's release; 0 acts as 1 (the release on the first reference edge after en_ring, 20 ns, against the ring's turn-on of 1.4..2.1 ns at ss_hot); read from the RTL, no case runs 0 or 1 |
| 0x03 | WAKE_HOLD | read/write | 64 | [7:0] reference cycles the slip count must hold after a wake; 0 acts as 1: lock is then reported on the first cycle the count holds, before the phase has settled; at the default the phase can still be more than 20 ps from its final value when lock is reported; read from the RTL, no case runs 0 or 1 |
| 0x04 | STATUS | read | | [7:4] state, [3] N refused (cleared by a complete read of STATUS), [2] err, [1] lol, [0] lock |
| 0x05 | BAND | read | | [4:0] band |
| 0x06 | TRIM | read | | [4:0] trim |
| 0x07 | GAIN_LOW | read | | [7:0] of dc |
| 0x08 | GAIN_HIGH | read | | [2:0] dc[10:8] |

## Bad inputs

The logic keeps to the following on inputs outside its use. The figures are from the logic bench at tt
(`python3 benches/logic.py`, run folder build/run/logic/bench, commit 74ac58a, 2026-12-22), where the RTL
runs in Icarus closed around the edge model with the tt ring curves.

**N outside 12..16.** A write to N whose data byte is above 4 is refused. s, the search and the lock are
kept, and STATUS bit 3 (N refused) is set. The bit stays set until a complete read of STATUS, which
returns it and then clears it. Locked at N = 14, writes of 8, 9, 5 and 255 left s at 2 and lock high, and
STATUS read 0x89, then 0x81 (spi_n_out_of_range).

**A frame cut short.** A register changes only at the 16th rising edge of spi_sclk within one low period
of spi_csn. A frame that spi_csn ends earlier changes nothing, including the clearing of STATUS bit 3 by
a read, and the next frame starts at its first bit. Writes cut after 1, 8, 12 and 15 sclk cycles left N,
CONFIG, WAKE_WAIT and WAKE_HOLD at their reset values and the loop locked (spi_frame_cut_short).

**No fb_clk.** With a dead ring or divider every count reads 0, so the search ends on band 31, both
in-band counts fall short and err rises with the pump off. Every wait is a count of reference cycles and
none waits on fb_clk, so err comes after the search and never later than the longest calibration, 7,395
cycles (148 us). With fb_clk held low from reset, err came 56.08 us after reset. With fb_clk held high
while locked, lol rose and, with auto-relock set, err came 56.72 us after it (fb_absent_err). Without
auto-relock the logic stays in acquire with lol high and never reports lock (read from the RTL, not run).

**ref_clk stops.** The logic runs on ref_clk, so while the reference is missing every output holds its
last value, lock included, and the SPI does not answer (spi_miso stays low, so a read returns 0x00). The loop runs on without
it. The next fb edge sets the detector's dn output, which nothing resets, and the pump pulls vctrl to its
low end. The ring keeps running and the lanes still get eight phases, but at the bottom of the band. At
N = 14 (band 4, 700.0 MHz locked) the phases were at 560.4 MHz 1 us after the first missing reference edge,
with vctrl at 0.25 V, and stayed there for the 10 us stop. That is band 4 at 0.35 V, since the model
holds the ring's measured curve flat below it. A user who must know that the clock is good while ref_clk
may fail has to watch ref_clk or the phases, because lock stays high. When ref_clk returns, the fb cycles
counted during the gap move the slip count, lol rises 3 cycles (60 ns) later and, with auto-relock set,
the search restarts. Lock came again 126.36 us after lol (ref_stops_while_locked).

## Figures

Corners: tt (1.8 V, 27 C), ss_hot (1.71 V, 125 C, res and cap high), ff_cold (1.89 V, -40 C, low), sf_cold
(1.71 V, -40 C), fs_hot (1.71 V, 125 C). Every figure in this section is of **CI f73649f-2core** unless it names
another run; each is copied from that run's table (spec/table.md, values.csv) or its bench logs
(spec/BENCH/CORNER/command.log). The last column says whether the row is met; the second cut's figures (CI
c222efc) stand in brackets where the third cut moved a row.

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

signoff/ring.toml in the same run, the drawn blocks alone (extracted ring_core and ring_bias with their nine
phase buffers, ib_in from a 10 uA source): LVS matched (ring_core 36 devices, ring_bias 54), zero DRC errors in
both decks, the planted fault layout_tap_on_wrong_node caught.

Which run gives the loop's figures: at tt the whole transistor loop (runs preset_n16 and preset_n12, 2.1 us
after the release, the ring extracted). At the other corners two runs serve, as the specification allows:
lock_us from the settling runs (behavioural ring and divider fitted in the same bench run to the extracted ring;
detector, pump, filter and vctrl_set as transistors) and ten reference cycles on transistors alone (inlock_n16)
from settle_n16's end state with the reference stepped 500 ps late; step_err_pct compares inlock_n16 with the
edge model started from its state.

### Further figures of the same run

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
  diode's current); the total is under the table's 12.1 mW, and 12.41 mW with the logic's 1.45 mW from the flow.
- Relock at ss_hot (DR-22; the edge model fitted in the same run at each N with its own band, trim, lock point
  and standby leakage: detector reset delay 466 ps, divider delay 170.8 ps, ring turn-on measured with band_byp
  closed as the logic holds it, pump wake 50 ns), after 100 us of standby, to within 20 ps of the final phase,
  over 64 held ring phases; the first fb edge after the wake lands anywhere in one ring period before its
  reference edge, and relock follows it:

  | N | band | ring turn-on, ns | first fb edge error, ps | best, us | worst, us |
  |---|---|---|---|---|---|
  | 12 | 10 | 1.389 | -1487..+153 | 0.080 | 1.280 |
  | 13 | 12 | 1.591 | -1365..+149 | 0.080 | 1.220 |
  | 14 | 15 | 1.770 | -1253..+153 | 0.080 | 1.180 |
  | 15 | 16 | 1.924 | -1156..+157 | 0.080 | 1.180 |
  | 16 | 19 | 2.066 | -1064..+167 | 0.080 | 1.140 |

  The model restarts the ring at its settled frequency. After a wake the ring runs fast until its band gate
  has returned through the bypass, so relock on the chip is longer than these figures.

  The wake that would put the first fb edge on its reference edge is not built (signoff/pending, aligned-wake;
  docs/failures/relock-first-fb-edge-at-wake.md).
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
- The locked loop's jitter by its standard-deviation definitions (the top-down PLL method, (2.1)..(2.7)): the
  edge model fitted at each corner, N = 12, the ring given its own white period jitter from c (its own phase
  noise), 10,000 reference periods after 200 to settle, seed 20261221. J_abs is 0.88..0.90 of the estimate's ring
  share: the estimate carries the sampled loop's T_ref/2 lag, which overstates a charge pump's lag (DR-4), and the
  ring's flicker (1.4..2.8 %); the edge model's transfer is the right one, the estimate the conservative figure
  (docs/failures/model-reference-edge-lost-at-step-end.md gives DR-17, whose fix these runs need).

  | corner | c, s | kappa, s^0.5 | J_per, ps | J_abs, ps | J_abs / ring share of the estimate |
  |---|---|---|---|---|---|
  | tt | 1.471e-15 | 3.835e-8 | 1.579 | 7.382 | 0.893 |
  | ss_hot | 9.029e-16 | 3.005e-8 | 1.236 | 5.938 | 0.899 |
  | ff_cold | 2.422e-15 | 4.922e-8 | 2.033 | 8.973 | 0.879 |
  | sf_cold | 3.394e-15 | 5.826e-8 | 2.399 | 11.257 | 0.883 |
  | fs_hot | 1.046e-15 | 3.233e-8 | 1.332 | 6.178 | 0.894 |

- Spur: V1 (vctrl's 50 MHz ripple) 38.7 uV at tt, a static offset of 77.5 ps.
- Logic bench (cocotb on Icarus around the edge model with the tt ring curves of tests/cases/): fifteen cases
  (band_bypass and the four bad inputs among them) and the Verilator lint, no failure.
- Planted faults (signoff's fault check, same run): dr5_phase_load_dropped, dr3_vctrl_set_weak,
  dr1_search_n_x_64 and dr2_vr_from_bias (plarx.toml) and layout_tap_on_wrong_node (ring.toml), each caught.
- The logic's OpenROAD flow (flow/run.py, sky130hd, both Liberty corners with a 5 % derate): setup slack
  0.391 ns, hold slack 0.098 ns, 0 DRC violations, the reset case on the synthesised netlist passed, 20,702 um^2
  of cells, 1.45 mW at the slow corner (OpenSTA's default activity).


### Plots

The lock transient at tt, N = 16 (docs/plots/lock.py, `make plots`) and the phase noise by source at tt, N = 12
(docs/plots/phase_noise.py) are from the signoff run at commit 32666db (the same figures as CI f73649f-2core). The
ring's tuning curves at tt are the second cut's (CI b1977e3, docs/plots/tuning.py), not redrawn for the third cut,
whose ring bench measures only the bands that bear on a row.

![lock at tt, N = 16](lock_tt.png)

![phase noise by source at tt](phase_noise_tt.png)

![tuning curves at tt, second cut](tuning_tt.png)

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
signoff/ring.toml in CI f73649f-2core.

![ring_core](layout_ring_core.png)

![ring_bias](layout_ring_bias.png)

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

## Limits of use

- Phase spacing under mismatch (19.8..26.4 ps, the worst of 30 samples at each corner) misses the specification's
  8 ps; jitter (estimate at N = 12) is met at tt, ss_hot and fs_hot and missed at ff_cold (14.84 ps) and sf_cold
  (16.49 ps). The causes and the attempts are in signoff/pending and docs/failures/.
- Band and trim chosen at one temperature end keep vctrl inside the pump's range at the other at every corner
  (drift_margin), but the loop's bandwidth there falls to 1.56 MHz or rises to 3.87 MHz (drift rows): the trim
  does not follow the ring's gain over temperature.
- The guard levels of vctrl_set follow vdd (0.427 and 1.184 V at 1.71 V), not fixed voltages.
- Lock is not a clock monitor: while ref_clk is missing, lock holds its last value (section Bad inputs).
- Relock (model, without the ring's fast start after a wake) depends on where the ring restarts after standby
  (0.08..1.28 us at ss_hot): the first fb edge is not yet placed on its reference edge, so the 1 us stretch is
  missed.
- The filter voltage is held by leakage alone, so the relock figures hold for a standby of up to 100 us, the
  longest run; a longer standby was not run and lengthens relock.
- drift_margin at fs_hot holds 16 mV above its 50 mV limit (66.3 mV): a change that moves the ring's curve by
  about 1 % against temperature (the averaged phase buffers did, docs/failures/phases-spacing-under-mismatch.md)
  takes it.
