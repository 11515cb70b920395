v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lpf: loop filter. C1 from vctrl to vss; R2 in series with C2 from vctrl to vss.
First sizes from the architecture (eq. 2.8 of the top-down PLL method, 70 deg, N=14, K_vco=250 MHz/V,
I_cp=100 uA) were C1 1.28 pF, R2 9.1 kOhm, C2 39.8 pF; the present ones are beside each device. A re-size is the one line of each device.
MIM bottom plate (c1, met3) always to vss, so its substrate parasitic is shorted.
R2 is ONE segment of high-po poly W=2.85 (its length beside it); cp's R_twin is 12 of the same segments:
a new R2 length must be copied to cp's RT line (benches/blocks/cp_tt.sp prints I_cp R2).} -40 -300 0 0 0.2 0.2 {}
C {devices/iopin.sym} -200 -200 0 0 {name=p1 lab=vctrl}
C {devices/iopin.sym} -200 -180 0 0 {name=p2 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=C1 model=cap_mim_m3_1 W=20.08 L=20.08 MF=1 spiceprefix=X}
T {C1 0.819 pF drawn: one 20.08 x 20.08 um MIM, (W+0.15)(L+0.15) x 2 fF/um2. The method's C1 is 1.210 pF; the
other blocks put 0.379 pF on vctrl and R2 12 fF (model bench at tt, in-place fit), so 0.819 pF is drawn
(python3 -m model.filter --icp 111.97e-6 --kvco 241.87e6 --n 16 --c1-in-place 0.391e-12)} 220 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l1 lab=vctrl}
C {devices/lab_pin.sym} 200 30 0 0 {name=l2 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 400 160 0 0 {name=R2 L=82.90 model=res_high_po_2p85 spiceprefix=X mult=1}
T {R2 9.58 kOhm (method, 70 deg, from the gain and pump current measured at tt): one W=2.85 high-po
segment, L=82.90 (325 Ohm/sq body + 115 Ohm head); cp's R_twin is 12 of the same segment.
W=2.85 for matching with cp's R_twin: sigma(dR/R) = 2.06 %um / sqrt(W L) = 0.14 %, 3 sigma 0.4 % of the 1 % budget
(W=1.41 gives 0.87 % at 3 sigma, W=0.69 fails)} 440 100 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 400 130 0 0 {name=l3 lab=vctrl}
C {devices/lab_pin.sym} 400 190 0 0 {name=l4 lab=nr2}
C {devices/lab_pin.sym} 380 160 0 0 {name=l5 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 320 0 0 {name=C2 model=cap_mim_m3_1 W=29.12 L=29.12 MF=22 spiceprefix=X}
T {C2 37.70 pF (method, 70 deg): 22 MIM units of 29.12 x 29.12 um (1.714 pF each); the kit's largest unit is 30 x 30 um} 440 300 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 400 290 0 0 {name=l6 lab=nr2}
C {devices/lab_pin.sym} 400 350 0 0 {name=l7 lab=vss}
