v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {phase_buf: ring pair (inp, inn) to a full-swing CMOS phase. A mirror-loaded NMOS pair (M1..M5)
turns the ring's 0.5 V differential swing into a wide swing at o1 (o1 low when inp > inn);
an inverter (M12, M13) makes y, then a NAND with en (M6..M9) and an inverter (M10, M11) drive the
phase's 170 fF. The phase's rising edge follows o1's falling edge (M2 pulling down), not the mirror's
slower rising one: mirror mismatch moves it less.
en low: tail M3 off (no static current), NAND output high, out held low.
Duty cycle near 0.43 at tt and 800 MHz: the mirror's slow rising o1 edge sets the falling phase edge.
Deck: benches/blocks/ring_tt.sp (duty, spacing, power) and phase_buf_tt.sp (input capacitance).} -600 -600 0 0 0.25 0.25 {}
C {devices/iopin.sym} -560 -380 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -560 -350 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -560 -320 0 0 {name=p3 lab=en}
C {devices/ipin.sym} -560 -290 0 0 {name=p4 lab=inp}
C {devices/ipin.sym} -560 -260 0 0 {name=p5 lab=inn}
C {devices/opin.sym} -560 -230 0 0 {name=p6 lab=out}

C {sky130_fd_pr/nfet_01v8.sym} -300 0 0 0 {name=M1 W=3 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {W=3 L=0.3: input pair; area 0.9 um2 for offset (offset / ring slope is phase error);
2 Lmin, and each ring node sees one M1 and one M2 gate (6 fF + Miller); M1 on inn, M2 on inp} -480 -80 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -320 0 0 0 {name=l1 lab=inn}
C {devices/lab_pin.sym} -280 -30 0 0 {name=l2 lab=d1}
C {devices/lab_pin.sym} -280 0 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} -280 30 0 0 {name=l4 lab=s}
C {sky130_fd_pr/nfet_01v8.sym} -100 0 0 0 {name=M2 W=3 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -120 0 0 0 {name=l5 lab=inp}
C {devices/lab_pin.sym} -80 -30 0 0 {name=l6 lab=o1}
C {devices/lab_pin.sym} -80 0 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} -80 30 0 0 {name=l8 lab=s}
C {sky130_fd_pr/nfet_01v8.sym} -200 160 0 0 {name=M3 W=0.8 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {W=0.8 L=0.5, gate = en: tail of about 90 uA; 0.6 gave 0.26 ps more spread a phase under mismatch,
1.2 only 0.13 ps less for 0.85 fF more ring load and 0.06 mW; en low cuts it} -160 140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -220 160 0 0 {name=l9 lab=en}
C {devices/lab_pin.sym} -180 130 0 0 {name=l10 lab=s}
C {devices/lab_pin.sym} -180 160 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} -180 190 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -300 -180 0 0 {name=M4 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {W=2 L=0.15: mirror load; Lmin for a fast mirror pole (duty cycle)} -480 -240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -320 -180 0 0 {name=l13 lab=d1}
C {devices/lab_pin.sym} -280 -210 0 0 {name=l14 lab=vdd}
C {devices/lab_pin.sym} -280 -180 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} -280 -150 0 0 {name=l16 lab=d1}
C {sky130_fd_pr/pfet_01v8.sym} -100 -180 0 0 {name=M5 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -120 -180 0 0 {name=l17 lab=d1}
C {devices/lab_pin.sym} -80 -210 0 0 {name=l18 lab=vdd}
C {devices/lab_pin.sym} -80 -180 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} -80 -150 0 0 {name=l20 lab=o1}

C {sky130_fd_pr/pfet_01v8.sym} 140 -180 0 0 {name=M8 W=2.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {NAND2 (y, en): PMOS W=2.5, NMOS W=1.5 in series; NMOS W=3 moved the spread by 0.05 ps only} 120 -280 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 -180 0 0 {name=l21 lab=y}
C {devices/lab_pin.sym} 160 -210 0 0 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 160 -180 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 160 -150 0 0 {name=l24 lab=x}
C {sky130_fd_pr/pfet_01v8.sym} 300 -180 0 0 {name=M9 W=2.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -180 0 0 {name=l25 lab=en}
C {devices/lab_pin.sym} 320 -210 0 0 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 320 -180 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 320 -150 0 0 {name=l28 lab=x}
C {sky130_fd_pr/nfet_01v8.sym} 140 0 0 0 {name=M6 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 0 0 0 {name=l29 lab=y}
C {devices/lab_pin.sym} 160 -30 0 0 {name=l30 lab=x}
C {devices/lab_pin.sym} 160 0 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 160 30 0 0 {name=l32 lab=na}
C {sky130_fd_pr/nfet_01v8.sym} 140 160 0 0 {name=M7 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 160 0 0 {name=l33 lab=en}
C {devices/lab_pin.sym} 160 130 0 0 {name=l34 lab=na}
C {devices/lab_pin.sym} 160 160 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 160 190 0 0 {name=l36 lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 500 -180 0 0 {name=M11 W=6 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
T {output inverter W=6 / W=3: 180 fF (lanes, route, wire) in ~60 ps edges at 800 MHz} 480 -240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 480 -180 0 0 {name=l37 lab=x}
C {devices/lab_pin.sym} 520 -210 0 0 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 520 -180 0 0 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 520 -150 0 0 {name=l40 lab=out}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=M10 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 0 0 0 {name=l41 lab=x}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l42 lab=out}
C {devices/lab_pin.sym} 520 0 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 520 30 0 0 {name=l44 lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} -100 -400 0 0 {name=M13 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {inverter o1 to y, PMOS W=3 / NMOS W=1.5: a small gate on o1 keeps its falling edge fast (0.5/1 and
1/2 spread the phase 0.8 and 0.1 ps more under mismatch, 2/4 no less)} -300 -500 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -120 -400 0 0 {name=l45 lab=o1}
C {devices/lab_pin.sym} -80 -430 0 0 {name=l46 lab=vdd}
C {devices/lab_pin.sym} -80 -400 0 0 {name=l47 lab=vdd}
C {devices/lab_pin.sym} -80 -370 0 0 {name=l48 lab=y}
C {sky130_fd_pr/nfet_01v8.sym} 100 -400 0 0 {name=M12 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 -400 0 0 {name=l49 lab=o1}
C {devices/lab_pin.sym} 120 -430 0 0 {name=l50 lab=y}
C {devices/lab_pin.sym} 120 -400 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 120 -370 0 0 {name=l52 lab=vss}
