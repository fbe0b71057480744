Numerical error of a two-stage comparator
=========================================

The first quieter comparator was a preamplifier and a separate latch: the input pair charged two integrating nodes of about 0.5 pF from ground, and NMOS devices on those nodes fed a latch whose outputs rested at VDD.
comp_block at tt_1p20V_27C read a hysteresis of -0.4 to -0.5 mV on several sizings, and the delay run at 125 uV found no decision.
A test that stepped INN by 20 uV a cycle through the threshold showed the cause: with ngspice's default truncation tolerance and 1 ns of largest step, as in every bench of the whole circuit, the decisions near the threshold came out at random over about 0.6 mV, and the threshold sat up to 1 mV away from the one found with a 50 ps step.
The same test was clean with trtol=1 or reltol=1e-5, and with integrating nodes of a few fF.
The slow, nearly linear ramps of the integrating nodes let the step control take long steps while the decision still depended on microvolts.

The comparator stayed a StrongARM, whose latch sits on the integrating nodes and regenerates while they charge.
With 0.35 pF on p and q the same test gave one clean flip within 40 uV of the 50 ps threshold at tt and ss, and comp_block's hysteresis stayed under 0.04 mV at every corner.
