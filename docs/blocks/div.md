# div: the feedback divider, N = 12 + s

Ports `vdd vss clk rst_n s2 s1 s0 fb` (cells/div.sch). clk comes from phase buffer #9 (full-swing
CMOS, 50..80 ps edges); fb goes to the pfd's fb input (and, as fb_clk, to the logic's Gray
counter). N = 2 P + S with P = 6 and S = s (s2 s1 s0 binary, 0..4), so N = 12..16; s = 5..7 give
16. Budget 0.8 mW at 800 MHz. All flops are TSPC; 104 MOSFETs, no standard cells. First cut, tt;
corners had a quick look only.

## What it does in the loop

A pulse-swallow divider built so that its state decode does the swallow count:

- Prescaler (clock clk): FF1 with u' = NOR(u, q2 m), FF2 with x2' = !u, q2 = !x2 (so q2 is u one
  clk period late). m = 0 divides by 2, m = 1 by 3; u is high for exactly one clk period per
  prescaler period and m is sampled two clk edges after u rises, so m has two clk periods to
  settle. The inverter q2 is needed: a two-flop machine of inverting TSPC stages alone cannot count
  to 3.
- Program counter (clock pclk = u through two inverters): three inverting TSPC flops in a ring,
  y1' = !y3, y2' = !y1, y3' = !y2. That is a Johnson counter of 6 states; no gate in its loop.
  Legal states (y1 y2 y3) in order: 100, 101, 001, 011, 010, 110. The two others (000, 111) form
  a 2-cycle that only a reset failure could enter; the reset forces a legal state.
- Swallow count by decode: m = y1 y2 (s1 + s2) + y3 (s2 + s1 y2 + s0 y1), one complex gate (mcb)
  and an inverter. It is 1 in s of the 6 states (s0: 101; s1: 011, 110; s2: 101, 001, 011, 110),
  so a fb period is 2 x 6 + s clk periods. m is never 1 in state 100. For s = 5..7 it is 1 in the
  same 4 states as s = 4, so N saturates at 16. This decode replaces a loadable swallow counter.
- Retime (clock clk): K4 with fb' = NOR(y2, y3, pclk). fb is high when the counter sits in 100 and
  u is low. pclk masks the clk edge that follows each counter step, so no counter ripple reaches fb.
  fb rises on the second clk edge of state 100 (state 100 always lasts 2 clk periods), one TSPC
  clk-to-q after that clk edge, and stays high for exactly one clk period. fb has no 1-to-1
  transitions, so the 9T flop's output dip on such transitions never reaches the pfd.

## Reset and wake (DR-8)

rst_n low forces u = 1, q2 = 0, y = 101, fb = 0 (m = s0 + s2). That is the state one clk edge
after fb's own period began. Every output is driven statically, so the state holds with clk
stopped at either level for as long as standby lasts. Nothing depends on a dynamic node.

- Style A (FF1, FF2, K1, K3; output 1): an NMOS (MB1r, MB2r, MK1brn, MK3brn) holds the flop's B
  node low and a PMOS in B's precharge path (gate rst) opens it; the output PMOS then holds the output high. On release B waits for the next
  clk-low half to precharge. Released at either clk level, the flop changes first on the clk
  rising edge after the release. It never changes at the release itself.
- Style B (K2, K4; output 0): an NMOS (MK2cr, MK4cr) holds the output low and a PMOS (MK2bh,
  MK4bh, gate rst_n) holds B high.
  Their stage-1 input is held low in reset (by y1 = 1 and y3 = 1), so the two never fight.
- One style cannot serve the whole counter. With every output reset to 1 the counter would start
  in 111, and no cycle of inverting (antimonotone) next-state functions passes through 111: from
  the top state such a machine repeats within 2 steps. So K2 takes style B.

After rst_n rises, the first fb rising edge comes on the N-th clk rising edge after rst_n crosses
vdd/2, plus the clk-to-fb delay (0.14 ns at tt). If rst_n crosses less than about 0.12 ns before
a clk rising edge (tt), that edge is missed and fb comes on the (N+1)-th. Every later period is N.
In time, with the loop locked (N clk periods = one reference period), the first fb edge comes
T_clk - d - t_cq before the next reference edge. Here d is the time from rst_n's release to the
first clk edge the divider takes: 0.12 ns .. T_clk + 0.12 ns at tt. t_cq is 0.14 ns. So the first
fb edge is up to one clk period early and at most about 0.28 ns late against the reference edge
that follows the release, plus whatever delay rst_n has behind the reference edge in the logic.
benches/blocks/divpfd_wake_tt.sp (700 MHz, N = 14, wake order of DR-8, 8 clk phases) measured
-0.28 .. +0.97 ns (fb early), and every first pair was counted as a pair. The relock model carries
this offset: its first fb edge comes on the N-th ring edge after the release plus the measured
clk-to-fb delay, so the error spans one ring period with the ring's phase at the release. It does not
carry the release race, which only moves the latest of those phases (fb about one period early) to the
best (fb just late). The failure note on the wake's first fb edge has the figures at ss_hot.

