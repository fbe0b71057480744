Decision delay of the drawn comparator
======================================

The first extraction of the drawn comparator read 2.51 ns of delay at 125 uV at tt_1p20V_27C in comp_block, against 2.05 ns on the schematic, and -2.29 mV of offset against +0.06 mV.
The schematic had estimated 2 fF on each latch node and on set and set_n. The extraction gives 17 fF on op and oq, most of it between the stripes of the 16 um latch PMOS devices, and 18 fF on set and set_n, which the 0.5 um PMOS devices of the SR latch pulled up slowly.
The wiring between clk_n and INN, and the kick devices' own extracted junctions, gave back more charge than the schematic's.

The SR latch's PMOS devices are now 2 um and the kick devices 37.8 um. The extraction then reads 2.28, 3.33 and 1.63 ns of delay and -0.12, -0.06 and -0.61 mV of offset at tt, ss and ff.
Two ways to reach 3 ns at ss were tried. A 12 um tail gave 2.99 ns but shortened the integration, and the comparator's noise rose from 9.9 to 11.0 ps. A clock inverter of twice the width stopped ngspice at ss with a time step too small at node clk_n.
The comparator keeps the 9 um tail and the 4 um clock inverter, so it decides 1.7 ns inside the 5 ns that the logic's timing allows.
