Core tail wiring
================

The first drawn t2v_core gave a held step 3% smaller than its schematic at every corner on the core_block bench (13.72 against 14.14 mV/ns at tt_1p20V_27C, 11.76 against 12.22 at ss_1p14V_0C), and the held_rate row missed at ss_1p14V_0C.
Taking groups of extracted capacitors out of the tt netlist one at a time put most of the loss in the gating.
The sink drains (tail) ran from the mirror row through the left corridor to the steering pair at the far end of the integrator strip, 44.5 fF in all, and the steering gates carried 31 to 37 fF each.
Without the tail capacitance the step came back by 1.5%.
The mirror row now sits at the right end of the bias strip and tail runs up the right corridor to the steering pair, and the extracted core gives 12.01 mV/ns at ss_1p14V_0C and 15.88 at ff_1p26V_70C (signoff run of the core configuration, with the amplifier's estimated wire loads left out).
