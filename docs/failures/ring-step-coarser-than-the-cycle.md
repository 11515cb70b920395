# ff_cold took twice the time of the other corners: steps coarser than a 50th of the cycle, open dummy outputs

**Seen.** In CI 1a917cd every bench spent up to twice as long at ff_cold as at the other corners (ring
17.2 minutes against 6.8..9.1, phases 17.7 against 7.5..13.5). The loop bench's ammeter on the divider
had been one cause at sf_cold (loop-divider-ammeter-cold.md); at ff_cold the cause was elsewhere.

**Found** (ngspice `rusage all` on the phases bench's deck, run by hand on 2026-12-21, one process each):

| run | ff_cold: iterations / time points / rejected | tt |
|---|---|---|
| one 5.5 ns probe, band 0, 40 ps largest step | 2223 / 232 / 40 | 680 / 156 / 3 |
| the same, the divider replaced by its input capacitance | 1786 / 226 / 41 | 674 / 159 / 5 |
| the same, and the phase buffers' output inverters removed | 649 / 152 / 0 | |
| the same with the divider, 10 fF on the three dummy buffers' open outputs | 995 / 233 / 52 | 720 / 177 / 17 |
| 12 ns, band 0, 40 ps largest step | 5116 / 507 / 97 | 1470 / 323 / 6 |
| 12 ns, band 0, 25 ps largest step | 2213 / 504 / 3 | 2038 / 500 / 0 |
| the whole phases deck (5 search probes, 2 more, the measured run): probes at 40 ps | 19853 iterations | 8194 |
| probes at 25 ps | 13836 | 8101 |
| probes at 25 ps, dummy outputs loaded as buffer #9's | 9380 | |

Two causes. (1) A largest step coarser than a 50th of the ring's period: the ring and phase benches
used 40 ps for every band (18 steps a cycle at 1.4 GHz); trap's truncation-error control then rejects
steps at the buffers' fast ff_cold edges, and each rejection costs a full Newton solve. (2) The three
dummy phase buffers drove open outputs: a node with only its own drain capacitance switches in a few
picoseconds at ff_cold, and Newton needs twice the iterations a step there.

**Fix.** The ring bench's largest step is a 50th of the period measured last (the house rule for
frequency), the phases bench's probes use 25 ps, and each dummy buffer's output carries buffer #9's load
(16 fF for the divider's clock input and 15 fF of wire, spice/phases.spice), which also makes the dummies
copy buffer #9 in supply current. By hand on a loaded machine, the ring bench then took 357 s of CPU at tt
and 417 s at ff_cold (before the dummy loads and the mid-level cut); the CI figures are in the README.
