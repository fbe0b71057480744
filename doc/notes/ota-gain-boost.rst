Gain boost of the OTA
=====================

The OTA keeps its two-stage form: a PMOS input pair into an NMOS mirror, an NMOS common-source drive with a PMOS source on PBIAS, and Miller compensation through an rppd resistor.
The output device stays on VSS, which the ripple path needs (see the note on gain, saturation and settling of the OTA).
The gain now comes from a partial positive-feedback boost of the first-stage mirror, and the saturation margin from running every PMOS on PBIAS at 1 uA/um.

Design
------

=================  =========================  ======================================================
device             size                       role
=================  =========================  ======================================================
Mtail              40 um / 1 um, 8 fingers    40 uA at 1 uA/um
Minp, Minn         2 x 8 um / 0.5 um each     pair in ABBA order between two dummies, 1.25 uA/um
Mload1             6 um / 1 um                mirror diode, 20 uA
Mload2             6.2 um / 1 um              mirror output, Mload1 plus the W/L of Mboost
Mboost             0.5 um / 2.5 um            drain on the diode side, gate on x
Mdrive             36 um / 1 um, 12 fingers   120 uA at 3.3 uA/um
Msource            120 um / 1 um, 24 fingers  120 uA at 1 uA/um
Rzero              rppd 1 um x 8 um           2.1 kohm
Cmiller            cmim 24 um x 24 um         0.86 pF
=================  =========================  ======================================================

The bias block's PBIAS branch carries 20 uA into a 20 um PMOS diode (see the note on PBIAS start-up), so every PMOS on PBIAS saturates about 0.16 V from VDD.
The two amplifiers draw 320 uA in all.

Mboost takes a current from the diode side that follows x.
When x rises, the diode voltage falls and Mload2 sinks less, so the mirror output shows a negative conductance that cancels part of its own output conductance.
The cancellation is 50 to 80% over the corners and output levels (from the gain with and without Mboost), well short of the 100% at which the first stage would latch.
Mboost is long so that its ratio to the mirror does not depend on narrow-width effects.
Ten mismatch samples (``signoff sim signoff/brevflight.toml ota_op --corner ff_1p26V_70C --samples 10``) give a lowest gain of 60.4 to 60.9 dB, and with the 160 uA output stage of step 7 below, ten samples at ss_1p14V_0C gave at most 67.7 dB at the most boosted level against 67.3 dB without mismatch, so mismatch moves the cancellation very little.
The drive runs at the mirror's 3.3 uA/um, so x sits within a few mV of the diode and the ratio of Mboost to the mirror holds.
A wider drive (64 um, 2.5 uA/um) put x lower and took 3 to 5 dB off the gain at ff_1p26V_70C with the same Mboost.

Results
-------

ota_op, stab_int and stab_hold simulate schematics.
The light-load figures come from a copy of stab_hold with the DAC replaced by a 0.1 pF cmim, kept with the runs and not in the benches, and the gain margin is read at the first -180 degree crossing of the loop gain.

========================================  ============  ============  ============  =========
figure                                    tt_1p20V_27C  ss_1p14V_0C   ff_1p26V_70C  limit
========================================  ============  ============  ============  =========
ota_op.dc_gain_db                         61.4          60.9          60.6          >= 60
ota_op.sat_margin_mv                      129           65            103           >= 50
stab_int.phase_margin_deg                 94.2          103.1         82.8          >= 60
stab_hold.phase_margin_deg                68.0          72.4          62.1          >= 60
stab_hold.unity_gain_mhz                  38.3          36.1          38.5
light-load copy, phase margin (deg)       96.3          97.8          91.1
light-load copy, gain margin (dB)         14.6          13.2          16.9
========================================  ============  ============  ============  =========

The whole-circuit benches simulate the extracted t2v_core, each from ``signoff sim signoff/brevflight.toml BENCH --corner C``.

