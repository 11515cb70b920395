# vctrl_set: vctrl leaked 1.6 nA at 125 C with en low

Symptom: vset_off.sp (tt models, 125 C) read 1.4..1.6 nA out of vctrl, against a target of 1 nA.

Cause: the series switch MNS sat under the output sink MNO (W=4 x 26 lvt), so MNO's 104 um of drain
junction hung on vctrl. At 125 C that junction leaked about 0.8 nA. MPS (W=20 L=0.15 on vctrl)
leaked the opposite way, and the ladder switch (W=10 L=0.15) leaked 147 nA from the supply.

Fix: MNS moved between vctrl and MNO, so vctrl sees only its small shared drain (W=10, nf=2). MPS
became W=10 nf=2. MPL became W=20 L=0.35.

Shown fixed by benches/blocks/vset_off.sp: at 125 C, -0.09 / +0.22 / +0.61 nA at vctrl 0.35 / 0.85
/ 1.35 V (tt models), at most 0.29 nA at ss_hot and 0.25 nA at fs_hot; supply leakage 62 nA at tt,
125 C.
