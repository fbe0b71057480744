Code shift with the ramp bound strip
====================================

With the ramp bound in its own strip at the top of t2v_core, a development copy of shot10 on the extracted core at ss_1p14V_0C read 750 for a 30 ns shot, where the clean-clone CI run read 746. The 10 ns code stayed at 258.
signoff/t2v_core.toml gave held_rate 16.08 mV/ns at ff_1p26V_70C against 15.98 in the CI run, 0.1% inside the limit. On the schematic core the same bench moved only from 16.41 to 16.44 mV/ns.
With the comparator drawn inside the gating strip the 30 ns code had stayed at 746.
The cause is not found yet. The ramp and NBIAS lanes now run the full height of the left corridor to reach the new strip, which is the likely coupling path, and no fix has been tried.

Extracted coupling
------------------

The extracted netlist of the drawn core (``signoff run signoff/t2v_core.toml``, core_block's cells at ff_1p26V_70C, commit 2ce5678) gives NBIAS 0.83 fF to the ramp, 0.91 fF to the bound's tail, 0.33 fF to the comparator's output node and 3.2 fF to BOUND.
The layout before the bound had no coupling of NBIAS to the ramp above 0.14 fF.
NBIAS sits on about 0.7 pF behind its 40 um resistor, so 0.83 fF and a 0.4 V ramp move it by about 0.5 mV by the end of a 30 ns interval.
With the sink's gm/ID near 12 that is a current about 0.3% high on average over the ramp, or 2 to 3 LSB at 30 ns, which grows with the square of the interval as the shift does.

With the wider S2, its dummy and the longer Rzero the chain read 748, 827 and 921 for 30 ns at ss, tt and ff on the extracted core, and 751, 832 and 926 once the bound was added (``signoff sim signoff/brevflight.toml chain``, commit 0da3e45 for the first three, 2ce5678 for tt and ff and 2dbf67c for ss after it).
The fit rows are met with the shift, and no rerouting of NBIAS was tried.
