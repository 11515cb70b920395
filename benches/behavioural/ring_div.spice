* ring_div (behavioural, for the loop bench's settling runs only): the ring, its phase buffers and the
* divider in one, fitted to the corner's block benches. The ring's frequency in the chosen band is
* piecewise-linear in vctrl through eight points (v0..v7 ascending, f0..f7), held flat beyond the outer
* ones (fewer measured points: repeat the last f at higher v). phi counts ring cycles from the divider's release; fb crosses vdd/2 when phi - tdiv f = k n
* (k >= 1): the divider's count restarts on the release, and its delay from the ring edge is tdiv. fb is
* high for half a ring cycle with linear ramps of tr (a trapezoid in the ring phase, continuous
* everywhere). No solver control sees a b-source's edge between time points, so the deck's largest step
* must put points on the ramp: with tr at least four steps the vdd/2 crossing lies on the sampled
* straight line (within 1 ps). rst_n low holds phi at 0 and fb low.
.subckt ring_div vdd vss vctrl rst_n fb v0=0.35 v1=0.55 v2=0.85 v3=1.15 v4=1.35 v5=1.4 v6=1.5 v7=1.6
+ f0=600e6 f1=700e6 f2=800e6 f3=900e6 f4=1e9 f5=1e9 f6=1e9 f7=1e9 n=16 tdiv=300p tr=100p
* f in GHz: f0 plus each segment's rise, its share clamped to 0..1 (the pwl function takes literal points only)
bf f vss v = 1e-9*({f0}
+ + ({f1}-{f0})*max(0, min(1, (v(vctrl,vss)-{v0})/({v1}-{v0})))
+ + ({f2}-{f1})*max(0, min(1, (v(vctrl,vss)-{v1})/({v2}-{v1})))
+ + ({f3}-{f2})*max(0, min(1, (v(vctrl,vss)-{v2})/({v3}-{v2})))
+ + ({f4}-{f3})*max(0, min(1, (v(vctrl,vss)-{v3})/({v4}-{v3})))
+ + ({f5}-{f4})*max(0, min(1, (v(vctrl,vss)-{v4})/({v5}-{v4})))
+ + ({f6}-{f5})*max(0, min(1, (v(vctrl,vss)-{v5})/({v6}-{v5})))
+ + ({f7}-{f6})*max(0, min(1, (v(vctrl,vss)-{v6})/({v7}-{v6}))))
brun run vss v = max(0, min(1, (v(rst_n,vss)/v(vdd,vss) - 0.3)/0.4))   ; rst_n through its middle 40 %
bphi vss phi i = v(f,vss)*v(run,vss)         ; 1 A per GHz into 1 nF: d phi/dt = f, phi in cycles
cphi phi vss 1n
rphi phi vss 1e15                ; dc path only
bx x vss v = v(phi,vss) - ({tdiv} - 0.5*{tr})*v(f,vss)*1e9   ; fb crosses vdd/2 mid-ramp, tdiv after the ring edge
by y vss v = v(x,vss) - {n}*floor(v(x,vss)/{n})   ; ring cycles since the last k n crossing
bw w vss v = {tr}*v(f,vss)*1e9                   ; the ramp in ring cycles
* trapezoid in y: up over w, high to 0.5 cycle, down over w; zero before the first count of n
bfb fb vss v = v(x,vss) > 0.5*{n} ? v(vdd,vss)*max(0, min(1, min(v(y,vss), 0.5 + v(w,vss) - v(y,vss)) / v(w,vss))) : 0
.ends
