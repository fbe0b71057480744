Comparator threshold on the DAC's top plate
===========================================

With the quieter comparator drawn, the model bench at tt_1p20V_27C read model_agreement as 3 LSB: the model gave 64, 146, 284, 558 and 834 for the five intervals and the chain 64, 146, 283, 556 and 831 (``signoff sim signoff/brevflight.toml model --corner tt_1p20V_27C``, extracted core and comparator).
The model's comparator offset then came from comp_block, which hangs INN on 2.2 pF behind one NMOS switch.

A copy of the chain deck that wrote out the top plate and the decisions showed the top plate within 0.13 to 0.18 mV of the model's at every decision, so the DAC, the sampling and the attenuation were right.
The decisions were not: the comparator's threshold (VCM - TOP where CMP changes) lay near 0.1 mV in the shots whose MSB was 0 and near 1.0 mV in the shots whose MSB was 1.

A diagnostic deck of sar_dac at a fixed code with the comparator clocked on its top plate, VCM stepping up through the decisions, read the threshold as 0.32, 0.44, 0.77 and 1.06 mV at codes 200, 300, 556 and 812 at tt_1p20V_27C.
The threshold rises in proportion to the share of the array on VREFP, about 1.2 mV from none to all.
The larger input pair and its kick devices draw their charge through the bottom-plate switches while the comparator decides, and the PMOS switches to VREFP and the NMOS switches to VREFN present different impedances to it.
For the converter this is a gain error of about 0.2%, well inside the slope's limits, and it is linear, so the fit rows do not see it.

The model now takes its comparator threshold as a line in the DAC level, offset + offset span x (DAC level - VREFN)/(VREFP - VREFN), from a new block bench, benches/comp_dac.sp.
It reads the threshold at codes 128 and 896 with the comparator clocked as in the converter, first on a coarse VCM ramp and then on fine ramps up and down through the crossing, and fails unless each ramp changes the decision exactly once.

The threshold also depends on the decisions before it.
At ff_1p26V_70C and code 896 a ramp up from below decided 0 at 1.40 mV, while a fine ramp that began at 1.42 mV decided 1 at once, and the first fine ramps, up only, lost the crossing at ss and ff.
The SAR's last decisions come from either side, so the bench takes the mean of the fine ramps up and down.
It read 0.214 and 1.018 mV at tt_1p20V_27C, -0.043 and 0.338 mV at ss_1p14V_0C, and 0.311 and 1.457 mV at ff_1p26V_70C.
With it the model bench read 64, 146, 283, 557 and 832 at tt against the chain's 64, 146, 283, 556 and 831, so model_agreement is 1 LSB (``signoff sim signoff/brevflight.toml model --corner tt_1p20V_27C``, extracted core and comparator).
comp_dac replaces comp_block in the model bench, and comp_block stays the comparator's own bench (signoff/comparator.toml and the crossing record).

Since the comparator takes its reference from the DAC's reference plate (the note on supply ripple in the last ns of the DAC's sampling), that input floats after sampling, so comp_dac moves both references together in place of VCM and reads the threshold as the reference plate less the top plate.
Its coarse ramp spans about 11 mV and its fine ramps 1.4 mV, because the threshold moved to -2 to -4 mV with every bit at VREFN.
