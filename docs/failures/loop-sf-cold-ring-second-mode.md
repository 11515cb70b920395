# Loop bench: at sf_cold the ring ran 24 % fast in the loop deck, and the run in lock slipped

- Symptom: the loop bench at sf_cold (benches/loop.py loop --corner sf_cold, run folder
  build/run/loop/h7/sf_pair_try1, 2026-12-21) locked in both settling runs (behavioural ring and divider, lock
  1.466 us) but failed the run in lock: the transistor loop started from settle_n16's end state (vctrl
  0.876 V) slipped from the first reference period on (errors -499, -4129, -7246, -9704 ps; 11 fb edges in
  ten periods), so tran_count_ok = 0 and tran_sign_ok = 0.
- Cause: with the ring_bias then in the tree, the ring at sf_cold had two stable oscillation modes at the
  same band and vctrl, and the kick that starts it picked one. plarx_ring at band 11, vctrl 0.8077 V, with the ring's start-up kick of
  +200 uA into p0 (the kick calibration uses) runs at a 1290 ps period (776 MHz) from the first cycles to
  89 ns; the same deck with -200 uA runs at 1039 ps (962 MHz). The whole PLL deck (plarx_top) with the
  +200 uA kick runs at 1039 ps too, steady over 1 us (run folder build/run/loop/h7/sf_pair_try1: div_n16,
  kneg, noic1u). Calibration measured the slow mode, so the band and the behavioural ring's curve are the
  slow mode's; the transistor loop came up in the fast one, 24 % above the target at the preset vctrl,
  beyond what the pump can pull back inside the compliance range (vctrl fell to 0.27 V in 150 ns).
  At tt the loop deck's ring also started fast (1160 ps, 862 MHz, against calibration's 803 MHz at
  band 9, 0.85 V) but had fallen into the slow mode 40 ns after the release (fb at 754 MHz at 0.73 V),
  and both whole runs locked.
- Fix: not made in the loop bench (the ring is another block). cells/ring_bias.sch changed in the tree
  while these runs went on; with the changed cell plarx_ring at sf_cold gives one period for both kick
  signs, 1230 ps at band 6 and 1039 ps at band 11 (run folder build/run/loop/h7/modes, 60 ns decks), the
  search picks band 6 for N = 16, and the whole transistor loop at sf_cold locks (make loop-corners: N = 16
  1.086 us, N = 12 1.446 us after the release). The ring's own bench should start the ring with kicks of
  both signs at every corner so that a second mode cannot come back unseen.
