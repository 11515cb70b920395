v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vctrl_set: forces vctrl for the band search. A poly ladder gives taps at 9/72, 11/72, 17/72, 23/72, 25/72 of vdd;
sel picks one (sel 0..4; sel 5..7 give the sel 4 tap); a two-stage amplifier (lvt PMOS pair, class-A output) holds
vctrl at twice the tap through an equal-resistor divider: 18/72..50/72 vdd = 0.45/0.55/0.85/1.15/1.25 V at 1.8 V.
Self-biased (xhigh-po resistor into an NMOS diode). en low: every branch cut, vbp high, o1 low, output devices
off behind series switches: vctrl open, no static current. Re-run vset_tt.sp and vset_off.sp after any change.} -100 -1120 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -900 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -870 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -840 0 0 {name=p3 lab=en}
C {devices/ipin.sym} -400 -810 0 0 {name=p4 lab=sel2}
C {devices/ipin.sym} -400 -780 0 0 {name=p5 lab=sel1}
C {devices/ipin.sym} -400 -750 0 0 {name=p6 lab=sel0}
C {devices/iopin.sym} -400 -720 0 0 {name=p7 lab=vctrl}
C {sky130_fd_pr/pfet_01v8.sym} 0 -800 0 0 {name=MPI0 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -830 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -800 0 0 {name=l2 lab=en}
C {devices/lab_pin.sym} 20 -770 0 0 {name=l3 lab=enb}
C {devices/lab_pin.sym} 20 -800 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -700 0 0 {name=MNI0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MPI0/MNI0 W=0.84/0.42 L=0.15: enb, minimum inverter} 40 -660 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -730 0 0 {name=l5 lab=enb}
C {devices/lab_pin.sym} -20 -700 0 0 {name=l6 lab=en}
C {devices/lab_pin.sym} 20 -670 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 -700 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -800 0 0 {name=MPI1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -830 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 280 -800 0 0 {name=l10 lab=sel0}
C {devices/lab_pin.sym} 320 -770 0 0 {name=l11 lab=s0b}
C {devices/lab_pin.sym} 320 -800 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 -700 0 0 {name=MNI1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MPI1/MNI1: s0b, minimum inverter} 340 -660 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -730 0 0 {name=l13 lab=s0b}
C {devices/lab_pin.sym} 280 -700 0 0 {name=l14 lab=sel0}
C {devices/lab_pin.sym} 320 -670 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 320 -700 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 -800 0 0 {name=MPI2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -830 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 580 -800 0 0 {name=l18 lab=sel1}
C {devices/lab_pin.sym} 620 -770 0 0 {name=l19 lab=s1b}
C {devices/lab_pin.sym} 620 -800 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 -700 0 0 {name=MNI2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MPI2/MNI2: s1b, minimum inverter} 640 -660 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 -730 0 0 {name=l21 lab=s1b}
C {devices/lab_pin.sym} 580 -700 0 0 {name=l22 lab=sel1}
C {devices/lab_pin.sym} 620 -670 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 620 -700 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 -800 0 0 {name=MPI3 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -830 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 880 -800 0 0 {name=l26 lab=sel2}
C {devices/lab_pin.sym} 920 -770 0 0 {name=l27 lab=s2b}
C {devices/lab_pin.sym} 920 -800 0 0 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 -700 0 0 {name=MNI3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MPI3/MNI3: s2b, minimum inverter} 940 -660 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 -730 0 0 {name=l29 lab=s2b}
C {devices/lab_pin.sym} 880 -700 0 0 {name=l30 lab=sel2}
C {devices/lab_pin.sym} 920 -670 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 920 -700 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -800 0 0 {name=MPL W=20 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {W=20 L=0.35: ladder switch, 20 uA; its 0.5 kOhm is counted in the top segment; L=0.35 cuts its hot leakage} 1340 -860 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1320 -830 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 1280 -800 0 0 {name=l34 lab=enb}
C {devices/lab_pin.sym} 1320 -770 0 0 {name=l35 lab=lt}
C {devices/lab_pin.sym} 1320 -800 0 0 {name=l36 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 1500 -800 0 0 {name=RL5 W=0.69 L=122.6 model=res_high_po spiceprefix=X mult=1}
T {RL5..RL0 high-po W=0.69 (471 Ohm/um + 0.5 kOhm of heads): 47/2/6/6/2/9 units of
1.25 kOhm, 90 kOhm and 20 uA in all; lengths trimmed at tt so the taps sit at 25..9/72 vdd} 1540 -830 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1500 -830 0 0 {name=l37 lab=lt}
C {devices/lab_pin.sym} 1500 -770 0 0 {name=l38 lab=t4}
C {devices/lab_pin.sym} 1480 -800 0 0 {name=l39 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1500 -650 0 0 {name=RL4 W=0.69 L=4.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 -680 0 0 {name=l40 lab=t4}
C {devices/lab_pin.sym} 1500 -620 0 0 {name=l41 lab=t3}
C {devices/lab_pin.sym} 1480 -650 0 0 {name=l42 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1500 -500 0 0 {name=RL3 W=0.69 L=14.8 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 -530 0 0 {name=l43 lab=t3}
C {devices/lab_pin.sym} 1500 -470 0 0 {name=l44 lab=t2}
C {devices/lab_pin.sym} 1480 -500 0 0 {name=l45 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1500 -350 0 0 {name=RL2 W=0.69 L=14.8 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 -380 0 0 {name=l46 lab=t2}
C {devices/lab_pin.sym} 1500 -320 0 0 {name=l47 lab=t1}
C {devices/lab_pin.sym} 1480 -350 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1500 -200 0 0 {name=RL1 W=0.69 L=4.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 -230 0 0 {name=l49 lab=t1}
C {devices/lab_pin.sym} 1500 -170 0 0 {name=l50 lab=t0}
C {devices/lab_pin.sym} 1480 -200 0 0 {name=l51 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1500 -50 0 0 {name=RL0 W=0.69 L=22.75 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 -80 0 0 {name=l52 lab=t0}
C {devices/lab_pin.sym} 1500 -20 0 0 {name=l53 lab=vss}
C {devices/lab_pin.sym} 1480 -50 0 0 {name=l54 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -800 0 0 {name=MA0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MA*, MB*, MC* W=0.42 L=0.15: NMOS pass tree; taps are under 0.7 V so an
NMOS alone passes them; it carries no DC current (gate load only)} 1840 -860 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 -830 0 0 {name=l55 lab=t0}
C {devices/lab_pin.sym} 1780 -800 0 0 {name=l56 lab=s0b}
C {devices/lab_pin.sym} 1820 -770 0 0 {name=l57 lab=m01}
C {devices/lab_pin.sym} 1820 -800 0 0 {name=l58 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -800 0 0 {name=MA1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -830 0 0 {name=l59 lab=t1}
C {devices/lab_pin.sym} 2080 -800 0 0 {name=l60 lab=sel0}
C {devices/lab_pin.sym} 2120 -770 0 0 {name=l61 lab=m01}
C {devices/lab_pin.sym} 2120 -800 0 0 {name=l62 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -800 0 0 {name=MA2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -830 0 0 {name=l63 lab=t2}
C {devices/lab_pin.sym} 2380 -800 0 0 {name=l64 lab=s0b}
C {devices/lab_pin.sym} 2420 -770 0 0 {name=l65 lab=m23}
C {devices/lab_pin.sym} 2420 -800 0 0 {name=l66 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -800 0 0 {name=MA3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 -830 0 0 {name=l67 lab=t3}
C {devices/lab_pin.sym} 2680 -800 0 0 {name=l68 lab=sel0}
C {devices/lab_pin.sym} 2720 -770 0 0 {name=l69 lab=m23}
C {devices/lab_pin.sym} 2720 -800 0 0 {name=l70 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -600 0 0 {name=MB0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -630 0 0 {name=l71 lab=m01}
C {devices/lab_pin.sym} 1780 -600 0 0 {name=l72 lab=s1b}
C {devices/lab_pin.sym} 1820 -570 0 0 {name=l73 lab=mlo}
C {devices/lab_pin.sym} 1820 -600 0 0 {name=l74 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -600 0 0 {name=MB1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -630 0 0 {name=l75 lab=m23}
C {devices/lab_pin.sym} 2080 -600 0 0 {name=l76 lab=sel1}
C {devices/lab_pin.sym} 2120 -570 0 0 {name=l77 lab=mlo}
C {devices/lab_pin.sym} 2120 -600 0 0 {name=l78 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -600 0 0 {name=MC0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -630 0 0 {name=l79 lab=mlo}
C {devices/lab_pin.sym} 2380 -600 0 0 {name=l80 lab=s2b}
C {devices/lab_pin.sym} 2420 -570 0 0 {name=l81 lab=vref}
C {devices/lab_pin.sym} 2420 -600 0 0 {name=l82 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -600 0 0 {name=MC1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {MC1: sel2 high takes t4 whatever sel1, sel0 (sel 5..7 = sel 4)} 2740 -560 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2720 -630 0 0 {name=l83 lab=t4}
C {devices/lab_pin.sym} 2680 -600 0 0 {name=l84 lab=sel2}
C {devices/lab_pin.sym} 2720 -570 0 0 {name=l85 lab=vref}
C {devices/lab_pin.sym} 2720 -600 0 0 {name=l86 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPBS W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {W=1 L=0.15: bias switch, on with en} 40 -40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l87 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l88 lab=enb}
C {devices/lab_pin.sym} 20 30 0 0 {name=l89 lab=pb}
C {devices/lab_pin.sym} 20 0 0 0 {name=l90 lab=vdd}
C {sky130_fd_pr/res_xhigh_po.sym} 20 150 0 0 {name=RB W=0.69 L=15 model=res_xhigh_po spiceprefix=X mult=1}
T {W=0.69 L=15 xhigh-po, about 50 kOhm: (vdd - Vgs(MNB)) / RB = 18 uA self-bias;
moves about 8 % for vdd +-5 %} 60 120 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 120 0 0 {name=l91 lab=pb}
C {devices/lab_pin.sym} 20 180 0 0 {name=l92 lab=nb}
C {devices/lab_pin.sym} 0 150 0 0 {name=l93 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MNB W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {W=2 L=1: bias diode; Vgs about 0.86 V leaves 0.9 V across RB} 40 340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 270 0 0 {name=l94 lab=nb}
C {devices/lab_pin.sym} -20 300 0 0 {name=l95 lab=nb}
C {devices/lab_pin.sym} 20 330 0 0 {name=l96 lab=vss}
C {devices/lab_pin.sym} 20 300 0 0 {name=l97 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=MNM W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {W=2 L=1: copies the bias current into MPB, 1:1} 340 340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 270 0 0 {name=l98 lab=vbp}
C {devices/lab_pin.sym} 280 300 0 0 {name=l99 lab=nb}
C {devices/lab_pin.sym} 320 330 0 0 {name=l100 lab=vss}
C {devices/lab_pin.sym} 320 300 0 0 {name=l101 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MPB W=4 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {W=4 L=0.5: PMOS bias diode, unit of MPT and MOP; regular Vt so the
big output copy leaks little when off} 340 -40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l102 lab=vdd}
C {devices/lab_pin.sym} 280 0 0 0 {name=l103 lab=vbp}
C {devices/lab_pin.sym} 320 30 0 0 {name=l104 lab=vbp}
C {devices/lab_pin.sym} 320 0 0 0 {name=l105 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MPBU W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {W=0.42 L=0.15: en low pulls vbp to vdd} 640 -40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l106 lab=vdd}
C {devices/lab_pin.sym} 580 0 0 0 {name=l107 lab=en}
C {devices/lab_pin.sym} 620 30 0 0 {name=l108 lab=vbp}
C {devices/lab_pin.sym} 620 0 0 0 {name=l109 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MPT W=4 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {W=4 L=0.5: tail, 1 x MPB = 18 uA} 940 -40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l110 lab=vdd}
C {devices/lab_pin.sym} 880 0 0 0 {name=l111 lab=vbp}
C {devices/lab_pin.sym} 920 30 0 0 {name=l112 lab=tail}
C {devices/lab_pin.sym} 920 0 0 0 {name=l113 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 200 0 0 {name=MPA W=16 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {MPA/MPR W=16 L=2 lvt: input pair at 8 uA each; lvt so inputs of 0.21..0.66 V leave
the tail saturated at 1.71 V; W/L = 8 and L=2 for gain (loop gain 62 dB) and offset} 940 160 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 170 0 0 {name=l114 lab=tail}
C {devices/lab_pin.sym} 880 200 0 0 {name=l115 lab=vfb}
C {devices/lab_pin.sym} 920 230 0 0 {name=l116 lab=da}
C {devices/lab_pin.sym} 920 200 0 0 {name=l117 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 200 0 0 {name=MPR W=16 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l118 lab=tail}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l119 lab=vref}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l120 lab=o1}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l121 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 400 0 0 {name=MN3 W=16 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {MN3/MN4 W=16 L=1 lvt: mirror load; wide and lvt, da 0.48 V at fs_hot (0.58 at W=4),
so the pair holds the 0.45 V level against 150 uA; same unit as MNO (no systematic offset)} 940 440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 370 0 0 {name=l122 lab=da}
C {devices/lab_pin.sym} 880 400 0 0 {name=l123 lab=da}
C {devices/lab_pin.sym} 920 430 0 0 {name=l124 lab=vss}
C {devices/lab_pin.sym} 920 400 0 0 {name=l125 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 400 0 0 {name=MN4 W=16 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l126 lab=o1}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l127 lab=da}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l128 lab=vss}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l129 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 400 0 0 {name=MNP W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {W=0.42 L=0.15: en low holds o1 (MNO's gate) at vss} 1540 440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 370 0 0 {name=l130 lab=o1}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l131 lab=enb}
C {devices/lab_pin.sym} 1520 430 0 0 {name=l132 lab=vss}
C {devices/lab_pin.sym} 1520 400 0 0 {name=l133 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MOP W=4 L=0.5 nf=1 mult=13 model=pfet_01v8 spiceprefix=X}
T {W=4 L=0.5 m=13: class-A source, 13 x MPB, 210 uA at 1.25 V: sources >= 150 uA
into R2 besides the divider's 12 uA; regular Vt for low leakage when off} 1840 -40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l134 lab=vdd}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l135 lab=vbp}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l136 lab=po}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l137 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 200 0 0 {name=MPS W=10 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
T {W=10 L=0.15 nf=2: series switch, about 40 mV at 210 uA; off, it stacks with MOP, and
only its small shared drain touches vctrl (hot junction leakage)} 1840 160 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 170 0 0 {name=l138 lab=po}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l139 lab=enb}
C {devices/lab_pin.sym} 1820 230 0 0 {name=l140 lab=vctrl}
C {devices/lab_pin.sym} 1820 200 0 0 {name=l141 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 400 0 0 {name=MNO W=16 L=1 nf=1 mult=26 model=nfet_01v8_lvt spiceprefix=X}
T {W=16 L=1 m=26 lvt: output sink, 26 x MN3 so its Vgs at 210 uA equals
o1's rest voltage (no systematic offset); sinks far more than 150 uA} 1840 440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 370 0 0 {name=l142 lab=no}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l143 lab=o1}
C {devices/lab_pin.sym} 1820 430 0 0 {name=l144 lab=vss}
C {devices/lab_pin.sym} 1820 400 0 0 {name=l145 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 600 0 0 {name=MNS W=10 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
T {W=10 L=0.15 nf=2: series switch between vctrl and MNO, so vctrl sees its small
shared drain, not MNO's 104 um (hot junction leakage); off, stacks with MNO} 1840 640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 570 0 0 {name=l146 lab=vctrl}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l147 lab=en}
C {devices/lab_pin.sym} 1820 630 0 0 {name=l148 lab=no}
C {devices/lab_pin.sym} 1820 600 0 0 {name=l149 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2200 300 0 0 {name=RZ W=0.69 L=3 model=res_high_po spiceprefix=X mult=1}
T {W=0.69 L=3, about 1.9 kOhm: above 1/gm(MNO) (0.3 kOhm), so the Miller zero sits in the left half-plane} 2240 270 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2200 270 0 0 {name=l150 lab=o1}
C {devices/lab_pin.sym} 2200 330 0 0 {name=l151 lab=oz}
C {devices/lab_pin.sym} 2180 300 0 0 {name=l152 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 500 0 0 {name=CC W=16 L=16 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {W=16 L=16 MIM, about 0.5 pF, and CCP beside it: the Miller capacitor split in two halves, one to MNO's
drain no and one to MOP's drain po, each behind its en switch (MNS, MPS), so with en low vctrl does not
carry it (the loop filter's C1 is 1.3 pF; a 1 pF cap on vctrl would add 80 %); the two switches make a
transmission gate, so one half couples well at every level from 0.45 to 1.25 V (vset_loop.sh)} 2240 470 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2200 470 0 0 {name=l153 lab=oz}
C {devices/lab_pin.sym} 2200 530 0 0 {name=l154 lab=no}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 700 0 0 {name=CCP W=16 L=16 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2200 670 0 0 {name=l153p lab=oz}
C {devices/lab_pin.sym} 2200 730 0 0 {name=l154p lab=po}
C {sky130_fd_pr/res_high_po.sym} 2600 200 0 0 {name=RD1 W=0.35 L=60 model=res_high_po spiceprefix=X mult=1}
T {RD1/RD2 W=0.35 L=60 high-po, about 56 kOhm each: equal halves, vfb = vctrl / 2;
11 uA at 1.25 V} 2640 170 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2600 170 0 0 {name=l155 lab=vctrl}
C {devices/lab_pin.sym} 2600 230 0 0 {name=l156 lab=vfb}
C {devices/lab_pin.sym} 2580 200 0 0 {name=l157 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2600 400 0 0 {name=RD2 W=0.35 L=60 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2600 370 0 0 {name=l158 lab=vfb}
C {devices/lab_pin.sym} 2600 430 0 0 {name=l159 lab=nd}
C {devices/lab_pin.sym} 2580 400 0 0 {name=l160 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2600 600 0 0 {name=MND W=10 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {W=10 L=0.15: divider switch, about 1 mV at 12 uA (0.1 %, in the ladder trim)} 2640 640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2620 570 0 0 {name=l161 lab=nd}
C {devices/lab_pin.sym} 2580 600 0 0 {name=l162 lab=en}
C {devices/lab_pin.sym} 2620 630 0 0 {name=l163 lab=vss}
C {devices/lab_pin.sym} 2620 600 0 0 {name=l164 lab=vss}
