Plarx design review
===================

The plan was read by reviewers who had no part in it, in three rounds: the first reading (DR-1..DR-11),
a second reading without simulation (cases 1..5), and a reading of the first loop as landed
(DR-12..DR-16), and a fourth reading of the plan against the first drawn design's misses (DR-17..DR-22). Rows L-1..L-4 are faults found while drawing the ring and returning its extraction to the
loop, not by a reviewer's reading. Each row gives the failing case, its severity, the fix or the reason for none, and the
test or run that covers it. Severity is *serious* where the loop fails a row of the specification or does
not lock, *moderate* where a figure loses margin or a bench measures the wrong thing. Figures of the runs
named here stand in the datasheet under the run that made them; what is not met is in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - item
     - failing case
     - severity
     - fix, or the reason for none
     - test or run
   * - DR-1
     - The search compared the fb count with N x 64: every band reads slow, the search climbs to band 31
       and raises err at every power-up.
     - serious
     - The fb count over W reference cycles is compared with W (W = 64) in plarx_ctrl and in the model
       bench's search.
     - Logic bench cases ``n12_found`` and ``n16_found``; planted fault ``dr1_search_n_x_64`` (caught by
       ``n12_found``).
   * - DR-2
     - I_cp R2 followed mobility through the beta-multiplier's voltage: bandwidth 1.7 MHz at sf_cold,
       3.8 MHz at fs_hot.
     - serious
     - cp's V/R stage forces a poly-divider fraction of vdd across R_twin, so I_cp R2 = code k vdd.
     - tests/test_pump_vr.py (bandwidth from I_cp R2 through bias_gen at sf_cold and fs_hot); planted
       fault ``dr2_vr_from_bias`` (caught by it); the model bench's bandwidth rows at every corner.
   * - DR-3
     - 64-cycle gain counts gave K_vco to +-14 %; the trim ran out below 190 uA; vctrl_set could not
       drive R2.
     - serious
     - 1024-cycle gain windows opened 2.0 us after the level, trim unit 6.5 uA over codes 1..31,
       vctrl_set drives 150 uA.
     - tests/test_blocks_tt.py; planted fault ``dr3_vctrl_set_weak``; logic bench ``n16_found`` (window
       opening times).
   * - DR-4
     - The phase margin left out the reference-sampling lag.
     - moderate
     - The filter is designed at 70 deg continuous; pm_min_deg reads the margin with a T_ref/2 lag and
       the delays. The edge model shows that lag overstates a charge pump's (docs/failures, "The
       T_ref/2 sampling lag overstates a charge pump's lag"): the printed margin is pessimistic, and no
       change is made to it.
     - tests/test_edge.py ``test_step_overshoot_follows_sampled_margin``: a listed miss (signoff/pending).
   * - DR-5
     - The band rows were measured on a ring without its buffers, loads or bias_gen.
     - serious
     - Every bench holds what feeds and loads its block (spice/plarx_ring.spice).
     - tests/test_top_deck.py; planted fault ``dr5_phase_load_dropped``.
   * - DR-6
     - The band span was sized by multiplying where it must divide; a divider that miscounts at the top
       band makes the search climb.
     - serious
     - The wire-loaded ring spans 400..1300 MHz at tt; the divider divides right at every band's top.
     - Row divider_every_band (ring bench, every corner).
   * - DR-7
     - The power sum dropped the ninth buffer and the extracted ring's extra current.
     - moderate
     - Power summed with nine buffers and the stated route load.
     - Row power at tt (loop bench), power by block from the same run.
   * - DR-8
     - On wake the first fb edge paired with a stale reference edge: 2 pC into the filter.
     - serious
     - pfd_rst is held through standby; the divider is released on a reference rising edge and pfd_rst
       on the next falling edge.
     - Logic bench ``wake_eight_phases``; the model bench's relock at eight wake phases (row relock).
   * - DR-9
     - A loop pinned at a compliance end with a 1 % slow ring was reported locked.
     - serious
     - A running ref-minus-fb count, never reset; lock when it holds for 256 cycles, loss of lock when it
       moves by 2.
     - Logic bench ``slow_ring_loses_lock``.
   * - DR-10
     - The logic's in-band test was not the rows' test.
     - serious
     - err is decided from 1024-cycle counts at the guard levels 0.45 and 1.25 V (DR-12), as the ring
       bench measures the bands.
     - Logic bench ``out_of_band_err`` and ``top_band_end``; rows band_low and band_high.
   * - DR-11
     - The jitter allocation ruled out the stretch and left flicker unbounded.
     - moderate
     - Ring 6.5 ps with flicker, bias 3.5, pump and R2 3, divider and detector 2: 8.2 ps RSS.
     - Row jitter, printed by source at every corner (model bench): unmet, 32.8..54.2 ps, the bias path
       first (signoff/pending).
   * - case 1
     - A band chosen at -40 C is out of reach at 125 C (tt: band 11, 651..941 MHz cold, 897..1056 MHz
       hot).
     - serious
     - See DR-15.
     - Drift rows of the project's own (model bench, every corner): unmet at sf_cold and fs_hot, and the
       bandwidth at the far temperature at every corner (signoff/pending).
   * - case 2
     - The wake wait of two reference cycles was shorter than the pump's turn-on.
     - serious
     - In standby the pump stays enabled with both currents in its dump (DR-16); its charge is right
       within one reference cycle after pfd_rst falls.
     - benches/blocks/cp_standby_wake.sp at tt and ss_hot (docs/failures/cp-unit-short-for-the-drawn-ring.md, the 15-segment pump's runs); the relock model replays
       it.
   * - case 3
     - Bias noise was left out of the jitter sum.
     - moderate
     - A bias source (bias_gen and ring_bias into the tail) in the jitter estimate.
     - Row jitter, bias line printed by source: the largest source, 27..49 ps (signoff/pending).
   * - case 4
     - The never-reset lock count through standby.
     - serious
     - Lock detection frozen from standby entry; a new baseline and a wake-only hold on wake.
     - Logic bench ``wake_eight_phases``.
   * - case 5
     - The Gray count sampled on the edge it changes near: a settled loop reads n and n+1.
     - serious
     - First sample on ref_clk's falling edge.
     - Logic bench ``fb_at_reference_edge``.
   * - DR-12
     - At fs_hot band 0 gives 600.06 MHz even at 0.35 V with bias_gen's own current.
     - serious
     - The bank's base current is set so band 0 is below 600 MHz at every corner; the in-band decision
       uses the guard levels.
     - Row band_low at every corner (ring bench).
   * - DR-13
     - The model's gain came from a quadratic fit that hid ring_bias's knee: bandwidth 1.51 MHz at fs_hot,
       not 1.92.
     - serious
     - The gain is f at the predicted lock point +-25 mV in the same run; ring_bias's V-to-I turns on
       lower.
     - Rows bandwidth_low and bandwidth_high at every corner; tests/test_calibrate.py (a curve with a
       knee). The ring's own compression when hot still leaves the local gain under 0.8 of the chord at
       fs_hot, sf_cold and ss_hot's band 31 (signoff/pending, DR-13).
   * - DR-14
     - A loop preset to its predicted lock voltage would hide DR-12 and DR-13.
     - serious
     - The loop bench starts from calibration's end state: searched codes, vctrl and C2 at mid, an
       arbitrary reference phase.
     - Rows lock and lock_typical (loop bench).
   * - DR-15
     - A centring integrator left running corrupts the gain count and walks off in standby.
     - serious
     - No integrator, so nothing to hold: the band bank's reference mixes bias_gen's PTAT current with a
       V_GS/R share (ring_bias), which flattens the ring's frequency over temperature at tt, ss_hot and
       ff_cold but not at sf_cold and fs_hot.
     - Drift rows of the project's own, every corner (signoff/pending at sf_cold and fs_hot).
   * - DR-16
     - The pump's bias kept on in standby did not shorten its wake, and leaked 5.6 nA into vctrl.
     - serious
     - In standby the pump stays enabled with pfd_rst set, both currents in its dump.
     - tests/test_pump_standby.py (ss_hot against 1 nA); the relock model replays the measured leakage.
   * - DR-17
     - The edge model's answer depended on where its caller's step ended: at tt (tests/cases ring curves, band 3,
       trim 12, the filter and pump unit of CI b1977e3) stepped to k / f_ref - 1e-22 s it lost reference edges
       (39 and 44 in 1000 periods at 50 MHz, 33 and 37 at 40 MHz); with every ring edge recorded, a step ending
       at a ring edge lost it and moved fb a ring period. The review's fall of vctrl to 0.28 V names no pump
       unit and was not remade.
     - moderate
     - model/edge.py: the reference edges are counted from floor((t0 - ref_phase) f_ref) and each is kept by its
       own time; a ring edge within 1e-9 cycles of an interval's end is placed at its end
       (docs/failures/model-reference-edge-lost-at-step-end.md).
     - tests/test_edge_step.py: the same loop stepped to k / f_ref, +-1e-22 s, one rounding error before and
       k (1 / f_ref), at 50 and 40 MHz, gives the same reference edges and fb edges within 1 fs (four cases
       failed before the fix); ring and fb edges stepped at, before and after each ring edge against stepped
       between (three failed before); in every CI run's pytest.
   * - DR-18
     - Filtering the bank alone leaves the V-to-I's share (a third of the bias path's variance, 12.0 ps at
       tt, N = 12) unfiltered; the V-to-I supplies 54..63 % of the tail reference at the lock point.
     - serious
     - The ring's bias is split (architecture, Noise and matching): a band path (the bank into its own diode,
       to the ring's band tails through a 1 MOhm, 22 pF low-pass near 7 kHz) and a control path (the V-to-I
       copied 8 x through a mirror degenerated in its ratio into its own diode, to the ring's control tails).
       The band path is under its 1.5 ps line; the control path, at the share the overlap and drift rows
       need, is not under its 3 ps: its diode's channel noise falls only with its current (the jitter failure
       note, Attempt 3). The V-to-I's standing current stays in the control path (docs/failures/jitter-bias-path-over-budget.md, Attempt 3).
     - The screening by benches/noise.py with its band and control columns at N = 12 and 16, tt and sf_cold,
       on the schematic (build/run/jit3/v3*_tt and _sf_cold, 2026-12-22): band 0.22 / 0.23 ps, control 9.27 /
       11.76 ps at N = 12 in the kept variant; benches/blocks/vtail_share.py on the same folders. Row jitter
       at every corner on the drawn blocks (signoff run at commit 32666db, datasheet): band 0.16..0.24 ps,
       control 7.31..10.71 ps, total 9.95..16.49 ps (met at tt, ss_hot and fs_hot; signoff/pending).
   * - DR-19
     - Scaling cannot meet the phase spacing row inside the power row: on the third cut at tt ring_core alone
       gives 7.87 ps worst of 30 (2.61 ps rms) and the buffers alone 22.20 (6.19); at sf_cold 13.16 and 33.13
       (benches/blocks/phases_split.py, build/run/ph3/split_C, 2026-12-22).
     - serious
     - Built and measured: the eight phase buffers' o1 nodes averaged in one resistor ring (RA, res_high_po
       about 12 kOhm; the cell at commit 64bc919), 7.106 mW; a gain stage averaged at its outputs was built too
       (no gain in slope within the power line). Not kept: the averaged cell took the worst spacing only to
       14.44..21.05 ps and cost jitter at tt (12.19 ps against 11.81, limit 12) and drift_margin at fs_hot (35.5
       mV against 66.3, limit 50). The analysis is the row's record that it is out of reach: a nearest-neighbour
       ring divides the spread at most to about 0.42 (benches/blocks/averaging_ring.py;
       docs/failures/phases-spacing-under-mismatch.md, Attempt 3).
     - The phases bench at the five corners with the averaged cell (`signoff sim signoff/plarx.toml phases
       --corner C -j 2`, build/run/ph3/final_C, commit 64bc919, 2026-12-22): 15.20 / 14.96 / 18.87 / 21.05 /
       14.44 ps; its split at tt and sf_cold (build/run/ph3/avg_C); the whole sign-off run with it (`signoff run
       -j 6 signoff/plarx.toml` at commit 33964f4, 2026-12-22) for the two rows it cost.
   * - DR-20
     - A control tail driven straight from vctrl sits in triode at sf_cold (the pair's common source at
       0.21..0.45 V).
     - serious
     - The control tails mirror a diode (M42) at a diode voltage; the control path reaches them through a
       degenerated PMOS mirror whose copy holds its 8 x ratio at every current (R35 is eight units of R39: an
       undegenerated sense with R39 alone compressed the copy, 7 MHz over 1.15..1.35 V at sf_cold).
     - benches/blocks/ring_tt.py at sf_cold, band 8, 0.45 / 1.15 / 1.35 V (schematic, 2026-12-22): the last
       step 0.84 of the chord. The ring bench on the drawn blocks (signoff run at commit 32666db), its printed
       f_bN figures divided by hand: the gain over 0.85..1.25 V against the chord over 0.45..1.25 V is at
       least 0.885 at sf_cold (bands 0..15) and 0.904 at ss_hot (bands 0..26).
   * - DR-21
     - The band gate behind a slow low-pass cannot be pulled down for standby and recharged at the wake.
     - serious
     - The ring stops by its stages' headers (slp); the bank and both diodes run through standby, so vtb and
       vtc stay where they are. plarx_ctrl's band_byp closes the bypass across the low-pass's resistor while
       vctrl_set drives vctrl and from standby entry until lock is reported after the wake; the headers'
       turn-on kicks vtb by 12..13 mV, which the diode takes back through the bypass within 1.5..1.8 ns, and
       the bypass's opening moves vtb by -0.15..-0.18 mV.
     - Logic bench case ``band_bypass``; benches/blocks/ring_run.sh ring_wake_tt.sp tt ss_hot (schematic,
       2026-12-22); the relock row at ss_hot, whose ring turn-on run (benches/fit.py) holds the bypass closed as
       the logic does, so the band gate's wake is in the edges it replays: 1.120 us, ring turn-on 2.07 ns
       (signoff run at commit 32666db).
   * - DR-22
     - Relock was judged at N = 16 and eight held ring phases only; with 32 phases N = 12 gives 1.280 us against
       the 1.120 us printed (the review's 1.22, 1.18, 1.16, 1.14 us at N = 13..16 reproduced with 32 phases at
       (k + 1/2) / 32).
     - moderate
     - The model bench judges every N (12..16) at ss_hot, each with its own band, trim, lock point, leakage and
       ring turn-on (one turn-on run a band), at 64 held phases (k / 64 holds both 32-phase grids), and prints
       each N's worst and the overall worst. The wake that puts the first fb edge on its reference edge is
       analysed and not built (docs/failures/relock-first-fb-edge-at-wake.md; signoff/pending, aligned-wake).
     - Row relock at ss_hot: 1.280 us at N = 12 (1.220, 1.180, 1.180, 1.140 us at N = 13..16), ring turn-on
       1.389..2.066 ns (`signoff sim signoff/plarx.toml model --corner ss_hot -j 1` on commit 9bcb7fb,
       2026-12-22, and every CI run since); tests/test_relock.py.
   * - L-1
     - The drawn ring carries 23.8..25.1 fF a node against the schematic's 15 fF estimate: the extracted ring
       runs at 0.82..0.94 of the wire-loaded schematic over the bands and corners (band 31 at 1.25 V:
       862 MHz at ss_hot).
     - moderate
     - The benches simulate the extraction; calibration's gain counts trim the pump to the extracted
       K_vco. The bands were not moved: band_high keeps its margin at every corner on the extraction.
     - Rows band_low, band_high, band_overlap (ring bench, extracted); ``make extraction-factor``
       (docs/blocks/ring_core.md); docs/failures/ring-core-layout-wire-capacitance.md.
   * - L-2
     - Magic writes each finger as a device: 120 and 156 devices for ring_core's 28 and ring_bias's 40; the
       spur bench took 2.2 times as long at tt, and every bench would have.
     - moderate
     - benches/parallel.py merges parallel fingers into one device with m and mult (the kit scales its
       mismatch by mult), so mean, mismatch and noise stay; signoff simulates that netlist (``extracted``).
     - tests/test_parallel.py; the spur bench at tt gave -75.63 dBc on both netlists (by hand,
       2026-12-21).
   * - L-3
     - The noise estimate found the ring's devices by their schematic names, which the extraction does not
       keep.
     - serious
     - benches/noise.py reads ring_core's devices from either netlist and gives each its stage, sign and
       part by the nets it touches.
     - tests/test_noise.py (schematic and extraction give the same parts and signs); row jitter.
   * - L-4
     - A tap wire landed on the wrong node (stage x2's outputs on each other's tracks) gives a ring with two
       inversions that still looks like a ring.
     - serious
     - LVS of the drawn block against its schematic, in every CI run.
     - Planted fault ``layout_tap_on_wrong_node`` (signoff/ring.toml, caught by lvs).
   * - L-5
     - On the extraction the ring's gain at ss_hot, N = 16, falls to 104 MHz/V (800 MHz lies near the top of
       its range, 862 MHz); the pump's top code 31 of 6.5 uA gives 1.77 MHz of bandwidth, under 1.875.
     - serious
     - The pump's unit grows by 1.25 (cp's R_twin from 15 R2 segments to 12: I_cp R2 = code vdd / 24), the
       logic's constant from 3376 to 2701: 8.125 uA a code, 8.1..252 uA. This departs from the
       architecture's block table (code x 6.5 uA) and has not had a reviewer's reading.
     - Rows bandwidth_low and bandwidth_high at every corner (model bench, extracted ring);
       tests/test_blocks_tt.py (the unit), tests/test_pump_vr.py (DR-2 at sf_cold and fs_hot).
   * - L-6
     - Relock figures restart the ring settled; after a wake it runs fast until its band gate returns through
       the bypass.
     - moderate
     - Stated in the datasheet and README; not modelled.
     - Analog top at ss_hot, run outside CI.
