# plarx_ctrl: the reference-clocked logic

plarx_ctrl (rtl/plarx_ctrl.sv) brings the loop up and keeps it: a sequencer that settles the bias,
searches the ring's band, decides whether the target lies in it, counts the ring's gain and trims
the pump, closes the loop and watches it for lock and loss of lock. It also parks the loop in standby
and wakes it, and holds the SPI registers. Everything runs on ref_clk (50 MHz), on both of its edges,
except a Gray-coded counter clocked by fb_clk. The reset is active low, asserted at once and released
through a two-flop synchroniser in each clock domain (Reset). The RTL holds no initial block and no delay.

## Ports

| port | dir | width | meaning |
|---|---|---|---|
| ref_clk | in | 1 | 50 MHz reference; the logic's clock |
| rst_n | in | 1 | reset, active low; asserted asynchronously, released through two flops of each clock |
| fb_clk | in | 1 | divider output; clocks only the Gray counter |
| spi_sclk, spi_csn, spi_mosi | in | 1 each | SPI mode 0, oversampled by ref_clk |
| spi_miso | out | 1 | SPI data out; low while spi_csn is high |
| standby | in | 1 | standby request, level, synchronised by two flops |
| band | out | 5 | ring_bias band code b[4:0] |
| trim | out | 5 | cp trim code t[4:0], 1..31 |
| s | out | 3 | div ratio, N = 12 + s |
| en_bias, en_ring, en_cp | out | 1 each | bias_gen, ring with its buffers, pump |
| pfd_rst | out | 1 | detector reset; changes on ref_clk's falling edge |
| div_rst_n | out | 1 | divider reset, active low; changes on ref_clk's rising edge |
| vset_en, vset | out | 1, 3 | vctrl_set enable and level: sel 0..4 = 0.45, 0.55, 0.85, 1.15, 1.25 V |
| lock, lol, err | out | 1 each | locked; loss of lock seen (held until the next lock); calibration failed |
| band_byp | out | 1 | ring_bias's band low-pass bypassed (1: the band tails' gate follows its diode unfiltered); changes on ref_clk's rising edge (Band filter bypass) |

## Reset

rst_n reaches four flops only, two synchronisers: low, it clears them at once and they clear the rest
of the logic; high, each passes the release on after two edges of its own clock.

