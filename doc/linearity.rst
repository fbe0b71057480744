Linearity between the chain's intervals
=======================================

The chain converts five intervals (2, 5, 10, 20 and 30 ns) and the fit rows judge the line through them.
``make sweep`` converts every whole nanosecond from 2 to 30 ns at the three corners of the specification, so that a bow or a step between the chain's points is seen too.
It runs outside CI, in four decks of up to eight shots 400 ns apart (2 to 9, 10 to 17, 18 to 25 and 26 to 30 ns), through the extracted t2v_core with every other block from its schematic.
Every deck gives its first START at 300 ns, 10 ns before a rising CLK edge, and HOLD rises about 90 ns after START.

Results
-------

The figures come from ``make sweep JOBS=8`` (``python3 scripts/sweep.py --jobs 8``) on commit 8c3da54, the circuits of the CI run there (bias and amplifiers on VDDA behind the supply filter, the comparator against the DAC's reference plate), extracted core and comparator.
The deck of 10 to 17 ns at ss_1p14V_0C stopped with a time step too small at 982.8 ns, in the SAR decisions of its second shot, so ``make sweep`` exited 1 (the note "Time step of the whole-chip benches").
Its eight codes below come from a copy of that deck with a maximum time step of 0.5 ns (``.tran 1n 3450n 0 0.5n``, run by ``signoff sim`` through a configuration that includes the project's), and the run folder rerun by ngspice directly with its own truncation factor of 1 read the same eight codes.
Every other deck is as ``make sweep`` wrote it.
Each cell gives the code and its distance in LSB from the line through all 29 points of its corner.

========  ============================  ============================  ============================
interval  tt_1p20V_27C code / off line  ss_1p14V_0C code / off line   ff_1p26V_70C code / off line
========  ============================  ============================  ============================
2 ns      70 / +0.63                    63 / +0.15                    77 / -0.18
3 ns      97 / +0.23                    88 / +0.38                    108 / +0.31
4 ns      124 / -0.18                   113 / +0.61                   138 / -0.20
5 ns      152 / +0.42                   137 / -0.16                   169 / +0.29
6 ns      179 / +0.01                   162 / +0.06                   199 / -0.23
7 ns      206 / -0.39                   187 / +0.29                   230 / +0.26
8 ns      234 / +0.20                   212 / +0.52                   260 / -0.25
9 ns      261 / -0.20                   236 / -0.25                   291 / +0.24
10 ns     289 / +0.40                   261 / -0.02                   321 / -0.27
11 ns     316 / -0.01                   286 / +0.20                   352 / +0.21
12 ns     343 / -0.41                   311 / +0.43                   382 / -0.30
13 ns     371 / +0.18                   335 / -0.34                   413 / +0.19
14 ns     398 / -0.22                   360 / -0.11                   443 / -0.32
15 ns     425 / -0.63                   385 / +0.12                   474 / +0.17
16 ns     453 / -0.03                   409 / -0.66                   504 / -0.34
17 ns     480 / -0.44                   434 / -0.43                   535 / +0.14
18 ns     508 / +0.16                   458 / -1.20                   566 / +0.63
19 ns     535 / -0.25                   483 / -0.97                   596 / +0.12
20 ns     562 / -0.65                   508 / -0.74                   626 / -0.39
21 ns     590 / -0.06                   533 / -0.51                   657 / +0.10
22 ns     617 / -0.46                   558 / -0.29                   687 / -0.42
23 ns     645 / +0.13                   583 / -0.06                   718 / +0.07
24 ns     672 / -0.27                   608 / +0.17                   748 / -0.44
25 ns     700 / +0.32                   633 / +0.40                   779 / +0.05
26 ns     728 / +0.92                   658 / +0.63                   810 / +0.54
27 ns     755 / +0.51                   683 / +0.85                   840 / +0.03
28 ns     782 / +0.11                   707 / +0.08                   871 / +0.51
29 ns     809 / -0.30                   732 / +0.31                   901 / +0.00
30 ns     837 / +0.30                   757 / +0.54                   931 / -0.51
========  ============================  ============================  ============================

- tt_1p20V_27C: 0.92 LSB from the line through all 29 points, 0.97 LSB from the line through the chain's five.
- ss_1p14V_0C: 1.20 LSB from the line through all 29 points, 1.18 LSB from the line through the chain's five.
- ff_1p26V_70C: 0.63 LSB from the line through all 29 points, 1.02 LSB from the line through the chain's five.

No interval lies more than 1.5 LSB off its line at any corner.
The largest distance, -1.20 LSB at 18 ns at ss_1p14V_0C, is the first shot of its deck, which reads low at the slow corner (the note "First shot of the linearity sweep"), and the slow corner's codes lie below the line from 16 to 22 ns as in the run below.

With the reference on VCM and the amplifiers on VDD
---------------------------------------------------

The figures come from ``python3 scripts/sweep.py --jobs 4`` from a docs-only commit after 2dbf67c, so on the circuits of the CI run at 2dbf67c (S2 at 4 um with its dummy, Rzero at 4.2 kohm and the ramp bound).
Each cell gives the code and its distance in LSB from the line through all 29 points of its corner.

========  ============================  ============================  ============================
interval  tt_1p20V_27C code / off line  ss_1p14V_0C code / off line   ff_1p26V_70C code / off line
========  ============================  ============================  ============================
2 ns      63 / +0.44                    57 / +0.45                    69 / +0.12
3 ns      90 / -0.01                    82 / +0.66                    100 / +0.53
4 ns      118 / +0.54                   106 / -0.13                   130 / -0.07
5 ns      145 / +0.09                   131 / +0.08                   161 / +0.34
6 ns      172 / -0.36                   156 / +0.29                   191 / -0.26
7 ns      200 / +0.19                   181 / +0.50                   222 / +0.15
8 ns      227 / -0.26                   205 / -0.30                   252 / -0.45
9 ns      255 / +0.29                   230 / -0.09                   283 / -0.04
10 ns     282 / -0.16                   255 / +0.12                   314 / +0.36
11 ns     310 / +0.39                   280 / +0.33                   344 / -0.23
12 ns     337 / -0.06                   304 / -0.46                   375 / +0.17
13 ns     364 / -0.51                   329 / -0.25                   405 / -0.42
14 ns     392 / +0.04                   354 / -0.04                   436 / -0.02
15 ns     419 / -0.41                   379 / +0.17                   466 / -0.61
16 ns     447 / +0.14                   403 / -0.62                   497 / -0.21
17 ns     474 / -0.31                   428 / -0.41                   528 / +0.20
18 ns     502 / +0.24                   453 / -0.20                   559 / +0.60
19 ns     529 / -0.21                   477 / -0.99                   589 / +0.01
20 ns     556 / -0.66                   502 / -0.78                   619 / -0.59
21 ns     584 / -0.11                   527 / -0.57                   650 / -0.18
22 ns     611 / -0.56                   552 / -0.36                   681 / +0.22
23 ns     639 / -0.01                   577 / -0.16                   711 / -0.37
24 ns     666 / -0.46                   602 / +0.05                   742 / +0.03
25 ns     694 / +0.09                   627 / +0.26                   772 / -0.56
26 ns     722 / +0.64                   652 / +0.47                   804 / +0.84
27 ns     749 / +0.19                   677 / +0.68                   834 / +0.25
28 ns     776 / -0.27                   702 / +0.89                   864 / -0.35
29 ns     804 / +0.28                   726 / +0.10                   895 / +0.06
30 ns     832 / +0.83                   751 / +0.31                   926 / +0.46
========  ============================  ============================  ============================

- tt_1p20V_27C: 0.83 LSB from the line through all 29 points, 0.82 LSB from the line through the chain's five.
- ss_1p14V_0C: 0.99 LSB from the line through all 29 points, 1.03 LSB from the line through the chain's five.
- ff_1p26V_70C: 0.84 LSB from the line through all 29 points, 0.75 LSB from the line through the chain's five.

No interval lies more than 1.5 LSB off its line at any corner, and the bow of the fast corner is gone.
The wider S2 settled the track loop before HOLD, which was about half of the bow below.
The rest of it was not traced separately, and the ramp bound's shift of the 30 ns code (the note "Code shift with the ramp bound strip") falls in the same range.

Before the wider S2, Rzero and the ramp bound
---------------------------------------------

The figures come from ``python3 scripts/sweep.py --jobs 4`` on commit 63e55d3 (INT_RST and CLR after the DAC's sampling, ngspice's truncation factor at 5).
Each deck took 250 to 490 s of one core.
Each cell gives the code and its distance in LSB from the line through all 29 points of its corner.

========  ============================  ============================  ============================
interval  tt_1p20V_27C code / off line  ss_1p14V_0C code / off line   ff_1p26V_70C code / off line
========  ============================  ============================  ============================
2 ns      66 / -0.08                    59 / -0.88                    74 / -0.54
3 ns      93 / -0.30                    83 / -1.42                    104 / -0.82
4 ns      121 / +0.48                   108 / -0.95                   134 / -1.11
5 ns      148 / +0.26                   133 / -0.49                   164 / -1.39
6 ns      175 / +0.03                   158 / -0.02                   195 / -0.67
7 ns      202 / -0.19                   182 / -0.56                   225 / -0.96
8 ns      230 / +0.59                   207 / -0.10                   256 / -0.24
9 ns      257 / +0.37                   232 / +0.37                   286 / -0.53
10 ns     284 / +0.15                   257 / +0.83                   317 / +0.19
11 ns     311 / -0.07                   281 / +0.30                   347 / -0.10
12 ns     338 / -0.29                   306 / +0.76                   378 / +0.62
13 ns     365 / -0.51                   330 / +0.23                   408 / +0.34
14 ns     392 / -0.73                   355 / +0.69                   439 / +1.05
15 ns     420 / +0.05                   379 / +0.16                   469 / +0.77
16 ns     447 / -0.17                   404 / +0.62                   500 / +1.48
17 ns     474 / -0.39                   429 / +1.09                   530 / +1.20
18 ns     502 / +0.39                   453 / +0.55                   561 / +1.91
19 ns     529 / +0.17                   478 / +1.01                   591 / +1.63
20 ns     556 / -0.06                   502 / +0.48                   621 / +1.35
21 ns     583 / -0.28                   527 / +0.94                   651 / +1.06
22 ns     610 / -0.50                   551 / +0.41                   681 / +0.78
23 ns     638 / +0.28                   576 / +0.87                   712 / +1.49
24 ns     665 / +0.06                   600 / +0.34                   741 / +0.21
25 ns     692 / -0.16                   624 / -0.20                   771 / -0.08
26 ns     720 / +0.62                   648 / -0.73                   801 / -0.36
27 ns     747 / +0.40                   672 / -1.27                   831 / -0.64
28 ns     774 / +0.18                   697 / -0.80                   860 / -1.93
29 ns     801 / -0.04                   721 / -1.34                   890 / -2.21
30 ns     828 / -0.26                   746 / -0.88                   920 / -2.50
========  ============================  ============================  ============================

Largest distances, and the intervals more than 1.5 LSB off the line through all 29 points:

- tt_1p20V_27C: 0.73 LSB from the line through all 29 points, 0.77 LSB from the line through the chain's five; no interval more than 1.5 LSB off.
- ss_1p14V_0C: 1.42 LSB from the line through all 29 points, 1.27 LSB from the line through the chain's five; no interval more than 1.5 LSB off.
- ff_1p26V_70C: 2.50 LSB from the line through all 29 points, 2.63 LSB from the line through the chain's five; more than 1.5 LSB off at 18, 19, 28, 29 and 30 ns.

The fast corner bows: the codes from 14 to 23 ns lie up to 1.9 LSB above the line and those above 27 ns up to 2.5 LSB below it.

Causes
------

A diagnostic deck converted 2, 6, 10, 14, 18, 22, 26 and 30 ns in one transient at ff_1p26V_70C and tt_1p20V_27C, and read the integrator's output 1 ns before HOLD, TOP at that moment and before START, and HELD where SAMPLE falls (a copy of the sweep's run folder with those probes, commit 75058c1, truncation factor 7).
Distances from each quantity's own line through the eight points, in LSB of 0.5 mV:

==============================  ==============================================
quantity at ff_1p26V_70C        2, 6, 10, 14, 18, 22, 26 and 30 ns
==============================  ==============================================
code                            -1.42 -0.51 +0.39 +1.30 +1.20 +1.11 +0.01 -2.08
integrator output before HOLD   +0.56 +0.03 -0.33 -0.44 -0.27 -0.03 +0.14 +0.33
HELD when SAMPLE falls          -0.86 -0.80 -0.10 +0.83 +1.63 +1.50 +0.11 -2.31
==============================  ==============================================

- **The integrator is straight.** Its output before HOLD lies within 0.56 LSB of its line at ff and within 0.38 LSB at tt, so the bow is not in the gating, the sink or the integrator.
- **The track loop has not settled at HOLD.** TOP, the hold amplifier's input in track mode, sat up to 0.93 mV from its mean 1 ns before HOLD, highest after the 30 ns ramp, and its level before START moved by 1.6 mV from the first shot of the deck to the last. What TOP holds when S2 opens is carried into HELD, which is DR-22 and DR-23 of the design review.
  The same deck with S2 widened to 4 um (schematic and layout, the note "Wider S2 and the core's held rate") kept TOP within 0.12 mV at every shot and halved the bow of HELD, to between -1.32 and +0.93 LSB, with the code at 30 ns still 1.83 LSB below its line.
- **The rest is in the sample-and-hold's transfer at the top of the range.** With TOP settled, HELD less the integrator output still bends by about 1.5 LSB above 26 ns at ff. The hold amplifier's gain falls at high output levels at ff (60.6 dB is its lowest over the ramp and held ranges, the OTA operating-point bench), which is the likely cause. This was not traced further.
- **First shot of each deck.** The first shots (2, 10, 18 and 26 ns) lie within about 0.7 LSB of the trend of their neighbours.

The wider S2 is now in the design, and the sweep above shows the bow gone.
The chain's own rows hold at every corner (fit_error and fit_error_tt in the README's table).
