Cascoded first stage with a level shift
=======================================

We tried to take the missing gain from the first stage while keeping the NMOS drive with its source on VSS.
The PMOS pair works into an NMOS mirror whose output side is cascoded, and an NMOS source follower with its own sink moves the first-stage output (x) down to the drive's gate.
The cascode gate comes from a replica stack fed by a small copy of PBIAS.
Two sizings were recorded, and neither was kept.
A third design, the two-stage amplifier with the NMOS mirror load, PBIAS devices at 1 uA/um and a new compensation, met saturation but not gain, and it was not kept either.
The core takes the mirror with a partial gain boost instead (the note on the gain boost of the OTA).

Why x has no room
-----------------

x sits one follower Vgs above the drive's gate.
At ss_1p14V_0C the tail, the pair and x share 1.14 V, and with 50 mV of margin on the tail and on the pair x may not rise above about 0.72 V.
At ff_1p26V_70C the load and its cascode need their own saturation voltages plus 50 mV each under x, which puts x at 0.38 V or more.
The two Vgs under x move by 0.30 V from ss_1p14V_0C to ff_1p26V_70C, so the window is met only by running the drive and the follower at low current density, which makes both large.
A follower at L = 2 um spread 40 mV less over the corners than one at L = 0.5 um, and that is what brought the second sizing inside the window.

Designs tried
-------------

All ota_op, stab_hold and stab_int figures are from ``signoff sim signoff/brevflight.toml BENCH --corner CORNER`` on the schematic.
ota_op listed every device of the amplifier, bias branches included, while each design was in place.
shot10 figures are from the same command on the extracted core, and held_rate from ``signoff run signoff/t2v_core.toml``.

1. Cascoded first stage, follower at L = 0.5 um.
   Pair 4 x 24/2 um, load 24/1 um, cascode 48/0.5 um, follower 40/0.5 um at 20 uA, drive 120/1 um at 120 uA, tail 60/1 um at 0.5 uA/um from a local diode, 2.7 kohm and 0.94 pF.
   PBIAS diode 10/1 um at 10 uA.

2. Cascoded first stage, follower at L = 2 um.
   As design 1 with the follower 60/2 um, the sink 48/1 um, the PBIAS branch at 30 uA, the cascode gate and level-shift branches at 4 and 8 uA, 2.1 kohm and 1.2 pF.

3. Two-stage amplifier with the NMOS mirror load (not kept).
   Pair 4 x 8/0.5 um, load 6/1 um, drive 48/1 um, tail 30/1 um and source 120/1 um at the 1 uA/um of a 30/1 um PBIAS diode, 3.2 kohm and 0.8 pF.

======================================  ====================  ====================  ====================
figure                                  design 1              design 2              design 3
======================================  ====================  ====================  ====================
ota_op.dc_gain_db (ss / tt / ff)        59.5 / 64.0 / 65.2    61.3 / 64.1 / 64.9    see below
ota_op.sat_margin_mv (ss / tt / ff)     50.7 / 130.8 / 45.8   71.6 / 129.3 / 46.3   see below
stab_hold phase margin, degrees         65.9 / 68.9 / 63.5    67.3 / 68.8 / 62.8    see below
stab_hold crossing, MHz                 23.7 / 26.8 / 27.9    19.1 / 21.6 / 23.1    see below
stab_int phase margin, degrees          92.2 / 82.8 / 72.1    88.9 / 80.0 / 70.7    see below
held_rate, mV/ns (ss / tt / ff)         -3.55 at ss           9.72 / 14.69 / 16.45  12.01 / 14.00 / 16.05
shot10.hold_settle_lsb (extracted)      not run               0.18 / 2.49 / 5.14    0.10 / 1.51 / 2.88
shot10.held_move_sampling_lsb           not run               13.0 / 18.2 / 21.5    2.2 / 3.7 / 4.5
======================================  ====================  ====================  ====================

Design 2 met the gain at every corner, and its smallest saturation margin at ff_1p26V_70C (46.3 mV) was in a bias branch, with the load and the cascode at 56 and 51 mV.
It missed on speed.
The 120 um wide drive gate behind a 20 uA follower and the 96 um2 of pair gate on TOP hold the hold loop's crossing near 20 MHz, and HELD still moved by 13 to 21 LSB over the last 10 ns of the DAC's sampling.
The track loop rang as well (see the note on the track loop of the sample-and-hold), and shot10 read the integrator 2.9 LSB apart between starts at ff_1p26V_70C (ramp_start_spread_lsb, which the reset_level row reads).
A follower with the current for a pole well above 40 MHz, or a denser drive, would raise x at ss_1p14V_0C by an estimated 35 to 50 mV, past the pair's limit.

We also ran design 2 with a 4 x 12/1 um pair, a 40 uA follower, 0.6 pF and 1.1 kohm, once as drawn and once with an ideal unity-gain buffer in place of the follower (development copy of stab_hold, schematic).
The hold loop crossed at 40 to 50 MHz with 22 to 42 degrees, and with the ideal buffer at 40 to 49 MHz with 54 to 58 degrees.
The follower's pole is therefore the largest single loss, and the cascoded first stage does not reach the speed of hold in this kit without a faster level shift.

Design 3
--------

Design 3 keeps the two-stage amplifier and fixes its saturation and its light load.
Its gain stays at 52 to 54 dB, so the ota_gain row stays pending.

===================================  ============  ============  ============
figure                               ss_1p14V_0C   tt_1p20V_27C  ff_1p26V_70C
===================================  ============  ============  ============
ota_op.dc_gain_db                    53.7          53.1          52.3
ota_op.sat_margin_mv                 80.9          131.1         88.0
stab_hold.phase_margin_deg           81.3          76.5          70.1
stab_hold.unity_gain_mhz             36.0          37.5          37.0
light-load copy, degrees             107.7         105.1         98.7
light-load copy, gain margin, dB     9.8           11.4          13.6
===================================  ============  ============  ============

The light-load copy is stab_hold with the DAC replaced by 0.1 pF (development deck, schematic).
stab_int gives 112.1, 101.1 and 89.7 degrees.

On the extracted core (``signoff sim signoff/brevflight.toml BENCH --corner CORNER``):

===================================  ==================  ===========
figure                               value               limit
===================================  ==================  ===========
shot10.hold_settle_lsb               0.10 / 1.51 / 2.88  at most 0.5
shot10.held_move_sampling_lsb        2.25 / 3.67 / 4.55
shot10.ramp_start_spread_lsb         0.11 / 0.07 / 0.03  at most 1
ripple.shift_lsb, ss and ff          5 / 4               at most 4
chain.sum_min_v, ss                  0.2936 V            at least 0.28
chain.fit_error_lsb, ss              2.40                at most 6
chain.slope_codes_per_ns, ss         24.70               23.8 to 32.2
noise.time_noise_ps, tt              38.57               40 (stretch)
power.power_mw, tt                   0.465               at most 1.0
droop.droop_mv, ff                   0.298               at most 0.7
history.history_lsb, tt              0                   at most 1
===================================  ==================  ===========

Three figures are given as ss / tt / ff.
``signoff run signoff/t2v_core.toml`` ends in SIGNOFF PASS.
The ripple row fails at ss_1p14V_0C (see the note on supply ripple with the PBIAS devices at 1 uA/um), and hold_settle reads the SAMPLE edge itself (see the note on the held voltage at the start of the SAMPLE edge).
