Comparator decision memory
==========================

comp_block at tt_1p20V_27C first measured a threshold that moved by -1.0 mV with the previous decision.
The SR latch NOR gates loaded op and oq directly, and the Miller capacitance of a NOR input depends on the state that the latch holds, so the two regeneration nodes were unequal at every decision.
Each latch output now drives a small inverter first. Both inverters rest with their outputs high during reset, so the load is the same whatever the last decision was, and the SR latch became a NAND pair on the inverted outputs.
The hysteresis measured by comp_block fell to 0.02 mV, below the 24 uV step of the fine ramp.
