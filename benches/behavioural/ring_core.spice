* ring_core (behavioural): integrates the phase at the frequency vtc stands for (1 V = 1 GHz; vtb and slp unused) and
* makes the eight taps as differential sinusoids 45 deg apart: common mode 1.2 V, 0.3 V amplitude a side.
* p_k = 1.2 + 0.3 sin(2 pi phi - k pi/4) = 1.2 + 0.3 (cos(k pi/4) S - sin(k pi/4) C), S = sin 2 pi phi,
* C = cos 2 pi phi; n_k = 1.2 - (the same): two B-sources and linear sources, cheap to evaluate.
* p_k lags p0 by k x 45 deg; n_k is p_k inverted (a four-stage differential ring with one crossing).
.subckt ring_core vdd vss vtb vtc slp p0 p1 p2 p3 n0 n1 n2 n3
gphi vss phi vtc vss 1         ; 1 A/V into 1 nF: d phi/dt = f, phi in cycles
cphi phi vss 1n
rphi phi vss 1e15                ; DC path only (time constant 1e6 s)
bs s vss v = 0.3*sin(2*pi*v(phi,vss))
bc c vss v = 0.3*cos(2*pi*v(phi,vss))
vcm cm vss 1.2
ep0 p0 cm s vss 1                ; p_k: from cm, add cos(k pi/4) S, then -sin(k pi/4) C
ep1 p1 x1 s vss 0.70710678
ex1 x1 cm c vss -0.70710678
ep2 p2 cm c vss -1
ep3 p3 x3 s vss -0.70710678
ex3 x3 cm c vss -0.70710678
en0 n0 cm s vss -1               ; n_k: the same, negated
en1 n1 y1 s vss -0.70710678
ey1 y1 cm c vss 0.70710678
en2 n2 cm c vss 1
en3 n3 y3 s vss 0.70710678
ey3 y3 cm c vss 0.70710678
.ends
