Operating point of the whole converter
======================================

The first shot10 run at tt_1p20V_27C stopped before time zero with "Transient op failed, timestep too small".
Gmin and source stepping both failed, with the supply's 1 nH in place and, once the DAC's cross-coupled phase gates were in, without it too.
The gating flip-flops, the DAC phase gates and the comparator latch each give the circuit more than one DC solution, and the logic outputs are unknown at the operating point.
The supply and references now ramp up from zero in the first 10 ns of every whole-chip bench (benches/fixture.spice), so the operating point is the trivial one and the circuit powers up in the transient.
RST_N stays low until 250 ns and the first START comes at 300 ns.
