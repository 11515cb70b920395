# pfd: the phase-frequency detector

Ports `vdd vss rst ref fb up upb dn dnb` (cells/pfd.sch). ref is the 50 MHz reference, fb the divider's output;
up/upb and dn/dnb are complementary pairs for the pump's steering switches, up high means the pump sources into
vctrl. rst high holds up = dn = 0 whatever ref and fb do (the logic's pfd_rst, DR-8). Budget 0.1 mW at 50 MHz.
48 MOSFETs, no standard cells.

In the loop it compares the rising edges of ref and fb. Two resettable dynamic (TSPC-like) flops with D = 1: A
precharges high while the input is low; the input's rising edge discharges QB (up = !QB rises); ri = rst +
delayed (up dn) discharges A, QB rises, up falls. A level already high after a reset or after rst falls is never
counted, only the next rising edge. The reset loop (NOR, three inverters, NAND) gives up and dn a common minimum
width of 0.34 ns at tt, longer than the pump's switch-on: no dead zone. upb is QB through an inverter, an always-on
pass gate (standing for the third inverter's delay) and an inverter. History:
docs/failures/pfd-min-width-with-diffusion.md.

## Sizes and their reasons (as beside each device in the schematic; L = 0.15 unless named)

| devices | size | reason |
|---|---|---|
| A precharge (Mu1, Mu2; Md1, Md2) | PMOS 0.84, two in series | A has half a reference period to rise; the input's gate small |
| A reset (Mu3, Md3) | NMOS 0.42 | minimum: A is a few fF, not in the delay path |
| QB (Mu4; Mu5, Mu6) | PMOS 0.84; NMOS 0.65 two in series | QB's fall sets ref-to-up delay; its rise ends the pulse |
| ui, uib (Mui1*, Mui2*) | 0.84 / 0.42 | light internal stages; QB is weakly held |
| output inverters (Mui3*, Mui4*) | 2 / 1 | the pump's 15 fF switch gate; 20-80 % edges 54..77 ps |
| pass gate (Mutn, Mutp) | NMOS 0.42, PMOS 0.7 | PMOS trimmed for the crossing skew (0.42 gave 19 ps) |
| reset NOR (Mr1*) | 0.84 series PMOS, 0.42 NMOS | up AND dn from the QB nodes |
| delay (Mr2*, Mr3*, Mr4*) | 0.84 / 0.42, L = 0.15, 0.2, 0.2 | L = 0.2 sets the minimum width to 0.34 ns (L = 0.3 gave 0.40 ns) |
| NAND (Mrn*) | 0.84 all | drives the four reset gates (2.5 um) |
| rstb inverter (Mrb*) | 0.84 / 0.42 | static |

The dn side (Md*, Mdi*, Mdt*) repeats the up side's sizes.

## Measured (the present cell)

Deck benches/blocks/pfd_tt.sp: ref and fb at 50 MHz with 100 ps edges, 15 fF on each output; widths are
charge-equivalent (the integral of v(out)/vdd over one reference period). tt: `ngspice -b pfd_tt.sp` in
build/run/docs/pfd (2026-12-22; the same figures as the cell's first run, 2026-12-20). Corners:
`benches/blocks/divpfd_corners.sh pfd_tt.sp` (build/run/divpfd/, 2026-12-20), PASS at all five.

| figure | tt | five corners |
|---|---|---|
| up width minus dn width, fb lagging ref by dt | dt - 5.0 ps (dt <= -200 ps) .. dt + 1.4 ps (dt >= +200 ps); -1.4 ps at dt = 0 | -0.8 .. -2.3 ps at dt = 0 (ss_hot) |
| the same at dt = -20 / -10 / +10 / +20 ps | -22.4 / -11.9 / +9.1 / +19.5 ps: slope 1.05 through zero, no dead zone | -11.4 .. -12.8 / +8.1 .. +9.7 ps at -10 / +10 ps |
| minimum width at vdd/2, up / dn | 340 / 341 ps | 259 (ff_cold) .. 457 ps (ss_hot) |
| up/upb crossing skew, up rising / falling | +2.7 / -8.5 ps (dn/dnb within 0.1 ps) | within 10.3 ps (ff_cold) |
| ref edge to up (vdd/2) | 244 ps | 193 .. 320 ps (ss_hot) |
| up into 15 fF, 20-80 % | rise 77 ps, fall 54 ps | |
| frequency detection, fb 40 / 62.5 MHz | up 51.3 %, dn 1.3 % / up 1.7 %, dn 50.9 % of the time | passed at every corner |
| rst held 214 ns, ref and fb running | up, dn at most 5.4 uV | nothing during rst |
| rst released while ref and fb are high | no pulse; first up on ref's next edge (225.3 ns), first dn on fb's (229.3 ns) | 225.2..225.4 / 229.2..229.4 ns |
| power at 50 MHz, in phase | 21.7 uW | 18.9 .. 23.5 uW |
| input capacitance ref / fb | 2.0 / 2.0 fF | |

## Before changing a size

- Mr3*/Mr4* length and the NOR/NAND sizes (minimum width): pfd_tt.sp at the corners; the pump's switch-on must
  stay below the minimum width at every corner.
- Mutp/Mdtp and the output inverters, or a pump gate load other than 15 fF (crossing skew): pfd_tt.sp.
- Anything on the QB nodes: they are dynamic while waiting.

## Weak

QB is dynamic for up to about a reference period (longer far off in frequency): at 125 C simulated only in the
corner run. The minimum width follows gate delay (457 ps at ss_hot). The crossing skew has no margin by design,
only by trim. The -1.4 ps at dt = 0 is not explained by a run. Details: docs/failures/pfd-min-width-with-diffusion.md.
