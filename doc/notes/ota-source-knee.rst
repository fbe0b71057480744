Output source at the top of the ramp at low supply
==================================================

The OTA's output source (Msource, 120 um / 1 um in 24 fingers, gate on PBIAS) keeps only 0.24 V at 1.14 V with the integrator output at 0.9 V.
``signoff sim signoff/extended/crossings.toml ota_op --corner C`` (schematic) reads dc_gain_db = 57.72 at ss_1p14V_70C and 57.40 at ff_1p14V_70C, both at the 0.9 V ramp level, against the 60 dB of the ota_gain row (DR-27 of the design review).
Every other level reads 60.6 dB or more at both corners.
We tried to mend it inside the output stage and kept no change.

Cause
-----

The operating points below come from the ota_op deck that the command above writes, with the device parameters printed at each level (development copy, schematic).

=============  ==========  ==========  ==================  ===============  ==============
corner         Vsd         Vdsat       Vsd less Vdsat      source gds       drive gds
=============  ==========  ==========  ==================  ===============  ==============
ss_1p14V_0C    0.240 V     0.160 V     80 mV               32.0 uS          31.5 uS
ss_1p14V_70C   0.241 V     0.189 V     52 mV               33.9 uS          28.3 uS
ff_1p14V_70C   0.241 V     0.187 V     54 mV               34.1 uS          28.6 uS
=============  ==========  ==========  ==================  ===============  ==============

The source is still saturated by the kit's definition, but it sits close enough to the knee that its conductance is 3.6 times its value at a 0.6 V output (9.3 uS at ss_1p14V_70C).
At ss_1p14V_0C the conductance is as high, and the drive's 23% higher transconductance at 0 C keeps the gain at 60.9 dB.

The boost loses at the same level.
From 0.3 V to 0.9 V at ss_1p14V_70C the source current falls from 124 to 117 uA and the drive's Vds rises by 0.6 V, so x falls by 27 mV and ends 30 mV below the diode side of the mirror.
The cancellation of the mirror's output conductance (from the gain with and without Mboost) falls from 0.64 to 0.52.

Designs tried
-------------

Every figure is dc_gain_db from ``signoff sim signoff/extended/crossings.toml ota_op stab_int stab_hold --corner C`` with the candidate in circuits/ota.spice (schematic).
Sizes are the source's W / L at 24 fingers unless the row says otherwise.

==========================================  ======  ======  ======  ============  ============
design                                      tt      ss      ff      ss_1p14V_70C  ff_1p14V_70C
==========================================  ======  ======  ======  ============  ============
120 / 1 (the core)                          61.39   60.88   60.56   57.72         57.40
180 / 1.5                                   62.54   62.19   61.14   58.77         58.47
240 / 2                                     63.19   62.96   61.29   59.40         59.10
300 / 2.5                                   63.62   63.47   61.36   59.82         59.53
360 / 3                                     63.89   63.81   61.35   60.10         59.82
480 / 4                                     63.12   63.73   60.76   60.23         59.93
240 / 1, half density (55 mV gate offset)   61.32   60.70   60.91   59.09         58.62
144 / 1                                     63.17   62.74   62.21   59.19         58.92
156 / 1                                     64.17   63.81   63.09   59.99         59.73
216 / 1.5                                   64.49   64.26   63.28   60.36         60.10
264 / 2                                     64.17   64.00   62.44   60.20         59.93
276 / 2                                     64.69   64.55   63.05   60.61         60.35
288 / 2                                     65.23   65.14   63.68   61.04         60.79
240 / 2 with the drive at 34 um             63.77   63.59   61.96   59.85         59.55
240 / 2 with the drive at 32 um             64.45   64.35   62.74   60.38         60.07
==========================================  ======  ======  ======  ============  ============

tt, ss and ff are the three corners of the specification.
The half-density row is a diagnostic only: an ideal source in series with the gate sets about 120 uA in a 240 um device.
stab_int stayed at 82 degrees or more and stab_hold at 61.3 degrees or more in every row where they were run (all but 360 / 3, 480 / 4 and the half-density row).

- At the same current, length is the only lever. L = 2 um cuts the source's conductance at the knee by a quarter (26.2 uS at ss_1p14V_70C) and gains 1.7 dB at both crossings, and beyond L = 3 um nothing more comes.
- Half the current density at the same current gives 79 mV of margin but only 27.6 uS, which is no better than L = 2 um. A bias change alone would not mend the row.
- The rows that reach 60 dB do so through the boost. More output current (W/L 144) or a narrower drive raises x, and with it the cancellation at every corner. 288 / 2 meets the row with 0.8 dB to spare (ten mismatch samples at ff_1p14V_70C read 60.58 to 61.27 dB), but its cancellation at ff_1p26V_0C with HELD at 0.34 V is 0.91 (74.3 dB against 53.8 dB without Mboost, and up to 75.2 dB in ten samples), where the core reads 0.80.
- At L = 1 um the added current raises the strong levels more than the weak one (156 / 1 reads 76.2 dB at ff_1p26V_0C and 59.7 dB at ff_1p14V_70C).
- A longer drive took gain and phase margin away (the note on a longer drive in the OTA's second stage).

Supply path
-----------

benches/ripple_path.sp, run with group 0 only through a configuration that adds it to the project's (``signoff sim CONFIG ripple_path --corner C``, schematic), gives the error sampled after a 20 mV step in LSB:

============  ==============  ==============
source        ff_1p26V_70C    ss_1p14V_0C
============  ==============  ==============
120 / 1       +1.03 -1.02     +0.26 -0.24
240 / 2       +1.04 -1.02     +0.29 -0.25
264 / 2       +1.06 -1.06     +0.33 -0.26
288 / 2       +1.09 -1.10     +0.37 -0.29
360 / 3       +1.39 -1.42     +1.05 -1.07
============  ==============  ==============

The wider drain junction at L = 2 um costs little, and L = 3 um does not fit the ripple budget at ss.

Outcome
-------

The 288 / 2 source was drawn and failed the core's held rate, because its gate area slows PBIAS at power-up (the note on PBIAS start-up with a long output source).
No sizing of the output stage alone both meets the row at the two crossings and keeps PBIAS, the boost and the supply path where they are, so the core keeps the 120 / 1 source.
A fix needs a faster PBIAS branch in the bias block together with the longer source.
