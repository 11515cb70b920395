# Plarx blocks: ports and the contract between them

One note per block sits beside this file (docs/blocks/NAME.md), a page each: what the block does in the
loop, its ports, its sizes with the reason for each (as beside the devices in its schematic), one measured
table of the present cell with the run that made each figure, and what to re-run after a change. How a
block got there (what was tried, earlier cuts and their figures) is in its failure notes, docs/failures/.
Per-figure detail of the whole PLL is in the datasheet. This page is the contract the blocks keep with
each other. The architecture's block table governs; this page
renders it in SPICE terms.

## Conventions

- Supplies `vdd` (1.8 V, +-5 %) and `vss`. 1.8 V devices only (`sky130_fd_pr__nfet_01v8`,
  `pfet_01v8`, their `_lvt` and `_hvt` kinds), MIM `cap_mim_m3_1`, high-po poly `res_high_po_*`.
- Buses are scalar ports, most significant bit first: `b[4:0]` is `b4 b3 b2 b1 b0`.
- Digital controls are full-swing CMOS from the logic; enables are active high, `rst_n` active low.
- Bias currents: bias_gen's `ib_*` outputs are PMOS mirror outputs that source current from vdd
  into a diode-connected NMOS in the receiving block (its `ib_in`), 10 uA at tt.
- Leaf cells are xschem schematics (`cells/NAME.sch` and `cells/NAME.sym`); `make netlist` writes
  `build/netlist/NAME.spice`. Levels above are hand-written SPICE in `spice/`.
- Wire loads: until a block is drawn, the level above adds the estimated wire capacitance under the
  one parameter `wire` (1 = on, 0 = off): 15 fF a ring node (spice/ring_core.spice), 10 fF a buffer
  output and 5 fF on each divider port (the top deck). ring_core and ring_bias are drawn; the benches
  simulate their extraction.

## Ports (subcircuit order)

| block | ports | notes |
|---|---|---|
| bias_gen | vdd vss en ib_ring ib_cp ib_buf | beta-multiplier with start-up; each ib_* sources 10 uA at tt; en low: all off, outputs 0 |
| ring_bias | vdd vss en vctrl b4 b3 b2 b1 b0 ib_in byp vtb vtc slp | band path (the bank into its diode, vtb behind a 7 kHz low-pass that byp bypasses) and control path (vctrl V-to-I into its diode, vtc); slp = not en, the ring's headers; en low: vtb and vtc held |
| ring_stage | vdd vss vtb vtc slp inp inn outp outn | one differential stage with a band tail (vtb), a control tail (vtc) and a header (slp); leaf of ring_core |
| ring_core | vdd vss vtb vtc slp p0 p1 p2 p3 n0 n1 n2 n3 | spice/ring_core.spice: four ring_stage, one inversion, wire loads; slp high stops the ring |
| phase_buf | vdd vss en inp inn out | diff to CMOS, drives 4 x 15 fF lanes + 100 fF route (+10 fF wire); en low: out held low |
| div | vdd vss clk rst_n s2 s1 s0 fb | N = 12 + s (s = 0..4): 2/3 prescaler, P = 6, S = s; fb retimed by clk; rst_n low holds fb low |
| pfd | vdd vss rst ref fb up upb dn dnb | rising edges; no dead zone; rst high holds up = dn = 0 |
| cp | vdd vss en ib_in up upb dn dnb t4 t3 t2 t1 t0 out | I_cp = code x I_unit (code = t4..t0), I_unit = vdd / (2 R_twin), 7.82 uA at tt; up sources into out, dn sinks; en low: out open |
| vctrl_set | vdd vss en sel2 sel1 sel0 vctrl | sel 0..4 forces 0.45 / 0.55 / 0.85 / 1.15 / 1.25 V (at vdd = 1.8 V), >= 150 uA; en low: open |
| lpf | vctrl vss | C1 from vctrl to vss; R2 in series with C2 from vctrl to vss |

## Who feeds whom (the top deck, spice/plarx_top.spice)

    bias_gen.ib_ring -> ring_bias.ib_in        bias_gen.ib_cp -> cp.ib_in
    ring_bias.vtb, vtc, slp -> ring_core       ring_core p_k/n_k -> phase_buf x9 (eight phases + the divider's)
    phase_buf #9 out -> div.clk                div.fb -> pfd.fb;  ref_clk -> pfd.ref
    pfd up/upb/dn/dnb -> cp                    cp.out = vctrl = lpf.vctrl = ring_bias.vctrl = vctrl_set.vctrl
    plarx_ctrl: en_ring -> ring_bias.en and the phase buffers; band_byp -> ring_bias.byp; band -> ring_bias.b4..b0
