# behavioural: the first working loop took 6 minutes for 8 us

Symptom. The first locking run of loop_behav.sp took 5 min 47 s (1.13 M time points, about
300 us each); the brief asks for well under a minute.

Cause. Two things. ngspice cuts the truncation tolerance trtol from 7 to 1 as soon as XSPICE parts
are present (2.4 times the time points). And each B-source costs about 1 us a Newton iteration,
more with every node it reads (its derivatives are evaluated per variable): the first blocks had
about 30, each comparing logic inputs with V(vdd)/2 through ternaries (4 to 8 variables).

Fix. `set xtrtol=7`; logic inputs that are static codes read linearly (voltage / 1.8 V) and summed
by linear VCVS; the pump, bias enable, vctrl_set and phase buffers use XSPICE models (mult, limit,
climit, pwl, aswitch: about 0.3 us each); the ring's eight taps come from two B-source sin/cos and
linear VCVS. About 15 us of load a Newton iteration instead of 50.

Shown fixed. lock_behav.py: run_s = 41 to 52 for 8 us at 12.5 ps steps (the step the adc timing
needs, see behavioural-adc-step-jitter.md), against about 2 minutes for such steps with the
first blocks (10 and 12.5 ps runs, two at a time on the shared machine).
