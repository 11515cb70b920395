v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ring_stage: one differential delay stage of the four-stage ring (ring_core).
NMOS pair steers the tail current into a PMOS load: diode-connected PMOS in parallel with a
cross-coupled PMOS pair. gm(cross) / gm(diode) = 4/12 at equal current density, so the latch's
loop gain stays near 1/3: the ring oscillates, never latches (skewed corners included).
The tail mirrors ring_bias's tail diode (W=6 L=0.5) by 4: the frequency is set by vtail.
Deck: benches/blocks/ring_tt.py --all (re-run it after any change here).} -600 -520 0 0 0.25 0.25 {}
C {devices/iopin.sym} -560 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -560 -270 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -560 -240 0 0 {name=p3 lab=vtail}
C {devices/ipin.sym} -560 -210 0 0 {name=p4 lab=inp}
C {devices/ipin.sym} -560 -180 0 0 {name=p5 lab=inn}
C {devices/opin.sym} -560 -150 0 0 {name=p6 lab=outp}
C {devices/opin.sym} -560 -120 0 0 {name=p7 lab=outn}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 -300 0 0 {name=M5 W=12 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {W=12 L=0.35 lvt: diode load, sets the swing (~0.5 V at 150 uA); lvt keeps the low level high enough
for the next pair's tail; L=0.35 is the lvt minimum (2.3 Lmin of the kit) for flicker} -460 -380 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -220 -300 0 0 {name=l1 lab=outn}
C {devices/lab_pin.sym} -180 -330 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} -180 -300 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} -180 -270 0 0 {name=l4 lab=outn}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -40 -300 0 0 {name=M3 W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {W=4 L=0.35 lvt: cross-coupled, 1/3 of the diode: negative conductance that sharpens the
edges and raises the gain without latching} -60 -380 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -60 -300 0 0 {name=l5 lab=outp}
C {devices/lab_pin.sym} -20 -330 0 0 {name=l6 lab=vdd}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} -20 -270 0 0 {name=l8 lab=outn}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 -300 0 0 {name=M4 W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 100 -300 0 0 {name=l9 lab=outn}
C {devices/lab_pin.sym} 140 -330 0 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 140 -300 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 140 -270 0 0 {name=l12 lab=outp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 280 -300 0 0 {name=M6 W=12 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 260 -300 0 0 {name=l13 lab=outp}
C {devices/lab_pin.sym} 300 -330 0 0 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 300 -300 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 300 -270 0 0 {name=l16 lab=outp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -40 -120 0 0 {name=M1 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {W=4 L=0.15 lvt: input pair; Lmin because speed does not allow 2 Lmin (at L=0.3 the ring tops out
near 1.06 GHz, not 1.3); lvt leaves the tail 0.2 V more headroom at the top band} -60 -200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -60 -120 0 0 {name=l17 lab=inp}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l18 lab=outn}
C {devices/lab_pin.sym} -20 -120 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} -20 -90 0 0 {name=l20 lab=tail}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 120 -120 0 0 {name=M2 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 100 -120 0 0 {name=l21 lab=inn}
C {devices/lab_pin.sym} 140 -150 0 0 {name=l22 lab=outp}
C {devices/lab_pin.sym} 140 -120 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 140 -90 0 0 {name=l24 lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 40 0 0 0 {name=M7 W=24 L=0.5 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
T {W=24 L=0.5 nf=4: tail, 4 x the tail diode in ring_bias (W=6 L=0.5); 60..530 uA over the bands;
L = 3.3 Lmin: tail flicker is what a current-tuned ring upconverts most} 80 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 0 0 0 {name=l25 lab=vtail}
C {devices/lab_pin.sym} 60 -30 0 0 {name=l26 lab=tail}
C {devices/lab_pin.sym} 60 0 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 60 30 0 0 {name=l28 lab=vss}
