First shot of the linearity sweep
=================================

Every whole-circuit testbench ramps the supply and references from zero in the first 10 ns, releases RST_N at 250 ns and gives the first START at 300 ns.
The sweep converts each whole nanosecond from 2 to 30 ns in decks of up to eight shots 400 ns apart, so the first shot of each deck lands at 2, 10, 18 and 26 ns.

Failure
-------

The first shot after power-up read high at tt_1p20V_27C and ff_1p26V_70C, by more at the longer intervals, and low at ss_1p14V_0C.
The shots after it agreed with each other to the code.

- Six 20 ns shots at tt_1p20V_27C (a development deck with the sweep's timing, schematic) read 570 and then 569 five times.
- Four 26 ns shots at ff_1p26V_70C read 822 and then 819 three times. NBIAS stood 0.58 mV above its final level at the first START, and the integrator output ended 1.32 mV high.
- Six 28 ns shots at ss_1p14V_0C read 711 and then 712 five times.
- The sweep at ss_1p14V_0C (``python3 scripts/sweep.py --schematic --corners ss_1p14V_0C``, schematic) reads each deck's first shot about 0.9 LSB below the trend of the shots around it.

Cause
-----

The first shot ran before the sink gate had settled.
The fixture starts IREF and NBIAS at 0.43 V, the tt level, and the supply ramp then lifts NBIAS to 0.465 V at 10 ns at tt.
NBIAS and IREF settle together with a time constant of about 60 ns, set by the 1 pF of the bench on IREF, the 1 pF filter and the mirror gates against the gm of the bias diode.
Their levels differ over the corners (0.4289 V at tt, 0.4637 V at ss and 0.3956 V at ff), so the start is further off at ss and ff.

=========  ============================
time       NBIAS above final, tt (mV)
=========  ============================
150 ns     1.52
200 ns     0.67
250 ns     0.29
299 ns     0.28
=========  ============================

With NBIAS 0.28 mV high at START the integrator slope was 0.2% steep, and the integrator output after a 20 ns shot was 0.51 mV (1 LSB) above that of the later shots.
HELD after the DAC sampling was 0.48 mV above, so the sample-and-hold and the DAC passed the error on unchanged.

We also ruled out these suspects on the same runs:

- The integrator output at each START lies within 0.01 mV of its reset level on every shot, so C_int carries no charge from the shot before.
- HELD less the integrator output agrees within 0.03 mV between the first and later shots at tt, so the DAC's first sampling adds nothing, although samp_supply stands 27 mV higher before the first conversion than after it.
- PBIAS is within 0.3 mV of its final level at the first START.

A chip has microseconds of power-up before its first START, and the bias has settled long before.
The error belongs to the testbench, so we fixed it in the fixture and left the bias as it is.
The filter stays at 1 pF behind 20 kohm for its noise, as the note on bias start-up explains.

Fix
---

The fixture now contains a copy of the bias diode (the same 6 um by 6 um sg13_lv_nmos on its own 10 uA and 10 Mohm) with a unity-gain buffer and a 100 ohm switch onto IREF.
The switch holds IREF at the copy's level until 200 ns and then opens, so NBIAS settles through the 20 kohm filter alone with about 30 ns, at the level of the corner.
The initial conditions on IREF and NBIAS stay in place.

==================  ==========================  ===================================
corner              NBIAS at first START (mV)   codes with the fixed fixture
==================  ==========================  ===================================
tt_1p20V_27C        +0.02 (was +0.28)           five 20 ns shots read 569 each
ss_1p14V_0C         -0.01 (was -0.10)           a first 16 ns shot reads 414, as in the sweep
ff_1p26V_70C        +0.01 (was +0.58)           four 26 ns shots read 819 each
==================  ==========================  ===================================

Every figure here comes from development decks with the sweep's timing on the schematic, before the OTA was resized.

Note that a run with mismatch samples draws the copy and the bias diode apart, so IREF steps by their difference when the switch opens and settles over the 100 ns before the first START.
No sample run has been made with the new fixture.

Later change
------------

To save CPU time in the sign-off run, every whole-circuit testbench now opens the switch at 100 ns, releases RST_N at 150 ns and gives the first START at 200 ns.
The first shot of each sweep deck is then off again by 1 to 1.5 LSB (the linearity record), and shot10's ramp_start_spread_lsb reads 0.49 LSB at ss_1p14V_0C.

A profile of one ends_short run at tt_1p20V_27C (a copy of its deck with the time points written out, schematic blocks around the extracted core) then showed that the idle time is cheap.
Of 7016 time points in 530 ns, 536 fall between 20 and 200 ns, about 40 every 20 ns, while the conversion takes 350 to 490 every 20 ns.
The 100 ns saved therefore cost about 3% of a one-shot run and less than 1% of ripple.
Every measured testbench gives its first START at 300 ns again, with the switch still opening at 100 ns. ripple no longer runs a warm-up shot, and its clean reference is its first shot at 310 ns.
shot10's ramp_start_spread_lsb is back to 0.019 LSB at ss_1p14V_0C (`signoff sim signoff/brevflight.toml shot10 --corner ss_1p14V_0C`, extracted core).
