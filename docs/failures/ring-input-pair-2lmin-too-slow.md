# ring: an input pair at 2 Lmin could not reach 1.3 GHz

Symptom: the brief asks L >= 2 Lmin where speed allows. With the pair at L=0.3 (W=6), the loaded ring
saturated near 1.06 GHz (2.5 mA, swing growing to 0.66..1.61 V), short of the 1300 MHz top (DR-6).

Cause: a longer pair has less gm per gate capacitance; the stage delay grew and extra current only
widened the swing.

Fix: the pair at Lmin (lvt W=4 L=0.15); 2 Lmin or more is kept where flicker counts most and speed
allows it: tail L=0.5, PMOS loads L=0.35 (lvt minimum). The price is the pair's flicker, which a
symmetric differential stage upconverts less than the tail's.

Run: benches/blocks/ring_tt.py --all (band 31 at 1.35 V: 1495.6 MHz).
