Sample-and-hold settling at the top of the range
================================================

The sample-and-hold tracks the integrator output with S1 and S2 closed, so C_hold charges through S2 into the OTA output while the ramp runs.
HOLD rises about 70.4 ns after START at every interval, and the DAC ends its sampling of HELD 40 ns later.
The time from the end of the ramp to HOLD is therefore 70.4 ns less the interval, and only 40 ns at 30 ns.

The sweep at ss_1p14V_0C (``python3 scripts/sweep.py --schematic --corners ss_1p14V_0C``, schematic) reads 24.9 codes/ns from 2 to 17 ns and 23.5 codes/ns from 26 to 30 ns.
Against the line through all 29 points the codes lie up to 3.3 LSB above it at 24 ns and 4.1 LSB below it at 30 ns.
The first shot of each deck also reads about 0.9 LSB low there, which the note on the first shot of the linearity sweep covers.

Cause
-----

We ran eight shots at ss_1p14V_0C with a 16 ns warm-up shot first (a development deck with the sweep's timing and the fixture's IREF start-up, schematic, before the OTA was resized) and read the integrator output, TOP of the sample-and-hold and HELD.

- The integrator output at HOLD lies within 0.43 mV (0.9 LSB) of the line through the shots up to 20 ns, so the integrator is not the cause.
- The OTA outputs keep their headroom. VDD less the integrator output stays above 427 mV during the window, and VDD less HELD stays above 401 mV during hold, both well above the 0.29 V saturation voltage of the PBIAS devices. SUM stays above 0.295 V and the sink drain above 0.19 V.
- TOP swings from 21 mV below to 28 mV above its idle level during the ramp (52 mV above at 30 ns) and has not returned when HOLD opens S2. The charge sampled on C_hold carries that error.
- HELD still moves in the last 10 ns of the DAC sampling, and more so for the larger hold steps.

=========  ======  ======================  ============================
interval   code    TOP at HOLD (mV)        HELD move, last 10 ns (mV)
=========  ======  ======================  ============================
14 ns      363     +0.21                   +0.08
16 ns      414     -0.02                   +0.06
18 ns      463     -0.23                   +0.03
22 ns      565     -0.67                   -0.09
24 ns      616     -0.40                   -0.17
26 ns      664     +0.36                   -0.27
28 ns      712     +1.41                   -0.40
30 ns      758     +2.58                   -0.58
=========  ======  ======================  ============================

The held value less the integrator output follows -0.8 times the TOP error within 0.9 mV, and the rest follows the unfinished hold settling.
The bow of the ss transfer curve is therefore the sample-and-hold loop, which recovers too slowly at ss from the ramp's disturbance in track and settles too slowly in hold.

Status
------

The OTA and the sample-and-hold were being resized while this was run, so we changed neither.
Any of the following would act on the cause, and each needs a check of the hold-settling and stability rows:

- a faster track loop at ss, or a wider S2 so that TOP moves less while C_hold charges,
- HOLD one CLK cycle later, which gives 20 ns more after the ramp at every interval,
- a faster hold response at ss, so that HELD has settled within 0.1 mV when the DAC sampling ends.
