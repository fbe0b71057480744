Crossing corners
================

The sign-off run holds every row at the three corners of the specification.
We also run each block's shortest bench where process, supply and temperature pull the other way, and where the passives sit at the opposite end from the transistors (the last two rows).
These corners live in signoff/extended/crossings.toml, which CI's loop over signoff/ does not pick up.

=================  =======  ======  =====  =====================
corner             process  supply  temp   passives and bipolars
=================  =======  ======  =====  =====================
ss_1p14V_70C       ss       1.14 V  70 C   wcs
ff_1p14V_70C       ff       1.14 V  70 C   bcs
ff_1p26V_0C        ff       1.26 V  0 C    bcs
ss_1p14V_0C_bcs    ss       1.14 V  0 C    bcs
ff_1p26V_70C_wcs   ff       1.26 V  70 C   wcs
=================  =======  ======  =====  =====================

Results
-------

The figures come from ``make crossings JOBS=2`` on commit 63e55d3: the gain-boosted OTA, 77 pF of decoupling, HOLD 80 to 100 ns after START, INT_RST and CLR one cycle after the DAC's sampling, and ngspice's truncation factor at 5.
shot10, history and droop simulate the extracted t2v_core, the other benches schematics only.
dac_block runs its ten mismatch seeds and gives mean plus 3 sigma of the largest step error at the major carries.

==========  =====================  ===================  ===================  ==================  ===================  ===================
bench       figure                 ss_1p14V_70C         ff_1p14V_70C         ff_1p26V_0C         ss_1p14V_0C_bcs      ff_1p26V_70C_wcs
==========  =====================  ===================  ===================  ==================  ===================  ===================
stab_int    phase_margin_deg       97.953               85.894               88.215              95.966               89.068
stab_hold   phase_margin_deg       68.759               62.169               65.984              64.812               69.048
droop       droop_mv               0.1324               0.4243               0.2784              0.2308               0.3388
ota_op      dc_gain_db             57.72                57.396               63.467              60.878               60.563
ota_op      sat_margin_mv          51.991               54.276               149.08              65.166               102.84
comp_block  offset_mv              0.6946               0.23135              0.0288              0.96765              -0.1791
comp_block  delay_fall             4.263e-09            3.1682e-09           2.4318e-09          3.9847e-09           2.7441e-09
dac_block   dnl_carry_lsb          0.3477517 (3 sigma)  0.3476319 (3 sigma)  0.347413 (3 sigma)  0.3476643 (3 sigma)  0.3473245 (3 sigma)
history     history_lsb            0                    0                    0                   0                    0
shot10      code_10ns              259                  316                  317                 310                  262
shot10      ext_delta_lsb          2                    2                    2                   3                    1
shot10      hold_settle_lsb        0.3334               0.3882               0.1954              0.2358               0.2628
shot10      ramp_start_spread_lsb  1.3724               1.3104               0.3326              0.2254               0.7908
==========  =====================  ===================  ===================  ==================  ===================  ===================

Reading
-------

- Both loops keep at least 62 degrees of phase margin, droop stays under 0.43 mV and history at 0 LSB at every crossing corner.
- The comparator's offset stays within 1 mV and its delay under 4.3 ns. The DAC's step error at the major carries stays at 0.35 LSB.
- hold_settle stays under 0.39 LSB everywhere, and the codes of a 10 ns interval span 259 to 317 with the external STOP within 3 LSB of the discriminator.
- **ota_gain misses at both low-supply hot corners**: 57.7 dB at ss_1p14V_70C and 57.4 dB at ff_1p14V_70C against 60 dB. The output PMOS keeps only about 0.24 V of Vsd at a 0.9 V output there (DR-27 of the design review). It is not mended yet.
- **reset_level misses at both low-supply hot corners**: 1.37 LSB at ss_1p14V_70C and 1.31 LSB at ff_1p14V_70C against 1 LSB. The integrator starts the shot that follows the no-STOP shot about 0.7 mV below the other two.
  The same deck at ss_1p14V_70C with the logic of commit af6a05c (INT_RST and CLR one cycle after HOLD), rerun with ngspice directly with the truncation factor at 3 to 6, read 0.31 LSB, so the miss comes with the later reset: after a shot without STOP the integrator now integrates 40 ns longer into its rail, and its reset has 40 ns less before the next START, which the benches give 400 ns after the last.
  That reset order is what keeps hold_settle inside its row (the note "Integrator reset inside the DAC's sampling"). A bound on the ramp of a shot without STOP, which DR-24 of the design review asks for, is the repair in view. It is not mended yet.

After the track loop and the ramp bound
---------------------------------------

