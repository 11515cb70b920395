v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cp: current-steering charge pump, I_cp = code x I_unit (code = t4..t0), I_unit = k vdd / R_twin (one unit = MVR).
UP (PMOS bank) and DN (NMOS bank) run while en is high; up/upb and dn/dnb steer each into out or into
the dump node, which the follower pair (NMOS- and PMOS-input, outputs tied) holds at out's voltage.
V/R stage (DR-2): the OTA forces k vdd (k = 1/2, poly divider RD) across R_twin = 12 segments of lpf's R2
(high-po W=2.85 L=82.90 each), so I_unit R2 = k vdd / 12 = 75 mV at 1.8 V: follows vdd only.
en low: MPE and the DN cascode MNE (vcn pulled low) open both banks (no pump current, out open); the V/R reference keeps
running while ib_in flows, so the pump is ready at once on wake (bias_gen off takes ib_in and all current).
Cold start (vgp at vdd): slew boost below (fast replica MSP into RF, comparator MC*, pull-downs MSX and MSB, DN preset MNRB);
all of it is off in lock and with en low.
Sizes: see the text beside each device. Decks: benches/blocks/cp_tt.sp (DC, mismatch, DR-2, power), cp_tran_tt.sp
(charge per cycle), cp_leak.sp (en low), cp_wake_tt.sp (wake, cold start, power-up), cp_vrloop_tt.sp (V/R loop gain),
cp_bias_tt.sp (with bias_gen); intent: docs/blocks/cp.md.} -400 -1100 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 -800 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -780 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -760 0 0 {name=p3 lab=en}
C {devices/ipin.sym} -400 -740 0 0 {name=p4 lab=ib_in}
C {devices/ipin.sym} -400 -720 0 0 {name=p5 lab=up}
C {devices/ipin.sym} -400 -700 0 0 {name=p6 lab=upb}
C {devices/ipin.sym} -400 -680 0 0 {name=p7 lab=dn}
C {devices/ipin.sym} -400 -660 0 0 {name=p8 lab=dnb}
C {devices/ipin.sym} -400 -640 0 0 {name=p9 lab=t4}
C {devices/ipin.sym} -400 -620 0 0 {name=p10 lab=t3}
C {devices/ipin.sym} -400 -600 0 0 {name=p11 lab=t2}
C {devices/ipin.sym} -400 -580 0 0 {name=p12 lab=t1}
C {devices/ipin.sym} -400 -560 0 0 {name=p13 lab=t0}
C {devices/opin.sym} -400 -540 0 0 {name=p14 lab=out}

