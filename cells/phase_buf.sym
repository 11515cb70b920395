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
B 5 -82.5 -42.5 -77.5 -37.5 {name=en dir=in}
L 4 -80 -40 -60 -40 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=inp dir=in}
L 4 -80 0 -60 0 {}
B 5 -82.5 17.5 -77.5 22.5 {name=inn dir=in}
L 4 -80 20 -60 20 {}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=out}
L 4 60 0 80 0 {}
T {@symname} -50 35 0 0 0.2 0.2 {}
T {@name} 65 -75 0 0 0.2 0.2 {}
T {en} -55 -47 0 0 0.15 0.15 {}
T {inp} -55 -7 0 0 0.15 0.15 {}
T {inn} -55 13 0 0 0.15 0.15 {}
T {out} 30 -7 0 0 0.15 0.15 {}
