PBIAS start-up with the wide bias diode
=======================================

With the PBIAS diode widened to 10 um for the saturation of the PMOS devices, and the tail and source of both amplifiers grown to 40 um and 160 um, the reset_level row failed.
``signoff sim signoff/brevflight.toml shot10 --corner C`` (extracted core) printed a spread of the integrator output over the three STARTs of 1.68 LSB (tt_1p20V_27C), 2.46 LSB (ss_1p14V_0C) and 1.14 LSB (ff_1p26V_70C), against at most 1.
The first START read 0.6 to 1.2 mV above the second and third, which agreed within 0.05 mV.

Cause
-----

The integrator in reset follows VCM plus its own offset, and that offset moved while PBIAS was still settling.
The 1 pF PBIAS capacitor and the PMOS gates of both amplifiers, nearly seven times the PMOS gate area of the old amplifiers, are all tied towards VDD, so PBIAS rises with the supply ramp and is pulled down by the 10 uA of the PBIAS branch alone.
A shot10 deck at ff_1p26V_70C with PBIAS written out (schematic) read 879 mV at 100 ns, 831 mV at the first START (200 ns) and 826 mV from 600 ns on.

Fix
---

The PBIAS branch now carries 20 uA: the NMOS mirror under the diode is two units of the IREF diode, and the PMOS diode is 20 um wide, so the current density of every PMOS on PBIAS stays at 1 uA/um.
The spread is now 0.07 LSB (tt), 0.08 LSB (ss) and 0.05 LSB (ff) in ``signoff sim signoff/brevflight.toml shot10 --corner C --schematic``, and the branch adds 12 uW.
