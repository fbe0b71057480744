Sink state in the noise bench
=============================

The first noise bench held the gating in the ramp state with nodesets on both flip-flops (START high, STOP low, CLR low) and read the sink current at SUM.
At tt_1p20V_27C the operating point needed gmin stepping, dropped the nodesets and settled with the STOP flip-flop set, so the steering switch was off and the sink current at SUM was zero.
The flip-flops have no unique DC state with the window open, and no DC input can set them.
The bench now asserts CLR and reads the sink current where it flows between shots, through the dump switch into VCM, on a noiseless 10 ohm probe.
The same two sink devices, the gate filter and the bias cell carry the current, so the noise is the same, and the drain sits 30 mV higher than SUM does during the ramp.
The noise bench prints 19.2 uA at tt_1p20V_27C.
