# ring_bias: after wake the frequency drifted for 100 ns

Symptom: wake at band 9, vctrl 0.85 V (benches/blocks/ring_wake_tt.sp): vtail was within 1 % in 5.3 ns,
but the ring came up near 900 MHz and crept down to 863 MHz, 1 % of it only 66 ns after en rose
(the wake wait is 40 ns), with a tail of about 150 ns.

Cause: en low opened a header over both PMOS mirror devices, so the bank stopped and its drains fell to
0 V. On wake the drains of 36 bank units jumped back to 1.1 V and kicked the filtered gate vg through
their gate-drain capacitance; the RC of the filter (R1 with about 1 pF, 150 ns) then took vg back.

Fix: the enable switch sits in M19's source only (with an always-on twin, M27, in M18's source so the
mirror keeps its ratio). The bank, the V-to-I and M18 run in standby (I_B, 20..40 uA), vg and the bank
drains never move; only the tail diode's feed is cut and vtail pulled to vss.

Run: benches/blocks/ring_run.sh ring_wake_tt.sp: vtail within 1 % in 6.1 ns, ring frequency within 1 % of
its final 801.1 MHz in 9.0 ns after en rises; standby current 19 uA in ring_bias, 0.04 nA in the ring.
