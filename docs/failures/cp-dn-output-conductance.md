# cp: pump mismatch 2.05 % at code 31 (first cut without a DN cascode)

Symptom. The first cut (NMOS units W=8 L=4, switches only, DN reference a plain diode) gave
|I_up - I_dn| up to 1.8 % of I_cp at codes 8 and 15 and 2.05 % at code 31 over out = 0.35..1.35 V
(benches/blocks/cp_tt.sp at tt): over the 2 % target with no margin left for corners. Wider switches
(less drop) only brought it to 1.7 %; wider or longer NMOS units moved it by a few tenths.

Cause. I_up was flat to 0.1 % from 0.3 to 1.2 V (the UP steering switch runs saturated near the
bottom and cascodes the PMOS unit), but I_dn rose 3 % from out = 0.35 to 1.0 V: the NMOS units'
output conductance (DIBL at L = 4) with their drains following out through the switches. The plain
diode reference sat at Vds = Vgs = 0.7 V, so the two curves crossed mid-range and split at the ends.

Fix. The DN en switch became a cascode, MNE (W=64 L=0.5, gate vcn = 1.06 V from MCB, pulled to vss
when en is low), holding the DN units at pd = 0.29 V; the DN reference became a wide-swing mirror
(MNRC, the cascode's replica at code 15's current density, above MNR) so the reference unit sits
at the same drain voltage. I_dn is now flat within 0.1 % from out = 0.4 to 1.5 V.

Shown fixed. benches/blocks/cp_tt.sp at tt: mismatch 1.09 / 0.95 / 0.88 % at codes 8 / 15 / 31
(0.35..1.35 V). Not fixed at every corner: 2.1 % (ss_hot, code 31), 2.6 % (sf_cold, code 31),
2.5 % (fs_hot, code 8), now set by the UP side near 1.35 V and the DN side near 0.35 V at 1.71 V
(benches/blocks/cp_corners.sh); see docs/blocks/cp.md.
