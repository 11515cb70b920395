# behavioural: no operating point (floating current-source nodes)

Symptom. loop_behav.sp stopped before the transient: "singular matrix: check node xtop.ib_buf",
gmin and source stepping failed, "Transient op failed, timestep too small".

Cause. bias_gen's spare output ib_buf is open in the top deck, so an ideal current source fed a
node with no DC path; vctrl too has only capacitors and switched sources at DC.

Fix. Each bias_gen output has a 10 MOhm output resistance (a mirror's r_o) and a tanh compliance
below vdd, so the open spare settles just under vdd; the loop deck starts with `uic`: every node at
0 V with the supply off, which is the power-up the lock row asks for anyway.

Shown fixed. loop_behav.sp runs from t = 0 (`lock_behav.py`: lock_us = 2.26).
