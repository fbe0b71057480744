Comparator kickback onto the top plate
======================================

The first comparator had no kickback compensation. A probe run at tt_1p20V_27C, with INN on 2.2 pF and 100 kohm, showed INN rising by 2.9 mV at the moment of decision and by 5.4 mV by the end of evaluation.
The rising tail forms the inversion channel of the input pair, and that channel charge is drawn from the gate.
INP sits on the low-impedance VCM, so the whole kick appears as a differential error of about 6 LSB.
We added a PMOS on each input whose source and drain sit on clk_n, so its channel vanishes as the tail rises and gives back most of that charge.
Its width was set by comp_block to 0.3 of the input device (2.4 um at L 0.5 um). The remaining systematic offset read by comp_block is +0.41 mV at tt, +0.97 mV at ss and -0.18 mV at ff.
The kick after the decision is still about 8 mV, but it returns exactly when the comparator resets.
