# Logic: rst_n released with no synchroniser

Symptom: the OpenROAD flow's first runs could time rst_n's release only by pretending it came on ref_clk:
the SDC gave rst_n an input delay of 4 ns on ref_clk for recovery and removal at every ref_clk flop, and
into the fb_clk counter a 6 ns max delay with no removal check. rst_n is asynchronous to both clocks, so
in silicon its release could fall inside a flop's recovery or removal window, and flops of one domain
could leave reset on different edges (the sequencer's state split, the fb counter off by one or torn).

Cause: rtl/plarx_ctrl.sv wired rst_n straight to the asynchronous pin of every flop in both domains,
including the falling-edge ones.

Fix: one two-flop synchroniser a clock. rst_n clears both at once; rst_ref_q releases the ref_clk flops
after two rising edges (the falling-edge flops too, half a period after the release), rst_fb_q the fb
counter after two fb edges. fb_clk stands still until bias settle releases the divider, and nothing but
the fb counter waits on rst_fb_q, so the stopped clock holds up nothing. The SDC makes rst_n a false path
into the synchronisers and stops the flow if rst_n reaches any other pin; the synchronised resets are
timed for recovery and removal as ordinary paths. The logic now acts from the third rising edge after
the release, two cycles later; the logic bench's lock times after reset move by 0.04 us where no N is
written (110.22 to 110.26 us), and nothing else moves.

Flow figures (`python3 flow/run.py`, build/flow):

| | before (CI 1512c3f; area, power and time by hand, 2026-12-21) | after (by hand, 2026-12-21) |
|---|---|---|
| setup slack, worst corner | 0.410 ns | 0.398 ns (slow) |
| hold slack, worst corner | 0.101 ns (fast) | 0.107 ns (fast) |
| DRC violations | 0 | 0 |
| cell area | 20,496 um^2 | 20,436 um^2 |
| power, slow corner | 1.33 mW | 1.43 mW |
| reset case on the netlist | passed | passed |
| CPU time | 11.8 min | 9.29 min |

The run after the fix gave setup slack 3.977 ns and hold slack 0.306 ns at the other corners, and 9.29 CPU
minutes; synthesis mapped the RTL to 1852 cells with 330 flip-flops, four of them the synchronisers, and
no latch. After the fix the worst recovery is 4.24 ns (the fb counter, slow corner) and the worst removal
0.14 ns (fast corner). The recovery of the falling-edge flops (pfd_rst, the Gray sample) has 7.58 ns of
slack at the slow corner (OpenSTA by hand on the routed netlist and its SPEF, the same SDC, same day). A first run with the fix stopped at the clock tree: the flow's tie cells carry the
synchronisers' names (rst_ref_q[0]$_DFF_PN0__3), so the SDC counted six synchroniser flops; it now
counts only cells with a clock pin.

Tests: tests/logic/test_reset_sync.py (the release edge counts, in Icarus) fails on the RTL without
synchronisers (commit 9a292fb: divider released on edge 51, not 53; fb counter at 2 after two fb edges)
and passes on the new one; tests/logic/test_reset_sdc.py checks the SDC's walk of rst_n's fanout (run by hand,
2026-12-21).

Logic bench: `python3 benches/logic.py` (build/run/logic/bench, 2026-12-21) passed all ten cases and the
lint on the RTL with its synchronisers and tests/cases/ring_curves_tt.csv as committed (written by
`python3 benches/curves.py --corner tt tests/cases/ring_curves_tt.csv`); Icarus and the
model took 21 s for 1.13 ms of simulated time. 9a292fb gave the same figures in the same bench that day,
but for lock after reset in the cases that write no N (standby_held_until_lock, wake_eight_phases,
fb_at_reference_edge): 110.22 us then, 110.26 us after, the synchroniser's two cycles. The other cases
write N over SPI after bias settle, and the write restarts the search, so their times did not move.
