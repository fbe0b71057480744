DC path of the comparator testbench
===================================

With the larger input pair, comp_block at ss_1p14V_0C found no threshold on its coarse or fine ramp, and at ff_1p26V_70C it found one but no decision at 125 uV.
INN reached its DC level through 10 Mohm from the ramp source. After each decision INN rose by 17 to 31 mV on the sizings tried, until the reset, so the resistor integrated a drift that depended on the decisions before, and the shift between INN and the ramp changed by about 1 mV within one pass.
The gate leakage of the kick devices, about 1 nA at ff, also lifted INN about 9 mV above the source, and the delay run moved the source by a shift read at a level 9 mV away.

The DC path is now 1 Mohm as a behavioural current that conducts only while CLK is low, when INN is back at its rest level, so no switch charge reaches INN.
The delay run reads the shift a second time with the moved levels.
The earlier comparator gave the same figures on the new testbench within 5 uV of offset and 0.03 ns of delay: +0.41, +0.96 and -0.18 mV at tt, ss and ff.
