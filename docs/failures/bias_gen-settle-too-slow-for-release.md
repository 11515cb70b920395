# bias_gen: settled in 1.34..2.59 us, too slow for the loop's release wait

Symptom: after a 1 ns supply ramp, ib_ring came within 1 % of its final value 1.56 us after the ramp
at tt and 1.34..2.59 us over the five corners (sf_cold worst); the loop deck's own power-up (50 ns
ramp, en with vdd) took 1.33..2.58 us (benches/blocks/bias_start.sp, `corners.sh bias_start.sp`, on
the cell before this fix). The loop's power-up sequence must wait for the bias before it releases the
loop: that wait had to be 2 us, cost the whole-loop transistor run most of its time, and was still
short at sf_cold.

Cause: three things, found by looking at the core's own nodes, not only the outputs (the figures in
this paragraph come from exploratory decks in build/run/bias_fast, not committed).
(1) The output filter Rf (190 kOhm) with the output gates (1.1 pF) has a tau of 0.26 us, and while
vbpf is still far off it also drags vbp through Rf, so the core itself took 1.25 us to come within 1 %.
(2) Bypassing Rf alone does not help enough: with the output gates on vbp the core's slow mode
(positive-feedback loop gain about 0.7) has a tau of 0.1..0.13 us, and settling took 0.65 us at tt.
(3) At sf_cold the start-up diode MS1 stops conducting while the core is still at tens of nA (there
vbn sits above vbp in steady state), so the core crawled up by its own feedback for half a
microsecond.

Fix: a start-up sequencer timed by the core's own current (two MIM timers charged by 1/16 copies of
it, reset by en low). First, for tens of ns, an lvt switch shorts vbp to vbn (the core becomes a
self-biased inverter node and lands near its operating point at every corner) and another bypasses
Rf so the output gates are slewed with it. Then a replica of the MP2/MN2/R1 branch holds vbpf at the
core's value through a T-switch while the core settles alone, so the output gates no longer load it.
Then the replica is switched off (a dummy cancels most of the switch charge on vbpf) and Rf filters
as before. Devices and reasons: docs/blocks/bias_gen.md. Two traps on the way: an lvt en switch in the
short drew 3.5 uA with en low at fs_hot (now regular Vt), and a single lvt switch from the floating
replica node leaked 150 nA into vbpf at fs_hot (now a T-switch with its middle held at vss).

Shown fixed by benches/blocks/bias_start.sp (`corners.sh bias_start.sp`): ib_ring and ib_cp within 1 %
0.29..0.46 us after a 50 ns ramp, 0.31..0.46 us after a 1 ns ramp, 0.31..0.48 us after en on a steady
supply (sf_cold worst in all three), and still within 1 % 19..49 us before the end of a 1 ms ramp. In
steady state (`corners.sh bias_dc.sp`) the currents moved by at most 0.006 %, power by at most +0.5 %
(fs_hot), the start-up device still carries 1.2 pA at tt, the switches on vbpf carry 9 pA at most
(fs_hot); `corners.sh bias_noise.sp` gives 2.99 pA/rtHz at 1 MHz at tt (3.04 before). The loop's wait
can now be 0.5 us; at sf_cold the replica is released at 0.56 us, with a step that stays inside 1 %.
