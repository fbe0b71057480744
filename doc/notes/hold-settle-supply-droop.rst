Supply droop at the start of SAMPLE's fall
==========================================

With the boosted OTA the light-load ringing after the DAC's release is gone, but hold_settle still misses its 0.5 LSB at tt_1p20V_27C and ff_1p26V_70C.
The row reads HELD where SAMPLE has fallen by a tenth and again 15 ns later.
Most of the figure is now a step of HELD that has already happened at the first reading.

Measure
-------

A copy of the shot10 deck that ``signoff sim signoff/brevflight.toml shot10 --corner ff_1p26V_70C --schematic`` writes, with the 160 uA output stage of the earlier sizing and with VDD, SAMPLE, the control output that feeds the SAMPLE buffer, PBIAS, the tail node, BOT, TOP and HELD written out, gave hold_settle = 2.97 LSB.
Around the end of the DAC's sampling of the 10 ns shot it reads as follows (times from the instant SAMPLE has fallen by a tenth).

=========  ==========  ==========  ==========  ==========  ==========  ==========
time       VDD         PBIAS       BOT         TOP         HELD        SAMPLE
=========  ==========  ==========  ==========  ==========  ==========  ==========
-0.5 ns    1259.6 mV   825.9 mV    505.6 mV    349.3 mV    505.6 mV    1259.6 mV
-0.1 ns    1259.4      825.8       505.6       349.3       505.6       1258.7
-0.05 ns   1257.3      823.7       504.7       348.4       505.2       1263.4
0          1247.6      814.3       502.5       346.0       504.3       1113.7
+15 ns                                                     505.7
=========  ==========  ==========  ==========  ==========  ==========  ==========

The control output falls in 0.1 ns, and the input stage of the kit buffer that drives SAMPLE takes its charge from VDD through the bench's 1 nH.
VDD drops by 12 mV within 0.1 ns, before SAMPLE itself has moved by a tenth.
The NMOS gate of the hold switch S3 sits at VDD and carries the droop into BOT, and C_h carries it on to TOP.
HELD has dropped 1.4 mV when the row first reads it and is back within 0.1 mV of its earlier level 15 ns later, so the row reports 2.8 to 3 LSB of a movement that no amplifier can follow in 0.1 ns.

The old amplifier in the same deck reads 0.77 mV of drop at the first reading and 1.75 LSB in all.
The rest of the difference comes through the larger PMOS source, whose drain junction lies in the VDD well and whose gate follows VDD through PBIAS.
An AC source on VDD in the stab_hold deck at ff_1p26V_70C gives a transfer from VDD to TOP of 0.12 (old) and 0.16 (160 uA stage) at 1.2 GHz.
Tail and source at L = 0.5 um with half the width reduce the figure only to 2.47 LSB in the shot10 copy, and the PMOS pair with its wells on the tail node to 2.70 LSB, so neither was kept.

Status
------

hold_settle stays on the pending list.
The shot10 figures of the core are in the note on the gain boost of the OTA.
The droop reaches the held voltage through the hold switches and the amplifier's PMOS devices faster than the loop can respond, so a fix belongs in the supply path, for example a slower edge at the SAMPLE buffer's input, a gate drive for S3 that does not follow VDD, or on-chip decoupling.
Note also that the row's first reading is not free of the edge, as its description assumes, because the buffer's input stage moves VDD before SAMPLE has fallen by a tenth.
