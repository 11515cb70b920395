# bias_gen: start-up took 3..8 us

Symptom: after a 1 ns supply ramp, ib_ring took 8.5 us to come within 1 % of its final value.
The start-up then was two NMOS diodes (W=0.42 L=2) in series from vbp to vbn, and the output
noise filter was Rf = 290 kOhm. The lock row counts from power-up and allows 10 us.

Cause: three things added up. (1) Body effect: the upper diode's source sat near 1 V, so the
stacked diodes needed far more than 2 Vt. The chain injected only nA, and with nA in about 1 pF of
mirror gates the core's own positive feedback takes microseconds. (2) A regular-Vt PMOS diode, tried
next, stops conducting once vbp - vbn falls below about 1 V, still long before the core runs (3 us).
(3) Rf with the output gates had a tau of 0.5 us, which added 2.3 us to reach 1 %.

Fix: MS1 is one lvt PMOS diode (W=2 L=0.5). It drives microamps until vbp - vbn is a few hundred mV,
and the running core holds vbp - vbn at 0.04 V (0.18 V at ff_cold), where MS1 carries pA. Rf became
190 kOhm (tau 0.26 us, noise pole 600 kHz). The core now starts in about 0.4 us.

Shown fixed by benches/blocks/bias_start.sp (corners.sh bias_dc.sp): a 1 ns ramp settles in 1.56 us at
tt (1.34..2.59 us at the five corners), en rising in 1.56 us; start-up current after start 1.2 pA
(tt).
