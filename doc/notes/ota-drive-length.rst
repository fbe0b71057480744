Longer drive in the OTA's second stage
======================================

The drive (Mdrive, 36 um / 1 um in 12 fingers) takes about half of the output conductance at the top of the ramp (28 to 29 uS at 1.14 V and 70 C) and most of it at the bottom.
We tried it longer at the same W/L, so that x would keep its level, to take gain back at both ends of the ramp.

Figures are from ``signoff sim signoff/extended/crossings.toml ota_op stab_int stab_hold --corner C`` with the candidate in circuits/ota.spice (schematic).

===============================  ============  ============  ============  ============  ============
figure                           tt_1p20V_27C  ss_1p14V_0C   ff_1p26V_70C  ss_1p14V_70C  ff_1p14V_70C
===============================  ============  ============  ============  ============  ============
dc_gain_db, core (36 / 1)        61.39         60.88         60.56         57.72         57.40
dc_gain_db, drive 54 / 1.5       60.29         59.17         59.95         56.70         56.68
dc_gain_db, drive 72 / 2         59.78         58.39         59.59         56.18         56.26
stab_hold degrees, core          68.0          72.4          62.1          68.8          62.2
stab_hold degrees, 54 / 1.5      60.3          65.5          54.2          61.8          54.4
stab_hold degrees, 72 / 2        52.3          57.8          46.3          54.2          46.7
===============================  ============  ============  ============  ============  ============

With the source at 240 um / 2 um as well, the 54 / 1.5 drive read 58.37 and 58.42 dB at the two crossings and 54.1 degrees at ff_1p26V_70C.

Cause
-----

The longer device needs less gate voltage for the same current at the same W/L in this kit, so x sat 25 mV lower against the diode side of the mirror (at ss_1p14V_70C, 28 mV below it at a 0.3 V output against 3 mV for the core).
The boost cancels less at a lower x, and that costs more than the drive's lower conductance gains.
The drive's gate area on x grows with the square of the length, which pulls the second pole of the hold loop down and costs the phase margin.

Outcome
-------

The drive stays at 36 um / 1 um.
A longer drive would need the mirror at the same length and a new compensation.
