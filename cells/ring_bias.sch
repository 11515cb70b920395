v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ring_bias: the ring's tail reference. I_B = 5 I_u + code I_u + Gm(code) (vctrl - V_t,lvt), with I_u = ib_in/10
(1 uA) and Gm = (1 + b2/2 + b3 + 5 b4) / 140 kOhm, summed into the PMOS diode M18; M19 gives 2 I_B to the
tail diode M21 (gate = vtail), which the ring's four tails mirror by 4 (8 I_B a stage).
Gm grows with the band so each band spans about a fixed share of its frequency.
ib_in is low-passed (R1 into the bank's gate capacitance: corner near 2 MHz) before the bank mirrors it.
en low: M20 (in M19's source) off: no current into the tail diode, M22 pulls vtail to vss. The bank,
the V-to-I and M18 keep running (I_B: 19 uA at band 9, 0.85 V), so vg, the bank drains and the sum node
stay put and wake is fast (a collapsed bank kicked vg through Cgd: docs/failures/ring-bias-wake-drift.md).
Decks: benches/blocks/ring_tt.py, ring_run.sh with ring_wake_tt.sp, ring_powerup_tt.sp, ring_bias_tt.sp.} -700 -1100 0 0 0.25 0.25 {}
C {devices/iopin.sym} -660 -800 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -660 -770 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -660 -740 0 0 {name=p3 lab=en}
C {devices/ipin.sym} -660 -710 0 0 {name=p4 lab=vctrl}
C {devices/ipin.sym} -660 -680 0 0 {name=p5 lab=b4}
C {devices/ipin.sym} -660 -650 0 0 {name=p6 lab=b3}
C {devices/ipin.sym} -660 -620 0 0 {name=p7 lab=b2}
C {devices/ipin.sym} -660 -590 0 0 {name=p8 lab=b1}
C {devices/ipin.sym} -660 -560 0 0 {name=p9 lab=b0}
C {devices/iopin.sym} -660 -530 0 0 {name=p10 lab=ib_in}
C {devices/opin.sym} -660 -500 0 0 {name=p11 lab=vtail}

C {sky130_fd_pr/nfet_01v8.sym} -400 -200 0 0 {name=M1 W=1 L=2 nf=1 mult=10 model=nfet_01v8 spiceprefix=X}
T {W=1 L=2 m=10: input diode, 10 units of 1 uA; L=2 for matching and flicker (bank mirrors it)} -560 -280 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -420 -200 0 0 {name=l1 lab=ib_in}
C {devices/lab_pin.sym} -380 -230 0 0 {name=l2 lab=ib_in}
C {devices/lab_pin.sym} -380 -200 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} -380 -170 0 0 {name=l4 lab=vss}

