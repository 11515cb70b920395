# pfd: the phase-frequency detector

Ports `vdd vss rst ref fb up upb dn dnb` (cells/pfd.sch). ref is the 50 MHz reference, fb the
divider's output. up/upb and dn/dnb are complementary pairs for the pump's current-steering
switches; up high means the pump sources into vctrl. rst high holds up = dn = 0 (both flops in
reset) whatever ref and fb do; the logic sets it through standby (DR-8). Budget 0.1 mW at 50 MHz.
48 MOSFETs, no standard cells. First cut, tt; corners had a quick look only.

## What it does in the loop

Two resettable flops with D = 1, an AND, and a reset delay. Each flop is a dynamic (TSPC-like)
six-transistor stage:

- A is precharged high through two PMOS (gate ri, gate input) while the input is low and ri is low.
- On the input's rising edge, with A high, two NMOS (gate input, gate A) discharge QB, so up = !QB
  goes high.
- ri high discharges A. The PMOS on A then pulls QB high, and up falls.
- While the input is still high after a reset, A cannot precharge. So a level that was already
  high is never counted: only the next rising edge is. This holds after a loop reset and after rst
  falls.

ri = rst + (up dn delayed): r1 = NOR(uqb, dqb), three inverters (the last two at L = 0.2), then
NAND(r4, !rst). The whole loop gives up and dn a common minimum width of 0.34 ns at tt. That is
longer than the pump's switch-on, so there is no dead zone. With rst high, ri is held high
statically: A is low and QB high on both sides, and up = dn = 0.

Outputs: up = !QB through three inverters (ui, uib, up). upb = QB through an inverter, an
always-on pass gate and an inverter; the pass gate stands in for the third inverter's delay.
dn/dnb are the same. The last inverters (2/1 um) drive the pump's switch gates, 15 fF each in the
bench.

## Sizes and their reasons (the schematic carries each beside the device)

| devices | size | reason |
|---|---|---|
| A precharge (Mu1, Mu2) | PMOS 0.84, two in series | A has half a reference period to rise; ref input gate small |
| A reset (Mu3) | NMOS 0.42 | minimum: A is a few fF |
| QB (Mu4; Mu5, Mu6) | PMOS 0.84; NMOS 0.65 two in series | QB's fall sets ref-to-up delay; its rise ends the pulse |
| ui, uib (Mui1*, Mui2*) | 0.84 / 0.42 | light internal stages; QB is weakly held |
| output inverters (Mui3*, Mui4*) | 2 / 1 | 15 fF pump gate; 20-80 % edges 54..77 ps |
| pass gate (Mutn, Mutp) | NMOS 0.42, PMOS 0.7 | PMOS trimmed for the crossing skew (0.42 gave 19 ps) |
| reset NOR (Mr1*) | 0.84 series PMOS, 0.42 NMOS | AND of up and dn from the QB nodes |
| delay (Mr2*, Mr3*, Mr4*) | 0.84 / 0.42, L = 0.15, 0.2, 0.2 | L = 0.2 sets the minimum width to 0.34 ns (L = 0.3 gave 0.40 ns) |
| NAND (Mrn*) | 0.84 all | drives the four reset gates (2.5 um) |
| rstb inverter (Mrb*) | 0.84 / 0.42 | static |

## Measured at tt (1.8 V, 27 C)

Deck benches/blocks/pfd_tt.sp (run with ngspice -b from a run folder, or
`benches/blocks/divpfd_corners.sh pfd_tt.sp [CORNERS]`). ref and fb at 50 MHz with 100 ps edges.
Each output carries 15 fF. Widths are charge-equivalent, the integral of v(out)/vdd over one
reference period.

