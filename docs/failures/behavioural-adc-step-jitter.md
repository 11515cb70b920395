# behavioural: fb edges jittered by a time step (lock read late)

Symptom. With 25 ps time steps (50 a cycle at 800 MHz) the locked behavioural loop showed 4 to 9
ps rms of fb-minus-ref jitter, peaks near 20 ps; the lock time read 2.4 to 4.9 us in runs whose
settling was the same (2.24 us when the jitter happened to vanish). The loop itself was fine.

Cause. XSPICE's adc_bridge turns its input into an event only at the simulator's time points: the
divider read each rising edge of its clock up to one step late (known-here: "adc_bridge adds up to
a time step of jitter"). The error lands straight on fb and, through the pfd, on vctrl. ngspice's
truncation control did not shorten the steps at the edges (probes with sharp or smooth pulses did
not move it), and a d_osc ticking at the taps' crossings to force time points drifted 0.2 cycle
from the ring's phase, so both were dropped.

Fix. The time step is capped at 12.5 ps (100 a cycle), which bounds that error to one 12.5 ps
step; the reference (1 ps edges) and fb (dac_bridge, 1 ps edges) are read at their sources' own
break points, so the pfd reads them exactly.

Shown fixed. lock_behav.py: lock_us = 2.26, final_spread_ps = 11.7 (under the 20 ps band), 3 ps
rms after 4 us; 41 to 52 s for 8 us on the shared machine.
