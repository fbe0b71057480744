First shot after power-up
=========================

The first ripple bench took its clean reference from the first shot after power-up and reported shifts of 3 to 9 LSB at tt_1p20V_27C.
The same deck with the ripple amplitude set to zero (a development run at tt_1p20V_27C) gave 573 for the first 20 ns shot and 567 for each of the ten shots after it, so 6 LSB of the shift came from the shot's place in the run and not from the ripple.
The integrator's level at START is the same for the first and the later shots within 0.1 LSB (shot10, ramp_start_spread_lsb), so the difference arises in the sample-and-hold or the SAR ADC. Its cause is not found yet.
The ripple bench now runs a warm-up shot first and takes the second shot as its clean reference.
The first conversion after power-up is left as an open finding in the design review.
