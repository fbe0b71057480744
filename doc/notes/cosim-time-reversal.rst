Time reversal in the co-simulation
==================================

shot10 at ff_1p26V_70C stopped with "time reversal (1.210109e-06->1.210104583e-06) in Icarus Shim VPI".
ngspice stepped back 4.4 ps after a rejected time step, after the Icarus side had already advanced, and the shim reports any step back longer than one Icarus tick.
With a 1 ps precision in the RTL's timescale every such step back was reported, and the run counted as failed.
The RTL now uses a 100 ps precision, so the co-simulation tick is 100 ps and logic events are placed on that grid.
This moves HOLD, SAMPLE and the comparator clock by at most 100 ps, which no analog figure depends on.
