# pfd: minimum up/dn width 0.40 ns once the netlist carried diffusion areas

Symptom. benches/blocks/pfd_tt.sp on the xschem netlist gave a minimum (in-phase) up width of
403 ps, at the top of the 250..400 ps the brief asks for. The same sizes in an area-free
prototype had given 326 ps.

Cause. xschem writes each device with the kit template's drain and source areas and perimeters
(ad, as, pd, ps). Their junction capacitance slows every node of the reset loop (QB, the NOR, the
delay inverters, the NAND, A). The L = 0.3 delay pair was chosen on the area-free prototype and
overshot.

Fix. The two delay inverters (Mr3*, Mr4*) went from L = 0.3 to L = 0.2: 340 ps. From here on, delays
are tuned on the xschem netlist only.

Shown fixed. benches/blocks/pfd_tt.sp: pfd_min_width_up_ps = 339.95, pfd_min_width_dn_ps = 341.33;
the slope of up minus dn is 1 through zero.

## The fixed cell at the corners, and what is still open (moved from the block note)

`benches/blocks/divpfd_corners.sh pfd_tt.sp` (build/run/divpfd/, 2026-12-20, the cell as it stands):

| corner | minimum width up / dn | up-dn at dt = -10 / +10 ps | at dt = 0 | skew up/upb on / off | ref to up | power | verdict |
|---|---|---|---|---|---|---|---|
| tt | 340 / 341 ps | -11.9 / +9.1 ps | -1.4 ps | +2.7 / -8.5 ps | 244 ps | 21.7 uW | PASS |
| ss_hot | 455 / 457 ps | -12.8 / +8.1 ps | -2.3 ps | -3.5 / -0.8 ps | 320 ps | 20.1 uW | PASS |
| ff_cold | 259 / 260 ps | -11.4 / +9.7 ps | -0.8 ps | +0.5 / -10.2 ps | 193 ps | 23.5 uW | PASS |
| sf_cold | 369 / 370 ps | -11.8 / +9.2 ps | -1.3 ps | -4.9 / -4.0 ps | 277 ps | 18.9 uW | PASS |
| fs_hot | 389 / 391 ps | -12.8 / +8.3 ps | -2.2 ps | -3.0 / -6.7 ps | 280 ps | 21.1 uW | PASS |

The frequency detection and the rst cases passed at every corner (first up 225.2..225.4 ns, first dn
229.2..229.4 ns, nothing during rst). The skew stays within 10.3 ps. The minimum width spans 259..457 ps: above
400 ps at ss_hot, which costs a little more pump noise and reference spur there, not function. The pump's brief
assumes pulses from about 250 ps.

Still open.
- The residual -1.4 ps at dt = 0, and the 6 ps step between the two sides (slope 1.05 within +-20 ps, 1.00
  beyond +-200 ps), probably come from the reset NOR's unequal inputs: uqb drives the PMOS at vdd, dqb the one
  at the output. Swapping them was not tried. The offset is about 1 ps of static phase offset, small against the
  pump's mismatch.
- QB is dynamic while the flop waits for an edge with its input low (held high), and while up is set with its
  input low (held low). Each lasts at most about a reference period, or longer when the loop is far off in
  frequency. By estimate (nA of leakage on a few fF), leakage at 125 C moves it by millivolts over tens of ns. At
  125 C it was simulated only in the corner run (fb at 40 MHz holds up for up to 25 ns there, and detection
  passed). A layout must keep the ref, fb and QB wires apart.
- The minimum width follows gate delay: 259 ps at ff_cold, 457 ps at ss_hot. The pump's switch-on follows the
  same process, but the margin must be checked at every corner with the real pump.
- The crossing skew depends on the pass gate matching an inverter. It stayed within 10.3 ps at the five corners
  (largest at ff_cold), but it has no margin by design, only by trim.
