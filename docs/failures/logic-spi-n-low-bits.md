# Logic: a write of N judged on its low three bits

Symptom: the logic bench's new case spi_n_out_of_range failed on commit 262d487. Locked at N = 14, a
write of 8 to N moved s to 0 (N = 12) and restarted the search. spi_frame_cut_short failed on the same
write, which it makes to set the refusal bit (STATUS read 0x10, the search). Nothing could be read over
SPI to tell a refused write from a taken one.

Cause: rtl/plarx_ctrl.sv tested only the data byte's low three bits, in the register write and in the
search's restart (`spi_data[2:0] <= 3'd4`). Bytes 8 to 12 landed as N = 12 to 16, and so on up the byte.
STATUS bit 3 was a constant 0.

Fix: both tests take the whole byte (`spi_data <= 8'd4`). Any other byte is refused, and s, the search
and the lock are kept. A refusal sets STATUS bit 3, which a complete read of STATUS (its 16th sclk edge)
returns and then clears. A read cut short clears nothing.

Runs: `python3 benches/logic.py --case spi_n_out_of_range spi_frame_cut_short fb_absent_err
ref_stops_while_locked verilator_lint` on 262d487 (by hand, with SIGNOFF_DIR in /tmp, 2026-12-22): the
two SPI cases failed as above, and fb_absent_err and ref_stops_while_locked passed, so the RTL needed no
change for them. Its first run had failed fb_absent_err in the bench itself, since cocotb cannot wait
147.9 us at 1 ps resolution; the bound is now rounded up to 148 us. On 74ac58a, `python3 benches/logic.py`
(build/run/logic/bench, 2026-12-22) passed all 15 cases and the lint, with the eleven earlier cases' figures
unchanged, and `signoff sim -j 1 signoff/plarx.toml logic` passed with 0 failures.

The flow on 74ac58a (`signoff sim -j 1 signoff/plarx.toml flow`, build/signoff/plarx.sim.flow and
build/flow, 2026-12-22) gave setup slack 0.391 ns (slow; fast 3.973), hold slack 0.098 ns (fast; slow
0.296), 0 DRC violations, 20,702 um^2, 1.45 mW, the reset case on the netlist passed, 7.19 CPU minutes;
synthesis gave 1815 cells with 332 flip-flops. Against a3e0e04 (0.285 ns, 0.105 ns, 20,437 um^2, 1.47 mW,
1843 cells, 331 flip-flops) the one new flop and the byte compare moved the area by 265 um^2.
