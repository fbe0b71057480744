Comparator clock during sampling
================================

A conversion run of sar_dac with the comparator at tt_1p20V_27C, with the comparator clocked at 50 MHz from the start, sampled the top plate 6.5 mV low.
The comparator reset at the system clock edge that lowers SAMPLE. Its input pair gave its kickback charge back to the top plate just as the top switch opened, so the charge drawn during the last evaluation came from VCM and the charge returned was trapped on the array.
The comparator clock must therefore stay low while SAMPLE is high, and the first evaluation comes in the second half of the MSB cycle.
With that sequence the same run gave codes 0 to 3 LSB below (VIN - VREFN)/LSB, and the comparator offset that comp_block reads at each corner accounts for the shift to within 0.5 LSB.
