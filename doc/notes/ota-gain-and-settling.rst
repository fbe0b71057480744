Gain, saturation and settling of the OTA
========================================

The OTA is now a folded-mirror first stage with a PMOS second stage.
The PMOS input pair (40 uA tail) works into two NMOS diodes.
The INP side is mirrored through a cascoded NMOS mirror into a PMOS mirror, which pushes into the first-stage output (mid).
The INN side pulls on mid through a second cascoded NMOS mirror.
Mid sits one PMOS Vsg below VDD, where both of its devices have room to stay saturated, and it drives a PMOS common-source stage with a 120 uA NMOS sink.
The cascode gate (cbias) and the sink gate (sbias) are made inside the amplifier from two 5 uA PMOS copies of PBIAS.
Miller compensation stays between mid and OUT (3.7 kohm rppd and 0.86 pF cmim).
The amplifier draws 210 uA against 150 uA before.

Every PMOS on PBIAS now runs at 1 uA/um, because the PBIAS diode in the bias block was widened from 2 to 10 um.

Results
-------

All figures come from `signoff sim signoff/brevflight.toml BENCH --corner CORNER`.
ota_op, stab_int and stab_hold simulate schematics. shot10 simulates the extracted t2v_core.

===================================  ============  ============  ============  =========
Figure                               tt_1p20V_27C  ss_1p14V_0C   ff_1p26V_70C  Limit
===================================  ============  ============  ============  =========
ota_op.dc_gain_db                    67.8          66.9          66.3          >= 60
ota_op.sat_margin_mv                 125           65            104           >= 50
stab_int.phase_margin_deg            98.9          107.9         87.6          >= 60
stab_hold.phase_margin_deg           72.0          77.5          65.4          >= 60
stab_hold.unity_gain_mhz             41.1          38.6          41.3
shot10.hold_settle_lsb (extracted)   0.78          2.07          0.59          <= 0.5
===================================  ============  ============  ============  =========

`signoff run signoff/t2v_core.toml` ends in SIGNOFF PASS with the new layout (DRC, LVS, held_rate and the ota_pair_gate_swapped fault).

Saturation
----------

Every PMOS gated by PBIAS ran at the 5 uA/um of the bias diode, with a saturation voltage of 0.28 to 0.31 V, so the tail and the output source left saturation at ss_1p14V_0C (-34 mV).
At 1 uA/um the saturation voltage falls to about 0.16 V.
Widening the bias diode does this for every PMOS on PBIAS without a local gate.
The smallest margin is now the tail at ss_1p14V_0C (65 mV), followed by the PMOS drive with the output at 0.9 V (75 mV).

Gain
----

With the wide bias diode and the old two-stage topology (NMOS mirror load, NMOS drive), the lowest gain was 55.7 dB at ff_1p26V_70C with the integrator output at 0.3 V.
The NMOS devices set it.
DC sweeps of single devices at 0.3 to 0.45 V across them give an intrinsic gain of 24 to 45 for every length from 1 to 8 um and every density from 0.2 to 2.5 uA/um, while a PMOS at 0.2 uA/um and L = 1 um reaches 125 to 200.
In the old topology the NMOS load took 80% of the first-stage output conductance, and the NMOS drive took 90% of the output conductance with the output at 0.3 V.

An NMOS cascode on the mirror load does not fit, because its drain is the gate of the NMOS drive, which sits at 0.29 V at ff_1p26V_70C.
Folding the pair into diodes moves the high-impedance node up to mid, where the NMOS side can be cascoded and the PMOS side is a single long device.
The second stage then has the PMOS as its gain device, and its NMOS sink at L = 2 um keeps 104 mV margin with the output at 0.3 V.

We also tried a cross-coupled NMOS on the old first stage (drain on the diode side, gate on the output) to cancel part of the output conductance.
It gave 64 to 90 dB, with nearly full cancellation at ss_1p14V_0C, so the stage was close to latching. We did not keep it.

With only the INN-side mirror cascoded, the INP-side mirror ran with 0.4 V more across it than its diode.
This gave a systematic input offset of 13 mV, and ota_op found the output 13 mV from every level it asked for.
Cascoding both mirrors from the same cbias brings the offset under 0.6 mV.

