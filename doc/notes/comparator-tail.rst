Comparator tail current and reset state
=======================================

Two faults of the first tail were found with comp_block at tt_1p20V_27C.
With a 6 um, minimum-length tail switch the input pair ran at a low gm/ID, so the gain of the integration phase was small and the latch devices dominated the offset. Ten mismatch samples spread from -8.2 to +8.1 mV, well over the 3 mV sigma budget.
The tail also floated during reset and decayed from 0.84 V towards 0.5 V, so the kickback at the next decision depended on how long the reset had lasted. The first decision after a long reset then differed from the rest, which matters at the MSB when the input sits near mid-scale.
The tail switch is now 1 um at L 0.4 um, which raises the gm/ID of the pair, and an NMOS grounds the tail during reset so every evaluation starts from the same state.
Two sets of ten mismatch samples at tt then gave offset sigmas of 2.5 and 1.5 mV, every sample deciding 125 uV within 3.3 ns.
