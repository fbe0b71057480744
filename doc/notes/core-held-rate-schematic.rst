Held rate of the core schematic
===============================

On the core_block bench the schematic of t2v_core, without estimated wire loads, gives 16.24 mV/ns at ff_1p26V_70C, above the 16.1 that 28 codes/ns within 15% allows.
The spread from 12.22 at ss_1p14V_0C to 16.24 at ff comes mostly from the cmim corners of plus and minus 10% on C_int, so the rate has only about 1% of room at each end.
The extracted core sits 2 to 3% lower and meets the row (12.01 to 15.88 mV/ns), which leaves the margin to the wiring rather than to the design.
A C_int retrim or a sink current held tighter over the corners would centre it, and neither is a layout change.
