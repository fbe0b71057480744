DAC bits on the edges of SAMPLE
===============================

The first logic cleared B on the edge after DONE, where SAMPLE rises.
In the DAC each bottom plate goes to VREFN one gate after its bit falls, while the sampling switches close two inverters after SAMPLE, so the top plate dipped.
After the shot without STOP (code 1023) shot10 shows the top plate at 0.266 V at DONE and 0.201 V 20 ns later at tt_1p20V_27C, and 0.271 V and 0.158 V at ff_1p26V_70C (``signoff sim signoff/brevflight.toml shot10 --corner C``, extracted core, logic of the previous commit).

While SAMPLE is high the bottom plates are off the references, so B's value does not matter then.
We first kept B at the last code through idle and loaded the MSB trial at TRACK, where SAMPLE falls.
hold_settle then read 1.20 LSB at tt_1p20V_27C against 0.5 (0.125 with the previous logic, same bench and corner).
After the 1023 shot nine of B's output buffers switch on that edge, and their edge current dips VDD as the DAC's sampling switches open, the mechanism of the note on the supply kick at the end of the DAC's sampling.
HELD read 0.60 mV below its level 15 ns later. The codes did not move.

Loading the MSB trial a cycle earlier, at SETTLE or on the edge that leaves IDLE, took B off that edge altogether.
hold_settle then read 0.28 LSB at tt_1p20V_27C and 0.09 at ss_1p14V_0C either way, and 0.44 at ff_1p26V_70C (0.09 with the previous logic) with the load at SETTLE.
At tt HELD read 0.14 mV below its later level, where the previous logic, with B9's buffer switching on that edge, read 0.06 mV above it.
The row was characterised with that kick, which lands at the same point in every shot, so we kept it.

B now keeps the last code through the edge after DONE and the idle time, falls to 0 at SETTLE, a cycle before SAMPLE falls, and takes the MSB trial at TRACK as before, so only B9's buffer switches with SAMPLE.
The reset value stays 0.

============  ===============  ===================  ==============================
corner        hold_settle_lsb  top plate at DONE    lowest, DONE to DONE + 40 ns
============  ===============  ===================  ==============================
tt_1p20V_27C  0.131            0.266 V              0.243 V, 0.2 ns after DONE
ss_1p14V_0C   0.278            0.252 V              0.233 V, 0.3 ns after DONE
ff_1p26V_70C  0.090            0.272 V              0.243 V, 0.2 ns after DONE
============  ===============  ===================  ==============================

The figures come from ``signoff sim signoff/brevflight.toml shot10 --corner C`` with this logic (extracted core), the top plate from the run folder's shot10_waves.txt after the first shot.
The dip 0.2 ns after DONE comes with the last decision and reads 0.242 V with the previous logic at tt. The codes are the previous logic's at tt and ff (282 and 313 for 10 ns).
The system testbench checks that B never changes as SAMPLE rises and, as SAMPLE falls, only goes from 0 to the MSB trial.
