# Jitter: the bias path into the ring's tail is ten times its budget

Symptom: the model bench's jitter estimate is 42.0 ps rms at tt (N = 12, 10 kHz..25 MHz) against the
specification's 12 ps, and 32.8..54.2 ps over the five corners. By source at tt, N = 12: bias 39.3 ps,
ring 14.8, pump 1.12, R2 0.74, divider and detector 0.15 (run: `python3 benches/noise.py --corner tt`,
build/run/noise/tt, 2026-12-21, on the ring_bias netlist of 05:46 that day).

Cause: vtail carries 41.5 nV/rtHz at 1 MHz (tt, N = 16), and the ring's frequency moves 5.6 GHz per volt
of vtail. The tail diode M21 gives 47 % of that noise, mostly flicker, and R1, the 150 kOhm of the bank's
low-pass, 33 % by its own thermal noise below its 2 MHz corner; bias_gen gives under 1 %. The ring's own
noise is also over its 6.5 ps line: L(1 MHz) of -83..-89 dBc/Hz against the -94 dBc/Hz of the jitter
allocation (DR-11).

Fix: not made yet; this is the first recorded attempt at the row. The next are a low-pass on vtail
between the tail diode and the ring's tails (a high-po resistor and a MIM capacitor with its corner well
below the loop bandwidth), a quieter tail diode (longer and wider), and a smaller R1 with a larger
capacitor. The ring's own share needs more current in the ring or larger devices, within the power row.
The row stands in signoff/pending with this figure.
