# phase_buf: ring pair to a full-swing CMOS phase (x 9, plus 3 dummies)

Ports `vdd vss en inp inn out` (cells/phase_buf.sch); the nine instances and the dummies sit in
`phases` (spice/phases.spice, ports `vdd vss en p0 p1 p2 p3 n0 n1 n2 n3 ph0 ph1 ph2 ph3 ph4 ph5 ph6
ph7 dclk`). Budget 0.75 mW a buffer at 800 MHz with its 170 fF load. First cut at tt.

## What it does in the loop

A mirror-loaded NMOS pair (M1 on inp at the diode side, M2 on inn at the output side, tail M3 whose
gate is en) turns the ring's 0.47 V single-ended swing into a near-rail swing at o1 (o1 high when
inp > inn). A NAND2 of o1 and en (M6..M9) and an inverter (M10, M11) drive the load: out is high when
inp > inn. en low: the tail is off (no static current), the NAND's output is high and out is held low.
11 MOSFETs.

Buffer k (k = 0..3) on (p_k, n_k) gives phase k x 45 deg, buffer k+4 on (n_k, p_k) gives
180 + k x 45 deg; buffer #9 on (p0, n0) gives the divider's clock, in phase with ph0. Each ring node
thus carries one M1 and one M2 gate of the eight phase buffers, plus buffer #9's M1 (p0) or M2 (n0).
Pairs 1..3 carry a dummy: the same phase_buf cell on (p_k, n_k), its output loaded as buffer #9's (16 fF
for the divider's clock input and 15 fF of wire). Its input load is buffer #9's, edge for edge, including
the Miller swing of M2 (which a capacitor would not copy); it is the cheapest faithful copy, at buffer #9's
0.27 mW each (0.81 mW for three). Until 2026-12-21 the dummies' outputs were open (0.19 mW each): an open
output node at ff_cold cost the simulator twice the Newton iterations a time step
(docs/failures/ring-step-coarser-than-the-cycle.md). An input stage alone would save only
about 0.06 mW each and needs a cell of its own. phases adds 10 fF of estimated wire on each routed
output (ph0..ph7, dclk) under `wire`; lanes and route (lanes x c_lane + c_route) and the divider's port
wire are the deck's.

## Sizes and their reasons (each beside its device in the schematic)

| device | size | reason |
|---|---|---|
| M1, M2 | nfet W=3 L=0.3 | area 0.9 um2 for offset (an offset over the ring's slope is a phase error); 2 Lmin |
| M3 tail | nfet W=0.6 L=0.5, gate en | about 70 uA (an estimate, not measured alone): slews o1 in about 150 ps; en low cuts it |
| M4, M5 mirror | pfet W=2 L=0.15 | Lmin for a fast mirror pole (duty cycle) |
| M6..M9 NAND2 | PMOS W=2.5, NMOS W=1.5 (two in series) | threshold set so o1's slow rise and fast fall give about 50 % duty at 700..800 MHz (docs/failures/phase_buf-duty-cycle.md) |
| M10, M11 inverter | NMOS W=3, PMOS W=6 nf=2 | 180 fF (4 lanes, route, wire) in about 60 ps edges |

## Measured at tt

phase_buf_tt.sp drives three copies from an ideal antiphase sine pair at 800 MHz shaped like the ring's
pair (1.29 V common mode, 0.235 V amplitude); the in-ring figures come from ring_tt.sp with the real
ring, all loads and the dummies. Both with `set ngbehavior=hsa`.

| figure | value | deck |
|---|---|---|
| power, one phase buffer, 180 fF (4 x 15 fF lanes + 100 fF route + 10 fF wire), 800 MHz | 0.623 mW (budget 0.75) | ring_run.sh phase_buf_tt.sp |
| power, buffer #9 driving the divider's clk (16.2 fF + 15 fF wire) | 0.270 mW | ring_run.sh phase_buf_tt.sp |
| power, one dummy (output open, as drawn until 2026-12-21) | 0.188 mW (three: 0.56 mW) | ring_run.sh phase_buf_tt.sp |
| phases block (8 loaded + #9 + 3 dummies), in the ring at 801 MHz | 5.772 mW | ring_tt.py --all (band 9, 0.85 V) |
| duty cycle, sine drive / in the ring at 801 MHz | 0.492 / 0.489..0.496 over the eight phases | phase_buf_tt.sp / ring_tt.py --all |
| duty cycle over all bands and vctrl | 0.492..0.501 at 363 MHz, 0.398..0.405 at 1496 MHz | ring_tt.py --all |
| delay, differential input crossing to out at vdd/2 | 389 ps | ring_run.sh phase_buf_tt.sp |
| input capacitance (large signal, charge over the swing) | inp (M1): 4.93 fF; inn (M2, Miller): 12.06 fF | ring_run.sh phase_buf_tt.sp |
| largest spacing error of the eight phases at 800 MHz, no mismatch | 1.88 ps | ring_tt.py --all |
| en input capacitance: twelve phase_buf plus ring_bias (en_ring drives them all) | 78 fF (1 MHz, small signal, en high) | ring_run.sh ring_bias_tt.sp |
| standby (en low), phases block | 13 nA; outputs held low | ring_run.sh ring_wake_tt.sp |
| output drive | rail to rail into 180 fF at 1.5 GHz (band 31); inverter W=6/3 at L=0.15 | ring_tt.py --all |

## What a reader must not change without re-running

- Any size: benches/blocks/ring_tt.py (the ring's frequency depends on the buffers' input load) and
  benches/blocks/ring_run.sh phase_buf_tt.sp (power, duty, input capacitance).
- The orientation of buffer #9 and of the dummies in spice/phases.spice: each pair must carry the same
  load (DR-5).

## What is weak, and what to expect at corners

- Duty cycle is set by sizing at tt (NAND ratio against the mirror's asymmetric edges); it falls with
  frequency (0.40 at 1.5 GHz) and moves at the corners: a quick look (ring_tt.py --corner, band 9,
  0.85 V) gave 0.507..0.512 at ss_hot, 0.480..0.488 at ff_cold, 0.529..0.532 at fs_hot and
  0.380..0.397 at sf_cold, where the ring's common mode sits at 0.98 V and the slow NMOS pair starves
  the mirror. sf_cold is this cell's weak corner (a self-biased or complementary input stage would hold
  the duty cycle better).
- The tail current follows vdd and the process (its gate is en at vdd), so delay, duty and power move
  with the corner; a delay of about 0.4 ns means supply noise turns into phase noise common to all
  nine buffers (not a spacing error) but differential supply drops along the buffer row would.
- Input offset of M1/M2 under mismatch is the main buffer term of the spacing error (not run yet:
  the 30-sample mismatch run belongs to the phases bench).
- M1 and M2 load the ring differently (4.9 and 12.1 fF): with buffer #9 and the dummies on the M1 side
  of the p nodes, p and n nodes differ by 7.2 fF, a systematic spacing error of about 2 ps at 800 MHz.
  A fix for a later issue: a dummy on pair 0 in the opposite orientation and two per other pair, or a
  cascode on M1/M2 to cut M2's Miller swing.
- The dummies (0.56 mW) and buffer #9 (0.27 mW) together take 0.83 mW against the architecture's
  0.45 mW line for the divider's buffer; the phases block as a whole stays under its 8 x 0.75 + 0.45 mW.
