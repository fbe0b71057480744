DAC units and the DNL at the major carries
==========================================

Each DAC weight was one cap_cmim with m=2^k. The kit draws one mismatch value for an instance, so a mismatch run gave bit 9 the 0.88% sigma of a single 1.14 um unit (about 4.5 LSB), where 512 separate units give about 0.2 LSB.
Every unit is now its own cap_cmim, reached through a binary tree of two-input subcircuits (sar_dac_units2 up to sar_dac_units512), and the DAC's bottom-plate nets keep their names.
dac_block at tt_1p20V_27C reads the same weights as before to 0.01 LSB.

We first took the DNL at a carry from the measured bit weights, as the weight of the bit less the sum of the weights below it.
At tt_1p20V_27C without mismatch this gave 0.11 LSB at the 511 to 512 carry, where the unit ratios are exact.
Each bit step is taken from the same low level of the top plate, so bit 9 swings the top plate from 0.10 to 0.35 V while the small bits move it a few mV, and the junctions on the top plate (top switch, its dummy, the comparator input) give the large step a slightly different gain.
In a conversion the top plate is at VCM at every decision threshold, so those junctions carry no error there.
dac_block now steps directly between the two codes of each carry (511 and 512, 767 and 768, 639 and 640, and so on down to 513 and 514), each a step of about 1 LSB, and reads the lower code on both sides of the upper one to cancel the drift by leakage.
The same run then reads under 0.001 LSB at every carry.

The bench prints dnl_carry9 to dnl_carry1 and their largest magnitude as dnl_carry_lsb, normalised to the mean LSB of the ten bit steps.
Over ten fixed-seed samples (`signoff sim signoff/brevflight.toml dac_block --corner C --samples 10`, schematic) it reads:

============== ====== ======= ===================
corner         mean   sigma   mean plus 3 sigma
============== ====== ======= ===================
tt_1p20V_27C   0.225  0.122   0.590 LSB
ss_1p14V_0C    0.225  0.122   0.591 LSB
ff_1p26V_70C   0.225  0.122   0.591 LSB
============== ====== ======= ===================

The figure does not move with the corner, because the cmim corners scale every unit alike and the switches settle to under 0.01 LSB, so the row is held at the typical corner.
The largest value of a sample is at the 511 to 512 carry in four samples, at the 767 to 768 carry in four and at the 639 to 640 carry in two.
The bench's transient step was raised from 0.2 to 1 ns, which takes a sample from 40 s to 16 s of one core and moves no DNL figure by more than 0.001 LSB.
