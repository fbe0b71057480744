Source impedance of the comparator testbench
============================================

comp_block first drove INN through an ideal 2.2 pF from the ramp source. It read an offset of -0.17 mV at tt_1p20V_27C and +0.34 mV at ss_1p14V_0C, while conversion runs of sar_dac with the comparator placed the decision threshold near +0.55 mV and +1.05 mV.
The kickback current of the input pair also flows through the bottom-plate switches, about 110 ohm at tt and 180 ohm at ss for the whole array, and its drop at the moment of decision acts as an offset.
The testbench now feeds the 2.2 pF through a 16 um NMOS, the total width of the VREFN switches, with 100 fF of bottom-plate wiring, so the switch resistance follows the corner.
It then reads +0.41 mV at tt, +0.97 mV at ss and -0.18 mV at ff, within 0.2 mV of the conversion runs, which is the figure a behavioural model should take.
