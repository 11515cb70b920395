v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pfd: rising-edge phase-frequency detector, two dynamic resettable flops with D = 1, an AND and a reset delay.
Each flop: A precharges high through (ri low, input low); the input's rising edge then discharges QB (A high): up = !QB = 1.
ri = rst + delayed (up dn): both set -> ri pulses -> A low -> QB high -> up, dn low. While the input is still high after a reset
its A stays low, so only the NEXT rising edge is counted (also after rst falls). rst high holds ri high: A low, QB high,
up = dn = 0 statically, whatever ref and fb do. No dead zone: the loop QB -> NOR -> 3 inverters -> NAND -> A -> QB gives
up and dn a common minimum width of about 0.34 ns at tt (two L = 0.2 inverters set it).
Outputs: up = !QB through 3 inverters, upb = QB through inverter, pass gate, inverter; the pass gate matches one inverter's
delay so up/upb (dn/dnb) cross within 9 ps into 15 fF each. Bench: benches/blocks/pfd_tt.sp.} -600 -600 0 0 0.25 0.25 {}
C {devices/iopin.sym} -600 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -600 80 0 0 {name=p3 lab=rst}
C {devices/ipin.sym} -600 120 0 0 {name=p4 lab=ref}
C {devices/ipin.sym} -600 160 0 0 {name=p5 lab=fb}
C {devices/opin.sym} -600 200 0 0 {name=p6 lab=up}
C {devices/opin.sym} -600 240 0 0 {name=p7 lab=upb}
C {devices/opin.sym} -600 280 0 0 {name=p8 lab=dn}
C {devices/opin.sym} -600 320 0 0 {name=p9 lab=dnb}
T {ref flop and up/upb drivers} 0 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=Mu1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=lu1g lab=ri}
C {devices/lab_pin.sym} 20 -30 0 1 {name=lu1s lab=vdd}
C {devices/lab_pin.sym} 20 30 0 1 {name=lu1d lab=upa}
C {devices/lab_pin.sym} 20 0 0 1 {name=lu1b lab=vdd}
T {W=0.84: A precharge, 2 in series; A has half a reference period to rise} 150 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=Mu2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 200 0 0 {name=lu2g lab=ref}
C {devices/lab_pin.sym} 20 170 0 1 {name=lu2s lab=upa}
C {devices/lab_pin.sym} 20 230 0 1 {name=lu2d lab=ua}
C {devices/lab_pin.sym} 20 200 0 1 {name=lu2b lab=vdd}
T {W=0.84: as Mu1; ref input, 1.5 um of gate with Mu5} 150 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=Mu3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 400 0 0 {name=lu3g lab=ri}
C {devices/lab_pin.sym} 20 370 0 1 {name=lu3d lab=ua}
C {devices/lab_pin.sym} 20 430 0 1 {name=lu3s lab=vss}
C {devices/lab_pin.sym} 20 400 0 1 {name=lu3b lab=vss}
T {W=0.42 min: reset discharges A (a few fF); not in the delay-setting path} 150 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=Mu4 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 600 0 0 {name=lu4g lab=ua}
C {devices/lab_pin.sym} 20 570 0 1 {name=lu4s lab=vdd}
C {devices/lab_pin.sym} 20 630 0 1 {name=lu4d lab=uqb}
C {devices/lab_pin.sym} 20 600 0 1 {name=lu4b lab=vdd}
T {W=0.84: QB pull-up on reset: ends the up pulse} 150 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=Mu5 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 800 0 0 {name=lu5g lab=ref}
C {devices/lab_pin.sym} 20 770 0 1 {name=lu5d lab=uqb}
C {devices/lab_pin.sym} 20 830 0 1 {name=lu5s lab=unq}
C {devices/lab_pin.sym} 20 800 0 1 {name=lu5b lab=vss}
T {W=0.65: QB discharge on the ref edge, 2 in series: sets up's delay} 150 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=Mu6 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1000 0 0 {name=lu6g lab=ua}
C {devices/lab_pin.sym} 20 970 0 1 {name=lu6d lab=unq}
C {devices/lab_pin.sym} 20 1030 0 1 {name=lu6s lab=vss}
C {devices/lab_pin.sym} 20 1000 0 1 {name=lu6b lab=vss}
T {W=0.65: as Mu5} 150 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=Mui1p W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1200 0 0 {name=lui1pg lab=uqb}
C {devices/lab_pin.sym} 20 1170 0 1 {name=lui1ps lab=vdd}
C {devices/lab_pin.sym} 20 1230 0 1 {name=lui1pd lab=ui}
C {devices/lab_pin.sym} 20 1200 0 1 {name=lui1pb lab=vdd}
T {W=0.84: ui = up inside; small, QB is weakly held} 150 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=Mui1n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1400 0 0 {name=lui1ng lab=uqb}
C {devices/lab_pin.sym} 20 1370 0 1 {name=lui1nd lab=ui}
C {devices/lab_pin.sym} 20 1430 0 1 {name=lui1ns lab=vss}
C {devices/lab_pin.sym} 20 1400 0 1 {name=lui1nb lab=vss}
T {W=0.42 min: 2:1 with Mui1p} 150 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=Mui2p W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1600 0 0 {name=lui2pg lab=ui}
C {devices/lab_pin.sym} 20 1570 0 1 {name=lui2ps lab=vdd}
C {devices/lab_pin.sym} 20 1630 0 1 {name=lui2pd lab=uib}
C {devices/lab_pin.sym} 20 1600 0 1 {name=lui2pb lab=vdd}
T {W=0.84: up path, 2nd of 3 inverters (fan-out 3)} 150 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=Mui2n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1800 0 0 {name=lui2ng lab=ui}
C {devices/lab_pin.sym} 20 1770 0 1 {name=lui2nd lab=uib}
C {devices/lab_pin.sym} 20 1830 0 1 {name=lui2ns lab=vss}
C {devices/lab_pin.sym} 20 1800 0 1 {name=lui2nb lab=vss}
T {W=0.42 min: 2:1 with Mui2p} 150 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2000 0 0 {name=Mui3p W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 2000 0 0 {name=lui3pg lab=uib}
C {devices/lab_pin.sym} 20 1970 0 1 {name=lui3ps lab=vdd}
C {devices/lab_pin.sym} 20 2030 0 1 {name=lui3pd lab=up}
C {devices/lab_pin.sym} 20 2000 0 1 {name=lui3pb lab=vdd}
T {W=2: drives the pump's 15 fF switch gate; 20-80 % edges 54..77 ps} 150 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2200 0 0 {name=Mui3n W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 2200 0 0 {name=lui3ng lab=uib}
C {devices/lab_pin.sym} 20 2170 0 1 {name=lui3nd lab=up}
C {devices/lab_pin.sym} 20 2230 0 1 {name=lui3ns lab=vss}
C {devices/lab_pin.sym} 20 2200 0 1 {name=lui3nb lab=vss}
T {W=1: 2:1 with Mui3p} 150 2190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2400 0 0 {name=Mutn W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 2400 0 0 {name=lutng lab=vdd}
C {devices/lab_pin.sym} 20 2370 0 1 {name=lutnd lab=ut}
C {devices/lab_pin.sym} 20 2430 0 1 {name=lutns lab=ui}
C {devices/lab_pin.sym} 20 2400 0 1 {name=lutnb lab=vss}
T {W=0.42: pass gate, always on: stands for one inverter's delay in the upb path} 150 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2600 0 0 {name=Mutp W=0.7 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 2600 0 0 {name=lutpg lab=vss}
C {devices/lab_pin.sym} 20 2570 0 1 {name=lutps lab=ui}
C {devices/lab_pin.sym} 20 2630 0 1 {name=lutpd lab=ut}
C {devices/lab_pin.sym} 20 2600 0 1 {name=lutpb lab=vdd}
T {W=0.7: trimmed so up/upb cross within 3 ps (up rising) and 9 ps (falling); 0.42 gave 19 ps} 150 2590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2800 0 0 {name=Mui4p W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 2800 0 0 {name=lui4pg lab=ut}
C {devices/lab_pin.sym} 20 2770 0 1 {name=lui4ps lab=vdd}
C {devices/lab_pin.sym} 20 2830 0 1 {name=lui4pd lab=upb}
C {devices/lab_pin.sym} 20 2800 0 1 {name=lui4pb lab=vdd}
T {W=2: as Mui3p (15 fF)} 150 2790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3000 0 0 {name=Mui4n W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 3000 0 0 {name=lui4ng lab=ut}
C {devices/lab_pin.sym} 20 2970 0 1 {name=lui4nd lab=upb}
C {devices/lab_pin.sym} 20 3030 0 1 {name=lui4ns lab=vss}
C {devices/lab_pin.sym} 20 3000 0 1 {name=lui4nb lab=vss}
T {W=1: as Mui3n} 150 2990 0 0 0.2 0.2 {}
T {fb flop and dn/dnb drivers (same as ref's)} 1400 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=Md1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 0 0 0 {name=ld1g lab=ri}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=ld1s lab=vdd}
C {devices/lab_pin.sym} 1420 30 0 1 {name=ld1d lab=dpa}
C {devices/lab_pin.sym} 1420 0 0 1 {name=ld1b lab=vdd}
T {W=0.84: as Mu1} 1550 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 200 0 0 {name=Md2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 200 0 0 {name=ld2g lab=fb}
C {devices/lab_pin.sym} 1420 170 0 1 {name=ld2s lab=dpa}
C {devices/lab_pin.sym} 1420 230 0 1 {name=ld2d lab=da}
C {devices/lab_pin.sym} 1420 200 0 1 {name=ld2b lab=vdd}
T {W=0.84: as Mu2; fb input (the divider drives it)} 1550 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 400 0 0 {name=Md3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 400 0 0 {name=ld3g lab=ri}
C {devices/lab_pin.sym} 1420 370 0 1 {name=ld3d lab=da}
C {devices/lab_pin.sym} 1420 430 0 1 {name=ld3s lab=vss}
C {devices/lab_pin.sym} 1420 400 0 1 {name=ld3b lab=vss}
T {W=0.42 min: as Mu3} 1550 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 600 0 0 {name=Md4 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 600 0 0 {name=ld4g lab=da}
C {devices/lab_pin.sym} 1420 570 0 1 {name=ld4s lab=vdd}
C {devices/lab_pin.sym} 1420 630 0 1 {name=ld4d lab=dqb}
C {devices/lab_pin.sym} 1420 600 0 1 {name=ld4b lab=vdd}
T {W=0.84: as Mu4} 1550 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 800 0 0 {name=Md5 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 800 0 0 {name=ld5g lab=fb}
C {devices/lab_pin.sym} 1420 770 0 1 {name=ld5d lab=dqb}
C {devices/lab_pin.sym} 1420 830 0 1 {name=ld5s lab=dnq}
C {devices/lab_pin.sym} 1420 800 0 1 {name=ld5b lab=vss}
T {W=0.65: as Mu5} 1550 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1000 0 0 {name=Md6 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 1000 0 0 {name=ld6g lab=da}
C {devices/lab_pin.sym} 1420 970 0 1 {name=ld6d lab=dnq}
C {devices/lab_pin.sym} 1420 1030 0 1 {name=ld6s lab=vss}
C {devices/lab_pin.sym} 1420 1000 0 1 {name=ld6b lab=vss}
T {W=0.65: as Mu6} 1550 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1200 0 0 {name=Mdi1p W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 1200 0 0 {name=ldi1pg lab=dqb}
C {devices/lab_pin.sym} 1420 1170 0 1 {name=ldi1ps lab=vdd}
C {devices/lab_pin.sym} 1420 1230 0 1 {name=ldi1pd lab=di}
C {devices/lab_pin.sym} 1420 1200 0 1 {name=ldi1pb lab=vdd}
T {W=0.84: as Mui1p} 1550 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1400 0 0 {name=Mdi1n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 1400 0 0 {name=ldi1ng lab=dqb}
C {devices/lab_pin.sym} 1420 1370 0 1 {name=ldi1nd lab=di}
C {devices/lab_pin.sym} 1420 1430 0 1 {name=ldi1ns lab=vss}
C {devices/lab_pin.sym} 1420 1400 0 1 {name=ldi1nb lab=vss}
T {W=0.42 min: as Mui1n} 1550 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1600 0 0 {name=Mdi2p W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 1600 0 0 {name=ldi2pg lab=di}
C {devices/lab_pin.sym} 1420 1570 0 1 {name=ldi2ps lab=vdd}
C {devices/lab_pin.sym} 1420 1630 0 1 {name=ldi2pd lab=dib}
C {devices/lab_pin.sym} 1420 1600 0 1 {name=ldi2pb lab=vdd}
T {W=0.84: as Mui2p} 1550 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1800 0 0 {name=Mdi2n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 1800 0 0 {name=ldi2ng lab=di}
C {devices/lab_pin.sym} 1420 1770 0 1 {name=ldi2nd lab=dib}
C {devices/lab_pin.sym} 1420 1830 0 1 {name=ldi2ns lab=vss}
C {devices/lab_pin.sym} 1420 1800 0 1 {name=ldi2nb lab=vss}
T {W=0.42 min: as Mui2n} 1550 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 2000 0 0 {name=Mdi3p W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 2000 0 0 {name=ldi3pg lab=dib}
C {devices/lab_pin.sym} 1420 1970 0 1 {name=ldi3ps lab=vdd}
C {devices/lab_pin.sym} 1420 2030 0 1 {name=ldi3pd lab=dn}
C {devices/lab_pin.sym} 1420 2000 0 1 {name=ldi3pb lab=vdd}
T {W=2: as Mui3p (15 fF)} 1550 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 2200 0 0 {name=Mdi3n W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 2200 0 0 {name=ldi3ng lab=dib}
C {devices/lab_pin.sym} 1420 2170 0 1 {name=ldi3nd lab=dn}
C {devices/lab_pin.sym} 1420 2230 0 1 {name=ldi3ns lab=vss}
C {devices/lab_pin.sym} 1420 2200 0 1 {name=ldi3nb lab=vss}
T {W=1: as Mui3n} 1550 2190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 2400 0 0 {name=Mdtn W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 2400 0 0 {name=ldtng lab=vdd}
C {devices/lab_pin.sym} 1420 2370 0 1 {name=ldtnd lab=dt}
C {devices/lab_pin.sym} 1420 2430 0 1 {name=ldtns lab=di}
C {devices/lab_pin.sym} 1420 2400 0 1 {name=ldtnb lab=vss}
T {W=0.42: as Mutn} 1550 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 2600 0 0 {name=Mdtp W=0.7 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 2600 0 0 {name=ldtpg lab=vss}
C {devices/lab_pin.sym} 1420 2570 0 1 {name=ldtps lab=di}
C {devices/lab_pin.sym} 1420 2630 0 1 {name=ldtpd lab=dt}
C {devices/lab_pin.sym} 1420 2600 0 1 {name=ldtpb lab=vdd}
T {W=0.7: as Mutp} 1550 2590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 2800 0 0 {name=Mdi4p W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 2800 0 0 {name=ldi4pg lab=dt}
C {devices/lab_pin.sym} 1420 2770 0 1 {name=ldi4ps lab=vdd}
C {devices/lab_pin.sym} 1420 2830 0 1 {name=ldi4pd lab=dnb}
C {devices/lab_pin.sym} 1420 2800 0 1 {name=ldi4pb lab=vdd}
T {W=2: as Mui4p (15 fF)} 1550 2790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 3000 0 0 {name=Mdi4n W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 3000 0 0 {name=ldi4ng lab=dt}
C {devices/lab_pin.sym} 1420 2970 0 1 {name=ldi4nd lab=dnb}
C {devices/lab_pin.sym} 1420 3030 0 1 {name=ldi4ns lab=vss}
C {devices/lab_pin.sym} 1420 3000 0 1 {name=ldi4nb lab=vss}
T {W=1: as Mui4n} 1550 2990 0 0 0.2 0.2 {}
T {reset: ri = rst + delayed (up dn)} 2800 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 0 0 0 {name=Mr1p1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 0 0 0 {name=lr1p1g lab=uqb}
C {devices/lab_pin.sym} 2820 -30 0 1 {name=lr1p1s lab=vdd}
C {devices/lab_pin.sym} 2820 30 0 1 {name=lr1p1d lab=rn1}
C {devices/lab_pin.sym} 2820 0 0 1 {name=lr1p1b lab=vdd}
T {W=0.84: r1 = NOR(uqb, dqb) = up dn; 2 PMOS in series} 2950 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 200 0 0 {name=Mr1p2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 200 0 0 {name=lr1p2g lab=dqb}
C {devices/lab_pin.sym} 2820 170 0 1 {name=lr1p2s lab=rn1}
C {devices/lab_pin.sym} 2820 230 0 1 {name=lr1p2d lab=r1}
C {devices/lab_pin.sym} 2820 200 0 1 {name=lr1p2b lab=vdd}
T {W=0.84: as Mr1p1} 2950 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 400 0 0 {name=Mr1n1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 400 0 0 {name=lr1n1g lab=uqb}
C {devices/lab_pin.sym} 2820 370 0 1 {name=lr1n1d lab=r1}
C {devices/lab_pin.sym} 2820 430 0 1 {name=lr1n1s lab=vss}
C {devices/lab_pin.sym} 2820 400 0 1 {name=lr1n1b lab=vss}
T {W=0.42 min: NOR pull-down} 2950 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 600 0 0 {name=Mr1n2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 600 0 0 {name=lr1n2g lab=dqb}
C {devices/lab_pin.sym} 2820 570 0 1 {name=lr1n2d lab=r1}
C {devices/lab_pin.sym} 2820 630 0 1 {name=lr1n2s lab=vss}
C {devices/lab_pin.sym} 2820 600 0 1 {name=lr1n2b lab=vss}
T {W=0.42 min: NOR pull-down} 2950 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 800 0 0 {name=Mr2p W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 800 0 0 {name=lr2pg lab=r1}
C {devices/lab_pin.sym} 2820 770 0 1 {name=lr2ps lab=vdd}
C {devices/lab_pin.sym} 2820 830 0 1 {name=lr2pd lab=r2}
C {devices/lab_pin.sym} 2820 800 0 1 {name=lr2pb lab=vdd}
T {W=0.84: reset delay, 1 of 3 inverters} 2950 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1000 0 0 {name=Mr2n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 1000 0 0 {name=lr2ng lab=r1}
C {devices/lab_pin.sym} 2820 970 0 1 {name=lr2nd lab=r2}
C {devices/lab_pin.sym} 2820 1030 0 1 {name=lr2ns lab=vss}
C {devices/lab_pin.sym} 2820 1000 0 1 {name=lr2nb lab=vss}
T {W=0.42 min: 2:1 with Mr2p} 2950 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 1200 0 0 {name=Mr3p W=0.84 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 1200 0 0 {name=lr3pg lab=r2}
C {devices/lab_pin.sym} 2820 1170 0 1 {name=lr3ps lab=vdd}
C {devices/lab_pin.sym} 2820 1230 0 1 {name=lr3pd lab=r3}
C {devices/lab_pin.sym} 2820 1200 0 1 {name=lr3pb lab=vdd}
T {L=0.2: sets the minimum up/dn width: 0.34 ns at tt (L=0.3: 0.40 ns)} 2950 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1400 0 0 {name=Mr3n W=0.42 L=0.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 1400 0 0 {name=lr3ng lab=r2}
C {devices/lab_pin.sym} 2820 1370 0 1 {name=lr3nd lab=r3}
C {devices/lab_pin.sym} 2820 1430 0 1 {name=lr3ns lab=vss}
C {devices/lab_pin.sym} 2820 1400 0 1 {name=lr3nb lab=vss}
T {L=0.2: as Mr3p} 2950 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 1600 0 0 {name=Mr4p W=0.84 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 1600 0 0 {name=lr4pg lab=r3}
C {devices/lab_pin.sym} 2820 1570 0 1 {name=lr4ps lab=vdd}
C {devices/lab_pin.sym} 2820 1630 0 1 {name=lr4pd lab=r4}
C {devices/lab_pin.sym} 2820 1600 0 1 {name=lr4pb lab=vdd}
T {L=0.2: as Mr3p} 2950 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1800 0 0 {name=Mr4n W=0.42 L=0.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 1800 0 0 {name=lr4ng lab=r3}
C {devices/lab_pin.sym} 2820 1770 0 1 {name=lr4nd lab=r4}
C {devices/lab_pin.sym} 2820 1830 0 1 {name=lr4ns lab=vss}
C {devices/lab_pin.sym} 2820 1800 0 1 {name=lr4nb lab=vss}
T {L=0.2: as Mr3p} 2950 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 2000 0 0 {name=Mrbp W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 2000 0 0 {name=lrbpg lab=rst}
C {devices/lab_pin.sym} 2820 1970 0 1 {name=lrbps lab=vdd}
C {devices/lab_pin.sym} 2820 2030 0 1 {name=lrbpd lab=rstb}
C {devices/lab_pin.sym} 2820 2000 0 1 {name=lrbpb lab=vdd}
T {W=0.84: rstb = !rst, static control} 2950 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 2200 0 0 {name=Mrbn W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 2200 0 0 {name=lrbng lab=rst}
C {devices/lab_pin.sym} 2820 2170 0 1 {name=lrbnd lab=rstb}
C {devices/lab_pin.sym} 2820 2230 0 1 {name=lrbns lab=vss}
C {devices/lab_pin.sym} 2820 2200 0 1 {name=lrbnb lab=vss}
T {W=0.42 min} 2950 2190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 2400 0 0 {name=Mrnp1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 2400 0 0 {name=lrnp1g lab=r4}
C {devices/lab_pin.sym} 2820 2370 0 1 {name=lrnp1s lab=vdd}
C {devices/lab_pin.sym} 2820 2430 0 1 {name=lrnp1d lab=ri}
C {devices/lab_pin.sym} 2820 2400 0 1 {name=lrnp1b lab=vdd}
T {W=0.84: ri = NAND(r4, rstb) drives 4 reset gates (2.5 um)} 2950 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 2600 0 0 {name=Mrnp2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 2600 0 0 {name=lrnp2g lab=rstb}
C {devices/lab_pin.sym} 2820 2570 0 1 {name=lrnp2s lab=vdd}
C {devices/lab_pin.sym} 2820 2630 0 1 {name=lrnp2d lab=ri}
C {devices/lab_pin.sym} 2820 2600 0 1 {name=lrnp2b lab=vdd}
T {W=0.84: rst path: holds ri high statically} 2950 2590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 2800 0 0 {name=Mrnn1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 2800 0 0 {name=lrnn1g lab=r4}
C {devices/lab_pin.sym} 2820 2770 0 1 {name=lrnn1d lab=ri}
C {devices/lab_pin.sym} 2820 2830 0 1 {name=lrnn1s lab=rn2}
C {devices/lab_pin.sym} 2820 2800 0 1 {name=lrnn1b lab=vss}
T {W=0.84: NAND pull-down, 2 in series} 2950 2790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 3000 0 0 {name=Mrnn2 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 3000 0 0 {name=lrnn2g lab=rstb}
C {devices/lab_pin.sym} 2820 2970 0 1 {name=lrnn2d lab=rn2}
C {devices/lab_pin.sym} 2820 3030 0 1 {name=lrnn2s lab=vss}
C {devices/lab_pin.sym} 2820 3000 0 1 {name=lrnn2b lab=vss}
T {W=0.84: as Mrnn1} 2950 2990 0 0 0.2 0.2 {}
