# Plarx datasheet

Plarx: multiphase receive clock for a SerDes platform, SKY130 (sky130A), 1.8 V. Reference manual of the IP
as built: what it is, its pins, its modes and their timing, its registers, and every figure of the
specification with its limit, its corners, its source and the run that made it.

**Not yet brought to the third cut.** Every figure below is of the design of CI b1977e3 (the ring's bias as one
tail node, the ring at a third of its present width). The third cut (the ring's bias split into band and control
paths, the ring redrawn; jitter, third attempt) changed the ring's bands, gains, power, jitter and relock: its
figures stand in the README (Results) under the run named there, and this datasheet follows in the issue "The
logic's OpenROAD flow, the datasheet, and the rest". plarx_ctrl's new output band_byp is already described
below.

Runs named here: **CI b1977e3** is `.ci/run` on a clean clone of commit b1977e3 with an empty HOME
(2026-12-21, 8 cores; README, Results), the flow bench in it; the power-up and whole-loop sweeps are the make
targets of README, Runs outside CI, each with its commit. Sources: *extracted* = the drawn ring_core and
ring_bias from signoff's extraction (capacitance only) with every other block as its schematic with
estimated wire loads; *schematic* = no block drawn; *model* = the edge-by-edge or linear loop fitted to
block benches of the same run; *estimate* = jitter from simulated sensitivities and device noise (ngspice
has no periodic noise analysis), not a noisy transient.

## What it is

One integer-N charge-pump PLL: 50 MHz in, N = 12..16, eight phases 45 degrees apart at 600..800 MHz out
to four receive lanes. A four-stage differential ring with a 32-band bias bank, current-steering pump with
a 5-bit trim, a passive filter (C1 || R2 + C2), a TSPC divider, a PFD of kit flip-flops, vctrl_set (forces
vctrl during calibration), and plarx_ctrl, the logic that searches the band, trims the pump to the measured
ring gain, detects lock and loss of lock, and parks the loop in standby. Supply 1.8 V +-5 %, -40..125 C.

![tuning curves at tt](tuning_tt.png)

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
| acquisition | vctrl_set lets go, the divider and the detector are released on the reference's edges (DR-8) | lock 1.07..1.77 us (table below) |
| lock | a running count of reference minus fb cycles holds within 1 for 256 cycles | lock output |
| loss of lock | the count moves by 2 or more: lock falls, lol rises; with auto-relock the search restarts at mid | |
| standby | honoured in lock only: ring and buffers off, divider in reset, pfd_rst high, pump biased into its dump; band, trim and the filter voltage kept | |
| wake | en_ring rises; after WAKE_WAIT cycles (default 2) the divider is released, pfd_rst falls on the next falling edge; lock after WAKE_HOLD cycles (default 64) | relock 1.140 us at ss_hot (model) |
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
| 0x02 | WAKE_WAIT | read/write | 2 | [7:0] reference cycles from en_ring rising to the divider's release |
| 0x03 | WAKE_HOLD | read/write | 64 | [7:0] reference cycles the slip count must hold after a wake |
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
(1.71 V, -40 C), fs_hot (1.71 V, 125 C). "Range" is over the corners run.

| row | limit | figure (range over corners) | worst at | source | run |
|---|---|---|---|---|---|
| band_low: lowest f some band reaches (0.45 V) | <= 600 MHz | 324.6..479.1 MHz | ff_cold | extracted | CI b1977e3 |
| band_high: highest f some band reaches (1.25 V) | >= 800 MHz | 1009.0..1603.9 MHz | ss_hot | extracted | CI b1977e3 |
| band_overlap of adjacent bands in 600..800 MHz | >= 30 % | 130.46..192.42 % | fs_hot | extracted | CI b1977e3 |
| divider_every_band: miscounting (band, N) | 0 | 0 | | extracted | CI b1977e3 |
| phase_spacing: worst of 30 mismatch samples | <= 8 ps | 23.7..32.0 ps: **not met** | fs_hot | extracted | CI b1977e3 |
| phase_spacing_3sigma (stretch) | <= 8 ps | 26.01 ps at tt | tt | extracted | CI b1977e3 |
| reference_spur | <= -32 dBc | -88.49..-74.03 dBc | fs_hot | extracted | CI b1977e3 |
| bandwidth_low over N = 12..16 | >= 1.875 MHz | 2.419..2.515 MHz | ss_hot | model | CI b1977e3 |
| bandwidth_high over N = 12..16 | <= 3.125 MHz | 2.566..2.823 MHz | ff_cold | model | CI b1977e3 |
| phase_margin (sampled) | >= 55 deg | 59.11..60.81 deg | ff_cold | model | CI b1977e3 |
| jitter, rms 10 kHz..25 MHz, N = 12 | <= 12 ps | 23.15..32.91 ps: **not met** | sf_cold | estimate | CI b1977e3 |
| relock from standby (100 us), worst wake phase | <= 2 us | 1.120 us at ss_hot | ss_hot | model | CI b1977e3 |
| relock_stretch | <= 1 us | 1.120 us: missed (stretch) | ss_hot | model | CI b1977e3 |
| lock from calibration's end state | <= 10 us | 1.026..2.066 us | ss_hot | transistors (tt); settling run with a behavioural ring + ten transistor cycles (others) | CI b1977e3 |
| lock_typical | <= 10 us | 1.626 us | tt | transistors | CI b1977e3 |
| step_agreement, model against transistors | <= 20 % | 7.86..15.65 % | ss_hot | model and transistors | CI b1977e3 |
| power at 800 MHz, loaded phases | <= 14 mW | 8.915 mW at tt | tt | transistors | CI b1977e3 |
| logic_failures (logic bench) | 0 | 0 | | RTL around the model | CI b1977e3 |
| flow_setup_slack (5 % derate) | >= 0 ns | 0.398 ns | | sky130hd flow | CI b1977e3 |
| flow_hold_slack | >= 0 ns | 0.107 ns (fast corner) | | sky130hd flow | CI b1977e3 |
| flow_drc | 0 | 0 | | sky130hd flow | CI b1977e3 |
| reset_netlist (own row) | 0 | 0 | | synthesised netlist in Icarus | CI b1977e3 |

