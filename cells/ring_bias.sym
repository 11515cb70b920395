v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -100 60 -100 {}
L 4 -60 100 60 100 {}
L 4 -60 -100 -60 100 {}
L 4 60 -100 60 100 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
L 4 0 -120 0 -100 {}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
L 4 0 100 0 120 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=en dir=in}
L 4 -80 -80 -60 -80 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=vctrl dir=in}
L 4 -80 -60 -60 -60 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=b4 dir=in}
L 4 -80 -40 -60 -40 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=b3 dir=in}
L 4 -80 -20 -60 -20 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=b2 dir=in}
L 4 -80 0 -60 0 {}
B 5 -82.5 17.5 -77.5 22.5 {name=b1 dir=in}
L 4 -80 20 -60 20 {}
B 5 -82.5 37.5 -77.5 42.5 {name=b0 dir=in}
L 4 -80 40 -60 40 {}
B 5 -82.5 57.5 -77.5 62.5 {name=ib_in dir=inout}
L 4 -80 60 -60 60 {}
B 5 -82.5 77.5 -77.5 82.5 {name=byp dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=vtb dir=out}
B 5 77.5 -2.5 82.5 2.5 {name=vtc dir=out}
B 5 77.5 17.5 82.5 22.5 {name=slp dir=out}
L 4 60 0 80 0 {}
T {@symname} -40 75 0 0 0.2 0.2 {}
T {@name} 65 -115 0 0 0.2 0.2 {}
T {en} -55 -87 0 0 0.15 0.15 {}
T {vctrl} -55 -67 0 0 0.15 0.15 {}
T {b4} -55 -47 0 0 0.15 0.15 {}
T {b3} -55 -27 0 0 0.15 0.15 {}
T {b2} -55 -7 0 0 0.15 0.15 {}
T {b1} -55 13 0 0 0.15 0.15 {}
T {b0} -55 33 0 0 0.15 0.15 {}
T {ib_in} -55 53 0 0 0.15 0.15 {}
T {byp} -55 73 0 0 0.15 0.15 {}
T {vtb} 25 -27 0 0 0.15 0.15 {}
T {vtc} 25 -7 0 0 0.15 0.15 {}
T {slp} 25 13 0 0 0.15 0.15 {}
