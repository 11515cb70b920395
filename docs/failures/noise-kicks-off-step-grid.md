# Jitter bench: charge kicks off the time-step grid, kicks placed by the nominal period

Symptom: the first kick transients of benches/noise.py stopped on a 1e-23 s time step; later, the
linearity check (a 0.4 fC kick against a 0.2 fC partner at the same phase) read 2.27 and 3.13 at sf_cold
instead of about 2, and at fs_hot the period measurement caught crossings of the ring's start-up.

Cause: the kick pulses' corners fell between trap's steps, which forced ever smaller steps around them.
The kicks were placed by the nominal period, so at sf_cold, where the ring ran 2 % fast, the partner kick
landed at another phase of the cycle. At fs_hot the ring was still starting when the period was taken.

Fix: the kicks start on the step grid and are placed by the period measured in a ring-period run of the
same bench; the period is taken after the start-up; the bench fails when the linearity ratio leaves
1.8..2.2.

Run: `python3 benches/noise.py --corner C` at the five corners, 2026-12-21 (build/run/noise/CORNER):
linearity 1.95..2.09.
