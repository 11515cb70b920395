v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -140 80 -140 {}
L 4 -80 140 80 140 {}
L 4 -80 -140 -80 140 {}
L 4 80 -140 80 140 {}
B 5 -2.5 -162.5 2.5 -157.5 {name=vdd dir=inout}
L 4 0 -160 0 -140 {}
B 5 -2.5 157.5 2.5 162.5 {name=vss dir=inout}
L 4 0 140 0 160 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=en dir=in}
L 4 -100 -120 -80 -120 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=ib_in dir=in}
L 4 -100 -100 -80 -100 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=up dir=in}
L 4 -100 -60 -80 -60 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=upb dir=in}
L 4 -100 -40 -80 -40 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=dn dir=in}
L 4 -100 -20 -80 -20 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=dnb dir=in}
L 4 -100 0 -80 0 {}
B 5 -102.5 37.5 -97.5 42.5 {name=t4 dir=in}
L 4 -100 40 -80 40 {}
B 5 -102.5 57.5 -97.5 62.5 {name=t3 dir=in}
L 4 -100 60 -80 60 {}
B 5 -102.5 77.5 -97.5 82.5 {name=t2 dir=in}
L 4 -100 80 -80 80 {}
B 5 -102.5 97.5 -97.5 102.5 {name=t1 dir=in}
L 4 -100 100 -80 100 {}
B 5 -102.5 117.5 -97.5 122.5 {name=t0 dir=in}
L 4 -100 120 -80 120 {}
B 5 97.5 -2.5 102.5 2.5 {name=out dir=out}
L 4 80 0 100 0 {}
T {en} -75 -127 0 0 0.15 0.15 {}
T {ib_in} -75 -107 0 0 0.15 0.15 {}
T {up} -75 -67 0 0 0.15 0.15 {}
T {upb} -75 -47 0 0 0.15 0.15 {}
T {dn} -75 -27 0 0 0.15 0.15 {}
T {dnb} -75 -7 0 0 0.15 0.15 {}
T {t4} -75 33 0 0 0.15 0.15 {}
T {t3} -75 53 0 0 0.15 0.15 {}
T {t2} -75 73 0 0 0.15 0.15 {}
T {t1} -75 93 0 0 0.15 0.15 {}
T {t0} -75 113 0 0 0.15 0.15 {}
T {out} 50 -7 0 0 0.15 0.15 {}
T {@symname} -20 -130 0 0 0.2 0.2 {}
T {@name} 85 -155 0 0 0.2 0.2 {}