The project's own rows (architecture, Drift): band and trim kept from one temperature end to the other.

| row | limit | figure | source | run |
|---|---|---|---|---|
| drift_margin: vctrl's distance from the compliance ends | >= 50 mV | 136.0 (fs_hot)..467.4 mV | model | CI b1977e3 |
| drift_bandwidth_low | >= 1.875 MHz | 1.580 (sf_cold), 1.783 (ss_hot), 1.803 (tt): **not met**; 1.893, 1.951 at fs_hot, ff_cold | model | CI b1977e3 |
| drift_bandwidth_high | <= 3.125 MHz | 3.350..4.000 MHz: **not met** | model | CI b1977e3 |

Power by block at tt, 800 MHz (CI b1977e3, transistors): bias_gen 0.072, ring_bias 0.232, ring_core 1.434,
phase buffers (twelve) 6.656, divider 0.091, detector 0.017, pump 0.413 mW; 8.915 mW in all. The phase
buffers are over the architecture's 6.45 mW line for the phases block since phase_buf's second attempt at
the phase spacing (docs/blocks/phase_buf.md).

Jitter by source at N = 12 (estimate, CI b1977e3), ps rms: the bias path into the ring's tail 19.3..24.5, the
ring's own noise 12.7..21.9 (sf_cold the largest), pump under 1.1, R2 under 0.8, divider and detector 0.16.

![phase noise by source at tt](phase_noise_tt.png)

![lock at tt, N = 16](lock_tt.png)

Lock from power-up on transistors (make powerup-corners on commit 565c980, the design of the figures above;
README, Runs outside CI): 1.81..3.19 us at tt, ss_hot, ff_cold and sf_cold from the supply's ramp, the release at 1.0 us; fs_hot not measured
(the run was killed for want of memory). On commit a6d132b (the first drawing): 1.85..3.03 us at all five
corners. Whole transistor loop from calibration's end state at all
five corners (make loop-corners, commit 1a917cd, schematic): 1.07..1.81 us.

## Drawn blocks

| block | size | checks | run |
|---|---|---|---|
| ring_core (layout/ring_core.tcl) | 36.7 x 54.0 um, 2004.5 um^2 | DRC 0 (Magic, KLayout), LVS match (28 devices) | CI b1977e3 (signoff/ring.toml) |
| ring_bias (layout/ring_bias.tcl) | 108.3 x 197.2 um, 21,361 um^2 | DRC 0, LVS match (58 devices) | CI b1977e3 |
| plarx_ctrl (flow/) | 20,436 um^2 of cells, 1.43 mW at the slow corner (OpenSTA's default activity) | routed, DRC 0 | CI b1977e3 (flow bench) |

The extracted ring runs at 0.98..1.11 of the wire-loaded schematic (16.0..17.7 fF of wiring a ring node
against an estimate of 15 fF; README, Drawn blocks).

![ring_core](layout_ring_core.png)

## Limits of use

- Phase spacing under mismatch (24..32 ps worst sample) and jitter (23..33 ps, estimate) miss the
  specification; the causes and the next attempts are in signoff/pending and docs/failures/.
- Band and trim chosen at one temperature end keep vctrl inside the pump's range at the other at every
  corner, but the loop's bandwidth there falls to 1.58 MHz or rises to 4.0 MHz (drift rows): the trim does
  not follow the ring's gain over temperature.
- The guard levels of vctrl_set follow vdd (0.427 and 1.184 V at 1.71 V), not fixed voltages.