C {sky130_fd_pr/res_high_po_0p35.sym} -200 -200 0 0 {name=R1 L=150 model=res_high_po_0p35 spiceprefix=X mult=1}
T {L=150 (150 kOhm): with the bank's own gates (about 0.55 pF, no added capacitor) a corner near 2 MHz:
a 1 MHz corner (tau 160 ns) could not bring the frequency within 1 % well inside 1 us} -240 -300 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -200 -230 0 0 {name=l5 lab=ib_in}
C {devices/lab_pin.sym} -200 -170 0 0 {name=l6 lab=vg}
C {devices/lab_pin.sym} -220 -200 0 0 {name=l7 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} -400 100 0 0 {name=M2 W=1 L=2 nf=1 mult=5 model=nfet_01v8 spiceprefix=X}
T {m=5 units: base current, 5 uA: band 0 at vctrl 0.35 V sits just below 400 MHz} -560 170 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -420 100 0 0 {name=l10 lab=vg}
C {devices/lab_pin.sym} -380 70 0 0 {name=l11 lab=sum}
C {devices/lab_pin.sym} -380 100 0 0 {name=l12 lab=vss}
C {devices/lab_pin.sym} -380 130 0 0 {name=l13 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} -200 100 0 0 {name=M3 W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {bank units W=1 L=2 (1 uA each), m = 1, 2, 4, 8, 16 for b0..b4} -220 170 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -220 100 0 0 {name=l14 lab=vg}
C {devices/lab_pin.sym} -180 70 0 0 {name=l15 lab=d0}
C {devices/lab_pin.sym} -180 100 0 0 {name=l16 lab=vss}
C {devices/lab_pin.sym} -180 130 0 0 {name=l17 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M4 W=1 L=2 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 100 0 0 {name=l18 lab=vg}
C {devices/lab_pin.sym} 20 70 0 0 {name=l19 lab=d1}
C {devices/lab_pin.sym} 20 100 0 0 {name=l20 lab=vss}
C {devices/lab_pin.sym} 20 130 0 0 {name=l21 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=M5 W=1 L=2 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 100 0 0 {name=l22 lab=vg}
C {devices/lab_pin.sym} 220 70 0 0 {name=l23 lab=d2}
C {devices/lab_pin.sym} 220 100 0 0 {name=l24 lab=vss}
C {devices/lab_pin.sym} 220 130 0 0 {name=l25 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=M6 W=1 L=2 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 100 0 0 {name=l26 lab=vg}
C {devices/lab_pin.sym} 420 70 0 0 {name=l27 lab=d3}
C {devices/lab_pin.sym} 420 100 0 0 {name=l28 lab=vss}
C {devices/lab_pin.sym} 420 130 0 0 {name=l29 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=M7 W=1 L=2 nf=1 mult=16 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 100 0 0 {name=l30 lab=vg}
C {devices/lab_pin.sym} 620 70 0 0 {name=l31 lab=d4}
C {devices/lab_pin.sym} 620 100 0 0 {name=l32 lab=vss}
C {devices/lab_pin.sym} 620 130 0 0 {name=l33 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} -200 -60 0 0 {name=M8 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {bit switches W=1 L=0.15, m = 1, 1, 1, 2, 4: under 20 mV drop at 16 uA} -220 -10 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -220 -60 0 0 {name=l34 lab=b0}
C {devices/lab_pin.sym} -180 -90 0 0 {name=l35 lab=sum}
C {devices/lab_pin.sym} -180 -60 0 0 {name=l36 lab=vss}
C {devices/lab_pin.sym} -180 -30 0 0 {name=l37 lab=d0}
C {sky130_fd_pr/nfet_01v8.sym} 0 -60 0 0 {name=M9 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l38 lab=b1}
C {devices/lab_pin.sym} 20 -90 0 0 {name=l39 lab=sum}
C {devices/lab_pin.sym} 20 -60 0 0 {name=l40 lab=vss}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l41 lab=d1}
C {sky130_fd_pr/nfet_01v8.sym} 200 -60 0 0 {name=M10 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -60 0 0 {name=l42 lab=b2}
C {devices/lab_pin.sym} 220 -90 0 0 {name=l43 lab=sum}
C {devices/lab_pin.sym} 220 -60 0 0 {name=l44 lab=vss}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l45 lab=d2}
C {sky130_fd_pr/nfet_01v8.sym} 400 -60 0 0 {name=M11 W=1 L=0.15 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -60 0 0 {name=l46 lab=b3}
C {devices/lab_pin.sym} 420 -90 0 0 {name=l47 lab=sum}
C {devices/lab_pin.sym} 420 -60 0 0 {name=l48 lab=vss}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l49 lab=d3}
C {sky130_fd_pr/nfet_01v8.sym} 600 -60 0 0 {name=M12 W=1 L=0.15 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -60 0 0 {name=l50 lab=b4}
C {devices/lab_pin.sym} 620 -90 0 0 {name=l51 lab=sum}
C {devices/lab_pin.sym} 620 -60 0 0 {name=l52 lab=vss}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l53 lab=d4}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -60 0 0 {name=M13 W=8 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {V-to-I, always on: lvt W=8 L=1 degenerated by R2: about 7 uA/V chord over 0.55..1.15 V;
lvt so it conducts from about 0.4 V; L=1 for flicker} 860 -160 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 880 -60 0 0 {name=l54 lab=vctrl}
C {devices/lab_pin.sym} 920 -90 0 0 {name=l55 lab=sum}
C {devices/lab_pin.sym} 920 -60 0 0 {name=l56 lab=vss}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l57 lab=sv0}
C {sky130_fd_pr/res_high_po_0p35.sym} 920 100 0 0 {name=R2 L=140 model=res_high_po_0p35 spiceprefix=X mult=1}
T {L=140: 140 kOhm, sets Gm0 = 1/R} 940 60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 70 0 0 {name=l58 lab=sv0}
C {devices/lab_pin.sym} 920 130 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 900 100 0 0 {name=l60 lab=vss}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1160 -60 0 0 {name=M14 W=8 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {second Gm0, on with b3} 1120 -120 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1140 -60 0 0 {name=l61 lab=vctrl}
C {devices/lab_pin.sym} 1180 -90 0 0 {name=l62 lab=sum}
C {devices/lab_pin.sym} 1180 -60 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1180 -30 0 0 {name=l64 lab=sv1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1180 100 0 0 {name=R3 L=140 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1180 70 0 0 {name=l65 lab=rv1}
C {devices/lab_pin.sym} 1180 130 0 0 {name=l66 lab=vss}
C {devices/lab_pin.sym} 1160 100 0 0 {name=l67 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1160 -260 0 0 {name=M15 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {switch b3, in the source: off, the device's source floats up to vctrl - Vt and its
gate shows only overlap capacitance to vctrl (a drain switch left 0.4 pF on vctrl)} 1200 -280 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1140 -260 0 0 {name=l68 lab=b3}
C {devices/lab_pin.sym} 1180 -290 0 0 {name=l69 lab=sv1}
C {devices/lab_pin.sym} 1180 -260 0 0 {name=l70 lab=vss}
C {devices/lab_pin.sym} 1180 -230 0 0 {name=l71 lab=rv1}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1420 -60 0 0 {name=M16 W=8 L=1 nf=1 mult=5 model=nfet_01v8_lvt spiceprefix=X}
T {3 Gm0, on with b4: the top bands are compressed and need
three times the span in current} 1380 -140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1400 -60 0 0 {name=l72 lab=vctrl}
C {devices/lab_pin.sym} 1440 -90 0 0 {name=l73 lab=sum}
C {devices/lab_pin.sym} 1440 -60 0 0 {name=l74 lab=vss}
C {devices/lab_pin.sym} 1440 -30 0 0 {name=l75 lab=sv2}
C {sky130_fd_pr/res_high_po_0p35.sym} 1440 100 0 0 {name=R4 L=28 model=res_high_po_0p35 spiceprefix=X mult=1}
T {L=28: 28 kOhm = 140 kOhm / 5 (one resistor: a subcircuit resistor ignores mult in ngspice)} 1460 60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1440 70 0 0 {name=l76 lab=rv2}
C {devices/lab_pin.sym} 1440 130 0 0 {name=l77 lab=vss}
C {devices/lab_pin.sym} 1420 100 0 0 {name=l78 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1420 -260 0 0 {name=M17 W=1 L=0.15 nf=1 mult=5 model=nfet_01v8 spiceprefix=X}
T {switch b4 (m=5, 0.3 kOhm on, 1 % of R4), in the source like b3's} 1460 -280 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1400 -260 0 0 {name=l79 lab=b4}
C {devices/lab_pin.sym} 1440 -290 0 0 {name=l80 lab=sv2}
C {devices/lab_pin.sym} 1440 -260 0 0 {name=l81 lab=vss}
C {devices/lab_pin.sym} 1440 -230 0 0 {name=l82 lab=rv2}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -500 0 0 {name=M18 W=4 L=0.5 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X}
T {W=4 L=0.5 m=4 lvt: summing diode; lvt and wide so the sum node stays near 1.1 V,
headroom for the degenerated V-to-I at vctrl = 1.35 V} 120 -600 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 180 -500 0 0 {name=l83 lab=sum}
C {devices/lab_pin.sym} 220 -530 0 0 {name=l84 lab=vs18}
C {devices/lab_pin.sym} 220 -500 0 0 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 220 -470 0 0 {name=l86 lab=sum}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -500 0 0 {name=M19 W=4 L=0.5 nf=1 mult=8 model=pfet_01v8_lvt spiceprefix=X}
T {m=8: 2 x the diode: 2 I_B into the tail diode; the 2x halves vtail's wake time} 480 -560 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 480 -500 0 0 {name=l87 lab=sum}
C {devices/lab_pin.sym} 520 -530 0 0 {name=l88 lab=vs19}
C {devices/lab_pin.sym} 520 -500 0 0 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 520 -470 0 0 {name=l90 lab=vtail}
C {sky130_fd_pr/pfet_01v8.sym} 500 -760 0 0 {name=M20 W=16 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
T {W=16 L=0.15: enable switch in M19's source only: en low cuts the tail diode's feed while
the bank and M18 keep running, so vg, the bank drains and the sum node stay where they work} 540 -840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 480 -760 0 0 {name=l91 lab=enb}
C {devices/lab_pin.sym} 520 -790 0 0 {name=l92 lab=vdd}
C {devices/lab_pin.sym} 520 -760 0 0 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 520 -730 0 0 {name=l94 lab=vs19}

C {sky130_fd_pr/nfet_01v8.sym} 800 -400 0 0 {name=M21 W=6 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {W=6 L=0.5: tail diode; the ring's tails (W=24 L=0.5) mirror it by 4} 840 -440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l95 lab=vtail}
C {devices/lab_pin.sym} 820 -430 0 0 {name=l96 lab=vtail}
C {devices/lab_pin.sym} 820 -400 0 0 {name=l97 lab=vss}
C {devices/lab_pin.sym} 820 -370 0 0 {name=l98 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -400 0 0 {name=M22 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {standby: vtail to vss} 1140 -440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1080 -400 0 0 {name=l99 lab=enb}
C {devices/lab_pin.sym} 1120 -430 0 0 {name=l100 lab=vtail}
C {devices/lab_pin.sym} 1120 -400 0 0 {name=l101 lab=vss}
C {devices/lab_pin.sym} 1120 -370 0 0 {name=l102 lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 800 -760 0 0 {name=M23 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {enb = not en} 840 -800 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 780 -760 0 0 {name=l103 lab=en}
C {devices/lab_pin.sym} 820 -790 0 0 {name=l104 lab=vdd}
C {devices/lab_pin.sym} 820 -760 0 0 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 820 -730 0 0 {name=l106 lab=enb}
C {sky130_fd_pr/nfet_01v8.sym} 800 -620 0 0 {name=M24 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 -620 0 0 {name=l107 lab=en}
C {devices/lab_pin.sym} 820 -650 0 0 {name=l108 lab=enb}
C {devices/lab_pin.sym} 820 -620 0 0 {name=l109 lab=vss}
C {devices/lab_pin.sym} 820 -590 0 0 {name=l110 lab=vss}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 -60 0 0 {name=M25 W=4 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {Gm0 / 2, on with b2: half the device and twice the resistor, same current density;
it halves the step of K between band groups} 1640 -140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1660 -60 0 0 {name=l111 lab=vctrl}
C {devices/lab_pin.sym} 1700 -90 0 0 {name=l112 lab=sum}
C {devices/lab_pin.sym} 1700 -60 0 0 {name=l113 lab=vss}
C {devices/lab_pin.sym} 1700 -30 0 0 {name=l114 lab=sv3}
C {sky130_fd_pr/res_high_po_0p35.sym} 1700 100 0 0 {name=R5 L=280 model=res_high_po_0p35 spiceprefix=X mult=1}
T {L=280: 280 kOhm} 1720 60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1700 70 0 0 {name=l115 lab=rv3}
C {devices/lab_pin.sym} 1700 130 0 0 {name=l116 lab=vss}
C {devices/lab_pin.sym} 1680 100 0 0 {name=l117 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1680 -260 0 0 {name=M26 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {switch b2, in the source like b3's} 1720 -280 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1660 -260 0 0 {name=l118 lab=b2}
C {devices/lab_pin.sym} 1700 -290 0 0 {name=l119 lab=sv3}
C {devices/lab_pin.sym} 1700 -260 0 0 {name=l120 lab=vss}
C {devices/lab_pin.sym} 1700 -230 0 0 {name=l121 lab=rv3}

C {sky130_fd_pr/pfet_01v8.sym} 200 -760 0 0 {name=M27 W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {W=8 L=0.15, always on: M20's twin in M18's source, half its width for half its current,
so both mirror devices see the same source drop} 120 -860 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 180 -760 0 0 {name=l122 lab=vss}
C {devices/lab_pin.sym} 220 -790 0 0 {name=l123 lab=vdd}
C {devices/lab_pin.sym} 220 -760 0 0 {name=l124 lab=vdd}
C {devices/lab_pin.sym} 220 -730 0 0 {name=l125 lab=vs18}
