v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 -60 60 60 60 {}
L 4 -60 -60 -60 60 {}
L 4 60 -60 60 60 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
L 4 0 -80 0 -60 {}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
L 4 0 60 0 80 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=en dir=in}
L 4 -80 -30 -60 -30 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=sel2 dir=in}
L 4 -80 -10 -60 -10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=sel1 dir=in}
L 4 -80 10 -60 10 {}
B 5 -82.5 27.5 -77.5 32.5 {name=sel0 dir=in}
L 4 -80 30 -60 30 {}
B 5 77.5 -2.5 82.5 2.5 {name=vctrl dir=inout}
L 4 60 0 80 0 {}
T {en} -55 -36 0 0 0.15 0.15 {}
T {sel2} -55 -16 0 0 0.15 0.15 {}
T {sel1} -55 4 0 0 0.15 0.15 {}
T {sel0} -55 24 0 0 0.15 0.15 {}
T {vctrl} 22 -6 0 0 0.15 0.15 {}
T {@symname} -40 -55 0 0 0.2 0.2 {}
T {@name} 65 -75 0 0 0.2 0.2 {}
