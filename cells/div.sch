v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {div: feedback divider, N = 12 + s (s = s2 s1 s0 = 0..4; 5..7 give 16). All flops are TSPC (9T, inverting: out = stage-1 function at the clk rising edge).
Prescaler FF1/FF2 (clk): u' = NOR(u, q2 m), q2 = u one clk later: divides by 3 while m = 1, by 2 while m = 0; u rises once a prescaler period.
Program counter K1..K3 (pclk = u buffered): three inverting flops in a ring, y1' = !y3, y2' = !y1, y3' = !y2: a 6-state Johnson counter (P = 6),
legal states 100 101 001 011 010 110 (y1 y2 y3). Swallow by decode: m = y1 y2 (s1 + s2) + y3 (s2 + s1 y2 + s0 y1) is 1 in s of the 6 states
(s0: 101; s1: 011 110; s2: 101 001 011 110), never in 100, so N = 2 P + s. Retime K4 (clk): fb' = NOR(y2, y3, pclk) = counter in 100 and u low:
fb rises one clk edge after the second clk edge of state 100, is one clk period wide, and no counter ripple reaches it (masked by pclk).
Reset (rst_n low, static with clk stopped at either level): u = 1, q2 = 0, y = 101, fb = 0 = the state one edge after fb's own period began:
the first fb rising edge comes on the N-th clk rising edge after rst_n rises (the (N+1)-th if rst_n rises less than ~0.12 ns before a clk edge).
Reset style A (FF1 FF2 K1 K3, out = 1): B node held low, its precharge opened. Style B (K2 K4, out = 0): out pulled low, B held high (their stage-1
input is low in reset, so nothing fights). Bench: benches/blocks/div_tt.sp (counts), div_reset_tt.sp (static reset and wake).} -600 -700 0 0 0.25 0.25 {}
C {devices/iopin.sym} -600 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -600 80 0 0 {name=p3 lab=clk}
C {devices/ipin.sym} -600 120 0 0 {name=p4 lab=rst_n}
C {devices/ipin.sym} -600 160 0 0 {name=p5 lab=s2}
C {devices/ipin.sym} -600 200 0 0 {name=p6 lab=s1}
C {devices/ipin.sym} -600 240 0 0 {name=p7 lab=s0}
C {devices/opin.sym} -600 280 0 0 {name=p8 lab=fb}
T {FF1 (clk): u' = NOR(u, q2 m)} 0 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MA1p1 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=lA1p1g lab=u}
C {devices/lab_pin.sym} 20 -30 0 1 {name=lA1p1s lab=vdd}
C {devices/lab_pin.sym} 20 30 0 1 {name=lA1p1d lab=a1n1}
C {devices/lab_pin.sym} 20 0 0 1 {name=lA1p1b lab=vdd}
T {W=1.5: 3 PMOS in series (u, q2||m, clk): A1 rises in the clk-low half at 3 GHz} 150 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MA1p2 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 200 0 0 {name=lA1p2g lab=q2}
C {devices/lab_pin.sym} 20 170 0 1 {name=lA1p2s lab=a1n1}
C {devices/lab_pin.sym} 20 230 0 1 {name=lA1p2d lab=a1n2}
C {devices/lab_pin.sym} 20 200 0 1 {name=lA1p2b lab=vdd}
T {W=1.5: as MA1p1 (q2 branch of the stack)} 150 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MA1p3 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 400 0 0 {name=lA1p3g lab=m}
C {devices/lab_pin.sym} 20 370 0 1 {name=lA1p3s lab=a1n1}
C {devices/lab_pin.sym} 20 430 0 1 {name=lA1p3d lab=a1n2}
C {devices/lab_pin.sym} 20 400 0 1 {name=lA1p3b lab=vdd}
T {W=1.5: as MA1p1 (m branch: alone it sets divide-by-2)} 150 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MA1p4 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 600 0 0 {name=lA1p4g lab=clk}
C {devices/lab_pin.sym} 20 570 0 1 {name=lA1p4s lab=a1n2}
C {devices/lab_pin.sym} 20 630 0 1 {name=lA1p4d lab=a1}
C {devices/lab_pin.sym} 20 600 0 1 {name=lA1p4b lab=vdd}
T {W=1.5: clocked PMOS next to A1 (no charge sharing onto A1 in clk high)} 150 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MA1n1 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 800 0 0 {name=lA1n1g lab=u}
C {devices/lab_pin.sym} 20 770 0 1 {name=lA1n1d lab=a1}
C {devices/lab_pin.sym} 20 830 0 1 {name=lA1n1s lab=vss}
C {devices/lab_pin.sym} 20 800 0 1 {name=lA1n1b lab=vss}
T {W=0.65: single pull-down, as fast as the 3-PMOS pull-up} 150 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MA1n2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1000 0 0 {name=lA1n2g lab=q2}
C {devices/lab_pin.sym} 20 970 0 1 {name=lA1n2d lab=a1}
C {devices/lab_pin.sym} 20 1030 0 1 {name=lA1n2s lab=a1n3}
C {devices/lab_pin.sym} 20 1000 0 1 {name=lA1n2b lab=vss}
T {W=1: q2 m pull-down, 2 in series, each wider than MA1n1} 150 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MA1n3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1200 0 0 {name=lA1n3g lab=m}
C {devices/lab_pin.sym} 20 1170 0 1 {name=lA1n3d lab=a1n3}
C {devices/lab_pin.sym} 20 1230 0 1 {name=lA1n3s lab=vss}
C {devices/lab_pin.sym} 20 1200 0 1 {name=lA1n3b lab=vss}
T {W=1: as MA1n2} 150 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1400 0 0 {name=MB1p1 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1400 0 0 {name=lB1p1g lab=rst}
C {devices/lab_pin.sym} 20 1370 0 1 {name=lB1p1s lab=vdd}
C {devices/lab_pin.sym} 20 1430 0 1 {name=lB1p1d lab=b1n1}
C {devices/lab_pin.sym} 20 1400 0 1 {name=lB1p1b lab=vdd}
T {W=2: reset opens B1's precharge; in series with it, so twice its width} 150 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=MB1p2 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1600 0 0 {name=lB1p2g lab=clk}
C {devices/lab_pin.sym} 20 1570 0 1 {name=lB1p2s lab=b1n1}
C {devices/lab_pin.sym} 20 1630 0 1 {name=lB1p2d lab=b1}
C {devices/lab_pin.sym} 20 1600 0 1 {name=lB1p2b lab=vdd}
T {W=2: precharges B1 in the clk-low half (2 in series)} 150 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=MB1n1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1800 0 0 {name=lB1n1g lab=a1}
C {devices/lab_pin.sym} 20 1770 0 1 {name=lB1n1d lab=b1}
C {devices/lab_pin.sym} 20 1830 0 1 {name=lB1n1s lab=b1n2}
C {devices/lab_pin.sym} 20 1800 0 1 {name=lB1n1b lab=vss}
T {W=1: evaluates B1 at clk rise; fast, so u's glitch on 1-1 is short} 150 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2000 0 0 {name=MB1n2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 2000 0 0 {name=lB1n2g lab=clk}
C {devices/lab_pin.sym} 20 1970 0 1 {name=lB1n2d lab=b1n2}
C {devices/lab_pin.sym} 20 2030 0 1 {name=lB1n2s lab=vss}
C {devices/lab_pin.sym} 20 2000 0 1 {name=lB1n2b lab=vss}
T {W=1: as MB1n1 (clock foot)} 150 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2200 0 0 {name=MB1r W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 2200 0 0 {name=lB1rg lab=rst}
C {devices/lab_pin.sym} 20 2170 0 1 {name=lB1rd lab=b1}
C {devices/lab_pin.sym} 20 2230 0 1 {name=lB1rs lab=vss}
C {devices/lab_pin.sym} 20 2200 0 1 {name=lB1rb lab=vss}
T {W=0.42 min: reset holds B1 low, so u = 1 statically; min for B1's load} 150 2190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2400 0 0 {name=MC1p W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 2400 0 0 {name=lC1pg lab=b1}
C {devices/lab_pin.sym} 20 2370 0 1 {name=lC1ps lab=vdd}
C {devices/lab_pin.sym} 20 2430 0 1 {name=lC1pd lab=u}
C {devices/lab_pin.sym} 20 2400 0 1 {name=lC1pb lab=vdd}
T {W=1.5: u pull-up; u drives FF1, FF2 and the pclk inverter (about 8 fF)} 150 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2600 0 0 {name=MC1n1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 2600 0 0 {name=lC1n1g lab=clk}
C {devices/lab_pin.sym} 20 2570 0 1 {name=lC1n1d lab=u}
C {devices/lab_pin.sym} 20 2630 0 1 {name=lC1n1s lab=c1n}
C {devices/lab_pin.sym} 20 2600 0 1 {name=lC1n1b lab=vss}
T {W=1: u pull-down, 2 in series, matched to MC1p} 150 2590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2800 0 0 {name=MC1n2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 2800 0 0 {name=lC1n2g lab=b1}
C {devices/lab_pin.sym} 20 2770 0 1 {name=lC1n2d lab=c1n}
C {devices/lab_pin.sym} 20 2830 0 1 {name=lC1n2s lab=vss}
C {devices/lab_pin.sym} 20 2800 0 1 {name=lC1n2b lab=vss}
T {W=1: as MC1n1} 150 2790 0 0 0.2 0.2 {}
T {FF2 (clk): x2' = !u; q2 = !x2} 1400 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=MA2p1 W=1.2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 0 0 0 {name=lA2p1g lab=u}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=lA2p1s lab=vdd}
C {devices/lab_pin.sym} 1420 30 0 1 {name=lA2p1d lab=a2n1}
C {devices/lab_pin.sym} 1420 0 0 1 {name=lA2p1b lab=vdd}
T {W=1.2: stage-1 inverter of u, 2 PMOS in series; lighter than FF1's (one input)} 1550 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 200 0 0 {name=MA2p2 W=1.2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 200 0 0 {name=lA2p2g lab=clk}
C {devices/lab_pin.sym} 1420 170 0 1 {name=lA2p2s lab=a2n1}
C {devices/lab_pin.sym} 1420 230 0 1 {name=lA2p2d lab=a2}
C {devices/lab_pin.sym} 1420 200 0 1 {name=lA2p2b lab=vdd}
T {W=1.2: clocked PMOS next to A2} 1550 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 400 0 0 {name=MA2n W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 400 0 0 {name=lA2ng lab=u}
C {devices/lab_pin.sym} 1420 370 0 1 {name=lA2nd lab=a2}
C {devices/lab_pin.sym} 1420 430 0 1 {name=lA2ns lab=vss}
C {devices/lab_pin.sym} 1420 400 0 1 {name=lA2nb lab=vss}
T {W=0.65: stage-1 pull-down} 1550 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 600 0 0 {name=MB2p1 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 600 0 0 {name=lB2p1g lab=rst}
C {devices/lab_pin.sym} 1420 570 0 1 {name=lB2p1s lab=vdd}
C {devices/lab_pin.sym} 1420 630 0 1 {name=lB2p1d lab=b2n1}
C {devices/lab_pin.sym} 1420 600 0 1 {name=lB2p1b lab=vdd}
T {W=2: reset opens B2's precharge (as MB1p1)} 1550 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 800 0 0 {name=MB2p2 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 800 0 0 {name=lB2p2g lab=clk}
C {devices/lab_pin.sym} 1420 770 0 1 {name=lB2p2s lab=b2n1}
C {devices/lab_pin.sym} 1420 830 0 1 {name=lB2p2d lab=b2}
C {devices/lab_pin.sym} 1420 800 0 1 {name=lB2p2b lab=vdd}
T {W=2: B2 precharge (as MB1p2)} 1550 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1000 0 0 {name=MB2n1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 1000 0 0 {name=lB2n1g lab=a2}
C {devices/lab_pin.sym} 1420 970 0 1 {name=lB2n1d lab=b2}
C {devices/lab_pin.sym} 1420 1030 0 1 {name=lB2n1s lab=b2n2}
C {devices/lab_pin.sym} 1420 1000 0 1 {name=lB2n1b lab=vss}
T {W=1: B2 evaluate (as MB1n1)} 1550 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1200 0 0 {name=MB2n2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 1200 0 0 {name=lB2n2g lab=clk}
C {devices/lab_pin.sym} 1420 1170 0 1 {name=lB2n2d lab=b2n2}
C {devices/lab_pin.sym} 1420 1230 0 1 {name=lB2n2s lab=vss}
C {devices/lab_pin.sym} 1420 1200 0 1 {name=lB2n2b lab=vss}
T {W=1: clock foot (as MB1n2)} 1550 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1400 0 0 {name=MB2r W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 1400 0 0 {name=lB2rg lab=rst}
C {devices/lab_pin.sym} 1420 1370 0 1 {name=lB2rd lab=b2}
C {devices/lab_pin.sym} 1420 1430 0 1 {name=lB2rs lab=vss}
C {devices/lab_pin.sym} 1420 1400 0 1 {name=lB2rb lab=vss}
T {W=0.42 min: reset holds B2 low, so x2 = 1 (q2 = 0) statically} 1550 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1600 0 0 {name=MC2p W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 1600 0 0 {name=lC2pg lab=b2}
C {devices/lab_pin.sym} 1420 1570 0 1 {name=lC2ps lab=vdd}
C {devices/lab_pin.sym} 1420 1630 0 1 {name=lC2pd lab=x2}
C {devices/lab_pin.sym} 1420 1600 0 1 {name=lC2pb lab=vdd}
T {W=1.5: x2 pull-up (as MC1p)} 1550 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1800 0 0 {name=MC2n1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 1800 0 0 {name=lC2n1g lab=clk}
C {devices/lab_pin.sym} 1420 1770 0 1 {name=lC2n1d lab=x2}
C {devices/lab_pin.sym} 1420 1830 0 1 {name=lC2n1s lab=c2n}
C {devices/lab_pin.sym} 1420 1800 0 1 {name=lC2n1b lab=vss}
T {W=1: x2 pull-down, 2 in series} 1550 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 2000 0 0 {name=MC2n2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 2000 0 0 {name=lC2n2g lab=b2}
C {devices/lab_pin.sym} 1420 1970 0 1 {name=lC2n2d lab=c2n}
C {devices/lab_pin.sym} 1420 2030 0 1 {name=lC2n2s lab=vss}
C {devices/lab_pin.sym} 1420 2000 0 1 {name=lC2n2b lab=vss}
T {W=1: as MC2n1} 1550 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 2200 0 0 {name=MQ2p W=1.3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 2200 0 0 {name=lQ2pg lab=x2}
C {devices/lab_pin.sym} 1420 2170 0 1 {name=lQ2ps lab=vdd}
C {devices/lab_pin.sym} 1420 2230 0 1 {name=lQ2pd lab=q2}
C {devices/lab_pin.sym} 1420 2200 0 1 {name=lQ2pb lab=vdd}
T {W=1.3: q2 = !x2, the prescaler's one non-inverting step (a 3-cycle needs one); 2:1 for equal edges} 1550 2190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 2400 0 0 {name=MQ2n W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 2400 0 0 {name=lQ2ng lab=x2}
C {devices/lab_pin.sym} 1420 2370 0 1 {name=lQ2nd lab=q2}
C {devices/lab_pin.sym} 1420 2430 0 1 {name=lQ2ns lab=vss}
C {devices/lab_pin.sym} 1420 2400 0 1 {name=lQ2nb lab=vss}
T {W=0.65: drives FF1's q2 gates (2.5 um)} 1550 2390 0 0 0.2 0.2 {}
T {rst = !rst_n; pclk = u buffered; m = !mcb} 2800 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 0 0 0 {name=MRi1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 0 0 0 {name=lRi1g lab=rst_n}
C {devices/lab_pin.sym} 2820 -30 0 1 {name=lRi1s lab=vdd}
C {devices/lab_pin.sym} 2820 30 0 1 {name=lRi1d lab=rst}
C {devices/lab_pin.sym} 2820 0 0 1 {name=lRi1b lab=vdd}
T {W=0.84: rst for the reset devices (about 9 um of gate); not timing-critical} 2950 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 200 0 0 {name=MRi2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 200 0 0 {name=lRi2g lab=rst_n}
C {devices/lab_pin.sym} 2820 170 0 1 {name=lRi2d lab=rst}
C {devices/lab_pin.sym} 2820 230 0 1 {name=lRi2s lab=vss}
C {devices/lab_pin.sym} 2820 200 0 1 {name=lRi2b lab=vss}
T {W=0.42 min: rst falls well within a clk period; sets part of the 0.12 ns release window} 2950 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 400 0 0 {name=MU1p W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 400 0 0 {name=lU1pg lab=u}
C {devices/lab_pin.sym} 2820 370 0 1 {name=lU1ps lab=vdd}
C {devices/lab_pin.sym} 2820 430 0 1 {name=lU1pd lab=ub}
C {devices/lab_pin.sym} 2820 400 0 1 {name=lU1pb lab=vdd}
T {W=1: first of the pclk buffer; small to keep u's load low} 2950 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 600 0 0 {name=MU1n W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 600 0 0 {name=lU1ng lab=u}
C {devices/lab_pin.sym} 2820 570 0 1 {name=lU1nd lab=ub}
C {devices/lab_pin.sym} 2820 630 0 1 {name=lU1ns lab=vss}
C {devices/lab_pin.sym} 2820 600 0 1 {name=lU1nb lab=vss}
T {W=0.5: 2:1 with MU1p} 2950 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 800 0 0 {name=MU2p W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 800 0 0 {name=lU2pg lab=ub}
C {devices/lab_pin.sym} 2820 770 0 1 {name=lU2ps lab=vdd}
C {devices/lab_pin.sym} 2820 830 0 1 {name=lU2pd lab=pclk}
C {devices/lab_pin.sym} 2820 800 0 1 {name=lU2pb lab=vdd}
T {W=2: pclk drives 12 clocked gates of K1..K3 and K4's mask (about 20 fF): sharp pclk edge} 2950 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1000 0 0 {name=MU2n W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 1000 0 0 {name=lU2ng lab=ub}
C {devices/lab_pin.sym} 2820 970 0 1 {name=lU2nd lab=pclk}
C {devices/lab_pin.sym} 2820 1030 0 1 {name=lU2ns lab=vss}
C {devices/lab_pin.sym} 2820 1000 0 1 {name=lU2nb lab=vss}
T {W=1: 2:1 with MU2p} 2950 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 1200 0 0 {name=MMip W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 1200 0 0 {name=lMipg lab=mcb}
C {devices/lab_pin.sym} 2820 1170 0 1 {name=lMips lab=vdd}
C {devices/lab_pin.sym} 2820 1230 0 1 {name=lMipd lab=m}
C {devices/lab_pin.sym} 2820 1200 0 1 {name=lMipb lab=vdd}
T {W=0.84: m has two clk periods to settle; small} 2950 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1400 0 0 {name=MMin W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 1400 0 0 {name=lMing lab=mcb}
C {devices/lab_pin.sym} 2820 1370 0 1 {name=lMind lab=m}
C {devices/lab_pin.sym} 2820 1430 0 1 {name=lMins lab=vss}
C {devices/lab_pin.sym} 2820 1400 0 1 {name=lMinb lab=vss}
T {W=0.42 min: as MMip} 2950 1390 0 0 0.2 0.2 {}
T {K1 (pclk): y1' = !y3, reset style A (y1 = 1)} 4200 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 0 0 0 {name=MK1a0 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4180 0 0 0 {name=lK1a0g lab=y3}
C {devices/lab_pin.sym} 4220 -30 0 1 {name=lK1a0s lab=vdd}
C {devices/lab_pin.sym} 4220 30 0 1 {name=lK1a0d lab=k1p0}
C {devices/lab_pin.sym} 4220 0 0 1 {name=lK1a0b lab=vdd}
T {W=0.84: counter runs at most clk/2 (800 MHz): small flops; 2 PMOS in series} 4350 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 200 0 0 {name=MK1ac W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4180 200 0 0 {name=lK1acg lab=pclk}
C {devices/lab_pin.sym} 4220 170 0 1 {name=lK1acs lab=k1p0}
C {devices/lab_pin.sym} 4220 230 0 1 {name=lK1acd lab=k1a}
C {devices/lab_pin.sym} 4220 200 0 1 {name=lK1acb lab=vdd}
T {W=0.84: clocked PMOS next to A} 4350 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 400 0 0 {name=MK1an0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4180 400 0 0 {name=lK1an0g lab=y3}
C {devices/lab_pin.sym} 4220 370 0 1 {name=lK1an0d lab=k1a}
C {devices/lab_pin.sym} 4220 430 0 1 {name=lK1an0s lab=vss}
C {devices/lab_pin.sym} 4220 400 0 1 {name=lK1an0b lab=vss}
T {W=0.42 min: stage-1 pull-down} 4350 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 600 0 0 {name=MK1br1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4180 600 0 0 {name=lK1br1g lab=rst}
C {devices/lab_pin.sym} 4220 570 0 1 {name=lK1br1s lab=vdd}
C {devices/lab_pin.sym} 4220 630 0 1 {name=lK1br1d lab=k1r}
C {devices/lab_pin.sym} 4220 600 0 1 {name=lK1br1b lab=vdd}
T {W=1: reset opens B's precharge; 2 in series} 4350 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 800 0 0 {name=MK1bp W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4180 800 0 0 {name=lK1bpg lab=pclk}
C {devices/lab_pin.sym} 4220 770 0 1 {name=lK1bps lab=k1r}
C {devices/lab_pin.sym} 4220 830 0 1 {name=lK1bpd lab=k1b}
C {devices/lab_pin.sym} 4220 800 0 1 {name=lK1bpb lab=vdd}
T {W=1: B precharge in pclk low} 4350 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 1000 0 0 {name=MK1brn W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4180 1000 0 0 {name=lK1brng lab=rst}
C {devices/lab_pin.sym} 4220 970 0 1 {name=lK1brnd lab=k1b}
C {devices/lab_pin.sym} 4220 1030 0 1 {name=lK1brns lab=vss}
C {devices/lab_pin.sym} 4220 1000 0 1 {name=lK1brnb lab=vss}
T {W=0.42 min: reset holds B low, y1 = 1 statically} 4350 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 1200 0 0 {name=MK1bn1 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4180 1200 0 0 {name=lK1bn1g lab=k1a}
C {devices/lab_pin.sym} 4220 1170 0 1 {name=lK1bn1d lab=k1b}
C {devices/lab_pin.sym} 4220 1230 0 1 {name=lK1bn1s lab=k1m}
C {devices/lab_pin.sym} 4220 1200 0 1 {name=lK1bn1b lab=vss}
T {W=0.65: B evaluate, 2 in series} 4350 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 1400 0 0 {name=MK1bn2 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4180 1400 0 0 {name=lK1bn2g lab=pclk}
C {devices/lab_pin.sym} 4220 1370 0 1 {name=lK1bn2d lab=k1m}
C {devices/lab_pin.sym} 4220 1430 0 1 {name=lK1bn2s lab=vss}
C {devices/lab_pin.sym} 4220 1400 0 1 {name=lK1bn2b lab=vss}
T {W=0.65: clock foot} 4350 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 1600 0 0 {name=MK1cp W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4180 1600 0 0 {name=lK1cpg lab=k1b}
C {devices/lab_pin.sym} 4220 1570 0 1 {name=lK1cps lab=vdd}
C {devices/lab_pin.sym} 4220 1630 0 1 {name=lK1cpd lab=y1}
C {devices/lab_pin.sym} 4220 1600 0 1 {name=lK1cpb lab=vdd}
T {W=1: y1 drives K2 and the m decode (about 6 fF)} 4350 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 1800 0 0 {name=MK1cn1 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4180 1800 0 0 {name=lK1cn1g lab=pclk}
C {devices/lab_pin.sym} 4220 1770 0 1 {name=lK1cn1d lab=y1}
C {devices/lab_pin.sym} 4220 1830 0 1 {name=lK1cn1s lab=k1o}
C {devices/lab_pin.sym} 4220 1800 0 1 {name=lK1cn1b lab=vss}
T {W=0.65: y1 pull-down, 2 in series} 4350 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 2000 0 0 {name=MK1cn2 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4180 2000 0 0 {name=lK1cn2g lab=k1b}
C {devices/lab_pin.sym} 4220 1970 0 1 {name=lK1cn2d lab=k1o}
C {devices/lab_pin.sym} 4220 2030 0 1 {name=lK1cn2s lab=vss}
C {devices/lab_pin.sym} 4220 2000 0 1 {name=lK1cn2b lab=vss}
T {W=0.65: as MK1cn1} 4350 1990 0 0 0.2 0.2 {}
T {K2 (pclk): y2' = !y1, reset style B (y2 = 0)} 5600 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 5600 0 0 0 {name=MK2a0 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5580 0 0 0 {name=lK2a0g lab=y1}
C {devices/lab_pin.sym} 5620 -30 0 1 {name=lK2a0s lab=vdd}
C {devices/lab_pin.sym} 5620 30 0 1 {name=lK2a0d lab=k2p0}
C {devices/lab_pin.sym} 5620 0 0 1 {name=lK2a0b lab=vdd}
T {W=0.84: as K1 (2 PMOS in series)} 5750 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5600 200 0 0 {name=MK2ac W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5580 200 0 0 {name=lK2acg lab=pclk}
C {devices/lab_pin.sym} 5620 170 0 1 {name=lK2acs lab=k2p0}
C {devices/lab_pin.sym} 5620 230 0 1 {name=lK2acd lab=k2a}
C {devices/lab_pin.sym} 5620 200 0 1 {name=lK2acb lab=vdd}
T {W=0.84: clocked PMOS next to A} 5750 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5600 400 0 0 {name=MK2an0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5580 400 0 0 {name=lK2an0g lab=y1}
C {devices/lab_pin.sym} 5620 370 0 1 {name=lK2an0d lab=k2a}
C {devices/lab_pin.sym} 5620 430 0 1 {name=lK2an0s lab=vss}
C {devices/lab_pin.sym} 5620 400 0 1 {name=lK2an0b lab=vss}
T {W=0.42 min: in reset y1 = 1 holds A low, so MK2bh never fights} 5750 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5600 600 0 0 {name=MK2bp W=0.65 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5580 600 0 0 {name=lK2bpg lab=pclk}
C {devices/lab_pin.sym} 5620 570 0 1 {name=lK2bps lab=vdd}
C {devices/lab_pin.sym} 5620 630 0 1 {name=lK2bpd lab=k2b}
C {devices/lab_pin.sym} 5620 600 0 1 {name=lK2bpb lab=vdd}
T {W=0.65: B precharge, single device} 5750 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5600 800 0 0 {name=MK2bh W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5580 800 0 0 {name=lK2bhg lab=rst_n}
C {devices/lab_pin.sym} 5620 770 0 1 {name=lK2bhs lab=vdd}
C {devices/lab_pin.sym} 5620 830 0 1 {name=lK2bhd lab=k2b}
C {devices/lab_pin.sym} 5620 800 0 1 {name=lK2bhb lab=vdd}
T {W=0.42 min: reset holds B high, so y2's pull-up stays off} 5750 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5600 1000 0 0 {name=MK2cr W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5580 1000 0 0 {name=lK2crg lab=rst}
C {devices/lab_pin.sym} 5620 970 0 1 {name=lK2crd lab=y2}
C {devices/lab_pin.sym} 5620 1030 0 1 {name=lK2crs lab=vss}
C {devices/lab_pin.sym} 5620 1000 0 1 {name=lK2crb lab=vss}
T {W=0.42 min: reset holds y2 = 0 statically} 5750 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5600 1200 0 0 {name=MK2bn1 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5580 1200 0 0 {name=lK2bn1g lab=k2a}
C {devices/lab_pin.sym} 5620 1170 0 1 {name=lK2bn1d lab=k2b}
C {devices/lab_pin.sym} 5620 1230 0 1 {name=lK2bn1s lab=k2m}
C {devices/lab_pin.sym} 5620 1200 0 1 {name=lK2bn1b lab=vss}
T {W=0.65: B evaluate, 2 in series} 5750 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5600 1400 0 0 {name=MK2bn2 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5580 1400 0 0 {name=lK2bn2g lab=pclk}
C {devices/lab_pin.sym} 5620 1370 0 1 {name=lK2bn2d lab=k2m}
C {devices/lab_pin.sym} 5620 1430 0 1 {name=lK2bn2s lab=vss}
C {devices/lab_pin.sym} 5620 1400 0 1 {name=lK2bn2b lab=vss}
T {W=0.65: clock foot} 5750 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5600 1600 0 0 {name=MK2cp W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5580 1600 0 0 {name=lK2cpg lab=k2b}
C {devices/lab_pin.sym} 5620 1570 0 1 {name=lK2cps lab=vdd}
C {devices/lab_pin.sym} 5620 1630 0 1 {name=lK2cpd lab=y2}
C {devices/lab_pin.sym} 5620 1600 0 1 {name=lK2cpb lab=vdd}
T {W=1: y2 drives K3, K4 and the m decode (about 7 fF)} 5750 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5600 1800 0 0 {name=MK2cn1 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5580 1800 0 0 {name=lK2cn1g lab=pclk}
C {devices/lab_pin.sym} 5620 1770 0 1 {name=lK2cn1d lab=y2}
C {devices/lab_pin.sym} 5620 1830 0 1 {name=lK2cn1s lab=k2o}
C {devices/lab_pin.sym} 5620 1800 0 1 {name=lK2cn1b lab=vss}
T {W=0.65: y2 pull-down, 2 in series} 5750 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5600 2000 0 0 {name=MK2cn2 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5580 2000 0 0 {name=lK2cn2g lab=k2b}
C {devices/lab_pin.sym} 5620 1970 0 1 {name=lK2cn2d lab=k2o}
C {devices/lab_pin.sym} 5620 2030 0 1 {name=lK2cn2s lab=vss}
C {devices/lab_pin.sym} 5620 2000 0 1 {name=lK2cn2b lab=vss}
T {W=0.65: as MK2cn1} 5750 1990 0 0 0.2 0.2 {}
T {K3 (pclk): y3' = !y2, reset style A (y3 = 1)} 7000 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 7000 0 0 0 {name=MK3a0 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6980 0 0 0 {name=lK3a0g lab=y2}
C {devices/lab_pin.sym} 7020 -30 0 1 {name=lK3a0s lab=vdd}
C {devices/lab_pin.sym} 7020 30 0 1 {name=lK3a0d lab=k3p0}
C {devices/lab_pin.sym} 7020 0 0 1 {name=lK3a0b lab=vdd}
T {W=0.84: as K1 (2 PMOS in series)} 7150 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 7000 200 0 0 {name=MK3ac W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6980 200 0 0 {name=lK3acg lab=pclk}
C {devices/lab_pin.sym} 7020 170 0 1 {name=lK3acs lab=k3p0}
C {devices/lab_pin.sym} 7020 230 0 1 {name=lK3acd lab=k3a}
C {devices/lab_pin.sym} 7020 200 0 1 {name=lK3acb lab=vdd}
T {W=0.84: clocked PMOS next to A} 7150 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7000 400 0 0 {name=MK3an0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6980 400 0 0 {name=lK3an0g lab=y2}
C {devices/lab_pin.sym} 7020 370 0 1 {name=lK3an0d lab=k3a}
C {devices/lab_pin.sym} 7020 430 0 1 {name=lK3an0s lab=vss}
C {devices/lab_pin.sym} 7020 400 0 1 {name=lK3an0b lab=vss}
T {W=0.42 min: stage-1 pull-down} 7150 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 7000 600 0 0 {name=MK3br1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6980 600 0 0 {name=lK3br1g lab=rst}
C {devices/lab_pin.sym} 7020 570 0 1 {name=lK3br1s lab=vdd}
C {devices/lab_pin.sym} 7020 630 0 1 {name=lK3br1d lab=k3r}
C {devices/lab_pin.sym} 7020 600 0 1 {name=lK3br1b lab=vdd}
T {W=1: reset opens B's precharge; 2 in series} 7150 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 7000 800 0 0 {name=MK3bp W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6980 800 0 0 {name=lK3bpg lab=pclk}
C {devices/lab_pin.sym} 7020 770 0 1 {name=lK3bps lab=k3r}
C {devices/lab_pin.sym} 7020 830 0 1 {name=lK3bpd lab=k3b}
C {devices/lab_pin.sym} 7020 800 0 1 {name=lK3bpb lab=vdd}
T {W=1: B precharge in pclk low} 7150 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7000 1000 0 0 {name=MK3brn W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6980 1000 0 0 {name=lK3brng lab=rst}
C {devices/lab_pin.sym} 7020 970 0 1 {name=lK3brnd lab=k3b}
C {devices/lab_pin.sym} 7020 1030 0 1 {name=lK3brns lab=vss}
C {devices/lab_pin.sym} 7020 1000 0 1 {name=lK3brnb lab=vss}
T {W=0.42 min: reset holds B low, y3 = 1 statically} 7150 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7000 1200 0 0 {name=MK3bn1 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6980 1200 0 0 {name=lK3bn1g lab=k3a}
C {devices/lab_pin.sym} 7020 1170 0 1 {name=lK3bn1d lab=k3b}
C {devices/lab_pin.sym} 7020 1230 0 1 {name=lK3bn1s lab=k3m}
C {devices/lab_pin.sym} 7020 1200 0 1 {name=lK3bn1b lab=vss}
T {W=0.65: B evaluate, 2 in series} 7150 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7000 1400 0 0 {name=MK3bn2 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6980 1400 0 0 {name=lK3bn2g lab=pclk}
C {devices/lab_pin.sym} 7020 1370 0 1 {name=lK3bn2d lab=k3m}
C {devices/lab_pin.sym} 7020 1430 0 1 {name=lK3bn2s lab=vss}
C {devices/lab_pin.sym} 7020 1400 0 1 {name=lK3bn2b lab=vss}
T {W=0.65: clock foot} 7150 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 7000 1600 0 0 {name=MK3cp W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6980 1600 0 0 {name=lK3cpg lab=k3b}
C {devices/lab_pin.sym} 7020 1570 0 1 {name=lK3cps lab=vdd}
C {devices/lab_pin.sym} 7020 1630 0 1 {name=lK3cpd lab=y3}
C {devices/lab_pin.sym} 7020 1600 0 1 {name=lK3cpb lab=vdd}
T {W=1: y3 drives K1, K4 and the m decode (about 5 fF)} 7150 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7000 1800 0 0 {name=MK3cn1 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6980 1800 0 0 {name=lK3cn1g lab=pclk}
C {devices/lab_pin.sym} 7020 1770 0 1 {name=lK3cn1d lab=y3}
C {devices/lab_pin.sym} 7020 1830 0 1 {name=lK3cn1s lab=k3o}
C {devices/lab_pin.sym} 7020 1800 0 1 {name=lK3cn1b lab=vss}
T {W=0.65: y3 pull-down, 2 in series} 7150 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7000 2000 0 0 {name=MK3cn2 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6980 2000 0 0 {name=lK3cn2g lab=k3b}
C {devices/lab_pin.sym} 7020 1970 0 1 {name=lK3cn2d lab=k3o}
C {devices/lab_pin.sym} 7020 2030 0 1 {name=lK3cn2s lab=vss}
C {devices/lab_pin.sym} 7020 2000 0 1 {name=lK3cn2b lab=vss}
T {W=0.65: as MK3cn1} 7150 1990 0 0 0.2 0.2 {}
T {K4 retime (clk): fb' = NOR(y2, y3, pclk), reset style B (fb = 0)} 8400 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 8400 0 0 0 {name=MK4a0 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 8380 0 0 0 {name=lK4a0g lab=y2}
C {devices/lab_pin.sym} 8420 -30 0 1 {name=lK4a0s lab=vdd}
C {devices/lab_pin.sym} 8420 30 0 1 {name=lK4a0d lab=k4p0}
C {devices/lab_pin.sym} 8420 0 0 1 {name=lK4a0b lab=vdd}
T {W=1: NOR3 stage 1, 4 PMOS in series; A has a clk period to rise} 8550 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 8400 200 0 0 {name=MK4a1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 8380 200 0 0 {name=lK4a1g lab=y3}
C {devices/lab_pin.sym} 8420 170 0 1 {name=lK4a1s lab=k4p0}
C {devices/lab_pin.sym} 8420 230 0 1 {name=lK4a1d lab=k4p1}
C {devices/lab_pin.sym} 8420 200 0 1 {name=lK4a1b lab=vdd}
T {W=1: as MK4a0} 8550 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 8400 400 0 0 {name=MK4a2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 8380 400 0 0 {name=lK4a2g lab=pclk}
C {devices/lab_pin.sym} 8420 370 0 1 {name=lK4a2s lab=k4p1}
C {devices/lab_pin.sym} 8420 430 0 1 {name=lK4a2d lab=k4p2}
C {devices/lab_pin.sym} 8420 400 0 1 {name=lK4a2b lab=vdd}
T {W=1: pclk masks the edge after a counter step: no ripple reaches fb} 8550 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 8400 600 0 0 {name=MK4ac W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 8380 600 0 0 {name=lK4acg lab=clk}
C {devices/lab_pin.sym} 8420 570 0 1 {name=lK4acs lab=k4p2}
C {devices/lab_pin.sym} 8420 630 0 1 {name=lK4acd lab=k4a}
C {devices/lab_pin.sym} 8420 600 0 1 {name=lK4acb lab=vdd}
T {W=1: clocked PMOS next to A} 8550 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 8400 800 0 0 {name=MK4an0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 8380 800 0 0 {name=lK4an0g lab=y2}
C {devices/lab_pin.sym} 8420 770 0 1 {name=lK4an0d lab=k4a}
C {devices/lab_pin.sym} 8420 830 0 1 {name=lK4an0s lab=vss}
C {devices/lab_pin.sym} 8420 800 0 1 {name=lK4an0b lab=vss}
T {W=0.42 min: NOR3 pull-downs in parallel} 8550 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 8400 1000 0 0 {name=MK4an1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 8380 1000 0 0 {name=lK4an1g lab=y3}
C {devices/lab_pin.sym} 8420 970 0 1 {name=lK4an1d lab=k4a}
C {devices/lab_pin.sym} 8420 1030 0 1 {name=lK4an1s lab=vss}
C {devices/lab_pin.sym} 8420 1000 0 1 {name=lK4an1b lab=vss}
T {W=0.42 min: in reset y3 = 1 holds A low, so MK4bh never fights} 8550 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 8400 1200 0 0 {name=MK4an2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 8380 1200 0 0 {name=lK4an2g lab=pclk}
C {devices/lab_pin.sym} 8420 1170 0 1 {name=lK4an2d lab=k4a}
C {devices/lab_pin.sym} 8420 1230 0 1 {name=lK4an2s lab=vss}
C {devices/lab_pin.sym} 8420 1200 0 1 {name=lK4an2b lab=vss}
T {W=0.42 min: mask pull-down} 8550 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 8400 1400 0 0 {name=MK4bp W=0.65 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 8380 1400 0 0 {name=lK4bpg lab=clk}
C {devices/lab_pin.sym} 8420 1370 0 1 {name=lK4bps lab=vdd}
C {devices/lab_pin.sym} 8420 1430 0 1 {name=lK4bpd lab=k4b}
C {devices/lab_pin.sym} 8420 1400 0 1 {name=lK4bpb lab=vdd}
T {W=0.65: B precharge; small, it loads clk} 8550 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 8400 1600 0 0 {name=MK4bh W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 8380 1600 0 0 {name=lK4bhg lab=rst_n}
C {devices/lab_pin.sym} 8420 1570 0 1 {name=lK4bhs lab=vdd}
C {devices/lab_pin.sym} 8420 1630 0 1 {name=lK4bhd lab=k4b}
C {devices/lab_pin.sym} 8420 1600 0 1 {name=lK4bhb lab=vdd}
T {W=0.42 min: reset holds B high, so fb's pull-up stays off} 8550 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 8400 1800 0 0 {name=MK4cr W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 8380 1800 0 0 {name=lK4crg lab=rst}
C {devices/lab_pin.sym} 8420 1770 0 1 {name=lK4crd lab=fb}
C {devices/lab_pin.sym} 8420 1830 0 1 {name=lK4crs lab=vss}
C {devices/lab_pin.sym} 8420 1800 0 1 {name=lK4crb lab=vss}
T {W=0.42 min: reset holds fb = 0 statically} 8550 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 8400 2000 0 0 {name=MK4bn1 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 8380 2000 0 0 {name=lK4bn1g lab=k4a}
C {devices/lab_pin.sym} 8420 1970 0 1 {name=lK4bn1d lab=k4b}
C {devices/lab_pin.sym} 8420 2030 0 1 {name=lK4bn1s lab=k4m}
C {devices/lab_pin.sym} 8420 2000 0 1 {name=lK4bn1b lab=vss}
T {W=0.65: B evaluate, 2 in series; sets fb's clk-to-q} 8550 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 8400 2200 0 0 {name=MK4bn2 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 8380 2200 0 0 {name=lK4bn2g lab=clk}
C {devices/lab_pin.sym} 8420 2170 0 1 {name=lK4bn2d lab=k4m}
C {devices/lab_pin.sym} 8420 2230 0 1 {name=lK4bn2s lab=vss}
C {devices/lab_pin.sym} 8420 2200 0 1 {name=lK4bn2b lab=vss}
T {W=0.65: clock foot} 8550 2190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 8400 2400 0 0 {name=MK4cp W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 8380 2400 0 0 {name=lK4cpg lab=k4b}
C {devices/lab_pin.sym} 8420 2370 0 1 {name=lK4cps lab=vdd}
C {devices/lab_pin.sym} 8420 2430 0 1 {name=lK4cpd lab=fb}
C {devices/lab_pin.sym} 8420 2400 0 1 {name=lK4cpb lab=vdd}
T {W=1: fb into the pfd input and 5 fF wire: 84 ps rise, 66 ps fall (20-80 %)} 8550 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 8400 2600 0 0 {name=MK4cn1 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 8380 2600 0 0 {name=lK4cn1g lab=clk}
C {devices/lab_pin.sym} 8420 2570 0 1 {name=lK4cn1d lab=fb}
C {devices/lab_pin.sym} 8420 2630 0 1 {name=lK4cn1s lab=k4o}
C {devices/lab_pin.sym} 8420 2600 0 1 {name=lK4cn1b lab=vss}
T {W=0.65: fb pull-down, 2 in series} 8550 2590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 8400 2800 0 0 {name=MK4cn2 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 8380 2800 0 0 {name=lK4cn2g lab=k4b}
C {devices/lab_pin.sym} 8420 2770 0 1 {name=lK4cn2d lab=k4o}
C {devices/lab_pin.sym} 8420 2830 0 1 {name=lK4cn2s lab=vss}
C {devices/lab_pin.sym} 8420 2800 0 1 {name=lK4cn2b lab=vss}
T {W=0.65: as MK4cn1} 8550 2790 0 0 0.2 0.2 {}
T {m decode: mcb = !(y1 y2 (s1 + s2) + y3 (s2 + s1 y2 + s0 y1))} 9800 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 9800 0 0 0 {name=MMx1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 9780 0 0 0 {name=lMx1g lab=y1}
C {devices/lab_pin.sym} 9820 -30 0 1 {name=lMx1d lab=mcb}
C {devices/lab_pin.sym} 9820 30 0 1 {name=lMx1s lab=mx1}
C {devices/lab_pin.sym} 9820 0 0 1 {name=lMx1b lab=vss}
T {W=0.42 min: m has two clk periods (1.25 ns at 1.6 GHz) to settle; min everywhere} 9950 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 9800 200 0 0 {name=MMx2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 9780 200 0 0 {name=lMx2g lab=y2}
C {devices/lab_pin.sym} 9820 170 0 1 {name=lMx2d lab=mx1}
C {devices/lab_pin.sym} 9820 230 0 1 {name=lMx2s lab=mx2}
C {devices/lab_pin.sym} 9820 200 0 1 {name=lMx2b lab=vss}
T {W=0.42 min: y1 y2 branch} 9950 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 9800 400 0 0 {name=MMx3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 9780 400 0 0 {name=lMx3g lab=s1}
C {devices/lab_pin.sym} 9820 370 0 1 {name=lMx3d lab=mx2}
C {devices/lab_pin.sym} 9820 430 0 1 {name=lMx3s lab=vss}
C {devices/lab_pin.sym} 9820 400 0 1 {name=lMx3b lab=vss}
T {W=0.42 min: s1 (static)} 9950 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 9800 600 0 0 {name=MMx4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 9780 600 0 0 {name=lMx4g lab=s2}
C {devices/lab_pin.sym} 9820 570 0 1 {name=lMx4d lab=mx2}
C {devices/lab_pin.sym} 9820 630 0 1 {name=lMx4s lab=vss}
C {devices/lab_pin.sym} 9820 600 0 1 {name=lMx4b lab=vss}
T {W=0.42 min: s2 (static)} 9950 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 9800 800 0 0 {name=MMy1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 9780 800 0 0 {name=lMy1g lab=y3}
C {devices/lab_pin.sym} 9820 770 0 1 {name=lMy1d lab=mcb}
C {devices/lab_pin.sym} 9820 830 0 1 {name=lMy1s lab=my1}
C {devices/lab_pin.sym} 9820 800 0 1 {name=lMy1b lab=vss}
T {W=0.42 min: y3 branch} 9950 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 9800 1000 0 0 {name=MMy2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 9780 1000 0 0 {name=lMy2g lab=s2}
C {devices/lab_pin.sym} 9820 970 0 1 {name=lMy2d lab=my1}
C {devices/lab_pin.sym} 9820 1030 0 1 {name=lMy2s lab=vss}
C {devices/lab_pin.sym} 9820 1000 0 1 {name=lMy2b lab=vss}
T {W=0.42 min: s2 (static)} 9950 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 9800 1200 0 0 {name=MMy3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 9780 1200 0 0 {name=lMy3g lab=s1}
C {devices/lab_pin.sym} 9820 1170 0 1 {name=lMy3d lab=my1}
C {devices/lab_pin.sym} 9820 1230 0 1 {name=lMy3s lab=my2}
C {devices/lab_pin.sym} 9820 1200 0 1 {name=lMy3b lab=vss}
T {W=0.42 min: s1 (static)} 9950 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 9800 1400 0 0 {name=MMy4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 9780 1400 0 0 {name=lMy4g lab=y2}
C {devices/lab_pin.sym} 9820 1370 0 1 {name=lMy4d lab=my2}
C {devices/lab_pin.sym} 9820 1430 0 1 {name=lMy4s lab=vss}
C {devices/lab_pin.sym} 9820 1400 0 1 {name=lMy4b lab=vss}
T {W=0.42 min: s1 y2} 9950 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 9800 1600 0 0 {name=MMy5 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 9780 1600 0 0 {name=lMy5g lab=s0}
C {devices/lab_pin.sym} 9820 1570 0 1 {name=lMy5d lab=my1}
C {devices/lab_pin.sym} 9820 1630 0 1 {name=lMy5s lab=my3}
C {devices/lab_pin.sym} 9820 1600 0 1 {name=lMy5b lab=vss}
T {W=0.42 min: s0 (static)} 9950 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 9800 1800 0 0 {name=MMy6 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 9780 1800 0 0 {name=lMy6g lab=y1}
C {devices/lab_pin.sym} 9820 1770 0 1 {name=lMy6d lab=my3}
C {devices/lab_pin.sym} 9820 1830 0 1 {name=lMy6s lab=vss}
C {devices/lab_pin.sym} 9820 1800 0 1 {name=lMy6b lab=vss}
T {W=0.42 min: s0 y1} 9950 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 9800 2000 0 0 {name=MMp1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 9780 2000 0 0 {name=lMp1g lab=y1}
C {devices/lab_pin.sym} 9820 1970 0 1 {name=lMp1s lab=vdd}
C {devices/lab_pin.sym} 9820 2030 0 1 {name=lMp1d lab=mp1}
C {devices/lab_pin.sym} 9820 2000 0 1 {name=lMp1b lab=vdd}
T {W=0.84: dual network, up to 5 PMOS in series; 2x min, settles within 0.5 ns} 9950 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 9800 2200 0 0 {name=MMp2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 9780 2200 0 0 {name=lMp2g lab=y2}
C {devices/lab_pin.sym} 9820 2170 0 1 {name=lMp2s lab=vdd}
C {devices/lab_pin.sym} 9820 2230 0 1 {name=lMp2d lab=mp1}
C {devices/lab_pin.sym} 9820 2200 0 1 {name=lMp2b lab=vdd}
T {W=0.84: as MMp1} 9950 2190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 9800 2400 0 0 {name=MMp3 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 9780 2400 0 0 {name=lMp3g lab=s1}
C {devices/lab_pin.sym} 9820 2370 0 1 {name=lMp3s lab=vdd}
C {devices/lab_pin.sym} 9820 2430 0 1 {name=lMp3d lab=mp2}
C {devices/lab_pin.sym} 9820 2400 0 1 {name=lMp3b lab=vdd}
T {W=0.84: as MMp1} 9950 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 9800 2600 0 0 {name=MMp4 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 9780 2600 0 0 {name=lMp4g lab=s2}
C {devices/lab_pin.sym} 9820 2570 0 1 {name=lMp4s lab=mp2}
C {devices/lab_pin.sym} 9820 2630 0 1 {name=lMp4d lab=mp1}
C {devices/lab_pin.sym} 9820 2600 0 1 {name=lMp4b lab=vdd}
T {W=0.84: as MMp1} 9950 2590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 9800 2800 0 0 {name=MMp5 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 9780 2800 0 0 {name=lMp5g lab=y3}
C {devices/lab_pin.sym} 9820 2770 0 1 {name=lMp5s lab=mp1}
C {devices/lab_pin.sym} 9820 2830 0 1 {name=lMp5d lab=mcb}
C {devices/lab_pin.sym} 9820 2800 0 1 {name=lMp5b lab=vdd}
T {W=0.84: as MMp1} 9950 2790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 9800 3000 0 0 {name=MMp6 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 9780 3000 0 0 {name=lMp6g lab=s2}
C {devices/lab_pin.sym} 9820 2970 0 1 {name=lMp6s lab=mp1}
C {devices/lab_pin.sym} 9820 3030 0 1 {name=lMp6d lab=mp3}
C {devices/lab_pin.sym} 9820 3000 0 1 {name=lMp6b lab=vdd}
T {W=0.84: as MMp1} 9950 2990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 9800 3200 0 0 {name=MMp7 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 9780 3200 0 0 {name=lMp7g lab=s1}
C {devices/lab_pin.sym} 9820 3170 0 1 {name=lMp7s lab=mp3}
C {devices/lab_pin.sym} 9820 3230 0 1 {name=lMp7d lab=mp4}
C {devices/lab_pin.sym} 9820 3200 0 1 {name=lMp7b lab=vdd}
T {W=0.84: as MMp1} 9950 3190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 9800 3400 0 0 {name=MMp8 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 9780 3400 0 0 {name=lMp8g lab=y2}
C {devices/lab_pin.sym} 9820 3370 0 1 {name=lMp8s lab=mp3}
C {devices/lab_pin.sym} 9820 3430 0 1 {name=lMp8d lab=mp4}
C {devices/lab_pin.sym} 9820 3400 0 1 {name=lMp8b lab=vdd}
T {W=0.84: as MMp1} 9950 3390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 9800 3600 0 0 {name=MMp9 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 9780 3600 0 0 {name=lMp9g lab=s0}
C {devices/lab_pin.sym} 9820 3570 0 1 {name=lMp9s lab=mp4}
C {devices/lab_pin.sym} 9820 3630 0 1 {name=lMp9d lab=mcb}
C {devices/lab_pin.sym} 9820 3600 0 1 {name=lMp9b lab=vdd}
T {W=0.84: as MMp1} 9950 3590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 9800 3800 0 0 {name=MMp10 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 9780 3800 0 0 {name=lMp10g lab=y1}
C {devices/lab_pin.sym} 9820 3770 0 1 {name=lMp10s lab=mp4}
C {devices/lab_pin.sym} 9820 3830 0 1 {name=lMp10d lab=mcb}
C {devices/lab_pin.sym} 9820 3800 0 1 {name=lMp10b lab=vdd}
T {W=0.84: as MMp1} 9950 3790 0 0 0.2 0.2 {}