| domain | synchroniser | resets | release reaches the logic |
|---|---|---|---|
| ref_clk | rst_ref_q, two rising-edge flops | every ref_clk flop, on both edges | third rising edge after rst_n rises (fourth if rst_n rises within the first flop's setup and hold window) |
| fb_clk | rst_fb_q, two flops | the Gray counter | third fb edge after rst_n rises |

The falling-edge flops (the Gray sample and pfd_rst) take the ref_clk synchroniser's reset. It releases
just after a rising edge, so recovery to the next falling edge and removal from the one before have half
a period each, and the flow times both. At that edge their inputs still hold the reset values (fb_gray 0, pfd_rst_req 1),
so the release cannot change them either way.

fb_clk stands still while the divider is held, and the divider is held from reset until bias settle
ends. The fb_clk synchroniser therefore releases on the divider's first two edges. Only the Gray counter
waits on it: the sequencer never waits on the fb_clk domain, and a window count is the difference of two
readings, so the two edges the counter does not count change no window.

Release to first action: bias settle counts from the third rising edge of ref_clk after rst_n rises,
two cycles later than a reset without a synchroniser, and the divider is released on the 53rd rising
edge. tests/logic/test_reset_sync.py checks this edge count, the fb counter's hold through two fb edges
and its count from the third, and the assertion with both clocks still, each in Icarus on the RTL. The
previous RTL (9a292fb, no synchronisers) fails both of its cases (divider on edge 51, fb counter at 2
after two fb edges; run by hand, 2026-12-21).

## Sequence

After reset the bias, ring and pump are enabled, the detector and the divider are held in reset, and
vctrl_set holds vctrl at mid (sel 2). The states then follow in order.

| state | what it does | time at tt |
|---|---|---|
| bias settle | waits 50 reference cycles for bias_gen and cp | 1.02 us |
| search | divider running, detector reset, vctrl at mid; five trial bands, MSB first, 16 cycles of settling after each band change, then a 64-cycle count | 5 x 83 cycles |
| nearest | the band found and the next one up are counted again; the one whose count is nearer 64 is kept (the lower one on a tie) | 2 x 83 cycles |
| in band | 1024-cycle counts at sel 0 and sel 4; a neighbour is taken once if the target lies beyond one end | 2 x 1127 cycles (4 x with a neighbour) |
| gain | 1024-cycle counts at sel 1 and sel 3 | 2 x 1127 cycles |
| trim | trim from the two gain counts (below) | at most 32 cycles |
| mid | vctrl back at sel 2, divider held | 101 cycles |
| acquire | divider released on a rising edge, detector on the next falling edge, vctrl_set off; the lock detector counts | until lock |
| locked | lock high; loss of lock and standby are watched | |
| standby, wake | below | |
| err | pump off (en_cp low), detector and divider held, vctrl held at mid, err high | until reset or a write of N |

A 1024-cycle window takes its first reading 102 cycles after the level was set. The synchroniser's
reading is 1.5 cycles old, so the counted fb edges start 2.01 us after the level changed (5.6 R2 C2
at tt). From
reset to lock takes 110.3..112.7 us in the logic bench at tt (Results), of which about 105 us are the
fixed waits and windows above.

## Counting fb

fb_clk clocks a 14-bit binary counter and its Gray copy. The Gray count is sampled on ref_clk's
falling edge, half a reference period from a locked fb edge, and then passes through two flops on the
rising edge. Sampled on the rising edge, a settled loop would read n and n+1 at random. A window count
is the difference of two synchronised readings, W reference cycles apart.

## Band search and in-band decision

A band is still slow while fb counts fewer than W = 64 in 64 reference cycles. fb runs at f_ring / N,
so the comparison is with W and never with N x W. The binary search keeps each bit while its trial
band is slow, which ends on the highest slow band. The target lies in the chosen band when the
1024-cycle count at sel 0 (0.45 V) is at most 1024 and the count at sel 4 (1.25 V) at least 1024. If
the count at 1.25 V is short, the band above is tried once; if the count at 0.45 V is over, the band
below. A target outside both sets err and parks the loop with the pump off.

## Gain and trim

With dc the 1024-cycle count at sel 3 minus the count at sel 1,

    K_vco = dc N f_ref / (1024 x 0.6 V)
    I_cp  = 100 uA (N / 14) (250 MHz/V / K_vco),   trim = I_cp / 8.125 uA
    trim  = (100 / 8.125) (250e6 / 14) (1024 x 0.6) / (50e6 dc) = 2700.6 / dc

N cancels, so trim = clip(round(2701 / dc), 1, 31) needs no multiplier. The logic forms it as the
number of multiples of 2 dc not above 5402 + dc, one addition a cycle, stopping at 31. dc of 88 or
less gives the top code 31 and a result of 0 is held at 1. (Until 2026-12-21 the pump's unit was 6.5 uA
and the constant 3376: on the drawn ring's extraction the top code then held only 1.77 MHz at ss_hot,
N = 16, where the ring's gain falls to 104 MHz/V; the unit grew by 1.25, cp's R_twin from 15 segments
to 12.) dc is kept in 11 bits (read back as
GAIN_LOW and GAIN_HIGH). A count that does not rise with vctrl (dc <= 0) sets err.

## Lock and loss of lock

A 14-bit running count of reference cycles minus fb cycles is never reset. In acquire the logic
takes its value as a baseline and reports lock when it has held still for the hold time: 256
reference cycles after power-up, a search or a loss of lock, and the wake hold after a wake. Loss of
lock is a move of 2 or more from the value at lock. It drops lock, raises lol and, with auto-relock
set, starts the search again at the mid level. Without auto-relock the loop stays closed and the
detector waits for a new 256-cycle hold. lol stays high until the next lock.

## Standby and wake

standby is honoured only in the locked state. A request during the search or the acquisition is
held until lock. In standby pfd_rst is high, the ring and its buffers are off (en_ring low), the
divider is in reset and vctrl_set is off. en_bias and en_cp stay high, so the pump's bias is up and
both its currents run into the dump. band, trim and the filter voltage are kept. Lock detection is
frozen from standby entry, lock is low and no loss of lock is judged.

When standby falls, en_ring rises, and after the wake wait (a register, reference cycles, default 2,
40 ns against the ring's 9 ns turn-on at tt) the divider is released on a rising edge. pfd_rst falls
on the following falling edge, so the first fb edge meets the next reference edge. The lock detector
takes a new baseline at the release and reports lock after the wake hold (a register, default 64
cycles). In the logic bench at tt lock came 1.422..1.440 us after standby fell, at eight wake phases.

## Band filter bypass

band_byp closes the switch across the resistor of ring_bias's band low-pass (corner at or below 250 kHz),
so that the band node never holds a wrong voltage (DR-21; architecture, Noise and matching). It is a
flop on ref_clk's rising edge: 1 from reset, whenever vset_en is 1 (search, guard and gain counts, a write
of N, auto-relock's return to the search), on err, and from standby entry (the edge that drops en_ring)
until lock is reported after the wake (the edge that raises lock); 0 from vctrl's release after
calibration (the edge that drops vset_en) through acquisition and lock. Loss of lock without auto-relock
leaves it 0 (the band does not move). A wake that never locks keeps it at 1, since the wake's acquisition
judges no loss of lock. band_byp is never 0 while vset_en is 1.

## SPI

Mode 0 (sclk low at rest, data sampled on its rising edge), at most 10 MHz. spi_csn, spi_sclk and
spi_mosi pass through two flops each and the logic acts on sclk's rising edge 40..60 ns after it.
spi_csn must fall at least 100 ns before the first sclk rising edge. A frame is 16 bits, MSB first: a
write flag (1 = write), a 7-bit address and 8 data bits. In a read the logic shifts the register out
on spi_miso from the 9th bit on, each bit changing 40..60 ns after the sclk rising edge that the
master has just sampled. A write takes effect at the 16th rising edge. Writes to read-only or
unused addresses are ignored.

| address | name | access | reset | bits |
|---|---|---|---|---|
| 0x00 | N | read/write | 2 | [2:0] s = N - 12; values above 4 are ignored. A write restarts the search from mid (any state but bias settle) and clears err |
| 0x01 | CONFIG | read/write | 1 | [0] auto-relock |
| 0x02 | WAKE_WAIT | read/write | 2 | [7:0] reference cycles from en_ring rising to the divider's release |
| 0x03 | WAKE_HOLD | read/write | 64 | [7:0] reference cycles the slip count must hold after a wake |
| 0x04 | STATUS | read | | [7:4] state, [2] err, [1] lol, [0] lock |
| 0x05 | BAND | read | | [4:0] band |
| 0x06 | TRIM | read | | [4:0] trim |
| 0x07 | GAIN_LOW | read | | [7:0] of dc |
| 0x08 | GAIN_HIGH | read | | [2:0] dc[10:8] |

State codes: 0 bias settle, 1 search, 2 nearest, 3 in band, 4 gain, 5 trim, 6 mid, 7 acquire,
8 locked, 9 standby, 10 wake, 11 err.

## Rules it keeps, and the test of each

The logic bench (benches/logic.py, the sign-off bench `logic`) runs Verilator's lint and the cases of
tests/logic/ctrl_cases.py in Icarus through cocotb. Each case closes the loop around the edge-by-edge
model (model/edge.py) with the tt ring curves of tests/cases/ring_curves_tt.csv (written by
benches/curves.py) and the filter and pump as measured in place at tt (C1 1.163 pF, R2 9.552 kOhm,
C2 37.71 pF, 6.5 uA a code up and down). At each reference edge, rising and falling, the plant reads
the logic's outputs, runs the model to the next edge and drives fb_clk at the edge times it returns
(1 ps grid).

| rule | source | case |
|---|---|---|
| count compared with W, not N x W | design review, DR-1 | n12_found, n16_found: the band found is one that the rules give from the curves when each window reads the floor or the ceiling of its mean count; the planted fault dr1_search_n_x_64 fails n12_found |
| 1024-cycle gain windows, opened 2.0 us after the level; trim = clip(round(2701 / dc), 1, 31) | DR-3 | n16_found (every window's opening against its level), all lock cases (the trim is one that the gain counts can give, read the same way) |
| divider released on a rising edge, pfd_rst on the next falling edge | DR-8 | wake_eight_phases: each release read from the outputs (a copy moving pfd_rst on the rising edge fails it, run by hand) |
| running slip count, lock after a 256-cycle hold, loss of lock at a move of 2 | DR-9 | slow_ring_loses_lock: locked at N = 14, then the model's up current made to vanish 5 mV above vctrl (its compliance end moved) and the ring made 1 % slow |
| err from counts at the guard levels, a neighbour taken once | DR-10, DR-12 | out_of_band_err (the specification's case: the ring scaled to 0.517 of its curves, so that band 31 tops out 5 % under 800 MHz at 1.25 V; err, pump off afterwards), top_band_end (800 MHz 0.3 % inside band 31's count at 1.25 V: band 31 found and locked) |
| wake wait in reference cycles, a register | second reading, case 2 | wake_eight_phases (default 2) |
| detection frozen in standby, new baseline on wake, wake hold inside 2 us | second reading, case 4 | wake_eight_phases: lock inside 2 us of each of eight wakes, no loss of lock; standby_held_until_lock |
| Gray count sampled on the falling edge | second reading, case 5 | fb_at_reference_edge: 1 ps ring jitter from the loop's release on, fb on both sides of the reference edge within +-100 ps, lock reported and held (a copy sampling on the rising edge did not lock within the case's 250 us, run by hand) |
| standby only when locked; DR-16's standby state | architecture, Logic; DR-16 | standby_held_until_lock |
| band low-pass bypassed while vctrl_set drives and from standby entry until lock after the wake | DR-21 | band_bypass: power-up, lock at N = 14, standby, wake, lock, then slow_ring_loses_lock's pin back to the search; on every ref_clk edge band_byp is never 0 while vset_en is 1 and changes on rising edges only, and its changes are exactly the rule's (vset_en's fall, en_ring's fall, lock's rise after the wake, vset_en's rise); copies of the RTL each missing one of the four assignments fail it (run by hand); out_of_band_err also checks band_byp = 1 on err |
| N written while locked restarts the search; SPI read-back | architecture, Logic | n_written_while_locked (N = 12, then 16; STATUS, BAND, TRIM and N read back) |
| no unknown output after reset | the specification's check | reset_no_unknown |
| lint clean | | verilator_lint (`verilator --lint-only -Wall`) |

tests/logic/test_bench_parts.py holds pytest known answers for the bench's own code: the band and
trim rules computed from curves, the release-order reader, band_bypass's rule reader, the results reader
and the curves file.

## Results

All ten cases and the lint passed (`failures = 0`) in `python3 benches/logic.py`, run folder
build/run/logic/bench, 2026-12-21, on the RTL with its reset synchronisers and
tests/cases/ring_curves_tt.csv as committed (written by `python3 benches/curves.py --corner tt
tests/cases/ring_curves_tt.csv`). Icarus and the model took 21 s for 1.13 ms of simulated time. The
RTL before the synchronisers (9a292fb) gave the same figures in the same bench that day, but for lock
after reset in the cases with no N written (standby_held_until_lock, wake_eight_phases,
fb_at_reference_edge): 110.22 us then, 110.26 us now, the synchroniser's two cycles. The other cases
write N over SPI after bias settle, and the write restarts the search, so their times do not move.
With band_byp (2026-12-22) the eleven cases and the lint passed, the ten earlier cases with the same
figures as below, in 21 s.

| case | figures |
|---|---|
| n12_found | band 2 (the only band the curves allow), trim 10, lock 112.58 us after reset |
| n16_found | band 7, trim 15 (the curves allow 14 or 15), lock 112.68 us after reset; the four 1024-cycle windows open 2.010 us after their level |
| top_band_end | band 31, trim 28, lock 111.28 us after reset |
| out_of_band_err | err 58.42 us after reset, pump off |
| slow_ring_loses_lock | lol 2.94 us after the pin and the 1 % slow ring |
| n_written_while_locked | band 2 at N = 12, then band 7 at N = 16, locked again 110.78 us after the write |
| wake_eight_phases | lock 110.26 us after reset; wake to lock 1.440, 1.438, 1.435, 1.433, 1.430, 1.427, 1.425, 1.422 us |
| fb_at_reference_edge | fb -11.1..+12.8 ps against the reference edge over 300 cycles, lock held |
| band_bypass | band_byp falls 105.08 us after reset (vctrl let go), rises at standby entry (115.30 us), falls at lock 1.420 us after the wake (119.72 us), rises at the return to the search (127.66 us) |

The flow's synthesis (below) maps the RTL to 1852 sky130hd cells with 330 flip-flops, four of them the
synchronisers, and no latch.

## The OpenROAD flow (flow/)

flow/run.py takes the RTL through the stock OpenROAD flow on sky130hd ($FLOW_HOME; flow/config.mk,
flow/constraint.sdc, flow/post_cts.tcl, flow/figures.tcl): both Liberty corners (ss_100C_1v60 and
ff_n40C_1v95) with a 5 % derate, ref_clk at 20 ns, fb_clk bounded at 6 ns (the ring's band tops reach
about 1.5 GHz, so fb stays under 125 MHz at N = 12 with margin), the crossings (the Gray count into ref_clk,
the SPI pins and standby into their synchronisers) as max-delay bounds with no hold check. rst_n is a false path into the synchronisers' RESET_B pins, and the synchronised resets are
ordinary paths of their clocks, timed for recovery and removal (OpenSTA's default), the falling-edge
flops at half a period. The SDC walks rst_n's fanout through buffers wherever it is read (after synthesis
and again after the clock tree) and stops the flow unless rst_n reaches exactly the four synchronisers'
RESET_B pins; tests/logic/test_reset_sdc.py holds known answers for that walk in OpenSTA (a buffer
passes; rst_n into a fifth flop, into another flop's RESET_B, or no synchroniser fails). After synthesis
the flow runs the logic bench's reset case on the synthesised netlist in Icarus
(tests/logic/reset_netlist.py, the kit's functional cell models). One core, fixed seeds.

`python3 flow/run.py`, build/flow, 2026-12-21, on the RTL with its synchronisers:

| figure | slow (ss_100C_1v60) | fast (ff_n40C_1v95) |
|---|---|---|
| setup slack | 0.398 ns | 3.977 ns |
| hold slack | 0.306 ns | 0.107 ns |
| worst recovery (the fb counter, fb_clk) | 4.24 ns | |
| worst removal (gray_sync2, ref_clk) | | 0.14 ns |

0 DRC violations, 20,436 um^2 of cells (fillers and well taps left out), 1.43 mW at the slow corner with
OpenSTA's default activity (fb_clk at its 167 MHz bound, so an upper figure), reset case passed; 9.29
CPU minutes. The recovery of the falling-edge flops (pfd_rst, the Gray sample) has 7.58 ns of slack at
the slow corner (OpenSTA by hand on the routed netlist and its SPEF, the same SDC, same day). Before the
synchronisers, with rst_n's release timed as if it came on ref_clk, the flow bench gave setup 0.410 ns and
hold 0.101 ns (CI 1512c3f), and a run by hand that day 20,496 um^2, 1.33 mW and 11.8 CPU minutes (failure
note "Logic: rst_n released with no synchroniser"). The CI figures are the flow bench's (README).

With band_byp (a3e0e04; `signoff sim signoff/plarx.toml flow`, 2026-12-22) the flow completed with setup slack
0.285 ns (slow; fast 3.891), hold 0.105 ns (fast; slow 0.307), 0 DRC violations, 20,437 um^2, 1.47 mW, the reset
case on the netlist passed, 7.7 CPU minutes; synthesis gave 1843 cells with 331 flip-flops. The commit before
it, run by hand the same day, gave the figures above (0.398, 0.107, 20,436 um^2, 1.43 mW, 6.9 CPU minutes).
The worst setup path is the same in both, the fb counter's increment into fb_gray[11] inside fb_clk's 6 ns
bound: band_byp is a flop straight to its pin, and the slack moved with synthesis and placement.

There is no SPI clock: the RTL samples spi_sclk with ref_clk through two flops, so the SPI pins are
asynchronous inputs.

## Not done yet

The wake wait's default comes from the ring's turn-on at tt (9 ns). The ss_hot figure and
a wake with the pump's measured turn-on replayed by the model are the relock model's. The logic
bench runs at tt only.