Compensation and light load
---------------------------

The ringing after the DAC releases HELD came from the 5.3 kohm nulling resistor.
To check the light load, we used a copy of stab_hold with the DAC replaced by 0.1 pF.
With the old OTA that copy prints a loop gain within 0.6 dB of 0 dB from 100 to 200 MHz at ss_1p14V_0C and a gain margin of 5.6 dB.

The PMOS drive runs at 1.25 uA/um, so the output pole with the 2.5 pF hold load sits higher than before.
The nulling resistor could then come down to 3.7 kohm.
The Miller capacitor went up to 0.86 pF and the tail to 40 uA, so both loops still cross near 40 MHz.

The light-load copy now prints a phase margin of 92 to 101 degrees and a gain margin of 8.7 dB (ss_1p14V_0C) to 10.9 dB (ff_1p26V_70C).
With the DAC sampling, stab_hold prints at least 65 degrees.

Hold settling
-------------

hold_settle still fails.
A schematic shot10 at ss_1p14V_0C with HELD written out shows no ringing.
HELD settles to within 0.02 mV about 35 ns after HOLD and stays there until SAMPLE falls.
The row reads HELD at the half-way crossing of SAMPLE.
At that instant the DAC's release kick has already begun, so the reading is 0.8 mV above the settled level.
15 ns later HELD is back within 0.3 LSB of its value before the edge.

A block transient of sample_hold driving sar_dac (bits static, ideal SAMPLE edge of 0.3 ns) reads 0.01 to 0.02 LSB with the new OTA, against 0.12 (tt_1p20V_27C) and 0.65 LSB (ss_1p14V_0C) with the old one.
This transient does not reproduce the kick that the whole circuit sees.

The remaining error is set by how fast the DAC's switching edge couples into HELD, not by the loop.
The next step is to find which DAC node moves first at the end of sampling, in the whole circuit.

Noise and power
---------------

At tt_1p20V_27C, noise.time_noise_ps rises from 39.7 ps to 42.7 ps, against a limit of 40.
The hold amplifier in hold (15.2 to 18.8 ps) and the integrator (9.7 to 12.4 ps) take the increase.
The two NMOS mirrors and the PMOS mirror add their own current noise at about the transconductance of the pair.

A lower transconductance in the NMOS mirrors (4 um wide, 2 um long) keeps 67 dB of gain, but it leaves stab_hold at 60.2 degrees at ff_1p26V_70C. We did not keep it.

power.power_mw at tt_1p20V_27C is 0.62 mW, up from 0.42 mW, against a limit of 1.0.
droop (0.43 mV at ff_1p26V_70C) and history (0 LSB at tt_1p20V_27C) are still met.

Outcome
-------

The folded-mirror OTA was not kept, and the two-stage OTA with the NMOS mirror load, the NMOS drive and PBIAS devices at 5 uA/um is back in the core.
The whole circuit with the new OTA failed three rows that the old one meets, all on the extracted core.

====================================================  ===========================  ===========
run                                                   figure                       limit
====================================================  ===========================  ===========
``signoff sim ... ripple --corner ff_1p26V_70C``      ripple_shift 20 LSB          at most 4
``signoff sim ... ripple --corner ss_1p14V_0C``       ripple_shift 19 LSB          at most 4
``signoff sim ... chain --corner ss_1p14V_0C``        sum_headroom 0.2798 V        at least 0.28
``signoff sim ... shot10 --corner ff_1p26V_70C``      hold_settle 2.23 LSB         at most 0.5
``signoff sim ... noise --corner tt_1p20V_27C``       time_noise 42.7 ps           40 (stretch)
====================================================  ===========================  ===========

The ripple shift came almost entirely from the edges placed 2 ns before the DAC's sampling ends (19 and 20 LSB for either polarity), where the old OTA gives 3.
The PMOS drive has its source on VDD, so a supply edge reaches HELD directly, and the slow tail after the hold step (the note on the slow tail of the held voltage) leaves the loop no time to pull it back before the DAC samples.
A design that keeps the gain must therefore keep an NMOS output device, or feed the PMOS drive through a supply filter, and settle fast enough in hold.
The rows ota_gain and ota_saturation stay on the pending list with the figures of the old OTA.
