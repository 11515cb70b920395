# ring_core layout: tail fingers of 3 um gave 12 % less current than the schematic

Symptom. With M7 drawn as 8 fingers of w = 3 (W = 24 um, as LVS matches it), the extracted ring drew
100 uA a stage at vtail = 0.745 V where the schematic drew 115 uA, and ran 20 % slower than the
schematic with its 15 fF wire estimate; without any extracted capacitance it was still 4 % slower.

Cause. The kit's models are binned by the width of one finger; the schematic's M7 is nf = 4, fingers of
6 um, the same finger as ring_bias's tail diode (W = 6 L = 0.5) that it mirrors by 4. A 3 um finger
falls in another bin and breaks that mirror ratio.

Fix. M7 is one kit cell of nf = 6, w = 6: four 6 um fingers and a dummy at each end. The extracted
ring now draws 115.3 uA a stage at 0.745 V (schematic 114.5 uA).

Still differing. The load pmos (2 um fingers for the schematic's single 12 um and 4 um devices) and the
input pair (two 2 um units for a 4 um device) are fingered for the common-centroid rows; with all
extracted capacitors removed the drawn devices run 4 % faster than the schematic's (802 vs 774 MHz at
vtail = 0.745 V). The schematic could carry the same fingers (cells/ring_stage.sch is not the
layout's to change).
