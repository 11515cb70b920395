# plarx_ctrl: the reference-clocked logic

plarx_ctrl (rtl/plarx_ctrl.sv) settles the bias, searches the ring's band, counts the ring's gain and
trims the pump, closes the loop and watches it for lock. It also parks the loop in standby and holds the
SPI registers. It runs on both edges of ref_clk, except a Gray-coded fb counter on fb_clk. rst_n is
released through two flops in each clock domain.

## Ports

| port | dir | meaning |
|---|---|---|
| ref_clk | in | 50 MHz reference, the logic's clock |
| rst_n | in | reset, active low |
| fb_clk | in | divider output; clocks only the fb counter |
| spi_sclk, spi_csn, spi_mosi; spi_miso | in; out | SPI mode 0, sampled by ref_clk |
| standby | in | standby request, level |
| band[4:0], trim[4:0], s[2:0] | out | ring_bias band, cp trim (1..31), N = 12 + s |
| en_bias, en_ring, en_cp | out | bias_gen, the ring and its buffers, the pump |
| pfd_rst, div_rst_n | out | detector reset (falling edge), divider reset (rising edge) |
| vset_en, vset[2:0] | out | vctrl_set on, level 0.45, 0.55, 0.85, 1.15, 1.25 V |
| lock, lol, err | out | locked, loss of lock (held until the next lock), calibration failed |
| band_byp | out | bypass of ring_bias's band low-pass (DR-21) |

## States

| code | state | what it does | reference cycles |
|---|---|---|---|
| 0 | bias settle | divider and detector held, vctrl at 0.85 V | 50 |
| 1 | search | five trial bands, 64-cycle fb counts against 64 (DR-1) | 5 x 83 |
| 2 | nearest | the band found or the next one up, nearer 64 | 2 x 83 |
| 3 | in band | 1024-cycle counts at 0.45 and 1.25 V; a neighbour once (DR-10) | 2..4 x 1127 |
| 4 | gain | 1024-cycle counts at 0.55 and 1.15 V, dc their difference | 2 x 1127 |
| 5 | trim | trim = clip(round(2701 / dc), 1, 31) | at most 32 |
| 6 | mid | vctrl at 0.85 V, divider held | 101 |
| 7 | acquire | divider released, then the detector (DR-8) | until lock |
| 8 | locked | lock high; loss of lock and standby watched | |
| 9, 10 | standby, wake | ring and divider off, pump into its dump | WAKE_WAIT |
| 11 | err | pump off, divider and detector held | until a write of N |

A 1024-cycle window opens 2.0 us after its level. The fb Gray count is sampled on ref_clk's falling
edge, half a period from a locked fb edge. Lock is a running count of reference minus fb cycles held for
256 cycles (WAKE_HOLD after a wake), and loss of lock a move of 2, which with auto-relock returns to the
search. Standby is honoured in lock only. Lock detection is frozen in standby and takes a new baseline at
the wake's release. The wake wait must cover the ring's turn-on (9 ns at tt, default 40 ns). band_byp is
1 from reset, while vset_en is 1, on err, and from standby entry until lock after the wake.

## SPI registers

A frame is 16 bits, MSB first: write flag, 7-bit address, 8 data bits.

| address | name | access | reset | bits |
|---|---|---|---|---|
| 0x00 | N | read/write | 2 | [2:0] s; a write restarts the search and clears err; a byte above 4 is refused |
| 0x01 | CONFIG | read/write | 1 | [0] auto-relock |
| 0x02 | WAKE_WAIT | read/write | 2 | [7:0] cycles from en_ring to the divider's release |
| 0x03 | WAKE_HOLD | read/write | 64 | [7:0] cycles the slip count must hold after a wake |
| 0x04 | STATUS | read | | [7:4] state, [3] N refused, [2] err, [1] lol, [0] lock |
| 0x05..0x08 | BAND, TRIM, GAIN_LOW, GAIN_HIGH | read | | band, trim, dc[7:0], dc[10:8] |

## Bad inputs

A write of N above 4 is refused, and s, the search and the lock are kept. It sets STATUS bit 3 until a
complete read of STATUS.

A frame that spi_csn ends before its 16th sclk edge changes nothing, a STATUS read's clearing included.

With no fb_clk every count reads 0, so err rises after the search, bounded by counts.

If ref_clk stops, every output holds, lock included, and the SPI does not answer. The ring runs on at the
bottom of its band, since the detector's dn output stays set. When ref_clk returns, lol rises.

## Cases and runs

The logic bench (`python3 benches/logic.py`) runs Verilator's lint and the cases of
tests/logic/ctrl_cases.py in Icarus, closed around the edge model at tt. In build/run/logic/bench
(commit 74ac58a, 2026-12-22) the 15 cases (reset_no_unknown with no figure) and the lint passed in 28 s of CPU.

| case | checks | figure |
|---|---|---|
| n12_found, n16_found | band, trim and windows (DR-1, DR-3); the fault dr1_search_n_x_64 fails n12_found | band 2, trim 10; band 7, trim 15, windows at 2.010 us |
| top_band_end | 800 MHz just inside band 31 (DR-10) | band 31, trim 28 |
| out_of_band_err | no band holds 800 MHz (DR-10, DR-12) | err 58.42 us after reset |
| slow_ring_loses_lock | loss of lock (DR-9) | lol 2.94 us after the pin |
| standby_held_until_lock | standby held until lock | wake to lock 1.430 us |
| n_written_while_locked | a write of N searches again | lock 110.78 us later |
| wake_eight_phases | DR-8's release order; a copy moving pfd_rst on the rising edge fails it (by hand) | wake to lock 1.422..1.440 us |
| fb_at_reference_edge | fb on both sides of the reference edge | -11.1..+12.8 ps, lock held |
| band_bypass | band_byp's rule on every edge (DR-21) | falls 105.08 us after reset |
| spi_n_out_of_range | writes of 8, 9, 5, 255 | STATUS 0x89, then 0x81; lock held |
| spi_frame_cut_short | frames cut after 1, 8, 12, 15 sclk edges | no register changed, lock held |
| fb_absent_err | fb held low from reset, high in lock | err 56.08 us after reset, 56.72 us after lol |
| ref_stops_while_locked | ref_clk stopped 500 cycles in lock | ring 700.0 to 560.4 MHz; lol 60 ns after |

The OpenROAD flow (flow/; `signoff sim -j 1 signoff/plarx.toml flow`, commit 74ac58a, 2026-12-22) gave
setup slack 0.391 ns, hold slack 0.098 ns, 0 DRC violations, 20,702 um^2 and 1.45 mW, and passed the
reset case on the netlist. Not done: the logic bench runs at tt only, and the wake wait's default comes
from the ring's turn-on at tt; the ss_hot figure and a wake with the pump's measured turn-on are the relock
model's. The history is in the failure notes "Logic: rst_n released with no synchroniser", "Logic: the band low-pass held through standby and
calibration (DR-21)" and "Logic: a write of N judged on its low three bits".
