Sampling offset on the real HELD
================================

The model took its sampling offset from dac_block, which drives the DAC's input from an ideal source through 50 ohm.
In the chain the bottom plates hang on the hold amplifier's output, so the top switch's charge could split differently, and the chain converted with about 1 LSB more offset than the block benches gave the model (DR-31 in the design review).

The model's core bench now reads the top plate 19 ns after SAMPLE falls, with every bit at 0, and takes away the ideal share of HELD, attenuation x (VREFN - HELD), with dac_block's attenuation.
In mV, from ``signoff sim signoff/brevflight.toml model --corner C`` on the extracted core:

==============  ==========  ===========  ===========  =========
corner          core, 2 ns  core, 16 ns  core, 30 ns  dac_block
==============  ==========  ===========  ===========  =========
tt_1p20V_27C    -0.067      -0.060       +0.037       -0.043
ss_1p14V_0C     -0.118      -0.108       -0.080       -0.086
ff_1p26V_70C    +0.091      +0.094       +1.921       +0.058
==============  ==========  ===========  ===========  =========

On the real HELD the offset lies within 0.035 mV (0.07 LSB) of dac_block's, so the source impedance is not the missing offset.
After the 30 ns shot the top plate sits below ground with every bit at 0 (about -0.09 V at ff), where the devices on it conduct, and it read 1.8 mV high there.
A conversion sets B9 on the edge where SAMPLE falls, so it never holds that level. The model takes the mean of the 2 and 16 ns shots only.

Where the chain's offset is
---------------------------

A copy of the model bench's chain deck at tt_1p20V_27C (circuits of commit 5d840e1) wrote out the top plate, VCM, the references, CMP_CLK, CMP, SAMPLE, HELD and the bits.
At every decision the top plate 0.3 ns before CMP_CLK rises was compared with the top plate that the model computes from its parameters.

- The top plate lies 0.12 to 0.16 mV above the model's at the last decisions of all five shots. Within a shot the difference falls by 0.37% of the top plate's distance from VCM, and with that taken out it is the same 0.14 mV at the first trial as at the last, so it comes with the sampling or the first trial and not from the comparator's kickback.
- The comparator's decisions place its threshold between 0.683 mV (a 0 in the 20 ns shot) and 0.812 mV (a 1 in the 2 ns shot), where comp_block gives 0.41 mV.
- HELD where SAMPLE falls lies 0.35, 0.22, 0.18, 0.06 and 0.02 mV above the model's held voltage at 2, 5, 10, 20 and 30 ns.

Taken with its own HELD, the chain's five codes need between 1.66 and 1.92 LSB of offset, and the model has 0.72 LSB.

A deck of the comparator on sar_dac's top plate (0.49365 V sampled through 50 ohm, code 300, VCM ramped by 20 uV a cycle, the comparator's clock low while sampling) read the threshold as 0.61 mV at tt with an ideal supply and clock, 0.60 mV with the whole-chip benches' supply and decap, and 0.61 mV with the clock through sg13g2_buf_2 as well.
That agrees with the conversion runs of the note "Source impedance of the comparator testbench" (0.55 mV), and lies 0.2 mV (0.4 LSB) above comp_block.
With that threshold the model's 20 ns code would still read 557 (557.4 on its own scale), so the agreement would stay at 1 LSB, and the threshold was left as comp_block reads it.