==================================  ============  ============  ============  =========
figure                              tt_1p20V_27C  ss_1p14V_0C   ff_1p26V_70C  limit
==================================  ============  ============  ============  =========
shot10.hold_settle_lsb              1.42          0.07          2.63          <= 0.5
shot10.held_move_sampling_lsb       3.06          2.27          3.45
shot10.ramp_start_spread_lsb        0.25          0.24          0.06          <= 1
shot10.code_10ns                    285           255           313
ripple.shift_lsb                                  4             4             <= 4
chain.sum_min_v                                   0.2994                      >= 0.28
chain.fit_error_lsb                               2.11                        <= 6
chain.slope_codes_per_ns                          24.41                       23.8 to 32.2
noise.time_noise_ps                 38.35                                     <= 40
power.power_mw                      0.474                                     <= 1.0
history.history_lsb                 0                                         <= 1
droop.droop_mv                                                  0.24          <= 0.7
==================================  ============  ============  ============  =========

``signoff run signoff/t2v_core.toml`` ends in SIGNOFF PASS (DRC, LVS, held_rate 15.98 mV/ns and the ota_pair_gate_swapped fault).

hold_settle missed its limit at tt and ff in these runs, because the logic's edge current dipped VDD at the first reading (the note on the supply kick at the end of the DAC's sampling).
The ripple row is met, but its edges 2 ns before the DAC stops sampling now read 4 LSB at both corners, one more than with the old amplifier at ff_1p26V_70C.

Track loop at the top of the range
----------------------------------

The sample-and-hold's track loop is slower than with the old amplifier (hold crossing 36 to 38 MHz against 48 to 52 MHz).
A copy of the chain deck at ss_1p14V_0C with the schematic core and TOP written out, run once with each amplifier, reads TOP against its idle level as follows (the note on sample-and-hold settling at the top of the range covers the mechanism).

==========  ==================  ==================  ==================
interval    amplifier           TOP, HOLD - 5 ns    TOP, HOLD - 1 ns
==========  ==================  ==================  ==================
20 ns       old                 -0.81 mV            -0.54 mV
20 ns       boosted             -0.10 mV            +0.13 mV
30 ns       old                 +1.32 mV            +2.53 mV
30 ns       boosted             +4.73 mV            +7.44 mV
==========  ==================  ==================  ==================

TOP therefore recovers more slowly after the 30 ns ramp, and the bow of the ss transfer curve at the top of the range is not reduced by this amplifier.
The extracted chain run at ss_1p14V_0C still fits within 2.1 LSB, with the 30 ns code 0.6 LSB below the line through the five shots.

Designs tried
-------------

Every figure in this section comes from the decks that ``signoff sim signoff/brevflight.toml BENCH --corner C`` writes for ota_op, stab_hold and stab_int, with the candidate amplifier and bias block in place of the core's and the candidate's devices in the ota_op device list (schematic).
Gains are the lowest over the five output levels, and "light load" is the copy of stab_hold with 0.1 pF in place of the DAC.

1. The old amplifier (30 uA tail, 120 uA second stage, 5.3 kohm and 0.6 pF) gave 50.2, 46.7 and 51.6 dB and saturation margins of 9, -34 and 47 mV at tt, ss and ff.
   Its light-load copy crosses unity at 142 MHz with a gain margin of 5.5 dB at ss_1p14V_0C.

