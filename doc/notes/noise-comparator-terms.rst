Comparator terms of the noise estimate
======================================

The noise bench read the comparator as its input pair alone, averaged over the integration time and divided by the ramp's slope.
It left out the top plate's attenuation, 0.961 with the earlier comparator in dac_block at tt_1p20V_27C, so its 30.0 ps stood for about 31.2 ps on HELD.
It also left out the latch, whose PMOS pair sits on p and q and adds its own noise while it regenerates.

The bench now divides by the attenuation of a DAC with the comparator on its top plate, and adds the latch PMOS pair, averaged over the time from the latch taking over to the decision and divided by the gain on p and q, and the reset kT/C of p and q divided by the same gain.
The first sizing of the new comparator, with 4 um latch PMOS devices, then read 12.0 ps at tt, of which 7.7 ps was the latch: the gain on p and q when the latch takes over is only about 5, and the regeneration lasted 250 ps.
Latch PMOS devices of 16 um, with 4 um NMOS devices and a 9 um tail to keep the delay at ss near 3 ns, bring the latch term to 3.6 ps and the comparator to 9.8 ps.
