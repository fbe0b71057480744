Ramp bound output side
======================

The first ramp bound had the mirror's diode on the RAMP side and took its output from the VREFP device's drain.
In the comparator's own deck at tt_1p20V_27C the tail sat at 0.10 V while the ramp rested at VCM, with the tail device in triode and the comparator drawing 2 uA instead of its bias.
The VREFP device had no pull-up while the RAMP side was off, so it pulled the output and the tail down together, and each shot had to start the comparator from that collapsed state. The trip then came 4.4 ns after the crossing at 14 mV/ns.
The diode is now on the VREFP side and the output is the RAMP device's drain. At rest the VREFP device carries the whole tail current through the diode, the tail sits near 0.4 V with the tail device saturated, and the output waits at VDD.
