Ringing of the held voltage after the DAC stops sampling
========================================================

shot10 reads 1.3 to 1.8 LSB of movement on HELD in the 15 ns after SAMPLE falls at ss_1p14V_0C and ff_1p26V_70C.
A block transient of sample_hold in hold driving sar_dac, with SAMPLE falling 40 ns after HOLD, shows the cause at ss_1p14V_0C with a held level of 0.35 V.
HELD is settled to 0.01 LSB before SAMPLE falls, then rings at about 330 MHz with 90 LSB peaks once the bottom plates leave HELD, and 1.4 LSB is left 15 ns later.

The nulling resistor (5.3 kohm) places the left-half-plane zero near 60 MHz, where it cancels the output pole with the 2.5 pF of the sampling DAC.
When the DAC lets go, the load falls to about 0.1 pF, the zero is no longer cancelled, and the hold loop crosses unity far above the pole of the nulling resistor with the second-stage gate.
stab_hold does not see this, because it opens the loop with the DAC sampling.

A 1.3 kohm resistor removes the ringing (0.34 LSB after 15 ns in the same transient), but the phase margin with the DAC sampling then falls to 45 degrees in stab_hold at ss_1p14V_0C.
The compensation must hold both loads, so we will size it with the output pole placed by the second-stage transconductance rather than cancelled by the zero, and check the light load in the block transient at every corner.

Status
------

The boosted OTA (see the note on the gain boost of the OTA) uses 2.1 kohm and 0.86 pF, with the output pole placed by a 120 uA drive.
The light-load copy of stab_hold reads a phase margin of at least 91 degrees and a gain margin of at least 13 dB at every corner, and stab_hold itself at least 62 degrees.
In a copy of the shot10 deck at ff_1p26V_70C (schematic, with the 160 uA output stage of the earlier sizing), HELD moves by at most 18 mV after the release, against 32 mV with the old amplifier, and both are within 0.1 mV of their level before the edge 15 ns later.
hold_settle then still missed its limit, because the logic's edge current dipped VDD at the first reading (the note on the supply kick at the end of the DAC's sampling).
