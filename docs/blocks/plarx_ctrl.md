# plarx_ctrl: the reference-clocked logic (not built yet)

The logic is not built yet: it comes with the issue "logic, model and corners" (signoff/pending, key
`plarx_ctrl`). This note holds the rules it must keep, from the architecture's Logic section and from the
reviews of the plan, so that nothing found so far is lost before the RTL exists.

## What it does
Sequencer (reset, bias settle, search, gain, trim, acquire, lock), band search, pump trim, lock and
loss-of-lock detection, standby entry and wake, SPI registers. Ports as the architecture's Logic section:
ref_clk rst_n fb_clk spi_sclk spi_csn spi_mosi spi_miso standby; band[4:0] trim[4:0] s[2:0] en_bias en_ring
en_cp pfd_rst div_rst_n vset_en vset[2:0] lock lol err.

## Rules it must keep
- DR-1: the search compares the fb count over W reference cycles with W (W = 64), never with N x W.
- DR-3: gain windows of 1024 reference cycles at 0.55 and 1.15 V, each opened at least 5 R2 C2 after the
  forced level (vctrl_set's designer measured C2 within 5 mV of a 1 V step only after 1.96 us at tt:
  open each window at least 2.0 us after a full-range change); trim = clip(round(k N / K_vco)), 1..31.
- DR-8: on wake, release the divider on a reference rising edge and pfd_rst on the following falling edge;
  pump bias comes up with the ring during the 2-cycle wait.
- DR-9: lock when the running ref-minus-fb count holds for 256 reference cycles; loss of lock when it moves
  by 2 from its value at lock; with auto-relock, loss of lock returns to the search.
- DR-10: err decided from counts at the compliance ends (vctrl_set's 0.35 and 1.35 V).
- Second review, case 4 (standby and the never-reset count): lock detection is frozen from standby entry
  until the loop is closed again after wake, and then takes a new baseline of the ref-minus-fb count;
  loss of lock is not judged while frozen. After wake, a shorter wake-only lock window (ending within the
  2 us relock) reports lock; the full 256-cycle hold applies after power-up and after a search.
- Second review, case 5 (sampling the Gray count at its change): the fb Gray count is first sampled on
  ref_clk's falling edge (half a reference period from the locked fb edge), then passed to the rising-edge
  domain through the two-flop synchroniser, so a settled loop reads a steady count.
- Second review, case 2 (turn-on on wake): bias_gen stays on through standby. The wait between ring and
  pump bias on and the divider's release is set from the blocks' measured turn-on, not fixed at two
  reference cycles: with its bias on, cp's current is within 1 % only 188 ns (tt) and 256 ns (ss_hot, I_dn)
  after its en rises (benches/blocks/cp_wake_tt.sp, case 1), so either the wait covers it or cp keeps its V/R stage running in standby
  with only the output steering off; the relock model replays the measured turn-on.
- Bias settle (loop bring-up, docs/failures/loop-pump-not-settled-at-release.md): en_bias, en_ring and
  en_cp rise with the supply, with pfd_rst and the divider's reset held and vctrl forced to mid; the
  search and the acquisition start only after a bias-settle wait of 1 us (50 reference cycles): bias_gen
  is within 1 % 0.29..0.48 us after the supply (benches/blocks/bias_start.sp at the five corners) and
  cp's current 0.24..0.34 us after its bias arrives (benches/blocks/cp_wake_tt.sp, case 3, five corners).
  Before the fast-start changes these were 1.34..2.59 us and about 2 us.
