# ring: the tail left saturation and the tuning curve flattened

Symptom: with tail W=8 L=0.5 and a regular-Vt NMOS pair, doubling the reference current raised the
frequency by only 19 % (848 -> 1010 MHz): f ~ I^0.25, far too flat to span 400..1300 MHz.

Cause: vtail reached 1.1 V; the tail's Vdsat (about 0.5 V) exceeded its Vds (the pair's common source,
about 0.45 V), so the tail was in triode and the stage current stopped following vtail.

Fix: tail W=24 L=0.5 (nf=4, Vov about 0.2 V), and an lvt input pair, whose lower Vgs leaves the tail about
0.2 V more headroom at the top band. The curve became f ~ I^0.5..0.7 (392 MHz at 7 uA to 1458 MHz at
60 uA of reference, exploratory run).

Run: benches/blocks/ring_tt.py --all (bands 0..31 span 363.0..1495.6 MHz).
