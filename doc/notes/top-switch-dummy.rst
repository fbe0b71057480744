Top switch charge injection
===========================

The top switch first had a half-width dummy (8 um for the 16 um switch), as is usual for an even split of channel charge.
dac_block at tt_1p20V_27C then measured the top plate 1.0 mV above its ideal value after sampling, about 2 LSB.
The switch opens slowly compared with its channel transit, so more than half of its charge leaves through the low-impedance VCM side and the dummy took back too much.
The dummy was reduced to 6.6 um, where dac_block reads a sampling offset of -0.04 mV. The sensitivity is 0.74 mV per um of dummy width.
