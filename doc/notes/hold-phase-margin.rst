Phase margin of the hold loop
=============================

The first OTA (40 uA tail, 70 uA second stage, 0.8 pF Miller capacitor, 1.6 kohm nulling resistor) gave 52 degrees in stab_hold at tt_1p20V_27C, and 56 degrees at ff_1p26V_70C once the real sar_dac replaced the 2.2 pF capacitor.
The output pole sits near gm/C_L of the second stage, and the DAC with its switch junctions loads the output with about 2.5 pF, against 1.2 pF in the integrator.
We moved current from the tail to the second stage (30 uA and 120 uA), cut the Miller capacitor to 0.6 pF and raised the nulling resistor to 5.3 kohm, so that its left-half-plane zero lands near the output pole.
A larger resistor (7.3 kohm) flattened the integrator loop gain near 0 dB between 50 and 300 MHz at ss_1p14V_0C and tt_1p20V_27C, and its phase margin then depended on small load changes, so 5.3 kohm was kept.
stab_hold now prints 65.7 degrees at ff_1p26V_70C and stab_int at least 96 degrees at every corner.
