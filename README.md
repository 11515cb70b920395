# Plarx

Plarx is the multiphase receive clock of a SerDes platform in SKY130: one integer-N charge-pump PLL,
50 MHz in, eight phases at 600..800 MHz out to four receive lanes, 1.8 V +-5 %, -40..125 C, designed at
transistor level on the open sky130A kit. It holds band search, pump trim, lock detection and a standby
it leaves within 2 us (the logic is not built yet: see Pending).

## Block diagram

    ref_clk 50 MHz -> PFD -up/dn-> CP -> vctrl --+-- LPF (C1 || R2 + C2)      vctrl_set (search only)
                       ^                          |
                       |          band[4:0] -> RING_BIAS -vtail-> RING_CORE (4 diff stages)
                       |                                              | 8 taps
                     fb_clk <- DIV (TSPC 2/3, P=6, S=0..4) <- buf #9  +-> PHASE_BUF x8 -> ph[7:0]
                       |                                                  (4 lanes + route each)
    PLARX_CTRL (ref_clk): sequencer, band search, pump trim, lock/LOL, standby, SPI   (not built yet)

Leaf blocks are xschem schematics in cells/ (bias_gen, ring_bias, ring_stage, phase_buf, div, pfd, cp,
vctrl_set, lpf), each with the reason for every size beside the device and a note in docs/blocks/. The
levels above are hand-written SPICE in spice/: ring_core (four ring_stage, wire loads), phases (nine
buffers and the dummies that balance the ring nodes), plarx_ring (bias, ring, phases, divider and every
load they drive) and plarx_top (the whole PLL). The ports between blocks: docs/blocks/README.md.

## Results

RESULTS_TABLE

## How to run

Tools this project needs: ngspice 45, xschem, the sky130A kit under $PDK_ROOT, Python 3.11 with numpy,
scipy, control, cocotb, pytest and matplotlib, and `signoff`, the sign-off command of this machine
(`signoff help`). `signoff run signoff/plarx.toml` judges every row of the specification; only a last
line of SIGNOFF PASS is signed off (SIGNOFF OPEN means all that failed stands in signoff/pending).

    make loop     # the main job: the loop bench at tt through signoff (lock time and power)
    make test     # the tests: pytest, then signoff run signoff/plarx.toml, then signoff/pending

.ci/run installs the Python packages and runs `make test`. Other targets: `make netlist` (xschem
leaves to build/netlist/), `make kit` (model headers for the design decks in benches/blocks/), `make
plots`. By hand: `python3 benches/loop.py model|loop --corner tt [--behavioural ring,div,...]` runs the
loop bench outside signoff (the behavioural stand-ins of benches/behavioural/ only by hand).

WALL_TIMES

## Pending

signoff/pending lists, with its reason, every row of the specification not met yet and every part not
built yet; `make test` prints it. In short: the logic (plarx_ctrl), the edge-by-edge model and its
jitter and relock figures, the ring, phases and spur benches, the corners' band centring, the drawn
ring and bias bank, and the logic's flow.

## Files

cells/ (xschem leaves and symbols), spice/ (levels above, top deck), benches/ (loop.py, the design decks
in blocks/, behavioural stand-ins in behavioural/), model/ (filter synthesis, linear loop), tests/
(pytest; cases/, fixtures/, faults/), docs/ (blocks/, failures/, review.md, plots), signoff/ (plarx.toml,
the locked limits' copy, pending), Makefile, .ci/run.
