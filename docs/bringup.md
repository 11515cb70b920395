# Bring-up of the loop at tt: behavioural first, then transistors

The order in which the loop went from behavioural blocks to transistors, what each step showed and what
broke. Each design failure has its own note in docs/failures/. Steps 0..4 were run on 2026-12-20,
step 5 on 2026-12-21.

| step | blocks as transistors | blocks behavioural (benches/behavioural/) | result |
|---|---|---|---|
| 0 | none | all | benches/behavioural/loop_behav.sp (lock_behav.py): locks at 800 MHz, N = 16, from power-up; lock 2.26 us, final phase 0.2 ps. Failures on the way: docs/failures/behavioural-*.md |
| 1 | bias_gen, vctrl_set, cp, lpf, div, pfd | ring (ring_bias + ring_core), phase_buf | `python3 benches/loop.py loop --behavioural ring,phase_buf`: the block measurements ran and picked band and trim; they showed vctrl_set's Miller capacitor hanging on vctrl when off (docs/failures/vctrl_set-miller-cap-on-vctrl.md) and, with the behavioural ring in the forced-vctrl deck, an ngspice "timestep too small" on a node inside the transistor vctrl_set (not explained; it did not recur once the ring was transistors). The loop transient of this mix was stopped unfinished after 50 minutes: the behavioural phase buffer's sharp tanh edges held ngspice to steps of about 8 ps. No lock was seen at this step |
| 2 | all | none | `python3 benches/loop.py loop --corner tt` (run folder build/run/loop/tt): locks at N = 12 (4.01 us) and N = 16 (4.07 us); power 7.66 mW. It showed the pump and bias still settling when the loop was released at 1 us (docs/failures/loop-pump-not-settled-at-release.md) |
| 3 | all, lpf re-sized by the model, pump on from power-up, release at 2 us | none | `make loop` (signoff sim at tt, 2026-12-20): N = 12 locked 3.77 us after power-up; the N = 16 run was stopped unfinished. After the release the phase slipped for about 0.9 us while vctrl first rose from 0.84 to 1.03 V although fb ran 5.7 % fast: the pump gave almost no current yet (its V/R stage from a cold bias, docs/failures/cp-cold-start-slew.md). Each corner's loop took about 85 minutes, and CI did not finish within its 2 hours |
| 4 | all, bias_gen and cp with fast start-up (docs/failures/bias_gen-settle-too-slow-for-release.md, docs/failures/cp-cold-start-slew.md), release at 1 us, largest step 25 ps at every N | none | `make loop` (signoff sim at tt): the figures in the README |
| 5 | all at tt; at the other corners bias_gen, pfd, cp, vctrl_set, lpf | ring with phase buffers and divider (ring_div.spice, fitted in the run) at ss_hot, ff_cold, sf_cold, fs_hot | the loop bench from calibration's end state (below) |

What this bring-up did not do, and why: the plan was one block swapped at a time with the loop
locking after each swap. Step 1 swapped six blocks at once and did not reach a lock (its transient was
stopped unfinished), so the loop was not seen locking with each block swapped alone. A transistor loop
run takes about an hour here (about 11 us of ngspice time per transistor and time point), and the
behavioural stand-ins of the ring and buffers made mixed decks slower, not faster; the one-at-a-time
sequence is not repeated now that the whole transistor loop locks.

## Step 5: the loop bench from calibration's end state

The loop starts where calibration leaves it: band and trim as this corner's search and gain counts chose
them, vctrl and C2 held by vctrl_set at sel 2 from the operating point (bias and pump settled, the pump's
currents in its dump), the ring kicked at 0.1 ns; at 40 ns (T_HOLD) vctrl_set and the divider let go and
the detector follows on the next reference falling edge; the reference rises 0.3 of a period after the
release (REF_PHASE). The reference enters through a kit inverter in every deck. lock_us counts from the
release. Runs by hand, `python3 benches/loop.py loop --corner C --folder build/run/loop/h7/...`, the
corners other than tt with their two ngspice runs one after the other. cells/ring_bias.sch changed in the
tree at 05:46 UTC: the tt row and sf_pair_try1 ran with the cell before it, the others with it after:

