Code shift with the ramp bound strip
====================================

With the ramp bound in its own strip at the top of t2v_core, a development copy of shot10 on the extracted core at ss_1p14V_0C read 750 for a 30 ns shot, where the clean-clone CI run read 746. The 10 ns code stayed at 258.
signoff/t2v_core.toml gave held_rate 16.08 mV/ns at ff_1p26V_70C against 15.98 in the CI run, 0.1% inside the limit. On the schematic core the same bench moved only from 16.41 to 16.44 mV/ns.
With the comparator drawn inside the gating strip the 30 ns code had stayed at 746.
The cause is not found yet. The ramp and NBIAS lanes now run the full height of the left corridor to reach the new strip, which is the likely coupling path, and no fix has been tried.
