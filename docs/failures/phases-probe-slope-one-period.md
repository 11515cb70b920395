# phases: one-period probes gave a slope that sent vctrl out of the measured run's reach

Symptom: the first run of the third cut's drawn blocks (signoff run at commit 868d97f, 2026-12-22) gave no value for
3 of 150 phase-spacing samples; at sf_cold sample 5 the measured run's `meas ... rise=8` failed and the bench
exited 1.

Cause: the search's probes read one period each (rising edges 2 and 3 after the kick). The wider ring of the third
cut starts more slowly, and at that sample the probes at 0.85 and 1.05 V read 828 and 843 MHz: about 73 MHz/V,
against a local gain of 190 MHz/V or more near 800 MHz on the drawn ring (model bench, five corners). The step to
800 MHz put vctrl at 0.47 V, where the ring ran so far below 800 MHz that even the longer measured run held fewer
than eight edges.

Fix: the probes' slope is floored at 150 MHz/V (benches/phases.py, SLOPE_MIN), under the ring's least local gain;
the bench's second step from the measured frequency still corrects what is left. Run: signoff run at commit 32666db
(README, Results): 150 of 150 samples gave a value.