The wider S2 with its dummy, the longer Rzero and the ramp bound came after the table above.
We ran the benches that they touch again at the crossing corners where the table had its misses or least margin.
stab_track, stab_hold and ota_op ran on commit 0da3e45 (``signoff sim signoff/extended/crossings.toml stab_track stab_hold ota_op``, schematics, whose circuits did not change after it), and shot10 and phase on commit 2dbf67c (extracted core).

==========  ===========================  ============  ============  ===========
bench       figure                       ss_1p14V_70C  ff_1p14V_70C  ff_1p26V_0C
==========  ===========================  ============  ============  ===========
stab_track  phase_margin_deg             74.40         65.81         70.09
stab_hold   phase_margin_deg             83.22         74.57         78.10
ota_op      dc_gain_db                   57.72         57.40         63.47
shot10      ramp_start_spread_lsb        0.0148        0.0082        not run
shot10      hold_settle_lsb              0.3756        0.0226        not run
shot10      top_min_v                    -0.0126       -0.0074       not run
shot10      held_headroom_v              0.1495        0.1461        not run
phase       phase_shift_lsb              0             0             not run
phase       phase_held_shift_lsb         0.258         0.642         not run
phase       late_stop_top_min_v          -0.0125       -0.0073       not run
phase       late_stop_held_headroom_v    0.1496        0.1463        not run
==========  ===========================  ============  ============  ===========

- reset_level is met again at both low-supply hot corners, 0.015 and 0.008 LSB. The ramp bound stops the shot without STOP near 1 V instead of the rail, so the integrator's reset recovers well before the next START.
- ota_gain still misses at both low-supply hot corners (DR-27). Sizings of the output stage that mend it slow PBIAS at power-up and fail held_rate on the drawn core (the notes "Output source at the top of the ramp at low supply" and "PBIAS start-up with a long output source").
- The other two crossing corners and the rest of the table were not run again.

No block stopped working at a crossing corner.
The misses above are listed here and in the design review's open findings. They are not rows of the sign-off run, whose corners are the specification's three.

After the supply filter and the reference plate
-----------------------------------------------

The bias and both amplifiers then moved onto VDDA behind the supply filter, and the comparator onto the DAC's reference plate (the note on supply ripple in the last ns of the DAC's sampling).
The figures come from ``make crossings JOBS=5`` on commit 8c3da54, with shot10, history and droop on the extracted t2v_core and comparator and the other benches on schematics (comp_block on the extracted comparator).

==========  =====================  ===================  ===================  ==================  ===================  ===================
bench       figure                 ss_1p14V_70C         ff_1p14V_70C         ff_1p26V_0C         ss_1p14V_0C_bcs      ff_1p26V_70C_wcs
==========  =====================  ===================  ===================  ==================  ===================  ===================
stab_int    phase_margin_deg       118.007              99.320               105.691             116.888              108.845
stab_hold   phase_margin_deg       83.186               74.564               78.095              77.611               82.300
droop       droop_mv               0.0659               0.3729               0.2373              0.1724               0.2404
ota_op      dc_gain_db             57.255               57.000               63.375              60.628               60.440
ota_op      sat_margin_mv          43.993               47.215               149.141             59.538               102.694
comp_block  offset_mv              -0.490               -0.345               0.450               -0.060               -0.610
comp_block  delay_fall             3.028e-09            1.862e-09            1.472e-09           3.094e-09            1.505e-09
dac_block   dnl_carry_lsb          0.3776 (3 sigma)     0.3778 (3 sigma)     0.3775 (3 sigma)    0.3780 (3 sigma)     0.3774 (3 sigma)
history     history_lsb            0                    0                    0                   0                    0
shot10      code_10ns              261                  319                  320                 314                  267
shot10      ext_delta_lsb          1                    0                    1                   2                    1
shot10      hold_settle_lsb        0.2700               0.0882               0.1462              0.1486              0.4694
shot10      ramp_start_spread_lsb  0.0150               0.0080               0.0080              0.0034              0.0268
shot10      held_headroom_v        0.1498               0.1463               0.2598              0.1047              0.2870
==========  =====================  ===================  ===================  ==================  ===================  ===================

- **ota_saturation now misses at both low-supply hot corners**: 44.0 mV at ss_1p14V_70C and 47.2 mV at ff_1p14V_70C against 50 mV, where the table above read 52.0 and 54.3 mV. The tail loses the filter's drop, about 5 mV, and more with the rppd at wcs. ota_gain still misses there too, now 57.3 and 57.0 dB (DR-27). Neither is mended.
- hold_settle reads 0.469 LSB at ff_1p26V_70C_wcs against 0.5, and HELD keeps 0.105 V below VDD in the shot without STOP at ss_1p14V_0C_bcs against 0.1 V. Both are met with little margin.
- Every other figure stays inside its row. stab_track was not run at the crossings.
