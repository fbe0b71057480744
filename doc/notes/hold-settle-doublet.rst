Slow tail of the held voltage with the folded-mirror OTA
========================================================

The hold_settle row reads HELD when the DAC's sampling ends and again 15 ns later.
With the folded-mirror OTA and the extracted t2v_core it missed its 0.5 LSB.

Failure
-------

``signoff sim signoff/brevflight.toml shot10 --corner C`` on the extracted core gave these figures.

============  ===============  ======================
corner        hold_settle_lsb  held_move_sampling_lsb
============  ===============  ======================
tt_1p20V_27C  0.94             3.8
ss_1p14V_0C   0.33             2.0
ff_1p26V_70C  2.23             5.5
============  ===============  ======================

The same bench with the earlier OTA (NMOS output stage) gave 0.48 LSB at tt.

Measure
-------

The bench first read HELD where SAMPLE crossed half the supply.
By then the DAC's switches have begun to open, and their release kick had already moved HELD by about 0.8 mV, so most of the figure was the edge itself.
The bench now reads HELD where SAMPLE has fallen by a tenth, before any switch opens.

Cause
-----

HELD was written out over the 10 ns shot of shot10 (a copy of the deck with ``wrdata``, extracted core, tt_1p20V_27C and ff_1p26V_70C).
At tt it reads as follows, with HOLD rising at about 674 ns and SAMPLE falling at 710.4 ns.

- HELD covers most of the hold step in 6 ns and stands at 480.1 mV at 681 ns.
- It then creeps up by a further 7.7 mV with a time constant near 6 ns, to 487.8 mV at 698 ns.
- It falls again by about 1 mV in the 12 ns before SAMPLE falls.
- When the DAC's switches open, HELD steps down by about 7 mV.

A fast step followed by a slow tail of a few percent is the mark of a pole-zero doublet.
The folded-mirror first stage has two paths, the direct one on the INN side and a slower one through the cascoded NMOS mirror and the PMOS mirror on the INP side, whose pole lies near the loop's crossing.
The doublet was not separated in a block run, so this cause is read from the waveform only.

Status
------

The folded-mirror OTA was not kept (see the note on gain, saturation and settling of the OTA), and hold_settle stays on the pending list with the figures of the two-stage OTA.
A later gain stage must settle without such a tail, for example with a faster mirror path (shorter mirror devices, or a smaller PMOS mirror at a higher current density) or with the mirror pole well above the loop's crossing.