2. An NMOS cascode on the output stage reached 59.6 to 61.6 dB but no saturation margin at 0.3 V (see the note on the cascode in the OTA's output stage).

3. The old topology with every PMOS on PBIAS at 1 uA/um (30 um tail, 120 um source) met the saturation row (81 mV at ss) with 53.1, 53.7 and 52.3 dB.
   A 240 um source at L = 2 um and a pair at L = 1 um added only 1 to 2 dB.

4. The boost with a narrow Mboost at L = 1 um (0.2, 0.3 and 0.4 um wide) gave 60.0, 57.5 and 61.3 dB at 0.2 um, and 63.6, 60.5 and 65.2 dB at 0.3 um, but up to 83 dB at ff_1p26V_70C (0.34 V held), which is 97% cancellation.
   At 0.4 um one level read 114 dB, so the stage had reached the latch point.
   The cancellation at 0.2 um was about 1.5 times as large at ff as at ss, which we put down to narrow-width effects in so narrow a device.

5. Mboost at 0.5 um / 2.5 um (same W/L as 0.2 um / 1 um) gave 61.7, 61.2 and 60.7 dB, and the cancellation over every corner and level then lay between 52 and 80%.
   With the old 5.3 kohm and 0.6 pF the light-load copy still showed a gain margin of 5 dB.

6. Compensation for both loads, each with the boost of step 5:

   ==============================================  ==================  ===================  ===================
   tail, drive, Rzero, Cmiller                     stab_hold PM (deg)  light-load GM (dB)   hold crossing (MHz)
   ==============================================  ==================  ===================  ===================
   30 uA, 120 uA, 1.3 kohm, 0.6 pF                 49.4 (ff)           18.4 (ss)            41
   30 uA, 160 uA, 1.6 kohm, 0.6 pF                 55.8 (ff)           16.5 (ss)            43
   30 uA, 240 uA, 1.1 kohm, 0.6 pF                 59.3 (ff)           19.2 (ss)            43
   30 uA, 120 uA, direct Miller, 0.6 pF            42.0 (ff)           13.3 (ss)            40
   40 uA, 160 uA, 2.1 kohm, 0.6 pF                 54.8 (ff)           12.7 (ss)            50
   40 uA, 160 uA, 1.9 kohm, 0.72 pF                60.0 (ff)           13.7 (ss)            44
   40 uA, 160 uA, 2.1 kohm, 0.86 pF                67.7 (ff)           12.4 (ss)            40
   ==============================================  ==================  ===================  ===================

   The last row was carried on, with Mboost at 0.5 um / 2.5 um and the drive at 48 um.

7. The design of the last row, with a 160 uA output stage (48 um drive, 160 um source) and the PBIAS branch at 20 uA, on the extracted core:

   ======================================  ============  ============  ============
   figure                                  tt_1p20V_27C  ss_1p14V_0C   ff_1p26V_70C
   ======================================  ============  ============  ============
   ota_op.dc_gain_db (schematic)           61.9          61.4          61.0
   shot10.hold_settle_lsb                  1.56          0.10          3.03
   shot10.ramp_start_spread_lsb            0.10          0.08          0.07
   ripple.shift_lsb                                      5             4
   chain.sum_min_v                                       0.3002
   noise.time_noise_ps                     38.4
   power.power_mw                          0.576
   history.history_lsb                     0
   droop.droop_mv                                                      0.28
   ======================================  ============  ============  ============

   The ripple row failed at ss_1p14V_0C, with the worst shifts at the edges 2 ns before the DAC stops sampling (4 and 5 LSB).
   An AC source on VDD in the stab_hold deck at ss_1p14V_0C gives a transfer from VDD to OUT of 0.114 at 594 MHz, against 0.060 with the old amplifier.
   With the source's drain junction removed from the netlist it falls to 0.095, and with an 80 uA stage (24 um drive, 80 um source) to 0.075, so the width of the PMOS source sets most of the difference.
   A PBIAS capacitor of 2 or 3 pF instead of 1 pF did not help (0.117 and 0.119).

8. The same design with a 120 uA output stage (36 um drive, 120 um source) lowers that transfer to 0.096 and keeps the gain and saturation rows.
   This is the design in the core.

With decoupling and the later HOLD
----------------------------------

The core then took this amplifier together with 77 pF of supply decoupling at the top level and HOLD one CLK cycle later.
``signoff sim signoff/brevflight.toml shot10 --corner C`` (extracted core, commit e491a66) reads:

==================================  ============  ============  ============  =========
figure                              tt_1p20V_27C  ss_1p14V_0C   ff_1p26V_70C  limit
==================================  ============  ============  ============  =========
shot10.hold_settle_lsb              0.35          0.545         0.14          <= 0.5
shot10.held_move_sampling_lsb       0.86          0.58          0.73
shot10.ramp_start_spread_lsb        0.79          0.59          0.84          <= 1
==================================  ============  ============  ============  =========

The kick is gone at tt and ff.
At ss_1p14V_0C HELD still falls by 0.3 mV in the last 10 ns of the DAC's sampling and by a further 0.28 mV in the 15 ns after it, which is the slower hold loop of this amplifier (crossing near 36 MHz at ss against about 50 MHz before).
The old amplifier with the same decoupling read 0.03 LSB there, so hold_settle at ss is the price of the gain, and it stays on the pending list.
The spread of the reset level now comes from the second START of shot10, which follows the no-STOP shot by 400 ns: with HOLD one cycle later the integrator has 20 ns less in reset after a saturated ramp.
