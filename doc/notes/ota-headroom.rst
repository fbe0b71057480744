Saturation and gain of the OTA at the ends of the output range
==============================================================

benches/ota_op.sp on the first sizing prints a smallest saturation margin of -34 mV at ss_1p14V_0C, 9 mV at tt_1p20V_27C and 47 mV at ff_1p26V_70C, and a lowest gain of 46.7, 50.2 and 51.6 dB.
At ss_1p14V_0C the tail has 0.25 V across it and the output current source 0.24 V with the integrator output at 0.9 V.

Every PMOS gated by PBIAS runs at the 5 uA/um of the bias diode, and its saturation voltage is 0.28 to 0.31 V over the corners for any length from 0.5 to 4 um.
A local gate at about 1 uA/um, made from a 5 uA copy of PBIAS turned round by an NMOS mirror into a wide PMOS diode, brings the saturation voltage to 0.16 V at ss_1p14V_0C and leaves every device at least 79 mV into saturation at every corner.

The gain is set by the NMOS devices, whose intrinsic gain in this kit is 20 to 30 with 0.3 V across them.
With the mirror load at L = 4 um, the second stage at L = 1 um and the input pair at L = 0.75 um, the lowest gain is 59.1 dB at ff_1p26V_70C with the integrator output at 0.3 V, and 60.3 dB or more elsewhere.
A low-voltage cascode of the mirror load does not fit at ff_1p26V_70C, because the second-stage gate must stay below about 0.4 V for its drive transistor to remain saturated at 0.3 V output, which leaves no room for two saturated NMOS under it.
