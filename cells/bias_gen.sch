v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias_gen: constant-gm (beta-multiplier) reference, K = 4, R1 of high-po poly; 10 uA a branch at tt.
Start-up: an lvt PMOS diode (MS1) from vbp to vbn conducts while the core is off (vbp - vbn near vdd);
running, vbp - vbn is under 0.2 V and it carries pA. en low: vbp, vbpf to vdd, vbn to vss, start-up cut.
Outputs: three PMOS copies sourcing 10 uA into a receiving NMOS diode; their gates sit behind Rf (noise filter).
Fast settling (rows below): two timers charged by 1/16 copies of the core current. Until tmra is up (tens of ns
after the core conducts) MSS shorts vbp to vbn and MSB bypasses Rf, so the core and vbpf land near their
operating point; until tmr trips (0.3..0.43 us) a replica of the MP2/MN2/R1 branch (MR, MNR, RR) holds vbpf
at the core's value through MSW1/MSW2 while the core settles; then the replica is cut and Rf filters alone.
No static current after start; en low resets both timers. The timers charge only while the core conducts,
and the short forces it to conduct, so the release always comes: nothing can stay on.
Re-run bias_dc.sp, bias_start.sp and bias_noise.sp (corners.sh) after any change.} -200 -640 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -500 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -470 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -440 0 0 {name=p3 lab=en}
C {devices/opin.sym} -400 -410 0 0 {name=p4 lab=ib_ring}
C {devices/opin.sym} -400 -380 0 0 {name=p5 lab=ib_cp}
C {devices/opin.sym} -400 -350 0 0 {name=p6 lab=ib_buf}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -200 0 0 {name=MP2 W=16 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {W=16 L=4 lvt: diode of the PMOS mirror, Vov about 0.3 V at 10 uA;
lvt keeps vbp near 1 V so MN2 stays saturated at 1.71 V; L=4 for mirror accuracy} 40 -270 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 lab=vbp}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l3 lab=vbp}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -200 0 0 {name=MP1 W=16 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {W=16 L=4 lvt: copy of MP2 into MN1, 1:1} 340 -250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -230 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l6 lab=vbp}
C {devices/lab_pin.sym} 320 -170 0 0 {name=l7 lab=vbn}
C {devices/lab_pin.sym} 320 -200 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN2 W=2 L=4 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
T {W=2 L=4 m=4: K = 4 times MN1; the Vgs difference
(about 0.17 V) sits across R1} 40 -50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l9 lab=vbp}
C {devices/lab_pin.sym} -20 0 0 0 {name=l10 lab=vbn}
C {devices/lab_pin.sym} 20 30 0 0 {name=l11 lab=nr}
C {devices/lab_pin.sym} 20 0 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MN1 W=2 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {W=2 L=4: W/L = 0.5 puts the pair in moderate-strong inversion
(Vov about 0.35 V), so R1's drop is not a few mV of offset} 340 -50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l13 lab=vbn}
C {devices/lab_pin.sym} 280 0 0 0 {name=l14 lab=vbn}
C {devices/lab_pin.sym} 320 30 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 320 0 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 150 0 0 {name=R1 W=0.35 L=16.85 model=res_high_po spiceprefix=X mult=1}
T {W=0.35 L=16.85 high-po: about 17.7 kOhm;
sets I = 10.07 uA at tt (I ~ 1/(mu Cox (W/L) R1^2))} 40 130 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 120 0 0 {name=l17 lab=nr}
C {devices/lab_pin.sym} 0 180 0 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} -20 150 0 0 {name=l19 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 600 -200 0 0 {name=Rf W=0.35 L=26 model=res_xhigh_po spiceprefix=X mult=1}
T {W=0.35 L=26 xhigh-po: about 190 kOhm; with the three output gates
(about 1.4 pF) a 600 kHz pole on the core's noise; tau 0.26 us sets the settling} 640 -250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 -230 0 0 {name=l20 lab=vbp}
C {devices/lab_pin.sym} 600 -170 0 0 {name=l21 lab=vbpf}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l22 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -200 0 0 {name=MO1 W=16 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {W=16 L=4 lvt: ib_ring, 10 uA; L=4 holds it to 2 % over 0.4..1.2 V} 1040 -250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 -230 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l24 lab=vbpf}
C {devices/lab_pin.sym} 1020 -170 0 0 {name=l25 lab=ib_ring}
C {devices/lab_pin.sym} 1020 -200 0 0 {name=l26 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -200 0 0 {name=MO2 W=16 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {W=16 L=4 lvt: ib_cp, 10 uA, same as MO1} 1340 -250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1320 -230 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 1280 -200 0 0 {name=l28 lab=vbpf}
C {devices/lab_pin.sym} 1320 -170 0 0 {name=l29 lab=ib_cp}
C {devices/lab_pin.sym} 1320 -200 0 0 {name=l30 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -200 0 0 {name=MO3 W=16 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {W=16 L=4 lvt: ib_buf, spare; left open it draws nothing (Vds = 0)} 1640 -250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 -230 0 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 1580 -200 0 0 {name=l32 lab=vbpf}
C {devices/lab_pin.sym} 1620 -170 0 0 {name=l33 lab=ib_buf}
C {devices/lab_pin.sym} 1620 -200 0 0 {name=l34 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MPE1 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {W=0.5 L=0.15: en low pulls vbp to vdd, core off; only a switch} 40 -450 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -430 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l36 lab=en}
C {devices/lab_pin.sym} 20 -370 0 0 {name=l37 lab=vbp}
C {devices/lab_pin.sym} 20 -400 0 0 {name=l38 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 -400 0 0 {name=MPE2 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {W=0.5 L=0.15: en low pulls vbpf to vdd at once (not through Rf)} 340 -450 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -430 0 0 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l40 lab=en}
C {devices/lab_pin.sym} 320 -370 0 0 {name=l41 lab=vbpf}
C {devices/lab_pin.sym} 320 -400 0 0 {name=l42 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=MS1 W=2 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {W=2 L=0.5 lvt: start-up PMOS diode from vbp to vbn; off state (vbp - vbn near vdd) it
drives uA and the core starts in 0.4 us; running, vbp - vbn is 0.04 V (0.18 V ff_cold): pA} 640 -50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l43 lab=vbp}
C {devices/lab_pin.sym} 580 0 0 0 {name=l44 lab=s2}
C {devices/lab_pin.sym} 620 30 0 0 {name=l45 lab=s2}
C {devices/lab_pin.sym} 620 0 0 0 {name=l46 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MS3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {W=0.42 L=0.15: en switch in the start-up path; open when en is low
(vbp at vdd would otherwise drive the chain)} 1240 -50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l51 lab=s2}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l52 lab=en}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l53 lab=vbn}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l54 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=MPI W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {W=0.42 L=0.15: inverter for enb, minimum; no static current} 640 -450 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 -430 0 0 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l56 lab=en}
C {devices/lab_pin.sym} 620 -370 0 0 {name=l57 lab=enb}
C {devices/lab_pin.sym} 620 -400 0 0 {name=l58 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 -400 0 0 {name=MNI W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {W=0.42 L=0.15: inverter for enb, minimum} 940 -450 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 -430 0 0 {name=l59 lab=enb}
C {devices/lab_pin.sym} 880 -400 0 0 {name=l60 lab=en}
C {devices/lab_pin.sym} 920 -370 0 0 {name=l61 lab=vss}
C {devices/lab_pin.sym} 920 -400 0 0 {name=l62 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -400 0 0 {name=MNE W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {W=0.42 L=0.15: en low holds vbn at vss, so the lvt mirror's
hot leakage (tens of nA) cannot turn MN2 on; only a switch} 1240 -450 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 -430 0 0 {name=l63 lab=vbn}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l64 lab=enb}
C {devices/lab_pin.sym} 1220 -370 0 0 {name=l65 lab=vss}
C {devices/lab_pin.sym} 1220 -400 0 0 {name=l66 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 400 0 0 {name=MSS W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {W=4 L=0.35 lvt, body to its source: short vbp-vbn while tmra is low, so the core lands near its
operating point in tens of ns (a self-biased inverter node) at every corner; tmra rising releases it} 40 330 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 370 0 0 {name=l100 lab=vbp}
C {devices/lab_pin.sym} -20 400 0 0 {name=l101 lab=tmra}
C {devices/lab_pin.sym} 20 430 0 0 {name=l102 lab=ss}
C {devices/lab_pin.sym} 20 400 0 0 {name=l103 lab=vbp}
C {sky130_fd_pr/pfet_01v8.sym} 400 400 0 0 {name=MSE W=8 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {W=8 L=0.35 regular Vt, body to source: en gate of the short (en low: vbp at vdd, vbn at vss, MSS on);
regular Vt because an lvt one leaked 3.5 uA there at fs_hot; wide so the short still works at sf_cold} 440 330 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 370 0 0 {name=l104 lab=ss}
C {devices/lab_pin.sym} 380 400 0 0 {name=l105 lab=enb}
C {devices/lab_pin.sym} 420 430 0 0 {name=l106 lab=vbn}
C {devices/lab_pin.sym} 420 400 0 0 {name=l107 lab=ss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 400 0 0 {name=MSB W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {W=4 L=0.35 lvt, body vbp: bypasses Rf while tmra is low, so vbpf (1.1 pF) is slewed with the short;
Vds = 0 in steady state, so its off state does not leak into the filter} 840 330 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 370 0 0 {name=l108 lab=vbp}
C {devices/lab_pin.sym} 780 400 0 0 {name=l109 lab=tmra}
C {devices/lab_pin.sym} 820 430 0 0 {name=l110 lab=vbpf}
C {devices/lab_pin.sym} 820 400 0 0 {name=l111 lab=vbp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 400 0 0 {name=MTA W=1 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {W=1 L=4 lvt: 1/16 copy of the core current charges tmra; no current once tmra is at vdd} 1240 330 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l112 lab=vdd}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l113 lab=vbp}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l114 lab=tmra}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l115 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 400 0 0 {name=MTRA W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {W=0.42 L=1: en low resets tmra (long: low leakage at hot)} 1640 330 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 370 0 0 {name=l116 lab=tmra}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l117 lab=enb}
C {devices/lab_pin.sym} 1620 430 0 0 {name=l118 lab=vss}
C {devices/lab_pin.sym} 1620 400 0 0 {name=l119 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 700 0 0 {name=MTB W=1 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {W=1 L=4 lvt: 1/16 copy of the core current charges tmr (CB), the replica's release} 40 630 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 670 0 0 {name=l120 lab=vdd}
C {devices/lab_pin.sym} -20 700 0 0 {name=l121 lab=vbp}
C {devices/lab_pin.sym} 20 730 0 0 {name=l122 lab=tmr}
C {devices/lab_pin.sym} 20 700 0 0 {name=l123 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 700 0 0 {name=MTRB W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {W=0.42 L=1: en low resets tmr; beats MFB} 440 630 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 670 0 0 {name=l124 lab=tmr}
C {devices/lab_pin.sym} 380 700 0 0 {name=l125 lab=enb}
C {devices/lab_pin.sym} 420 730 0 0 {name=l126 lab=vss}
C {devices/lab_pin.sym} 420 700 0 0 {name=l127 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 700 0 0 {name=MI1P W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {W=0.42 L=1: tmr inverter; long to limit the crossover current on the slow tmr ramp} 840 630 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 670 0 0 {name=l128 lab=vdd}
C {devices/lab_pin.sym} 780 700 0 0 {name=l129 lab=tmr}
C {devices/lab_pin.sym} 820 730 0 0 {name=l130 lab=rb}
C {devices/lab_pin.sym} 820 700 0 0 {name=l131 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 700 0 0 {name=MI1N W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {W=0.42 L=1: tmr inverter, pull-down} 1240 630 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 670 0 0 {name=l132 lab=rb}
C {devices/lab_pin.sym} 1180 700 0 0 {name=l133 lab=tmr}
C {devices/lab_pin.sym} 1220 730 0 0 {name=l134 lab=vss}
C {devices/lab_pin.sym} 1220 700 0 0 {name=l135 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 700 0 0 {name=MFB W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {W=0.42 L=1: positive feedback, snaps tmr to vdd once the inverter trips (latches the released
state only; MTRB resets it)} 1640 630 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 670 0 0 {name=l136 lab=vdd}
C {devices/lab_pin.sym} 1580 700 0 0 {name=l137 lab=rb}
C {devices/lab_pin.sym} 1620 730 0 0 {name=l138 lab=tmr}
C {devices/lab_pin.sym} 1620 700 0 0 {name=l139 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MI2P W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {W=0.42 L=0.15: swg = not rb, minimum} 40 930 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 970 0 0 {name=l140 lab=vdd}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l141 lab=rb}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l142 lab=swg}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l143 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 1000 0 0 {name=MI2N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {W=0.42 L=0.15: swg inverter, pull-down} 440 930 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 970 0 0 {name=l144 lab=swg}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l145 lab=rb}
C {devices/lab_pin.sym} 420 1030 0 0 {name=l146 lab=vss}
C {devices/lab_pin.sym} 420 1000 0 0 {name=l147 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1000 0 0 {name=MR W=16 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {W=16 L=4 lvt: replica of MP2, same size so the same model bin (a W=4 or 8 copy sat 1..5 mV off);
holds vbpf at the core's value through MSW1/MSW2 while the core settles, without loading vbp} 840 930 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 970 0 0 {name=l148 lab=vdd}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l149 lab=x}
C {devices/lab_pin.sym} 820 1030 0 0 {name=l150 lab=x}
C {devices/lab_pin.sym} 820 1000 0 0 {name=l151 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1000 0 0 {name=MNR W=2 L=4 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
T {W=2 L=4 m=4: replica of MN2, gate from vbn through MGP/MGN} 1240 930 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 970 0 0 {name=l152 lab=x}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l153 lab=gnr}
C {devices/lab_pin.sym} 1220 1030 0 0 {name=l154 lab=nrr}
C {devices/lab_pin.sym} 1220 1000 0 0 {name=l155 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1300 0 0 {name=MGP W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {W=0.42 L=0.35 lvt + MGN: transmission gate vbn -> gnr; opens at release so the replica's turn-off
does not kick vbn} 40 1230 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 1270 0 0 {name=l156 lab=gnr}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l157 lab=swg}
C {devices/lab_pin.sym} 20 1330 0 0 {name=l158 lab=vbn}
C {devices/lab_pin.sym} 20 1300 0 0 {name=l159 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 1300 0 0 {name=MGN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {W=0.42 L=0.15: NMOS half of the vbn -> gnr gate} 440 1230 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 1270 0 0 {name=l160 lab=gnr}
C {devices/lab_pin.sym} 380 1300 0 0 {name=l161 lab=rb}
C {devices/lab_pin.sym} 420 1330 0 0 {name=l162 lab=vbn}
C {devices/lab_pin.sym} 420 1300 0 0 {name=l163 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 1300 0 0 {name=MGD W=0.42 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {W=0.42 L=4: weak, turns the replica off after MSW2 has opened (no static current after)} 840 1230 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 1270 0 0 {name=l164 lab=gnr}
C {devices/lab_pin.sym} 780 1300 0 0 {name=l165 lab=swg}
C {devices/lab_pin.sym} 820 1330 0 0 {name=l166 lab=vss}
C {devices/lab_pin.sym} 820 1300 0 0 {name=l167 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1300 0 0 {name=MSW1 W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {W=2 L=0.35 lvt, body x: replica switch, x side} 1240 1230 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 1270 0 0 {name=l168 lab=x}
C {devices/lab_pin.sym} 1180 1300 0 0 {name=l169 lab=swg}
C {devices/lab_pin.sym} 1220 1330 0 0 {name=l170 lab=m}
C {devices/lab_pin.sym} 1220 1300 0 0 {name=l171 lab=x}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 1300 0 0 {name=MSW2 W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {W=2 L=0.35 lvt, body x (no body effect at sf_cold, gate-body charge to x, not vbpf): replica switch,
vbpf side; with m held low after release it sees Vsg of about -0.6 V (MSB + MSW2 off: 9 pA at fs_hot)} 1640 1230 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 1270 0 0 {name=l172 lab=vbpf}
C {devices/lab_pin.sym} 1580 1300 0 0 {name=l173 lab=swg}
C {devices/lab_pin.sym} 1620 1330 0 0 {name=l174 lab=m}
C {devices/lab_pin.sym} 1620 1300 0 0 {name=l175 lab=x}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=MNM W=0.42 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {W=0.42 L=4: weak, holds m at vss after release (x floats up: this T-switch keeps it off vbpf)} 40 1530 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 1570 0 0 {name=l176 lab=m}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l177 lab=swg}
C {devices/lab_pin.sym} 20 1630 0 0 {name=l178 lab=vss}
C {devices/lab_pin.sym} 20 1600 0 0 {name=l179 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1600 0 0 {name=MDM W=3 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {W=3 L=0.35 lvt, drain = source = vbpf, body x: dummy switched on the opposite edge (rb); cancels most of
MSW2's channel and gate charge on vbpf at release (W=2 left -1.2 % at ss_hot)} 440 1530 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 1570 0 0 {name=l180 lab=vbpf}
C {devices/lab_pin.sym} 380 1600 0 0 {name=l181 lab=rb}
C {devices/lab_pin.sym} 420 1630 0 0 {name=l182 lab=vbpf}
C {devices/lab_pin.sym} 420 1600 0 0 {name=l183 lab=x}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1000 0 0 {name=CA model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
T {W=L=3 MIM (about 20 fF, with the MSS and MSB gates about 40 fF): tmra rises in tens of ns once the
core conducts, so the short holds only while the core lands} 1640 930 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1600 970 0 0 {name=l184 lab=tmra}
C {devices/lab_pin.sym} 1600 1030 0 0 {name=l185 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1600 0 0 {name=CB model=cap_mim_m3_1 W=13 L=13 MF=1 spiceprefix=X}
T {W=L=13 MIM (about 0.36 pF): with 1/16 of the core current tmr trips MI1 0.28..0.57 us after the
supply ramp (bias_start.sp, five corners), once the core has settled; larger delays the release} 840 1530 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 800 1570 0 0 {name=l186 lab=tmr}
C {devices/lab_pin.sym} 800 1630 0 0 {name=l187 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 1600 0 0 {name=RR W=0.35 L=16.85 model=res_high_po spiceprefix=X mult=1}
T {W=0.35 L=16.85: copy of R1 under MNR, so the replica branch equals MP2/MN2/R1} 1240 1530 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1200 1570 0 0 {name=l188 lab=nrr}
C {devices/lab_pin.sym} 1200 1630 0 0 {name=l189 lab=vss}
C {devices/lab_pin.sym} 1180 1600 0 0 {name=l190 lab=vss}
