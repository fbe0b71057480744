Sampled noise of the OTAs
=========================

The first noise bench integrated the noise at the integrator output and at the inverting input of the hold OTA up to 10 GHz.
At tt_1p20V_27C this gave 39.7 ps for the integrator and 26.8 ps for the hold OTA in track, most of it above 100 MHz.
Above the corner of the track switch and C_h, the thermal noise of the switch reaches both plates of C_h together, so it moves the OTA node but not the charge that is sampled.
The bench now reads every sampled term across its sampling capacitor: bot to top of C_h for the integrator and for the hold OTA in track, and the DAC MSB bottom plate to the DAC top plate for the hold OTA in hold.
These readings hold the switch noise, so the kT/C formula for C_h and for the DAC is split off each of them, and the integrator is the part of the C_h reading that the track bench alone does not show.
The same corner now prints 9.6 ps for the integrator and 11.1 ps for the hold OTA in track.
