# vctrl_set: its Miller capacitor loaded the loop filter while off

- Symptom: the loop bench's in-place fit of the vctrl node (benches/loop.py, filter_values, tt, first
  integration) found about 1.2 pF more than lpf's C1 of 1.29 pF at 1 kHz and about 2.4 pF of effective C1
  at 10 MHz, with no C1 || (R2 + C2) fitting it within 2 %.
- Cause: vctrl_set's 1 pF Miller capacitor (with 1.9 kOhm in series to the first stage's output, which is
  pulled to vss when off) was tied to vctrl itself, so with en low it still hung on the filter node:
  80 % more C1, a lower filter pole and less phase margin, against the block's "open otherwise".
- Fix: the capacitor split in two 0.5 pF halves, one to each output device's drain, behind the series en
  switches MNS and MPS; the pair acts as a transmission gate, so one half couples at every level. A single
  capacitor on MNO's drain alone left 45 deg of margin at sel 5 (1.35 V), where MNS is nearly off.
- Shown fixed: benches/blocks/vset_loop.sh at tt, margin 84 deg (sel 1) and 81 deg (sel 5); vset_tt.sp,
  levels within 0.11 mV and vctrl within 5 mV in 0.134 us.