| corner | lock_us | N = 16 | N = 12 | run in lock (N = 16) | step_err_pct | core-minutes | run folder |
|---|---|---|---|---|---|---|---|
| tt | 1.486 | 1.366 (whole) | 1.486 (whole) | (the whole runs) | 7.93 (preset_n16) | 24.0 | tt_full |
| ss_hot | 1.926 | 1.466 (settle) | 1.926 (settle) | count 1, sign 1; -517.5, -395.2 ps | 11.86 | 8.8 | ss_hot_pair |
| fs_hot | 1.326 | 1.326 (settle) | 1.326 (settle) | count 1, sign 1; -530.1, -401.7 ps | 9.33 | 9.0 | fs_hot_pair |
| ff_cold | 1.266 | 1.046 (settle) | 1.266 (settle) | count 1, sign 1; -527.6, -378.0 ps | 7.57 | 11.0 | ff_cold_pair (after docs/failures/loop-lock-judge-hunting-phase.md) |
| sf_cold | 1.526 | 1.346 (settle) | 1.526 (settle) | count 1, sign 1; -531.6, -389.5 ps | 7.93 | 9.9 | sf_pair |
| sf_cold, ring_bias before 05:46 UTC | 1.466 | 1.426 (settle) | 1.466 (settle) | count 0, sign 0: slips (docs/failures/loop-sf-cold-ring-second-mode.md) | none | 9.8 | sf_pair_try1 |

At tt (tt_full) power_mw = 7.701 (N = 16, mean over the last 0.4 us): buffers 5.767, ring 1.266, pump 0.373, ring_bias 0.116,
divider 0.091, bias_gen 0.072, pfd 0.017, vctrl_set 0.000. The tt bench took 18.2 minutes on the shared
machine, each whole run 16 minutes (2.4 us after the release, 99 100 time points). The settling runs at tt
by hand (build/run/loop/h7/tt, settle_n16 and settle_n12) gave 1.346 and 1.306 us, against the whole
runs' 1.366 and 1.486 us; the edge model from settle_n16's state retraced it within 7.5 % of its first
error. With the ring_bias after 05:46 UTC the pair at tt (build/run/loop/h7/tt_pair, by hand, not the
bench's tt branch) gave settle_n16 1.726 us, settle_n12 1.366 us, the run in lock count 1 and sign 1
(-498.3, -367.3 ps), step_err_pct 9.56; the whole transistor runs at tt were not repeated with that cell. Core-minutes are the bench process's user time with its ngspice runs (`/usr/bin/time -v`): 62.7
over the five corners (tt, ss_hot, fs_hot, ff_cold, sf_pair), above the 45 the architecture gives the loop bench (CI's time). The settling runs
(3.3..5.3 minutes each) need their 4 us: judged on their first 3 us, ss_hot and ff_cold at N = 12 are
still moving (no lock). The whole transistor loop at the other corners (make loop-corners) and the
power-up lock (make powerup-corners) were run as the next section records.

## The long sweeps (make loop-corners, make powerup-corners)

Each target runs benches/loop.py at the five corners one after the other (`--whole`: the whole transistor
loop from calibration's end state; `--powerup`: the lock from power-up, release at 1 us) and writes
build/run/SWEEP/CORNER.txt. On 2026-12-21 only single corners were run, on a machine shared with other work:

| target | corner | result | wall time |
|---|---|---|---|
| loop-corners | sf_cold | lock_us 1.446 (N = 16 1.086, N = 12 1.446), step_err_pct 7.86, exit 0 | 06:15..06:32 UTC |
| powerup-corners | sf_cold | lock from power-up: N = 16 2.085 us, N = 12 2.525 us, exit 0 | 06:36..07:03 UTC |

The other corners of both sweeps were not run that day (three ngspice processes at most on the shared
machine).
