# phase_buf: ring pair to a full-swing CMOS phase (x 9, plus 3 dummies)

Ports `vdd vss en inp inn out` (cells/phase_buf.sch); the nine instances and the dummies sit in
`phases` (spice/phases.spice, ports `vdd vss en p0 p1 p2 p3 n0 n1 n2 n3 ph0 ph1 ph2 ph3 ph4 ph5 ph6
ph7 dclk`). Budget 0.75 mW a buffer at 800 MHz with its 170 fF load. First cut at tt.

## What it does in the loop

A mirror-loaded NMOS pair (M1 on inn at the diode side, M2 on inp at the output side, tail M3 whose
gate is en) turns the ring's 0.47 V single-ended swing into a wide swing at o1 (o1 low when
inp > inn). An inverter (M12, M13) makes y, a NAND2 of y and en (M6..M9) and an inverter (M10, M11)
drive the load: out is high when inp > inn. en low: the tail is off (no static current), the NAND's
output is high and out is held low. 13 MOSFETs.

The phase's rising edge, the one the spacing is measured on, follows o1's falling edge, which M2 pulls
down directly; the mirror's slower rising edge sets only the falling phase edge (the duty cycle). Until
2026-12-21 o1 drove the NAND and the rising edge followed the mirror: under mismatch the mirror then set
the largest share of the spacing error (section Mismatch).

Buffer k (k = 0..3) on (p_k, n_k) gives phase k x 45 deg, buffer k+4 on (n_k, p_k) gives
180 + k x 45 deg; buffer #9 on (p0, n0) gives the divider's clock, in phase with ph0. Each ring node
thus carries one M1 and one M2 gate of the eight phase buffers, plus buffer #9's M2 (p0) or M1 (n0).
Pairs 1..3 carry a dummy: the same phase_buf cell on (p_k, n_k), its output loaded as buffer #9's (16 fF
for the divider's clock input and 15 fF of wire). Its input load is buffer #9's, edge for edge, including
the Miller swing of M2 (which a capacitor would not copy); it is the cheapest faithful copy, at buffer #9's
0.33 mW each (0.99 mW for three; 0.27 mW with the first cell). Until 2026-12-21 the dummies' outputs were open (0.19 mW each): an open
output node at ff_cold cost the simulator twice the Newton iterations a time step
(docs/failures/ring-step-coarser-than-the-cycle.md). An input stage alone would save only
about 0.06 mW each and needs a cell of its own. phases adds 10 fF of estimated wire on each routed
output (ph0..ph7, dclk) under `wire`; lanes and route (lanes x c_lane + c_route) and the divider's port
wire are the deck's.

## Sizes and their reasons (each beside its device in the schematic)

