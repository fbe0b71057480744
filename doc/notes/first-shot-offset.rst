First shot after power-up
=========================

The first ripple bench took its clean reference from the first shot after power-up and reported shifts of 3 to 9 LSB at tt_1p20V_27C.
The same deck with the ripple amplitude set to zero (a development run at tt_1p20V_27C) gave 573 for the first 20 ns shot and 567 for each of the ten shots after it, so 6 LSB of the shift came from the shot's place in the run and not from the ripple.
The integrator started every shot at the same level, and the later chain runs showed the cause in the bias start-up: the initial condition on the sink gate lay away from its level, and the first shot ran before the gate had settled (bias-start-up).
With the initial condition at the tt level and the first START at 300 ns, the chain's first shot lies within 0.6 LSB of the line at every corner.
The ripple bench still runs a warm-up shot first and takes the second shot as its clean reference, so its placed shots and its reference follow a shot alike.
