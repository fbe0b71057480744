Kickback cancellation over the corners
======================================

The larger input pair (48/0.35 um) draws about four times the old charge from the top plate when the tail rises.
With kick devices of the input's own length, 0.35 um, set for zero offset at tt, comp_block read +1.4 mV at ss_1p14V_0C and -0.9 mV at ff_1p26V_70C.
The channel charge of the kick device follows VDD less the threshold, which moves more over the corners than the input's own kick does.

A MIM capacitor on clk_n, whose charge follows VDD alone, took about a third of the charge and brought the spread to 0.4 mV, but ngspice stopped with a time step too small at node inp in two of three runs at ss, with the capacitor's plate on either side.
A kick device of minimum length gives nearly the same mix by itself, because about half of its charge is gate overlap.
At 39.6 um it read -0.34, -0.08 and +0.26 mV at tt, ss and ff on the schematic. In the drawn cell it is 37.8 um, and the extraction reads -0.12, -0.06 and -0.61 mV.

The kick devices are inverted through the reset, and their gate leakage into the top plate is about 1 nA at ff_1p26V_70C, against 0.13 nA before.
Over the 200 ns of a conversion at ff it moves the top plate by about 90 uV, 0.18 LSB.