## Sizes and their reasons (the schematic carries each beside the device)

| devices | size | reason |
|---|---|---|
| FF1 stage 1 (MA1p1..p4, MA1n1..n3) | PMOS 1.5 x 4 (3 in series), NMOS 0.65 / 1 / 1 | complex stage 1 of the fastest loop; A1 rises within the clk-low half at 3 GHz |
| FF1/FF2 B precharge (MB1p1/p2, MB2p1/p2) | PMOS W=2, two in series (reset + clk) | the reset PMOS sits in the precharge path, so both are wide |
| FF1/FF2 evaluate and output (MB*n*, MC*) | NMOS W=1, PMOS 1.5 | u drives about 8 fF; a fast B keeps the output dip short |
| FF2 stage 1 (MA2*) | PMOS 1.2, NMOS 0.65 | one input, lighter than FF1's |
| q2 inverter (MQ2*) | 1.3 / 0.65 | drives FF1's q2 gates |
| pclk buffer (MU1*, MU2*) | 1 / 0.5, then 2 / 1 | keeps u lightly loaded; pclk drives about 20 fF (12 clocked gates of K1..K3 and K4's mask) |
| counter K1..K3 | stage 1 PMOS 0.84 (2 in series), NMOS 0.42; B and output NMOS 0.65, PMOS 1 | runs at clk/2 at most (800 MHz) |
| retime K4 | stage 1 PMOS 1 (4 in series), NMOS 0.42; B precharge 0.65; output PMOS 1, NMOS 0.65 | clk-side devices kept small (they load clk) |
| m decode (MMx*, MMy*, MMp*) | NMOS 0.42, PMOS 0.84 | m has 2 clk periods (1.25 ns at 1.6 GHz) to settle, even through the 5-PMOS path |
| reset devices | 0.42 (min), except the series precharge PMOS | off in use; only static hold |
| rst inverter (MRi*) | 0.84 / 0.42 | about 9 um of reset gates; not timing-critical |

## Measured at tt (1.8 V, 27 C)

Decks in benches/blocks/, run with ngspice -b from a run folder (or
`benches/blocks/divpfd_corners.sh DECK [CORNERS]`, run folder build/run/divpfd/). clk is ideal
full swing with 60 ps edges. fb drives the real pfd fb input plus 5 fF of wire.

| figure | value | deck |
|---|---|---|
| N at s = 0..4, clk 0.4 / 0.8 / 1.2 / 1.6 GHz | 12 13 14 15 16 at every frequency (over 3 fb periods) | div_tt.sp |
| all five N right | up to 2.8 GHz at least (N = 14 and 15 fail at 3.2 GHz) | div_tt.sp |
| fastest clk, N = 12 / N = 16 (200 MHz steps) | 3.4 GHz / 3.2 GHz | div_tt.sp |
| first fb edge after rst_n rises (release mid-period) | on clk edge N, for every N and frequency | div_tt.sp |
| first fb edge against the release phase (1.6 GHz, N = 12, 16 phases) | edge 12; edge 13 when rst_n crosses within the last 67.5 deg (0.12 ns) before a clk edge; next period always 12 | div_reset_tt.sp |
| clk rising edge to fb rising at vdd/2 | 0.144 ns (from clk edge start; clk crosses vdd/2 30 ps later) | div_tt.sp |
| fb high time at vdd/2, 800 MHz | 1.199 ns (one clk period) | div_tt.sp |
| fb edges into pfd fb + 5 fF, 20-80 % (0.36..1.44 V) | rise 84 ps, fall 66 ps | div_tt.sp |
| div and pfd together, DR-8 wake order, 700 MHz, N = 14, 8 clk phases | first fb edge -0.28 .. +0.97 ns early against the next ref edge; every first pair counted | divpfd_wake_tt.sp |
| power at 800 MHz, N = 14 (clk drive not included) | 99.5 uW | div_tt.sp |
| clk input capacitance (charge per edge / vdd, switching) | 16.2 fF | div_tt.sp |
| reset held 100 us, clk stopped low / high, all nodes started wrong | u q2 y1 y2 y3 fb = 1.8 0 1.8 0 1.8 0 V, both | div_reset_tt.sp |
| supply current in reset, clk stopped | 2.3 nA (clk low), 1.7 nA (clk high) | div_reset_tt.sp |
| wake after the 100 us: clk starts, rst_n rises 40 ns later | first fb on clk edge 14 (N = 14), then N = 14 | div_reset_tt.sp |

## Quick look at the corners (div_tt.sp through divpfd_corners.sh)

Same deck, the corner's kit header (vdd 1.71 V at ss_hot, sf_cold and fs_hot; 1.89 V at ff_cold).

| corner | N = 12..16 right, 0.4..1.6 GHz | fastest clk N = 12 / N = 16 | clk-to-fb at 1.6 GHz | power 800 MHz | clk cin |
|---|---|---|---|---|---|
| tt | all 20 | 3.4 / 3.2 GHz | 0.144 ns | 99.5 uW | 16.2 fF |
| ss_hot | all 20 | 2.6 / 2.4 GHz | 0.177 ns | 94.5 uW | 15.7 fF |
| ff_cold | all 20 | >= 4.0 / >= 4.0 GHz (sweep top) | 0.125 ns | 105.6 uW | 16.8 fF |
| sf_cold | all 20 | 3.0 / 2.6 GHz | 0.169 ns | 82.8 uW | 15.6 fF |
| fs_hot | all 20 | 3.0 / 2.6 GHz | 0.155 ns | 97.0 uW | 16.0 fF |

The first fb edge came on clk edge N at every corner, frequency and N (release at mid-period).
The slowest corner still counts right at 2.4 GHz, well above the ring's top band (about 1.4 GHz at
tt by the architecture, less at ss_hot). DR-6's row is the ring bench's, with the real phase
buffer and the real ring top.