| device | size | reason |
|---|---|---|
| M1, M2 | nfet W=3 L=0.3, M1 on inn, M2 on inp | area 0.9 um2 for offset (an offset over the ring's slope is a phase error); 2 Lmin; larger loads the ring (band_high at ss_hot) |
| M3 tail | nfet W=0.8 L=0.5, gate en | about 90 uA (an estimate, not measured alone); W=0.6 spread the edge 0.26 ps more under mismatch, W=1.2 only 0.13 ps less for 0.85 fF more ring load and 0.06 mW; en low cuts it |
| M4, M5 mirror | pfet W=2 L=0.15 | Lmin for a fast mirror pole (duty cycle); L=0.5 lost the o1 swing (duty 0.12), L=0.3 gained nothing |
| M12, M13 inverter on o1 | NMOS W=1.5, PMOS W=3 | a small gate on o1 keeps its falling edge fast; 0.5/1 and 1/2 spread the edge 0.8 and 0.1 ps more, 2/4 no less |
| M6..M9 NAND2 | PMOS W=2.5, NMOS W=1.5 (two in series) | NMOS W=3 moved the spread by 0.05 ps only (docs/failures/phase_buf-duty-cycle.md for the first sizing) |
| M10, M11 inverter | NMOS W=3, PMOS W=6 nf=2 | 180 fF (4 lanes, route, wire) in about 60 ps edges |

## Measured at tt

phase_buf_tt.sp drives three copies from an ideal antiphase sine pair at 800 MHz shaped like the ring's
pair (1.29 V common mode, 0.235 V amplitude); the in-ring figures come from ring_tt.sp with the real
ring, all loads and the dummies. Both with `set ngbehavior=hsa`.

The present cell (inverter on o1, tail W=0.8, M1 and M2 swapped), `RUN_TAG=ph benches/blocks/ring_run.sh
phase_buf_tt.sp` (build/run/ph/phase_buf_tt, 2026-12-21), and the phases bench on the drawn ring's
extraction:

| figure | value | deck |
|---|---|---|
| power, one phase buffer, 180 fF (4 x 15 fF lanes + 100 fF route + 10 fF wire), 800 MHz | 0.679 mW (budget 0.75) | ring_run.sh phase_buf_tt.sp |
| power, buffer #9 driving the divider's clk (16.2 fF + 15 fF wire) | 0.330 mW | ring_run.sh phase_buf_tt.sp |
| power, one dummy with its output open | 0.245 mW | ring_run.sh phase_buf_tt.sp |
| duty cycle, sine drive | 0.433 | ring_run.sh phase_buf_tt.sp |
| delay, differential input crossing to out at vdd/2 | 423 ps | ring_run.sh phase_buf_tt.sp |
| input capacitance (large signal, charge over the swing) | inp (M2, Miller): 12.22 fF; inn (M1): 5.31 fF | ring_run.sh phase_buf_tt.sp |
| largest spacing error of the eight phases at 791 MHz, no mismatch, extraction | 2.655 ps (band 16, vctrl 0.698 V) | `signoff sim signoff/plarx.toml phases --corner tt --samples 0` (build/run/ph/v1p_tt_nomm) |
| in the wire-loaded schematic ring (ring_tt.sp, ideal 10 uA, band 9, 0.85 V, 846.2 MHz): phases block power; duty; largest spacing error | 6.877 mW; 0.420..0.427; 1.59 ps | `RUN_TAG=ph/ring_pair benches/blocks/ring_pair_speed.sh 4 0.15 9:0.85` (build/run/ph/ring_pair/4_0.15) |
| standby (en low), phases block | 25.3 nA; ph0, ph4 and dclk at most 0.33 uV | `RUN_TAG=ph benches/blocks/ring_run.sh ring_wake_tt.sp` (build/run/ph/ring_wake_tt); the outputs from a copy with max measures over 10..45 ns, by hand (hold_tt.sp there) |

The first cell (until 2026-12-21; not re-run with the present one):

| figure | value | deck |
|---|---|---|
| power, one phase buffer, 180 fF, 800 MHz | 0.623 mW | ring_run.sh phase_buf_tt.sp |
| power, buffer #9 / one dummy with its output open | 0.270 / 0.188 mW | ring_run.sh phase_buf_tt.sp |
| phases block (8 loaded + #9 + 3 dummies), in the ring at 801 MHz | 5.772 mW | ring_tt.py --all (band 9, 0.85 V) |
| duty cycle, sine drive / in the ring at 801 MHz | 0.492 / 0.489..0.496 over the eight phases | phase_buf_tt.sp / ring_tt.py --all |
| duty cycle over all bands and vctrl | 0.492..0.501 at 363 MHz, 0.398..0.405 at 1496 MHz | ring_tt.py --all |
| delay, differential input crossing to out at vdd/2 | 389 ps | ring_run.sh phase_buf_tt.sp |
| input capacitance (large signal, charge over the swing) | inp (M1): 4.93 fF; inn (M2, Miller): 12.06 fF | ring_run.sh phase_buf_tt.sp |
| largest spacing error of the eight phases at 800 MHz, no mismatch | 1.88 ps (wire-loaded schematic); 3.500 ps on the extraction | ring_tt.py --all; phases_split.py --keep none |
| en input capacitance: twelve phase_buf plus ring_bias (en_ring drives them all) | 78 fF (1 MHz, small signal, en high) | ring_run.sh ring_bias_tt.sp |
| standby (en low), phases block | 13 nA; outputs held low | ring_run.sh ring_wake_tt.sp |
| output drive | rail to rail into 180 fF at 1.5 GHz (band 31); inverter W=6/3 at L=0.15 | ring_tt.py --all |

## Mismatch

The rising edge's spread under the kit's threshold mismatch, device by device:
`python3 benches/blocks/phase_buf_offset.py` (one buffer, sine drive as phase_buf_tt.sp, 180 fF load; each
gate shifted by 5 mV in turn, times the kit's sigma of that device; tt, build/run/ph/offset and
build/run/ph/cand, 2026-12-21). sigma_t is one buffer's; a spacing between two buffers carries sqrt(2)
sigma_t.

| device | first cell: sigma_t, ps | present cell: sigma_t, ps |
|---|---|---|
| M1, M2 (input pair) | 2.39, 1.86 | 1.92, 2.31 |
| M4, M5 (mirror) | 4.00, 5.04 | 1.88, 2.22 |
| M6 (NAND, on o1 / on y) | 1.89 | 0.97 |
| M11 (output PMOS) | 1.50 | 1.48 |
| M13 (inverter PMOS on o1) | - | 1.05 |
| all (root sum of squares) | 7.52 | 4.69 |
| spacing, sqrt(2) sigma_t | 10.64 | 6.63 |

The phases bench with mismatch in the phase buffers alone (`python3 benches/blocks/phases_split.py --keep
phase_buf`, signoff's seeds 1..30, drawn ring's extraction, tt) gives an rms spacing error of 10.19 ps with
the first cell (build/run/ph/split_tt/phase_buf) and 6.39 ps with the present one
(build/run/ph/split_tt/phase_buf_v1p), each including about 1.7 ps rms that is systematic; the largest
of the 30 samples 27.74 and 22.59 ps. The remaining share is the input pair's and the mirror's in about
equal parts; the pair's area is bound by the ring's load (Phase spacing: every mismatch sample is over 8 ps,
Attempt 2).

## What a reader must not change without re-running

- Any size: benches/blocks/ring_tt.py (the ring's frequency depends on the buffers' input load),
  benches/blocks/ring_run.sh phase_buf_tt.sp (power, duty, input capacitance),
  benches/blocks/phase_buf_offset.py (spread under mismatch) and the ring and phases benches.
- The orientation of buffer #9 and of the dummies in spice/phases.spice: each pair must carry the same
  load (DR-5).

## What is weak, and what to expect at corners

- Duty cycle: 0.433 at tt with a sine drive (the present cell; the falling phase edge follows the mirror's
  slow rise of o1). With the first cell it fell with frequency (0.40 at 1.5 GHz) and moved at the corners:
  a quick look (ring_tt.py --corner, band 9, 0.85 V, first cell) gave 0.507..0.512 at ss_hot, 0.480..0.488 at ff_cold, 0.529..0.532 at fs_hot and
  0.380..0.397 at sf_cold, where the ring's common mode sits at 0.98 V and the slow NMOS pair starves
  the mirror. sf_cold is this cell's weak corner (a self-biased or complementary input stage would hold
  the duty cycle better).
- The tail current follows vdd and the process (its gate is en at vdd), so delay, duty and power move
  with the corner; a delay of about 0.4 ns means supply noise turns into phase noise common to all
  nine buffers (not a spacing error) but differential supply drops along the buffer row would.
- Mismatch: the buffers' spread (section Mismatch) still exceeds the spacing row's 8 ps with the ring's
  own share on top.
- M1 and M2 load the ring differently (5.3 and 12.2 fF): with buffer #9 and the dummies on the M2 side
  of the p nodes, p nodes carry 29.8 fF and n nodes 22.8 fF of buffer load, 6.9 fF apart (7.2 fF the other
  way with the first cell). A cascode on M2 (gate en) cut M2's input only to 10.6 fF (phase_buf_offset.py
  runs, build/run/ph/cand/c_*), so it was not kept.
- Power: the phases block takes 6.877 mW in the ring at 846 MHz (5.772 mW at 801 MHz with the first
  cell, a different ring_bias), over the architecture's 8 x 0.75 + 0.45 = 6.45 mW line for the block.
  The chip's power row: 9.31 mW at tt against 8.635 with the first cell, limit 14 (`signoff sim
  signoff/plarx.toml loop --corner tt -j 1`, build/run/ph/v1p_loop_tt, 2026-12-21; the same run: lock
  1.626 us, step agreement 5.18 %).
