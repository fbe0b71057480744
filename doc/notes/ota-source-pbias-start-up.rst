PBIAS start-up with a long output source
========================================

The OTA with a 288 um / 2 um output source (the note on the output source at the top of the ramp at low supply) was drawn, with the OTA dict of layout/t2v_core.py changed to match.
``signoff run signoff/t2v_core.toml`` passed DRC, LVS and the planted fault, with an area of 24,583 um2 against 21,777, and ended in SIGNOFF FAIL on held_rate (extracted core):

============  ================  ===========
corner        held_rate         limit
============  ================  ===========
tt_1p20V_27C  12.51 mV/ns       11.9 to 16.1
ss_1p14V_0C   4.44 mV/ns        11.9 to 16.1
ff_1p26V_70C  15.51 mV/ns       11.9 to 16.1
============  ================  ===========

At ss_1p14V_0C HELD read 0.424 V at 145 ns, where the track level is 0.35 V, so the sample-and-hold had not settled before START at 150 ns.

Cause
-----

The source's gate is on PBIAS.
At L = 2 um and W/L 144 each source carries 576 um2 of gate, and the PMOS gate area on PBIAS grows from 340 to 1252 um2 for the same 20 uA branch.
``signoff sim signoff/t2v_core.toml core_block --corner ss_1p14V_0C --schematic``, with PBIAS written out (development copy), reads:

================  ========  ========  ========  ========  ===========
source            80 ns     110 ns    145 ns    260 ns    held_rate
================  ========  ========  ========  ========  ===========
120 / 1 (core)    0.612 V   0.592 V   0.588 V   0.588 V   12.90 mV/ns
240 / 2           0.712 V   0.660 V   0.624 V   0.592 V   13.11 mV/ns
288 / 2           0.733 V   0.679 V   0.639 V   0.595 V   6.11 mV/ns
216 / 1.5                                                 11.33 mV/ns
156 / 1                                                   12.72 mV/ns
================  ========  ========  ========  ========  ===========

PBIAS is still 36 to 51 mV above its level at START with either long source, and the tails and sources run short of current until it arrives.
The 240 / 2 source passes the row only because HELD happens to be near its track level at 145 ns.

With the bias block's PBIAS branch at 40 uA (four units of the IREF diode and a 40 um diode, schematic only), the 288 / 2 source leaves PBIAS 7 mV above its level at 145 ns, and core_block reads 12.26, 14.48 and 16.74 mV/ns at ss, tt and ff.
The same bench reads 16.41 mV/ns at ff_1p26V_70C for the present core on its schematic (15.98 extracted), so that change moves the held rate towards its upper limit and must be checked against DR-26 of the design review.

Outcome
-------

The core keeps the 120 um / 1 um source.
Any longer source must come with a faster PBIAS, which is a change of the bias block and of its strip in the layout.
