Linearity between the chain's intervals
=======================================

The chain converts five intervals (2, 5, 10, 20 and 30 ns) and the fit rows judge the line through them.
``make sweep`` converts every whole nanosecond from 2 to 30 ns at the three corners of the specification, so that a bow or a step between the chain's points is seen too.
It runs outside CI, in four decks of up to eight shots 400 ns apart (2 to 9, 10 to 17, 18 to 25 and 26 to 30 ns), through the extracted t2v_core with every other block from its schematic.
Every deck gives its first START at 300 ns, and HOLD rises 80 to 100 ns after START.

Results
-------

The figures come from ``python3 scripts/sweep.py --jobs 5 --corners ss_1p14V_0C ff_1p26V_70C`` on the circuits of commit 430cad6 (the gain-boosted OTA, the top-level decoupling and HOLD one cycle later).
The tt corner was not run on these circuits.
Each cell gives the code and its distance in LSB from the line through all 29 points of its corner.

========  ============================  ============================
interval  ss_1p14V_0C code / off line   ff_1p26V_70C code / off line
========  ============================  ============================
2 ns      59 / -1.01                    73 / -0.72
3 ns      83 / -1.60                    104 / -0.03
4 ns      108 / -1.19                   134 / -0.34
5 ns      133 / -0.78                   164 / -0.65
6 ns      158 / -0.37                   194 / -0.96
7 ns      183 / +0.04                   225 / -0.26
8 ns      208 / +0.45                   255 / -0.57
9 ns      233 / +0.86                   286 / +0.12
10 ns     257 / +0.27                   316 / -0.19
11 ns     282 / +0.67                   346 / -0.50
12 ns     306 / +0.08                   377 / +0.20
13 ns     331 / +0.49                   407 / -0.11
14 ns     355 / -0.10                   438 / +0.58
15 ns     380 / +0.31                   468 / +0.27
16 ns     405 / +0.72                   499 / +0.97
17 ns     430 / +1.13                   529 / +0.66
18 ns     455 / +1.54                   560 / +1.35
19 ns     479 / +0.95                   590 / +1.04
20 ns     504 / +1.36                   620 / +0.73
21 ns     528 / +0.77                   651 / +1.43
22 ns     553 / +1.18                   681 / +1.12
23 ns     577 / +0.59                   711 / +0.81
24 ns     601 / +0.00                   741 / +0.50
25 ns     625 / -0.59                   771 / +0.19
26 ns     649 / -1.18                   801 / -0.11
27 ns     673 / -1.77                   831 / -0.42
28 ns     698 / -1.36                   861 / -0.73
29 ns     723 / -0.95                   890 / -2.04
30 ns     748 / -0.54                   920 / -2.34
========  ============================  ============================

Largest distances, and the intervals more than 1.5 LSB off the line through all 29 points:

- ss_1p14V_0C: 1.77 LSB from the line through all 29 points, 2.07 LSB from the line through the chain's five; more than 1.5 LSB off at 18 and 27 ns.
- ff_1p26V_70C: 2.34 LSB from the line through all 29 points, 2.34 LSB from the line through the chain's five; more than 1.5 LSB off at 29 and 30 ns.

Causes
------

- **First shot of each deck.** With the first START at 300 ns the first shots (2, 10, 18 and 26 ns) lie within about 0.7 LSB of the trend of their neighbours, against 1 to 1.5 LSB with the first START at 200 ns (the note on the first shot of the linearity sweep).
- **Recovery before HOLD.** With the old OTA and HOLD 70 ns after START the codes bowed by up to 3.4 LSB at ss_1p14V_0C and 1.9 LSB at ff_1p26V_70C, because the sample-and-hold had not recovered from the ramp when HOLD came (the note on sample-and-hold settling at the top of the range).
  A diagnostic deck of eight intervals (extracted core, old OTA) showed that the held voltage less the integrator output carried the bow, while the integrator output itself lay within 0.4 LSB of its line.
  HOLD now rises one CLK cycle later, which brought that deck within 0.7 LSB of its line at ff_1p26V_70C and 1.2 LSB at ss_1p14V_0C.
- **Top of the range with the boosted OTA.** The gain-boosted OTA recovers more slowly after a long ramp (the note on the gain boost of the OTA), and the codes above 26 ns at ss_1p14V_0C and above 28 ns at ff_1p26V_70C fall up to 2.3 LSB below the line.
  This was not traced further and is not fixed.

The chain's own rows hold on these circuits (fit_error 1.61 LSB at worst against 6, fit_error_tt 0.79 against 3, in the CI run at commit e491a66).
