# Logic: the band low-pass held through standby and calibration (DR-21)

Symptom: in standby the ring stops with its tails' gate pulled to vss, and behind ring_bias's 250 kHz
band low-pass (tau at least 0.64 us) that node returns too slowly. At tt, N = 12, the loop keeps 4.6 ps
of phase error at 2 us for each MHz of ring error at wake, so the band path must be back within about
2 mV (design review, DR-21).

Cause: discharged, the band path carries 46 % of the tail, and isolated it loses about 30 mV to charge
sharing. The low-pass has no way round it for the wake, nor for the band changes of the search.

Fix: the bank runs through standby (ring_bias), and a new output of plarx_ctrl, band_byp, closes ring_bias's switch across the low-pass's resistor. It is a flop on
ref_clk's rising edge, 1 from reset, whenever vset_en is 1, on err and from standby entry until lock
after the wake, and 0 from vctrl's release after calibration through acquisition and lock. Loss of lock
without auto-relock leaves it at 0, and a wake that never locks keeps it at 1.

Runs: `python3 benches/logic.py` (build/run/logic/bench, 2026-12-22) passed the eleven cases and the lint
in 21 s, the ten earlier cases with the same figures as before. The new case band_bypass saw band_byp
fall 105.08 us after reset (vctrl let go), rise at standby entry (115.30 us), fall at lock 1.420 us after
the wake (119.72 us) and rise at the return to the search (127.66 us). Copies of the RTL each missing one
of the four assignments failed it (run by hand). The flow with band_byp (commit a3e0e04, `signoff sim
signoff/plarx.toml flow`, 2026-12-22) gave setup slack 0.285 ns (slow; fast 3.891), hold slack 0.105 ns
(fast; slow 0.307), 0 DRC violations, 20,437 um^2 and 1.47 mW, passed the reset case on the netlist and
took 7.7 CPU minutes; synthesis gave 1843 cells with 331 flip-flops. The commit before it, run by hand the
same day, gave 0.398 ns, 0.107 ns, 20,436 um^2, 1.43 mW and 6.9 CPU minutes. The worst setup path is the
same in both, the fb counter's increment into fb_gray[11] inside fb_clk's 6 ns bound: band_byp is a flop
straight to its pin, and the slack moved with synthesis and placement.
