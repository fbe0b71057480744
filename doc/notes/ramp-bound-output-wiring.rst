Ramp bound output wiring
========================

With the comparator drawn at the left end of the gating strip, shot10 on the extracted core at ss_1p14V_0C read held_max_v 1.076 V (headroom 0.064 V) and top_min_v -0.090 V, and the ramp was at 0.954 V when the bound fired, against 0.891 V with the schematic core.
The comparator's output track lay near the top of the 45-track channel, so the Metal2 stubs from its NMOS drains crossed the whole channel, and extraction gave 15 fF on the output and 24 fF on the tail.
In the comparator's own deck those loads moved the trip at the ramp's slope by 55 mV, 32 mV of it from the output node.
The comparator now has a short strip of its own at the top of the cell, with its output at 5.9 fF and its tail at 3.3 fF, and its tail current was doubled to the W/L of the bias diode.
shot10 on the extracted core then read held_max_v 1.012 V at ss_1p14V_0C and 1.018 V at ff_1p26V_70C.
