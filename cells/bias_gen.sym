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
B 5 -82.5 -2.5 -77.5 2.5 {name=en dir=in}
L 4 -80 0 -60 0 {}
B 5 77.5 -32.5 82.5 -27.5 {name=ib_ring dir=out}
L 4 60 -30 80 -30 {}
B 5 77.5 -2.5 82.5 2.5 {name=ib_cp dir=out}
L 4 60 0 80 0 {}
B 5 77.5 27.5 82.5 32.5 {name=ib_buf dir=out}
L 4 60 30 80 30 {}
T {en} -55 -6 0 0 0.15 0.15 {}
T {ib_ring} 20 -36 0 0 0.15 0.15 {}
T {ib_cp} 28 -6 0 0 0.15 0.15 {}
T {ib_buf} 24 24 0 0 0.15 0.15 {}
T {@symname} -40 -50 0 0 0.2 0.2 {}
T {@name} 65 -75 0 0 0.2 0.2 {}