Static reset and release phase at the corners (div_reset_tt.sp through divpfd_corners.sh):

| corner | state after 100 us, clk stopped low / high | supply current in reset | first fb on edge 13 instead of 12 (release phases of 16) | later periods |
|---|---|---|---|---|
| tt | right / right | 2.3 / 1.7 nA | 3 (67.5 deg = 0.12 ns before the edge) | 12 |
| ss_hot | right / right | 49 / 34 nA | 4 (90 deg = 0.16 ns) | 12 |
| ff_cold | right / right | 0.41 / 0.35 nA | 2 (45 deg) | 12 |
| sf_cold | right / right | 0.10 / 0.09 nA | 3 | 12 |
| fs_hot | right / right | 666 / 468 nA | 3 | 12 |

"Right" means every state node was within 0.4 mV of its rail after starting at the wrong rail.
The wake after 100 us gave the first fb on clk edge 14 (N = 14) at every corner. fs_hot's reset
leakage (fast PMOS at 125 C) is the largest standby current of the block: 1.1 uW.

## Output and inputs as others see them

- fb is the output node of a TSPC stage (PMOS W=1 up, two NMOS W=0.65 in series down). It is driven
  while clk is high and held by its own capacitance while clk is low; in reset it is driven low
  statically. It drives the pfd's fb input (2.0 fF, pfd_tt.sp) and 5 fF of wire. Do not hang a long
  route or a large load on it (the logic's fb_clk counter included). More than about 20 fF needs a
  buffer. That adds delay, but every edge gets the same delay.
- clk: 16.2 fF switching (the phase buffer #9 drives it; the other eight buffers carry a copy as a
  dummy).
- s2..s0: static, 2 to 4 gates of 0.42/0.84 each; change them only in reset or when a period may
  be wrong.
- rst_n: one inverter and two 0.42 PMOS gates.

## What not to change without re-running

- The K4 decode and its pclk mask, the reset styles and the reset state: div_reset_tt.sp and
  div_tt.sp (first_fb_edge must stay N).
- FF1/FF2 sizes, the pclk buffer, any load on u: div_tt.sp (fastest clk).
- The m decode: div_tt.sp at all five N.
- Anything on fb: div_tt.sp (tcq) and pfd_tt.sp.

## What is weak, and why

- Release race: if rst_n rises less than about 0.12 ns before a clk rising edge (0.16 ns at ss_hot),
  the divider starts one clk period later. It never enters an illegal state and no later period is
  wrong.
- fb is dynamic while clk is low (at most 1.25 ns at 400 MHz). Leakage over that time is
  negligible, but coupling onto fb while clk is low is not corrected until the next clk rising
  edge. A layout must keep fb short and shielded from the ring's clocks.
- 9T TSPC outputs dip on 1-to-1 transitions. The design keeps such transitions off u and fb and
  masks them on the counter outputs. x2 has them in divide-by-3, but only at the edge where u rises
  anyway. A change of the state assignment must keep this.
- The first cut had no layout: the clk input capacitance and the speed margins are schematic
  figures with the netlist's diffusion areas.
