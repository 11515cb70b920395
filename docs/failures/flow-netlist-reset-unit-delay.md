# Flow: the reset case on the netlist read every output unknown at 1 ps

Symptom: the first run of tests/logic/reset_netlist.py (then named test_reset_netlist.py) (the logic bench's reset_no_unknown on the
flow's 1_2_yosys.v, sky130hd cell models in Icarus) failed: `spi_miso = X at 0.001 ns`.

Cause: the cells' functional models put `UNIT_DELAY` on each flop's clock-to-q, and it was defined as
`#1`, 1 ns under the bench's 1 ns / 1 ps timescale. The case reads every output 1 ps after time zero, as it
does on the RTL, so every flop was still unknown there although the reset had already reached it.

Fix: UNIT_DELAY is defined empty (flops switch with no delay, as the RTL's do); the models' other cells
have no delay of their own. The case then passes on the netlist. A copy of the netlist with the lock flop's
RESET_B tied high fails it (`lock = X at 0.001 ns`), so the case still sees an output left unreset.

Run: python3 tests/logic/reset_netlist.py (then named test_reset_netlist.py), 2026-12-21.
