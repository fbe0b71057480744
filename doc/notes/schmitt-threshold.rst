Schmitt trigger threshold
=========================

The first sizing of the discriminator (both NMOS of the input stack 0.6 um) switched at 0.77 V on a rising input at tt_1p20V_27C, measured by a slow DC-like ramp.
The front-end pulse tops out at 0.95 V, so a rising STOP from the front end crossed the threshold late in its edge, while a full-swing START crossed it early.
The lower NMOS is now 3 um and the upper one 1.2 um, which puts the rising threshold at 0.63 V (tt), 0.65 V (ss_1p14V_0C) and 0.62 V (ff_1p26V_70C), at the middle of the 0.3 to 0.95 V pulse.
The falling threshold is 0.41 to 0.52 V, still above the front end's 0.3 V low level.
