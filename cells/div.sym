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
B 5 -82.5 -62.5 -77.5 -57.5 {name=clk dir=in}
L 4 -80 -60 -60 -60 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=rst_n dir=in}
L 4 -80 -30 -60 -30 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=s2 dir=in}
L 4 -80 0 -60 0 {}
B 5 -82.5 27.5 -77.5 32.5 {name=s1 dir=in}
L 4 -80 30 -60 30 {}
B 5 -82.5 57.5 -77.5 62.5 {name=s0 dir=in}
L 4 -80 60 -60 60 {}
B 5 77.5 -2.5 82.5 2.5 {name=fb dir=out}
L 4 60 0 80 0 {}
T {clk} -55 -67 0 0 0.15 0.15 {}
T {rst_n} -55 -37 0 0 0.15 0.15 {}
T {s2} -55 -7 0 0 0.15 0.15 {}
T {s1} -55 23 0 0 0.15 0.15 {}
T {s0} -55 53 0 0 0.15 0.15 {}
T {fb} 35 -7 0 0 0.15 0.15 {}
T {@symname} -30 -100 0 0 0.2 0.2 {}
T {@name} 65 -95 0 0 0.2 0.2 {}
