Track loop phase margin
=======================

In track the hold amplifier is a follower through S2 onto TOP, with the DAC sampling HELD on its output.
The stability bench of that loop (benches/stab_track.sp) opens it at the amplifier output with a Tian probe and reads the phase margin at three ramp levels.

What was seen
-------------

With S2 widened from 0.5 to 4 um and the Miller zero resistor at 2.1 kohm, ``signoff sim signoff/brevflight.toml stab_track`` on the schematic read:

============  =====================  ================
corner        lowest phase margin    crossing
============  =====================  ================
tt_1p20V_27C  59.9 deg               35 MHz
ss_1p14V_0C   63.9 deg               33 MHz
ff_1p26V_70C  54.5 deg               36 MHz
============  =====================  ================

A rerun of the ff deck with S2 at 16 um gave only 56.4 deg, so S2 was no longer what held the margin down.

Cause
-----

The follower has a feedback factor of one and the full DAC on its output, while the hold loop feeds back through C_h and sees a factor near 0.85.
The amplifier's own second pole sat too close to the higher crossing.

Fix
---

Rzero was doubled to 16 um (4.2 kohm), which moves the left-half-plane zero down towards the crossing.
Reruns of the ff deck read 61.0 deg with 12 um, 66.3 deg with 16 um and 70.5 deg with 24 um.
With 16 um the three stability benches on the schematic read:

============  ==========  =========  ===============
corner        stab_track  stab_hold  stab_int
============  ==========  =========  ===============
tt_1p20V_27C  73.1 deg    81.2 deg   112.2 deg
ss_1p14V_0C   78.3 deg    86.4 deg   130.2 deg
ff_1p26V_70C  66.3 deg    74.4 deg   98.3 deg
============  ==========  =========  ===============

The longer resistor fits beside its Miller capacitor in the layout, and ``signoff run signoff/t2v_core.toml`` passed with it.
