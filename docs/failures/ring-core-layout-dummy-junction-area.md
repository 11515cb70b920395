# ring_core layout: the pair's dummies on the tail doubled the tail's junction area in the extraction

Symptom. The first draw of ring_stage's final sizes (pair W=40 in 4 x 10 um units, the dummies' gate, source and
drain on the tail as before; this branch's working tree before commit 2ff2009, 2026-12-22) ran at 0.680..0.812 of
the wire-loaded schematic at tt (`python3 benches/xfactor.py --corner tt` by hand, ring_bias's schematic netlist
on both sides), against 0.780..0.876 for the draw of the first sizes, while its node capacitance had grown only from
26.7..28.6 to 31.3..33.2 fF.

Cause. In the extracted netlist one of the two pair dummies of each stage carried as = 53.36 um^2, ps = 379.6 um:
the tail net's whole diffusion (Magic's node record for it: the pair's twelve contact strips and the tails' eight
drain strips), while every other device on the tail kept its own terminal areas (2.9 um^2 a pair source, 1.16 a
tail finger). The tail's junction was counted twice. Magic gives a device whose source and drain are one net a
single terminal without an area of its own, and its SPICE writer puts the net's total on it. A split at band 8,
0.85 V (the wire-free schematic's ring_stage with one kind of device at a time as the extraction has it; by hand
through benches/ngspice.py, build/run/core2/probe/split.py): 847.06 MHz as drawn in the schematic, 669.75 with
the pair's dummies carrying the tail's total, 805.54 with the dummies on the tail carrying their own areas only,
847.20 with the load row's dummies on vds carrying vds's total (vds is the header's drain: no effect). The draw
of the first sizes had the same trap (as = 31.32 um^2, ps = 225.3 um on one dummy of each tail, commit d444113):
part of its factor.

Fix. The pair's dummies sit on vss: gate, source and drain in met1 to the substrate tap ring beside each one. A
device with every terminal and its body on vss is a shorted dummy to LVS and is dropped by benches/parallel.py,
and vss's total lands on such a device; the tail keeps its real diffusion, less the dummies' own four strips.
vss's total perimeter then passed 1000 um, which Magic writes as `ps=1.25776k`; benches/parallel.py read plain
numbers only and stopped there, and now reads SPICE's scale suffixes.

Shown fixed. Commit 2ff2009 (straps 2.5 um): the extraction factor at tt 0.877..0.928 (the block note ring_core,
section Drawn, with its run); drc, lvs, pex and the planted fault pass in `signoff run signoff/ring.toml --only
drc,lvs,pex,faults` (ring_core's items).

Still open. The load row's dummies keep vds's total and the tails' dummies vss's: harmless, as measured above.
Any other drawn block whose dummies are tied to a signal net carries the same double count.
