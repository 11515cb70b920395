v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 -60 80 60 80 {}
L 4 -60 -80 -60 80 {}
L 4 60 -80 60 80 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
L 4 0 -100 0 -80 {}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
L 4 0 80 0 100 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=rst dir=in}
L 4 -80 -40 -60 -40 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=ref dir=in}
L 4 -80 0 -60 0 {}
B 5 -82.5 37.5 -77.5 42.5 {name=fb dir=in}
L 4 -80 40 -60 40 {}
B 5 77.5 -62.5 82.5 -57.5 {name=up dir=out}
L 4 60 -60 80 -60 {}
B 5 77.5 -22.5 82.5 -17.5 {name=upb dir=out}
L 4 60 -20 80 -20 {}
B 5 77.5 17.5 82.5 22.5 {name=dn dir=out}
L 4 60 20 80 20 {}
B 5 77.5 57.5 82.5 62.5 {name=dnb dir=out}
L 4 60 60 80 60 {}
T {rst} -55 -47 0 0 0.15 0.15 {}
T {ref} -55 -7 0 0 0.15 0.15 {}
T {fb} -55 33 0 0 0.15 0.15 {}
T {up} 35 -67 0 0 0.15 0.15 {}
T {upb} 30 -27 0 0 0.15 0.15 {}
T {dn} 35 13 0 0 0.15 0.15 {}
T {dnb} 30 53 0 0 0.15 0.15 {}
T {@symname} -30 -100 0 0 0.2 0.2 {}
T {@name} 65 -95 0 0 0.2 0.2 {}
