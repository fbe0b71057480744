DAC state between conversions
=============================

Between conversions the DAC's top plate used to float with the bottom plates at VREFN, so it sat at a level set by the last code.
Each sampling then began by pushing the charge of that level into HELD through 2.2 pF, and whatever was left when the top switch opened depended on the previous shot.

SAMPLE now stays high between conversions and during reset, so the DAC tracks HELD with its top plate at VCM while idle.
The sample-and-hold is in track mode then, so HELD sits at VCM and every sampling starts from the same state.
SAMPLE rises again in the cycle after DONE, together with CLR and INT_RST falling.

The history bench converts a 20 ns interval after a 2 ns shot and again after a 30 ns shot.
At tt_1p20V_27C (``signoff sim signoff/brevflight.toml history``, schematic) both read 568 with the new logic and 567 with the old, so at tt the old kick had settled by the end of the sampling and the change moved every code by about 1 LSB.
The row history holds the two codes within 1 LSB at every corner, where the slower settling at ss and ff would show any kick that is left.

shot10 still reads 2 LSB between its external-STOP shot (290 at tt) and its discriminator shot (292), with the DAC tracking while idle.
The discriminator shot follows a shot with no STOP (code 1023) and the external-STOP shot follows the 292, so the history bench's 0 LSB places those 2 LSB in the STOP paths and not in the DAC's history.