T {=== bias input and V/R stage ===} 0 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MIB W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {W=4 L=2: diode for bias_gen's 10 uA; L=2 for mirror accuracy into MTA, MTN, MBN} 40 -60 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=ib_in}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l2 lab=ib_in}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MTA W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {W=2 L=2: V/R OTA tail 5 uA (half of MIB): loop UGF ~2 MHz on the bank gate line} 40 140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -20 200 0 0 {name=l5 lab=ib_in}
C {devices/lab_pin.sym} 20 170 0 0 {name=l6 lab=ta}
C {devices/lab_pin.sym} 20 230 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 200 0 0 {name=l8 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=MM1 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {W=4 L=1: OTA input (k vdd side); NMOS pair as the inputs sit at 0.9 V; 4 um2 for offset < 1 % of 0.9 V} 340 140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 280 200 0 0 {name=l9 lab=vk}
C {devices/lab_pin.sym} 320 170 0 0 {name=l10 lab=vgp}
C {devices/lab_pin.sym} 320 230 0 0 {name=l11 lab=ta}
C {devices/lab_pin.sym} 320 200 0 0 {name=l12 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MM2 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {W=4 L=1: OTA input (R_twin side), pair of MM1} 640 140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 580 200 0 0 {name=l13 lab=s}
C {devices/lab_pin.sym} 620 170 0 0 {name=l14 lab=oa}
C {devices/lab_pin.sym} 620 230 0 0 {name=l15 lab=ta}
C {devices/lab_pin.sym} 620 200 0 0 {name=l16 lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=ML1 W=2 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {W=2 L=2: OTA mirror load, output side (drives the bank gate line vgp)} 340 -60 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 280 0 0 0 {name=l17 lab=oa}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 320 30 0 0 {name=l19 lab=vgp}
C {devices/lab_pin.sym} 320 0 0 0 {name=l20 lab=vdd}

C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=ML2 W=2 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {W=2 L=2: OTA mirror load, diode side} 640 -60 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 580 0 0 0 {name=l21 lab=oa}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 620 30 0 0 {name=l23 lab=oa}
C {devices/lab_pin.sym} 620 0 0 0 {name=l24 lab=vdd}

C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MVR W=16 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {W=16 L=4: V/R pass device = one UP unit (same W, L, gate), carries k vdd / R_twin, 7.82 uA measured at tt (cp_tt.sp, 2026-12-22)} 940 -60 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 880 0 0 0 {name=l25 lab=vgp}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 920 30 0 0 {name=l27 lab=s}
C {devices/lab_pin.sym} 920 0 0 0 {name=l28 lab=vdd}

C {sky130_fd_pr/res_high_po_2p85.sym} 900 200 0 0 {name=RT[11:0] L=82.90 model=res_high_po_2p85 spiceprefix=X mult=1}
T {R_twin = 12 segments of lpf's R2 (W=2.85 L=82.90, 9.58 kOhm each) in series = 115.0 kOhm, so I_cp R2 = code vdd / 24
(15 until 2026-12-21: the trim's top code then held 1.77 MHz at ss_hot on the extracted ring);
0.9 V across it (>= 0.4 V: a 4 mV OTA offset is 0.5 %). Keep L equal to lpf's R2 line.} 940 140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 900 170 0 0 {name=l29 lab=s,rt[10:0]}
C {devices/lab_pin.sym} 900 230 0 0 {name=l30 lab=rt[10:0],vss}
C {devices/lab_pin.sym} 880 200 0 0 {name=l31 lab=vss}

C {sky130_fd_pr/res_high_po_0p69.sym} 1200 200 0 0 {name=RD[1:0] L=1060 model=res_high_po_0p69 spiceprefix=X mult=1}
T {k = 1/2 poly divider: two equal high-po 500 kOhm (W=0.69 L=1060), 1.8 uA; same kind as R_twin;
equal segments so k is a pure ratio, whatever the sheet resistance and temperature} 1240 140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1200 170 0 0 {name=l32 lab=vdd,vk}
C {devices/lab_pin.sym} 1200 230 0 0 {name=l33 lab=vk,vdb}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l34 lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MPR W=16 L=4 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
T {W=16 L=4 m=4: four UP units into the DN reference (m=4: the vgn line's time constant C/gm is 1/4 of one unit's, ~18 ns)} 1540 -60 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l35 lab=vgp}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l36 lab=vdd}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l37 lab=vgn}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l38 lab=vdd}

C {sky130_fd_pr/nfet_01v8.sym} 1500 300 0 0 {name=MNR W=8 L=4 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
T {W=8 L=4 m=4: DN reference = four DN units (as MPR); gate from the top of MNRC (wide-swing mirror)} 1540 240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l39 lab=vgn}
C {devices/lab_pin.sym} 1520 270 0 0 {name=l40 lab=nr}
C {devices/lab_pin.sym} 1520 330 0 0 {name=l41 lab=vss}
C {devices/lab_pin.sym} 1520 300 0 0 {name=l42 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 1500 150 0 0 {name=MNRC W=17.08 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {W=17.08 = 4 x 64/15: replica of cascode MNE at code 15's current density (four units), so MNR sits at the bank's pd} 1540 90 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1480 150 0 0 {name=l245 lab=vcn}
C {devices/lab_pin.sym} 1520 120 0 0 {name=l246 lab=vgn}
C {devices/lab_pin.sym} 1520 180 0 0 {name=l247 lab=nr}
C {devices/lab_pin.sym} 1520 150 0 0 {name=l248 lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MPC W=16 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {W=16 L=4: one UP unit, feeds the cascode bias diode MCB} 1840 -60 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l249 lab=vgp}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l250 lab=vdd}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l251 lab=vcn0}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l252 lab=vdd}

C {sky130_fd_pr/pfet_01v8.sym} 1800 150 0 0 {name=MPCS W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {W=1 L=0.15: opens the bias branch when en is low} 1840 90 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1780 150 0 0 {name=l253 lab=enb}
C {devices/lab_pin.sym} 1820 120 0 0 {name=l254 lab=vcn0}
C {devices/lab_pin.sym} 1820 180 0 0 {name=l255 lab=vcn}
C {devices/lab_pin.sym} 1820 150 0 0 {name=l256 lab=vdd}

C {sky130_fd_pr/nfet_01v8.sym} 1800 300 0 0 {name=MCB W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {W=1 L=4: cascode bias diode, vcn = 1.06 V at 6.6 uA (8.2 uA since R_twin is 12 segments): pd = vcn - Vgs(MNE) ~0.29 V at code 15} 1840 240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l257 lab=vcn}
C {devices/lab_pin.sym} 1820 270 0 0 {name=l258 lab=vcn}
C {devices/lab_pin.sym} 1820 330 0 0 {name=l259 lab=vss}
C {devices/lab_pin.sym} 1820 300 0 0 {name=l260 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 2100 300 0 0 {name=MCP W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {W=0.5 L=0.15: pulls vcn to vss when en is low: DN side off} 2140 240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2080 300 0 0 {name=l261 lab=enb}
C {devices/lab_pin.sym} 2120 270 0 0 {name=l262 lab=vcn}
C {devices/lab_pin.sym} 2120 330 0 0 {name=l263 lab=vss}
C {devices/lab_pin.sym} 2120 300 0 0 {name=l264 lab=vss}

T {=== UP bank: binary units, trim switches, en switch, steering pair ===} 0 380 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=MPU4 W=16 L=4 nf=1 mult=16 model=pfet_01v8 spiceprefix=X}
T {W=16 L=4 m=16: bit 4. L=4 for output resistance (I_up within 1 % over compliance), Vov ~0.2 V} 40 440 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -20 500 0 0 {name=l43 lab=vgp}
C {devices/lab_pin.sym} 20 470 0 0 {name=l44 lab=vdd}
C {devices/lab_pin.sym} 20 530 0 0 {name=l45 lab=bu4}
C {devices/lab_pin.sym} 20 500 0 0 {name=l46 lab=vdd}

C {sky130_fd_pr/pfet_01v8.sym} 300 500 0 0 {name=MPU3 W=16 L=4 nf=1 mult=8 model=pfet_01v8 spiceprefix=X}
T {m=8: bit 3} 340 440 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 280 500 0 0 {name=l47 lab=vgp}
C {devices/lab_pin.sym} 320 470 0 0 {name=l48 lab=vdd}
C {devices/lab_pin.sym} 320 530 0 0 {name=l49 lab=bu3}
C {devices/lab_pin.sym} 320 500 0 0 {name=l50 lab=vdd}

C {sky130_fd_pr/pfet_01v8.sym} 600 500 0 0 {name=MPU2 W=16 L=4 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
T {m=4: bit 2} 640 440 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 580 500 0 0 {name=l51 lab=vgp}
C {devices/lab_pin.sym} 620 470 0 0 {name=l52 lab=vdd}
C {devices/lab_pin.sym} 620 530 0 0 {name=l53 lab=bu2}
C {devices/lab_pin.sym} 620 500 0 0 {name=l54 lab=vdd}

C {sky130_fd_pr/pfet_01v8.sym} 900 500 0 0 {name=MPU1 W=16 L=4 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
T {m=2: bit 1} 940 440 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 880 500 0 0 {name=l55 lab=vgp}
C {devices/lab_pin.sym} 920 470 0 0 {name=l56 lab=vdd}
C {devices/lab_pin.sym} 920 530 0 0 {name=l57 lab=bu1}
C {devices/lab_pin.sym} 920 500 0 0 {name=l58 lab=vdd}

C {sky130_fd_pr/pfet_01v8.sym} 1200 500 0 0 {name=MPU0 W=16 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {m=1: bit 0, the UP unit} 1240 440 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l59 lab=vgp}
C {devices/lab_pin.sym} 1220 470 0 0 {name=l60 lab=vdd}
C {devices/lab_pin.sym} 1220 530 0 0 {name=l61 lab=bu0}
C {devices/lab_pin.sym} 1220 500 0 0 {name=l62 lab=vdd}

C {sky130_fd_pr/pfet_01v8.sym} 0 700 0 0 {name=MPT4 W=3 L=0.15 nf=1 mult=16 model=pfet_01v8 spiceprefix=X}
T {W=3 L=0.15 per unit, m as its bit: trim switch, ~5 mV drop at unit current} 40 640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -20 700 0 0 {name=l63 lab=tb4}
C {devices/lab_pin.sym} 20 670 0 0 {name=l64 lab=bu4}
C {devices/lab_pin.sym} 20 730 0 0 {name=l65 lab=pu}
C {devices/lab_pin.sym} 20 700 0 0 {name=l66 lab=vdd}

C {sky130_fd_pr/pfet_01v8.sym} 300 700 0 0 {name=MPT3 W=3 L=0.15 nf=1 mult=8 model=pfet_01v8 spiceprefix=X}
T {m=8: bit 3 switch} 340 640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 280 700 0 0 {name=l67 lab=tb3}
C {devices/lab_pin.sym} 320 670 0 0 {name=l68 lab=bu3}
C {devices/lab_pin.sym} 320 730 0 0 {name=l69 lab=pu}
C {devices/lab_pin.sym} 320 700 0 0 {name=l70 lab=vdd}

C {sky130_fd_pr/pfet_01v8.sym} 600 700 0 0 {name=MPT2 W=3 L=0.15 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
T {m=4: bit 2 switch} 640 640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 580 700 0 0 {name=l71 lab=tb2}
C {devices/lab_pin.sym} 620 670 0 0 {name=l72 lab=bu2}
C {devices/lab_pin.sym} 620 730 0 0 {name=l73 lab=pu}
C {devices/lab_pin.sym} 620 700 0 0 {name=l74 lab=vdd}

C {sky130_fd_pr/pfet_01v8.sym} 900 700 0 0 {name=MPT1 W=3 L=0.15 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
T {m=2: bit 1 switch} 940 640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 880 700 0 0 {name=l75 lab=tb1}
C {devices/lab_pin.sym} 920 670 0 0 {name=l76 lab=bu1}
C {devices/lab_pin.sym} 920 730 0 0 {name=l77 lab=pu}
C {devices/lab_pin.sym} 920 700 0 0 {name=l78 lab=vdd}

C {sky130_fd_pr/pfet_01v8.sym} 1200 700 0 0 {name=MPT0 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {m=1: bit 0 switch} 1240 640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1180 700 0 0 {name=l79 lab=tb0}
C {devices/lab_pin.sym} 1220 670 0 0 {name=l80 lab=bu0}
C {devices/lab_pin.sym} 1220 730 0 0 {name=l81 lab=pu}
C {devices/lab_pin.sym} 1220 700 0 0 {name=l82 lab=vdd}

C {sky130_fd_pr/pfet_01v8.sym} 1500 700 0 0 {name=MPE W=24 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {W=24 L=0.15: en switch, UP side; ~10 mV at 201.5 uA; off: UP bank stops, out open} 1540 640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1480 700 0 0 {name=l83 lab=enb}
C {devices/lab_pin.sym} 1520 670 0 0 {name=l84 lab=pu}
C {devices/lab_pin.sym} 1520 730 0 0 {name=l85 lab=xu}
C {devices/lab_pin.sym} 1520 700 0 0 {name=l86 lab=vdd}

C {sky130_fd_pr/pfet_01v8.sym} 1800 700 0 0 {name=MPSO W=16 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {W=16 L=0.15: UP steer to out (on when upb low); near out=0.35 it runs saturated as a cascode;
Lmin for speed; width keeps xu within 30 mV of out at 1.35 V and 201.5 uA} 1840 640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1780 700 0 0 {name=l87 lab=upb}
C {devices/lab_pin.sym} 1820 670 0 0 {name=l88 lab=xu}
C {devices/lab_pin.sym} 1820 730 0 0 {name=l89 lab=out}
C {devices/lab_pin.sym} 1820 700 0 0 {name=l90 lab=vdd}

C {sky130_fd_pr/pfet_01v8.sym} 2100 700 0 0 {name=MPSD W=16 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {W=16 L=0.15: UP steer to dump (on when up low), twin of MPSO so xu sits still} 2140 640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2080 700 0 0 {name=l91 lab=up}
C {devices/lab_pin.sym} 2120 670 0 0 {name=l92 lab=xu}
C {devices/lab_pin.sym} 2120 730 0 0 {name=l93 lab=dump}
C {devices/lab_pin.sym} 2120 700 0 0 {name=l94 lab=vdd}

T {=== DN bank: steering pair, en switch, trim switches, binary units ===} 0 880 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1000 0 0 {name=MNSO W=6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {W=6 L=0.15: DN steer from out (on when dn high); 15 mV at 201.5 uA and out=0.35 V;
no wider: its channel charge on turn-off sets the falling-edge injection (cp_tran_tt.sp)} 1840 940 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1780 1000 0 0 {name=l95 lab=dn}
C {devices/lab_pin.sym} 1820 970 0 0 {name=l96 lab=out}
C {devices/lab_pin.sym} 1820 1030 0 0 {name=l97 lab=xd}
C {devices/lab_pin.sym} 1820 1000 0 0 {name=l98 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 2100 1000 0 0 {name=MNSD W=6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {W=6 L=0.15: DN steer from dump (on when dnb high), twin of MNSO} 2140 940 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2080 1000 0 0 {name=l99 lab=dnb}
C {devices/lab_pin.sym} 2120 970 0 0 {name=l100 lab=dump}
C {devices/lab_pin.sym} 2120 1030 0 0 {name=l101 lab=xd}
C {devices/lab_pin.sym} 2120 1000 0 0 {name=l102 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 1500 1000 0 0 {name=MNE W=64 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {W=64 L=0.5: DN cascode and en switch (gate vcn, 0 when en low): holds the DN units at pd ~0.29 V
so I_dn is flat from out = 0.4 to 1.5 V (the NMOS units alone rise 3 % over compliance)} 1540 940 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1480 1000 0 0 {name=l103 lab=vcn}
C {devices/lab_pin.sym} 1520 970 0 0 {name=l104 lab=xd}
C {devices/lab_pin.sym} 1520 1030 0 0 {name=l105 lab=pd}
C {devices/lab_pin.sym} 1520 1000 0 0 {name=l106 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MNT4 W=2 L=0.15 nf=1 mult=16 model=nfet_01v8 spiceprefix=X}
T {W=2 L=0.15 per unit, m as its bit: trim switch, ~3 mV drop at unit current} 40 940 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l107 lab=t4}
C {devices/lab_pin.sym} 20 970 0 0 {name=l108 lab=pd}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l109 lab=bd4}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l110 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 300 1000 0 0 {name=MNT3 W=2 L=0.15 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
T {m=8: bit 3 switch} 340 940 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 280 1000 0 0 {name=l111 lab=t3}
C {devices/lab_pin.sym} 320 970 0 0 {name=l112 lab=pd}
C {devices/lab_pin.sym} 320 1030 0 0 {name=l113 lab=bd3}
C {devices/lab_pin.sym} 320 1000 0 0 {name=l114 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 600 1000 0 0 {name=MNT2 W=2 L=0.15 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
T {m=4: bit 2 switch} 640 940 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l115 lab=t2}
C {devices/lab_pin.sym} 620 970 0 0 {name=l116 lab=pd}
C {devices/lab_pin.sym} 620 1030 0 0 {name=l117 lab=bd2}
C {devices/lab_pin.sym} 620 1000 0 0 {name=l118 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 900 1000 0 0 {name=MNT1 W=2 L=0.15 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
T {m=2: bit 1 switch} 940 940 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 880 1000 0 0 {name=l119 lab=t1}
C {devices/lab_pin.sym} 920 970 0 0 {name=l120 lab=pd}
C {devices/lab_pin.sym} 920 1030 0 0 {name=l121 lab=bd1}
C {devices/lab_pin.sym} 920 1000 0 0 {name=l122 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 1200 1000 0 0 {name=MNT0 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {m=1: bit 0 switch} 1240 940 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l123 lab=t0}
C {devices/lab_pin.sym} 1220 970 0 0 {name=l124 lab=pd}
C {devices/lab_pin.sym} 1220 1030 0 0 {name=l125 lab=bd0}
C {devices/lab_pin.sym} 1220 1000 0 0 {name=l126 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MND4 W=8 L=4 nf=1 mult=16 model=nfet_01v8 spiceprefix=X}
T {W=8 L=4 m=16: bit 4. L=4 for output resistance; W=8 for Vdsat ~0.15 V at out=0.35} 40 1140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l127 lab=vgn}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l128 lab=bd4}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l129 lab=vss}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l130 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 300 1200 0 0 {name=MND3 W=8 L=4 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
T {m=8: bit 3} 340 1140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l131 lab=vgn}
C {devices/lab_pin.sym} 320 1170 0 0 {name=l132 lab=bd3}
C {devices/lab_pin.sym} 320 1230 0 0 {name=l133 lab=vss}
C {devices/lab_pin.sym} 320 1200 0 0 {name=l134 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 600 1200 0 0 {name=MND2 W=8 L=4 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
T {m=4: bit 2} 640 1140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l135 lab=vgn}
C {devices/lab_pin.sym} 620 1170 0 0 {name=l136 lab=bd2}
C {devices/lab_pin.sym} 620 1230 0 0 {name=l137 lab=vss}
C {devices/lab_pin.sym} 620 1200 0 0 {name=l138 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 900 1200 0 0 {name=MND1 W=8 L=4 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
T {m=2: bit 1} 940 1140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 880 1200 0 0 {name=l139 lab=vgn}
C {devices/lab_pin.sym} 920 1170 0 0 {name=l140 lab=bd1}
C {devices/lab_pin.sym} 920 1230 0 0 {name=l141 lab=vss}
C {devices/lab_pin.sym} 920 1200 0 0 {name=l142 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=MND0 W=8 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {m=1: bit 0, the DN unit} 1240 1140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l143 lab=vgn}
C {devices/lab_pin.sym} 1220 1170 0 0 {name=l144 lab=bd0}
C {devices/lab_pin.sym} 1220 1230 0 0 {name=l145 lab=vss}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l146 lab=vss}

T {=== inverters: enb for the UP en switch, tb4..tb0 for the UP trim switches (minimum size, static) ===} 0 1380 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=MIE1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {W=1 L=0.15: static inverter, PMOS} 40 1440 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l147 lab=en}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l148 lab=vdd}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l149 lab=enb}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l150 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1700 0 0 {name=MIE2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {W=0.5 L=0.15: static inverter, NMOS} 40 1640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -20 1700 0 0 {name=l151 lab=en}
C {devices/lab_pin.sym} 20 1670 0 0 {name=l152 lab=enb}
C {devices/lab_pin.sym} 20 1730 0 0 {name=l153 lab=vss}
C {devices/lab_pin.sym} 20 1700 0 0 {name=l154 lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 300 1500 0 0 {name=MI41 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {W=1 L=0.15: minimum static inverter, PMOS (t4 to tb4 for the UP trim switch)} 340 1440 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 280 1500 0 0 {name=l155 lab=t4}
C {devices/lab_pin.sym} 320 1470 0 0 {name=l156 lab=vdd}
C {devices/lab_pin.sym} 320 1530 0 0 {name=l157 lab=tb4}
C {devices/lab_pin.sym} 320 1500 0 0 {name=l158 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 1700 0 0 {name=MI42 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {same inverter, t4} 340 1640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 280 1700 0 0 {name=l159 lab=t4}
C {devices/lab_pin.sym} 320 1670 0 0 {name=l160 lab=tb4}
C {devices/lab_pin.sym} 320 1730 0 0 {name=l161 lab=vss}
C {devices/lab_pin.sym} 320 1700 0 0 {name=l162 lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 600 1500 0 0 {name=MI31 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {W=1 L=0.15: minimum static inverter, PMOS (t3 to tb3 for the UP trim switch)} 640 1440 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 580 1500 0 0 {name=l163 lab=t3}
C {devices/lab_pin.sym} 620 1470 0 0 {name=l164 lab=vdd}
C {devices/lab_pin.sym} 620 1530 0 0 {name=l165 lab=tb3}
C {devices/lab_pin.sym} 620 1500 0 0 {name=l166 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 1700 0 0 {name=MI32 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {same inverter, t3} 640 1640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 580 1700 0 0 {name=l167 lab=t3}
C {devices/lab_pin.sym} 620 1670 0 0 {name=l168 lab=tb3}
C {devices/lab_pin.sym} 620 1730 0 0 {name=l169 lab=vss}
C {devices/lab_pin.sym} 620 1700 0 0 {name=l170 lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 900 1500 0 0 {name=MI21 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {W=1 L=0.15: minimum static inverter, PMOS (t2 to tb2 for the UP trim switch)} 940 1440 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 880 1500 0 0 {name=l171 lab=t2}
C {devices/lab_pin.sym} 920 1470 0 0 {name=l172 lab=vdd}
C {devices/lab_pin.sym} 920 1530 0 0 {name=l173 lab=tb2}
C {devices/lab_pin.sym} 920 1500 0 0 {name=l174 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 1700 0 0 {name=MI22 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {same inverter, t2} 940 1640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 880 1700 0 0 {name=l175 lab=t2}
C {devices/lab_pin.sym} 920 1670 0 0 {name=l176 lab=tb2}
C {devices/lab_pin.sym} 920 1730 0 0 {name=l177 lab=vss}
C {devices/lab_pin.sym} 920 1700 0 0 {name=l178 lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 1200 1500 0 0 {name=MI11 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {W=1 L=0.15: minimum static inverter, PMOS (t1 to tb1 for the UP trim switch)} 1240 1440 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l179 lab=t1}
C {devices/lab_pin.sym} 1220 1470 0 0 {name=l180 lab=vdd}
C {devices/lab_pin.sym} 1220 1530 0 0 {name=l181 lab=tb1}
C {devices/lab_pin.sym} 1220 1500 0 0 {name=l182 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1700 0 0 {name=MI12 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {same inverter, t1} 1240 1640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1180 1700 0 0 {name=l183 lab=t1}
C {devices/lab_pin.sym} 1220 1670 0 0 {name=l184 lab=tb1}
C {devices/lab_pin.sym} 1220 1730 0 0 {name=l185 lab=vss}
C {devices/lab_pin.sym} 1220 1700 0 0 {name=l186 lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 1500 1500 0 0 {name=MI01 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {W=1 L=0.15: minimum static inverter, PMOS (t0 to tb0 for the UP trim switch)} 1540 1440 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1480 1500 0 0 {name=l187 lab=t0}
C {devices/lab_pin.sym} 1520 1470 0 0 {name=l188 lab=vdd}
C {devices/lab_pin.sym} 1520 1530 0 0 {name=l189 lab=tb0}
C {devices/lab_pin.sym} 1520 1500 0 0 {name=l190 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1700 0 0 {name=MI02 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {same inverter, t0} 1540 1640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1480 1700 0 0 {name=l191 lab=t0}
C {devices/lab_pin.sym} 1520 1670 0 0 {name=l192 lab=tb0}
C {devices/lab_pin.sym} 1520 1730 0 0 {name=l193 lab=vss}
C {devices/lab_pin.sym} 1520 1700 0 0 {name=l194 lab=vss}

T {=== dump follower: NMOS-input (out >= 0.7 V) and PMOS-input (out <= 1.0 V) 5T OTAs, outputs tied at dump ===} 0 1880 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2400 0 0 {name=MTN W=8 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {W=8 L=2: NMOS follower tail 20 uA (2 x MIB): gm for a dump offset of ~2 mV at the bank mismatch} 40 2340 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l195 lab=ib_in}
C {devices/lab_pin.sym} 20 2370 0 0 {name=l196 lab=tn0}
C {devices/lab_pin.sym} 20 2430 0 0 {name=l197 lab=vss}
C {devices/lab_pin.sym} 20 2400 0 0 {name=l198 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 300 2200 0 0 {name=MN1 W=16 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {W=16 L=2: NMOS pair, out side; L=2: at L=0.5 DIBL alone gave 40 mV of systematic offset at out=1.3 V} 340 2140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 280 2200 0 0 {name=l199 lab=out}
C {devices/lab_pin.sym} 320 2170 0 0 {name=l200 lab=na}
C {devices/lab_pin.sym} 320 2230 0 0 {name=l201 lab=tn}
C {devices/lab_pin.sym} 320 2200 0 0 {name=l202 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 600 2200 0 0 {name=MN2 W=16 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {W=16 L=2: NMOS pair, dump side (unity feedback)} 640 2140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 580 2200 0 0 {name=l203 lab=dump}
C {devices/lab_pin.sym} 620 2170 0 0 {name=l204 lab=dump}
C {devices/lab_pin.sym} 620 2230 0 0 {name=l205 lab=tn}
C {devices/lab_pin.sym} 620 2200 0 0 {name=l206 lab=vss}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 2000 0 0 {name=MLN1 W=8 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {W=8 L=4 lvt: mirror load, diode side; lvt keeps na near 1.1 V so MN1 stays saturated up to out=1.4 V} 340 1940 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 280 2000 0 0 {name=l207 lab=na}
C {devices/lab_pin.sym} 320 1970 0 0 {name=l208 lab=vdd}
C {devices/lab_pin.sym} 320 2030 0 0 {name=l209 lab=na}
C {devices/lab_pin.sym} 320 2000 0 0 {name=l210 lab=vdd}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 2000 0 0 {name=MLN2 W=8 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {W=8 L=4 lvt: mirror load, output side (dump); L=4 for low offset} 640 1940 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 580 2000 0 0 {name=l211 lab=na}
C {devices/lab_pin.sym} 620 1970 0 0 {name=l212 lab=vdd}
C {devices/lab_pin.sym} 620 2030 0 0 {name=l213 lab=dump}
C {devices/lab_pin.sym} 620 2000 0 0 {name=l214 lab=vdd}

C {sky130_fd_pr/nfet_01v8.sym} 900 2400 0 0 {name=MBN W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {W=4 L=2: 10 uA into MBP, the PMOS bias for MTP} 940 2340 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 880 2400 0 0 {name=l215 lab=ib_in}
C {devices/lab_pin.sym} 920 2370 0 0 {name=l216 lab=vbp0}
C {devices/lab_pin.sym} 920 2430 0 0 {name=l217 lab=vss}
C {devices/lab_pin.sym} 920 2400 0 0 {name=l218 lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 900 2000 0 0 {name=MBP W=4 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {W=4 L=2: PMOS bias diode} 940 1940 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 880 2000 0 0 {name=l219 lab=vbp}
C {devices/lab_pin.sym} 920 1970 0 0 {name=l220 lab=vdd}
C {devices/lab_pin.sym} 920 2030 0 0 {name=l221 lab=vbp}
C {devices/lab_pin.sym} 920 2000 0 0 {name=l222 lab=vdd}

C {sky130_fd_pr/pfet_01v8.sym} 1200 2000 0 0 {name=MTP W=8 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {W=8 L=2: PMOS follower tail 20 uA (2 x MBP)} 1240 1940 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1180 2000 0 0 {name=l223 lab=vbp}
C {devices/lab_pin.sym} 1220 1970 0 0 {name=l224 lab=vdd}
C {devices/lab_pin.sym} 1220 2030 0 0 {name=l225 lab=tp}
C {devices/lab_pin.sym} 1220 2000 0 0 {name=l226 lab=vdd}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 2200 0 0 {name=MP1 W=32 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {W=32 L=2 lvt: PMOS pair, out side; lvt so it still works at out = 1.0 V (regular |Vt| ~1 V); L=2 for offset} 1540 2140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1480 2200 0 0 {name=l227 lab=out}
C {devices/lab_pin.sym} 1520 2170 0 0 {name=l228 lab=tp}
C {devices/lab_pin.sym} 1520 2230 0 0 {name=l229 lab=pa}
C {devices/lab_pin.sym} 1520 2200 0 0 {name=l230 lab=vdd}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 2200 0 0 {name=MP2 W=32 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {W=32 L=2 lvt: PMOS pair, dump side (unity feedback)} 1840 2140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1780 2200 0 0 {name=l231 lab=dump}
C {devices/lab_pin.sym} 1820 2170 0 0 {name=l232 lab=tp}
C {devices/lab_pin.sym} 1820 2230 0 0 {name=l233 lab=dump}
C {devices/lab_pin.sym} 1820 2200 0 0 {name=l234 lab=vdd}

C {sky130_fd_pr/nfet_01v8.sym} 1500 2400 0 0 {name=MLP1 W=4 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {W=4 L=4: mirror load, diode side} 1540 2340 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1480 2400 0 0 {name=l235 lab=pa}
C {devices/lab_pin.sym} 1520 2370 0 0 {name=l236 lab=pa}
C {devices/lab_pin.sym} 1520 2430 0 0 {name=l237 lab=vss}
C {devices/lab_pin.sym} 1520 2400 0 0 {name=l238 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 1800 2400 0 0 {name=MLP2 W=4 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {W=4 L=4: mirror load, output side (dump); L=4 for low offset} 1840 2340 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1780 2400 0 0 {name=l239 lab=pa}
C {devices/lab_pin.sym} 1820 2370 0 0 {name=l240 lab=dump}
C {devices/lab_pin.sym} 1820 2430 0 0 {name=l241 lab=vss}
C {devices/lab_pin.sym} 1820 2400 0 0 {name=l242 lab=vss}

C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 2200 0 0 {name=CD model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
T {W=L=15: 0.46 pF MIM on dump: holds it through up/dn skew and sets the follower's single pole} 2140 2140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2100 2170 0 0 {name=l243 lab=dump}
C {devices/lab_pin.sym} 2100 2230 0 0 {name=l244 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 0 2600 0 0 {name=MENN W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {W=4 L=0.15: en switch in the NMOS follower tail (follower off in standby; on in < 50 ns)} 40 2540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -20 2600 0 0 {name=l265 lab=en}
C {devices/lab_pin.sym} 20 2570 0 0 {name=l266 lab=tn}
C {devices/lab_pin.sym} 20 2630 0 0 {name=l267 lab=tn0}
C {devices/lab_pin.sym} 20 2600 0 0 {name=l268 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 900 2600 0 0 {name=MENB W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {W=2 L=0.15: en switch in the PMOS bias branch (MTP off with it)} 940 2540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 880 2600 0 0 {name=l269 lab=en}
C {devices/lab_pin.sym} 920 2570 0 0 {name=l270 lab=vbp}
C {devices/lab_pin.sym} 920 2630 0 0 {name=l271 lab=vbp0}
C {devices/lab_pin.sym} 920 2600 0 0 {name=l272 lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=MPUL W=0.42 L=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {W=0.42 L=16: with no bias input (ib_in near 0) pulls vgp high so MVR and the banks carry nothing;
with ib_in at 0.75 V it leaks only nA into the OTA output (< 0.1 % of I_unit)} 2140 -60 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l273 lab=ib_in}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l274 lab=vdd}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l275 lab=vgp}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l276 lab=vdd}

C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=MDS W=20 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {W=20 L=0.15: opens the divider when there is no bias input (ib_in near 0), so cp draws nothing then;
on (gate 0.75 V) it is ~1 kOhm in 1 MOhm: k low by 0.1 %} 1240 340 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l277 lab=ib_in}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l278 lab=vdb}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l279 lab=vss}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l280 lab=vss}

T {=== cold start: slew boost (off in lock: vf sits 20 % above vk; off with en low) ===} 0 2780 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2900 0 0 {name=MSP W=16 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {W=16 L=4: fast replica of one UP unit (same gate vgp) into RF: vf follows the unit current within ns, where s lags ~20 ns (R_twin's own RC)} 40 2840 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -20 2900 0 0 {name=l281 lab=vgp}
C {devices/lab_pin.sym} 20 2870 0 0 {name=l282 lab=vdd}
C {devices/lab_pin.sym} 20 2930 0 0 {name=l283 lab=vf}
C {devices/lab_pin.sym} 20 2900 0 0 {name=l284 lab=vdd}

C {sky130_fd_pr/res_high_po_0p35.sym} 300 2900 0 0 {name=RF[1:0] L=69.6 model=res_high_po_0p35 spiceprefix=X mult=1}
T {2 x high-po W=0.35 L=69.6 (~142 kOhm, the R_twin kind; L=87 for the 15-segment R_twin): vf = 1.2 x vk at the unit current, so the comparator stops the
boost at ~80 % of it; short, so its RC is ~1 % of R_twin's} 340 2840 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 300 2870 0 0 {name=l285 lab=vf,rf1}
C {devices/lab_pin.sym} 300 2930 0 0 {name=l286 lab=rf1,rfb}
C {devices/lab_pin.sym} 280 2900 0 0 {name=l287 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 600 2900 0 0 {name=MSE W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {W=1 L=0.15: en switch at RF's foot: with en low no replica current and vf at vdd (boost held off)} 640 2840 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 580 2900 0 0 {name=l288 lab=en}
C {devices/lab_pin.sym} 620 2870 0 0 {name=l289 lab=rfb}
C {devices/lab_pin.sym} 620 2930 0 0 {name=l290 lab=vss}
C {devices/lab_pin.sym} 620 2900 0 0 {name=l291 lab=vss}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 2900 0 0 {name=MSX W=8 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {W=8 L=0.5 lvt, source and well on vgp, gate vf: far boost, strong while vgp is high and the replica dark;
turns itself off as vf rises (vgp - vf < |Vt|); in lock vgp - vf = -0.4..-0.5 V at every corner: off (gate vf/2 leaked 1.9 uA at fs_hot)} 940 2840 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 880 2900 0 0 {name=l292 lab=vf}
C {devices/lab_pin.sym} 920 2870 0 0 {name=l293 lab=vgp}
C {devices/lab_pin.sym} 920 2930 0 0 {name=l294 lab=nx}
C {devices/lab_pin.sym} 920 2900 0 0 {name=l295 lab=vgp}

C {sky130_fd_pr/nfet_01v8.sym} 1200 2900 0 0 {name=MSLX W=16 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {W=16 L=1: limits the far boost to ~100 uA (from ib_in: nothing without bias)} 1240 2840 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1180 2900 0 0 {name=l296 lab=ib_in}
C {devices/lab_pin.sym} 1220 2870 0 0 {name=l297 lab=nx}
C {devices/lab_pin.sym} 1220 2930 0 0 {name=l298 lab=vss}
C {devices/lab_pin.sym} 1220 2900 0 0 {name=l299 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 0 3200 0 0 {name=MCT W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {W=2 L=2: comparator tail 5 uA (half of MIB)} 40 3140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -20 3200 0 0 {name=l300 lab=ib_in}
C {devices/lab_pin.sym} 20 3170 0 0 {name=l301 lab=tcx}
C {devices/lab_pin.sym} 20 3230 0 0 {name=l302 lab=vss}
C {devices/lab_pin.sym} 20 3200 0 0 {name=l303 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 300 3200 0 0 {name=MCE W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {W=1 L=0.15: en switch in the comparator tail} 340 3140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 280 3200 0 0 {name=l304 lab=en}
C {devices/lab_pin.sym} 320 3170 0 0 {name=l305 lab=tc}
C {devices/lab_pin.sym} 320 3230 0 0 {name=l306 lab=tcx}
C {devices/lab_pin.sym} 320 3200 0 0 {name=l307 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 600 3200 0 0 {name=MC1 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {W=1 L=1: comparator input, vk side (small gate: little load and kick on vk)} 640 3140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 580 3200 0 0 {name=l308 lab=vk}
C {devices/lab_pin.sym} 620 3170 0 0 {name=l309 lab=ca}
C {devices/lab_pin.sym} 620 3230 0 0 {name=l310 lab=tc}
C {devices/lab_pin.sym} 620 3200 0 0 {name=l311 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 900 3200 0 0 {name=MC2 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {W=1 L=1: comparator input, vf side (small gate: vf stays fast)} 940 3140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 880 3200 0 0 {name=l312 lab=vf}
C {devices/lab_pin.sym} 920 3170 0 0 {name=l313 lab=vdd}
C {devices/lab_pin.sym} 920 3230 0 0 {name=l314 lab=tc}
C {devices/lab_pin.sym} 920 3200 0 0 {name=l315 lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 1200 3200 0 0 {name=MCL1 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {W=1 L=0.5: diode, MC1's current; short for a fast mirror node} 1240 3140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1180 3200 0 0 {name=l316 lab=ca}
C {devices/lab_pin.sym} 1220 3170 0 0 {name=l317 lab=vdd}
C {devices/lab_pin.sym} 1220 3230 0 0 {name=l318 lab=ca}
C {devices/lab_pin.sym} 1220 3200 0 0 {name=l319 lab=vdd}

C {sky130_fd_pr/pfet_01v8.sym} 1500 3200 0 0 {name=MCL2 W=1 L=0.5 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
T {W=1 L=0.5 m=2: 2 x MC1's current into c against MCN's 5 uA: c high while vf < vk} 1540 3140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1480 3200 0 0 {name=l320 lab=ca}
C {devices/lab_pin.sym} 1520 3170 0 0 {name=l321 lab=vdd}
C {devices/lab_pin.sym} 1520 3230 0 0 {name=l322 lab=c}
C {devices/lab_pin.sym} 1520 3200 0 0 {name=l323 lab=vdd}

C {sky130_fd_pr/nfet_01v8.sym} 1800 3200 0 0 {name=MCN W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {W=2 L=2: 5 uA sink on c; holds c at vss in lock (vf 20 % above vk), with en low and no bias} 1840 3140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1780 3200 0 0 {name=l324 lab=ib_in}
C {devices/lab_pin.sym} 1820 3170 0 0 {name=l325 lab=c}
C {devices/lab_pin.sym} 1820 3230 0 0 {name=l326 lab=vss}
C {devices/lab_pin.sym} 1820 3200 0 0 {name=l327 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 0 3500 0 0 {name=MSB W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {W=1 L=0.15: near boost switch (gate c); small gate keeps c fast (stops within a few ns)} 40 3440 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -20 3500 0 0 {name=l328 lab=c}
C {devices/lab_pin.sym} 20 3470 0 0 {name=l329 lab=vgp}
C {devices/lab_pin.sym} 20 3530 0 0 {name=l330 lab=nb}
C {devices/lab_pin.sym} 20 3500 0 0 {name=l331 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 300 3500 0 0 {name=MSL W=8 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {W=8 L=1: near boost current ~40 uA: fast enough at sf_cold, small enough to stop within ~10 mV of vgp} 340 3440 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 280 3500 0 0 {name=l332 lab=ib_in}
C {devices/lab_pin.sym} 320 3470 0 0 {name=l333 lab=nb}
C {devices/lab_pin.sym} 320 3530 0 0 {name=l334 lab=vss}
C {devices/lab_pin.sym} 320 3500 0 0 {name=l335 lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 600 3500 0 0 {name=MIC1 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {W=0.42 L=1: inverter c to cb (DN preset switch); L=1: at Lmin its off current was 36 nA at 125 C with no bias (c floats high)} 640 3440 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 580 3500 0 0 {name=l336 lab=c}
C {devices/lab_pin.sym} 620 3470 0 0 {name=l337 lab=vdd}
C {devices/lab_pin.sym} 620 3530 0 0 {name=l338 lab=cb}
C {devices/lab_pin.sym} 620 3500 0 0 {name=l339 lab=vdd}

C {sky130_fd_pr/nfet_01v8.sym} 900 3500 0 0 {name=MIC2 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {W=0.42 L=1: same inverter, NMOS (leaks with en low and bias on, c at vss)} 940 3440 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 880 3500 0 0 {name=l340 lab=c}
C {devices/lab_pin.sym} 920 3470 0 0 {name=l341 lab=cb}
C {devices/lab_pin.sym} 920 3530 0 0 {name=l342 lab=vss}
C {devices/lab_pin.sym} 920 3500 0 0 {name=l343 lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 1200 3500 0 0 {name=MSBN W=4 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {W=4 L=0.5: DN preset switch: while the boost runs, pushes MSLN's current into vgn} 1240 3440 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1180 3500 0 0 {name=l344 lab=cb}
C {devices/lab_pin.sym} 1220 3470 0 0 {name=l345 lab=nbn}
C {devices/lab_pin.sym} 1220 3530 0 0 {name=l346 lab=vgn}
C {devices/lab_pin.sym} 1220 3500 0 0 {name=l347 lab=vdd}

C {sky130_fd_pr/pfet_01v8.sym} 1500 3500 0 0 {name=MSLN W=8 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {W=8 L=2: DN preset current 20 uA (2 x MBP)} 1540 3440 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1480 3500 0 0 {name=l348 lab=vbp}
C {devices/lab_pin.sym} 1520 3470 0 0 {name=l349 lab=vdd}
C {devices/lab_pin.sym} 1520 3530 0 0 {name=l350 lab=nbn}
C {devices/lab_pin.sym} 1520 3500 0 0 {name=l351 lab=vdd}

C {sky130_fd_pr/nfet_01v8.sym} 1800 3500 0 0 {name=MSND W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {W=1 L=0.15: connects the preset diode MNRB to vgn while the boost runs} 1840 3440 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1780 3500 0 0 {name=l352 lab=c}
C {devices/lab_pin.sym} 1820 3470 0 0 {name=l353 lab=nrb}
C {devices/lab_pin.sym} 1820 3530 0 0 {name=l354 lab=vgn}
C {devices/lab_pin.sym} 1820 3500 0 0 {name=l355 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 2100 3500 0 0 {name=MNRB W=8 L=4 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
T {W=8 L=4 m=4: preset diode, four DN units: with MSLN and MPR it holds vgn near its final value during the boost} 2140 3440 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2080 3500 0 0 {name=l356 lab=nrb}
C {devices/lab_pin.sym} 2120 3470 0 0 {name=l357 lab=nrb}
C {devices/lab_pin.sym} 2120 3530 0 0 {name=l358 lab=vss}
C {devices/lab_pin.sym} 2120 3500 0 0 {name=l359 lab=vss}

C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 3500 0 0 {name=CK model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
T {W=L=14: 0.4 pF MIM from en to vgp: cancels the charge the UP bank, MPR and MSP pull from vgp when en rises
(their drains move); wake from standby 111 ns instead of 264 (cp_wake_tt.sp case 1); en is static in lock} 2440 3440 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2400 3470 0 0 {name=l360 lab=vgp}
C {devices/lab_pin.sym} 2400 3530 0 0 {name=l361 lab=en}

