Linearity between the chain's intervals
=======================================

The chain converts five intervals (2, 5, 10, 20 and 30 ns) and the fit rows judge the line through them.
``make sweep`` converts every whole nanosecond from 2 to 30 ns at the three corners of the specification, so that a bow or a step between the chain's points is seen too.
It runs outside CI, in four decks of up to eight shots 400 ns apart (2 to 9, 10 to 17, 18 to 25 and 26 to 30 ns), through the extracted t2v_core with every other block from its schematic.

Results
-------

The figures come from ``make sweep`` (``python3 scripts/sweep.py``) at commit c24e6f6, whose circuits and benches are those of the CI run at f1d90e4.
Each cell gives the code and its distance in LSB from the line through all 29 points of its corner.

========  ============================  ===========================  ============================
interval  tt_1p20V_27C code / off line  ss_1p14V_0C code / off line  ff_1p26V_70C code / off line
========  ============================  ===========================  ============================
2 ns      67 / +0.29                    60 / +0.43                   75 / +1.12
3 ns      94 / -0.02                    85 / +0.69                   105 / +0.65
4 ns      121 / -0.32                   110 / +0.95                  136 / +1.17
5 ns      149 / +0.37                   135 / +1.21                  166 / +0.70
6 ns      176 / +0.06                   159 / +0.46                  196 / +0.23
7 ns      203 / -0.24                   184 / +0.72                  227 / +0.76
8 ns      230 / -0.55                   208 / -0.02                  257 / +0.29
9 ns      258 / +0.14                   232 / -0.77                  287 / -0.18
10 ns     285 / -0.16                   256 / -1.51                  318 / +0.35
11 ns     312 / -0.47                   281 / -1.25                  348 / -0.13
12 ns     340 / +0.23                   306 / -0.99                  378 / -0.60
13 ns     367 / -0.08                   331 / -0.74                  408 / -1.07
14 ns     394 / -0.39                   356 / -0.48                  439 / -0.54
15 ns     422 / +0.31                   381 / -0.22                  469 / -1.01
16 ns     449 / +0.00                   406 / +0.03                  499 / -1.48
17 ns     476 / -0.31                   430 / -0.71                  530 / -0.95
18 ns     505 / +1.39                   454 / -1.45                  561 / -0.43
19 ns     531 / +0.08                   479 / -1.19                  591 / -0.90
20 ns     558 / -0.23                   503 / -1.94                  621 / -1.37
21 ns     586 / +0.47                   529 / -0.68                  652 / -0.84
22 ns     613 / +0.16                   555 / +0.58                  682 / -1.31
23 ns     640 / -0.14                   581 / +1.83                  713 / -0.78
24 ns     667 / -0.45                   607 / +3.09                  744 / -0.25
25 ns     695 / +0.24                   632 / +3.35                  775 / +0.27
26 ns     723 / +0.94                   655 / +1.61                  807 / +1.80
27 ns     749 / -0.37                   680 / +1.86                  836 / +0.33
28 ns     776 / -0.68                   703 / +0.12                  867 / +0.86
29 ns     804 / +0.02                   726 / -1.62                  898 / +1.39
30 ns     831 / -0.29                   749 / -3.37                  929 / +1.92
========  ============================  ===========================  ============================

Largest distances, and the intervals more than 1.5 LSB off the line through all 29 points:

- tt_1p20V_27C: 1.39 LSB from the line through all 29 points, 1.50 LSB from the line through the chain's five; more than 1.5 LSB off at no interval.
- ss_1p14V_0C: 3.37 LSB from the line through all 29 points, 6.10 LSB from the line through the chain's five; more than 1.5 LSB off at 10, 20, 23, 24, 25, 26, 27, 29, 30 ns.
- ff_1p26V_70C: 1.92 LSB from the line through all 29 points, 2.04 LSB from the line through the chain's five; more than 1.5 LSB off at 26, 30 ns.

Causes
------

- **First shot of each deck.** The first shot after power-up reads off the trend by about 1 to 1.5 LSB (18 ns at tt, 10 and 18 ns at ss).
  The fixture holds IREF at its corner's level for the first 100 ns, and the benches now give the first START at 200 ns instead of 300 ns to save CPU time in the sign-off run.
  At 300 ns the first shot agreed with the later ones to the code (see the note on the first shot of the linearity sweep), at 200 ns the integrator output is still settling (shot10's ramp_start_spread_lsb is 0.49 LSB at ss_1p14V_0C).
  This is an error of the testbench, and a chip has microseconds of power-up, but it is not fixed.
- **Bow at ss.** At ss_1p14V_0C the codes lie up to 3.3 LSB above the line at 24 to 25 ns and 3.4 LSB below it at 30 ns.
  The sample-and-hold has not recovered from the ramp's disturbance when HOLD comes, and HOLD comes a fixed 70 ns after START, so the longest intervals leave it the least time (see the note on sample-and-hold settling at the top of the range).
  This is not fixed. HOLD one CLK period later, or a faster track loop at ss, would act on it.

- **Bow at ff.** At ff_1p26V_70C the codes curve upward, from 1.1 LSB above the line at 2 ns through 1.5 LSB below it at 16 ns to 1.9 LSB above it at 30 ns, and 26 ns is also a first shot (1.8 LSB).
  The cause of the curvature at ff was not looked into.

The chain's own rows still hold on these circuits (fit_error 1.79 LSB at worst against 6, fit_error_tt 0.24 against 3), because the chain's five points lie close to one line at every corner.