| figure | value | deck |
|---|---|---|
| up width minus dn width, fb lagging ref by dt = -500..+500 ps | dt - 5.0 ps (dt <= -200 ps) .. dt + 1.4 ps (dt >= +200 ps); at dt = 0: -1.4 ps | pfd_tt.sp |
| the same at dt = -20 / -10 / +10 / +20 ps | -22.4 / -11.9 / +9.1 / +19.5 ps: slope 1.05 through zero (1.00 beyond +-200 ps), no dead zone | pfd_tt.sp |
| minimum width (in phase) at vdd/2, up / dn | 340 / 341 ps | pfd_tt.sp |
| up/upb crossing skew, up rising / falling (dn/dnb the same within 0.1 ps) | +2.7 / -8.5 ps | pfd_tt.sp |
| ref edge (vdd/2) to up (vdd/2) | 244 ps | pfd_tt.sp |
| up into 15 fF, 20-80 % (0.36..1.44 V) | rise 77 ps, fall 54 ps | pfd_tt.sp |
| frequency detection, fb 40 MHz (slow) | up on 51.3 % of the time, dn 1.3 % | pfd_tt.sp |
| frequency detection, fb 62.5 MHz (fast) | up 1.7 %, dn 50.9 % | pfd_tt.sp |
| rst held 214 ns, ref 50 MHz and fb 62.5 MHz running | up, dn at most 5.4 uV | pfd_tt.sp |
| rst released at 214 ns while ref and fb are both high | no pulse at release; first up on ref's next edge (225.3 ns), first dn on fb's next edge (229.3 ns) | pfd_tt.sp |
| power at 50 MHz, in phase, 15 fF loads | 21.7 uW | pfd_tt.sp |
| input capacitance ref / fb (switching) | 2.0 / 2.0 fF | pfd_tt.sp |

The residual -1.4 ps at dt = 0, and the 6 ps step between the two sides (slope 1.05 within
+-20 ps), probably come from the reset NOR's unequal inputs: uqb drives the PMOS at vdd, dqb the one
at the output. Swapping them was not tried. The offset is about 1 ps of static phase offset, small
against the pump's mismatch.

## Quick look at the corners (pfd_tt.sp through divpfd_corners.sh)

| corner | minimum width up / dn | up-dn at dt = -10 / +10 ps | at dt = 0 | skew up/upb on / off | ref to up | power | verdict |
|---|---|---|---|---|---|---|---|
| tt | 340 / 341 ps | -11.9 / +9.1 ps | -1.4 ps | +2.7 / -8.5 ps | 244 ps | 21.7 uW | PASS |
| ss_hot | 455 / 457 ps | -12.8 / +8.1 ps | -2.3 ps | -3.5 / -0.8 ps | 320 ps | 20.1 uW | PASS |
| ff_cold | 259 / 260 ps | -11.4 / +9.7 ps | -0.8 ps | +0.5 / -10.2 ps | 193 ps | 23.5 uW | PASS |
| sf_cold | 369 / 370 ps | -11.8 / +9.2 ps | -1.3 ps | -4.9 / -4.0 ps | 277 ps | 18.9 uW | PASS |
| fs_hot | 389 / 391 ps | -12.8 / +8.3 ps | -2.2 ps | -3.0 / -6.7 ps | 280 ps | 21.1 uW | PASS |

The frequency detection and the rst cases passed at every corner (first up 225.2..225.4 ns, first
dn 229.2..229.4 ns, nothing during rst). The skew stays within 10.3 ps. The minimum width spans 259..457 ps:
above 400 ps at ss_hot, which costs a little more pump noise and reference spur there, not
function.

## What not to change without re-running

- Mr3*/Mr4* length (minimum width) and the NOR/NAND sizes: pfd_tt.sp. The pump's switch-on time must
  stay below the minimum width at every corner. The pump's brief assumes pulses from about 250 ps.
- Mutp/Mdtp and the output inverters (crossing skew), or a pump gate load other than 15 fF: pfd_tt.sp.
- Anything on the QB nodes: they are dynamic while waiting (see below).

## What is weak, and why

- QB is dynamic while the flop waits for an edge with its input low (held high), and while up is
  set with its input low (held low). Each lasts at most about a reference period, or longer when
  the loop is far off in frequency. By estimate (nA of leakage on a few fF), leakage at 125 C moves it by
  millivolts over tens of ns. At 125 C it was simulated only in the corner quick look (fb at 40 MHz
  holds up for up to 25 ns there, and detection passed). A layout must keep
  the ref, fb and QB wires apart.
- The minimum width follows gate delay: 259 ps at ff_cold, 457 ps at ss_hot. The pump's switch-on
  follows the same process, but the margin must be checked at every corner with the real pump.
- The crossing skew depends on the pass gate matching an inverter. It stayed within 10.3 ps at the
  five corners (largest at ff_cold), but it has no margin by design, only by trim.
