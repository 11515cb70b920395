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
Re-run bias_dc.sp, bias_start.sp and bias_noise.sp (bias_corners.sh) after any change.} -200 -640 0 0 0.3 0.3 {}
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
