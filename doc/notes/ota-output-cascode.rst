Cascode in the OTA's output stage
=================================

An NMOS cascode above the NMOS drive of the second stage keeps OUT referred to VSS and multiplies the output resistance of the drive by the cascode's intrinsic gain.
We tried it with the first stage unchanged and failed the saturation row by a wide margin.

Design tried
------------

- Tail 30 uA (30 um, L = 1 um), PBIAS diode widened to 10 um, so every PMOS on PBIAS runs at 1 uA/um.
- Drive 64 um / 1 um at 160 uA (2.5 uA/um), cascode 64 um / 0.5 um, PMOS source 160 um / 1 um.
- Cascode gate made inside the amplifier from a 5 uA PMOS copy of PBIAS into a 2 um / 0.5 um NMOS diode whose source sits on 26 kohm of rppd, so the drive's drain is held near 0.13 V.
- Miller compensation unchanged (5.3 kohm rppd, 0.6 pF cmim).

The ota_op deck that `signoff sim signoff/brevflight.toml ota_op --corner C` writes, with this amplifier in place of the one in the core and the cascode and its bias devices added to the device list (schematic), gave:

============  ===========  ====================  ==============================
corner        gain (dB)    saturation margin     device with the least margin
============  ===========  ====================  ==============================
tt_1p20V_27C  61.6         -24 mV                drive, OUT at 0.34 V
ss_1p14V_0C   59.6         -4 mV                 drive, OUT at 0.34 V
ff_1p26V_70C  61.1         -52 mV                drive, OUT at 0.34 V
============  ===========  ====================  ==============================

Cause
-----

The kit's PSP model gives an NMOS a saturation voltage that does not fall much below four to five kT/q in weak inversion.
DC operating points of single 10 um devices at 0.3 V across them read:

============  ==========================  ===============
corner        current density (L = 1 um)  Vds,sat
============  ==========================  ===============
ss_1p14V_0C   0.12 uA/um                  0.101 V
tt_1p20V_27C  0.62 uA/um                  0.123 V
ff_1p26V_70C  1.9 uA/um                   0.164 V
============  ==========================  ===============

Two stacked devices with 50 mV of margin each therefore need 0.30 V (ss) to 0.43 V (ff) below OUT even at current densities too low to be practical, and ota_op asks for OUT at 0.3 V.
The cascoded stage cannot meet the saturation row at any corner, whatever the sizing.

Outcome
-------

The second stage stays a single NMOS drive with a PMOS source, and the gain comes from a partial boost of the first-stage mirror instead (see the note on the gain boost of the OTA).
