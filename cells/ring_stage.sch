v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ring_stage: one differential delay stage of the four-stage ring (ring_core).
NMOS pair steers the tail current into a PMOS load: diode-connected PMOS in parallel with a
cross-coupled PMOS pair. gm(cross) / gm(diode) = 1/3 at equal current density, so the latch's
loop gain stays near 1/3: the ring oscillates, never latches (skewed corners included).
Two tails in parallel: M7 mirrors the band path's filtered gate vtb, M8 the control path's vtc
(ring_bias); the frequency is set by their sum. MH, the stage's header, opens the supply in standby (slp high).
Deck: benches/blocks/ring_tt.py --all (re-run it after any change here).} -600 -560 0 0 0.25 0.25 {}
C {devices/iopin.sym} -560 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -560 -270 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -560 -240 0 0 {name=p3 lab=vtb}
C {devices/ipin.sym} -560 -90 0 0 {name=p8 lab=vtc}
C {devices/ipin.sym} -560 -60 0 0 {name=p9 lab=slp}
C {devices/ipin.sym} -560 -210 0 0 {name=p4 lab=inp}
C {devices/ipin.sym} -560 -180 0 0 {name=p5 lab=inn}
C {devices/opin.sym} -560 -150 0 0 {name=p6 lab=outp}
C {devices/opin.sym} -560 -120 0 0 {name=p7 lab=outn}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 -300 0 0 {name=M5 W=24 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {W=24 L=0.35 lvt: diode load, sets the swing (0.51 V at 800 MHz); twice the second cut's W: wider loads (W=48) cut the
swing to 0.39 V and added their own capacitance, and the ring's noise barely fell (schematic screening, Noise and
matching); lvt keeps the low level high for the next pair's tail; L=0.35: lvt minimum} -460 -380 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -220 -300 0 0 {name=l1 lab=outn}
C {devices/lab_pin.sym} -180 -330 0 0 {name=l2 lab=vds}
C {devices/lab_pin.sym} -180 -300 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} -180 -270 0 0 {name=l4 lab=outn}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -40 -300 0 0 {name=M3 W=8 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {W=8 L=0.35 lvt: cross-coupled, 1/3 of the diode: negative conductance that sharpens the
edges and raises the gain without latching} -60 -380 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -60 -300 0 0 {name=l5 lab=outp}
C {devices/lab_pin.sym} -20 -330 0 0 {name=l6 lab=vds}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} -20 -270 0 0 {name=l8 lab=outn}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 -300 0 0 {name=M4 W=8 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 100 -300 0 0 {name=l9 lab=outn}
C {devices/lab_pin.sym} 140 -330 0 0 {name=l10 lab=vds}
C {devices/lab_pin.sym} 140 -300 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 140 -270 0 0 {name=l12 lab=outp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 280 -300 0 0 {name=M6 W=24 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 260 -300 0 0 {name=l13 lab=outp}
C {devices/lab_pin.sym} 300 -330 0 0 {name=l14 lab=vds}
C {devices/lab_pin.sym} 300 -300 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 300 -270 0 0 {name=l16 lab=outp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -40 -120 0 0 {name=M1 W=40 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {W=40 L=0.15 lvt: input pair, ten times the second cut: its gates are most of the ring node's capacitance, so the ring
draws 2.6 mW at 800 MHz (1.27 before) and its own noise falls (c 2.5e-15 s against 3.3e-15 at W=16, tt, N = 12);
Lmin for speed; lvt leaves the tails 0.2 V more headroom at the top band} -60 -200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -60 -120 0 0 {name=l17 lab=inp}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l18 lab=outn}
C {devices/lab_pin.sym} -20 -120 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} -20 -90 0 0 {name=l20 lab=tail}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 120 -120 0 0 {name=M2 W=40 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 100 -120 0 0 {name=l21 lab=inn}
C {devices/lab_pin.sym} 140 -150 0 0 {name=l22 lab=outp}
C {devices/lab_pin.sym} 140 -120 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 140 -90 0 0 {name=l24 lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 40 0 0 0 {name=M7 W=64 L=1 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
T {W=64 L=1 nf=8: band tail, 7.6 x ring_bias's band diode (W=8.4 L=1): the bank's filtered share;
L = 1: its flicker is what a current-tuned ring upconverts most (Noise and matching)} 80 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 0 0 0 {name=l25 lab=vtb}
C {devices/lab_pin.sym} 60 -30 0 0 {name=l26 lab=tail}
C {devices/lab_pin.sym} 60 0 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 60 30 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 40 120 0 0 {name=M8 W=64 L=1 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
T {W=64 L=1 nf=8: control tail, 0.94 x ring_bias's control diode (W=68 L=1): the share that moves with vctrl;
L = 1 as the band tail} 80 100 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 120 0 0 {name=l29 lab=vtc}
C {devices/lab_pin.sym} 60 90 0 0 {name=l30 lab=tail}
C {devices/lab_pin.sym} 60 120 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 60 150 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -360 -420 0 0 {name=MH W=96 L=0.15 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
T {W=96 L=0.15: the stage's header (regular Vt: the lvt PMOS has no L=0.15), on (slp low) with about 20 mV across it at 800 MHz; off in standby, so the
ring stops while vtb and vtc stay where they are (the band node's low-pass must not be pulled: DR-21)} -620 -500 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -380 -420 0 0 {name=l33 lab=slp}
C {devices/lab_pin.sym} -340 -450 2 0 {name=l34 lab=vdd}
C {devices/lab_pin.sym} -340 -420 2 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} -340 -390 2 0 {name=l36 lab=vds}
