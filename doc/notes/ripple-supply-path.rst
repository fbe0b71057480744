Supply path into the sampled voltage
====================================

The row ripple_shift read 5 LSB at ff_1p26V_70C, and the worst edge fell 2 ns before the DAC stops sampling.
A step on VDD at that moment reaches the bottom plates through the gates of the sampling switches, which sit at VDD through their drivers (about 0.26 pF), and through the wells of the PMOS switches (about 0.1 pF).
The hold amplifier pulls HELD back within a few ns, so what is left when the top switch opens is sampled.

Diagnostic deck
---------------

benches/ripple_path.sp holds the held voltage of the 20 ns shot (0.62 V) in sample_hold, with sar_dac sampling it and the comparator on the top plate.
A 20 mV, 200 ps step of the source behind the bench's 1 ohm and 1 nH comes 2 ns before SAMPLE falls.
The deck reads the top plate after the bottom plates have moved to VREFN and refers its change from a run without the step back to HELD (1 LSB = 0.5 mV).
It repeats this with one group fed from a clean supply at a time:

===== ===========================================================
group fed from a clean supply
===== ===========================================================
0     none
1     the DAC's sampling drivers and the wells of its PMOS switches
2     PBIAS with its diode (the bias block)
3     the hold amplifier's stages
4     the hold switches and their phase logic
5     the hold amplifier with its bias
===== ===========================================================

The clean source belongs to this deck alone. It is not a sign-off bench, and it is run through a configuration that adds it to the project's, for example `signoff sim CONFIG ripple_path --corner ff_1p26V_70C`.

Results
-------

Error sampled on HELD in LSB for a rising and a falling step, schematic, with the 1 pF PBIAS bypass in the bias block in every run.
The first table is sar_dac as it was, with the sampling drivers and wells on VDD (the deck on a copy of the netlist with the low-pass shorted).

============== ============ ============ ============ ============ ============ ============
corner         group 0      group 1      group 2      group 3      group 4      group 5
============== ============ ============ ============ ============ ============ ============
tt_1p20V_27C   +1.34 -1.36  +0.10 -0.07  +9.96 -9.93  -7.28 +7.49  +1.34 -1.40  +1.22 -1.22
ss_1p14V_0C    +0.61 -0.53  -0.54 +0.63  +8.36 -8.03  -6.80 +6.64  +0.77 -0.78  +0.94 -0.93
ff_1p26V_70C   +1.85 -1.88  +0.34 -0.30  +10.9 -10.9  -7.36 +7.64  +1.81 -1.84  +1.55 -1.56
============== ============ ============ ============ ============ ============ ============

At tt and ff, a clean supply for the sampling drivers and wells removes four fifths of the error, and no other group does much, so this is the path.
Cleaning PBIAS or the amplifier alone makes things far worse, because the PMOS tail and source of the amplifier then see the whole step as a change of Vsg.
With the bypass, PBIAS follows VDD, and cleaning the amplifier together with its bias takes off only 0.1 to 0.3 LSB.
At ss the DAC path is small and of the other sign than the amplifier's, so the two partly cancel.

Fix
---

The sampling driver's PMOS (Msamp2p) and the wells of every PMOS switch on a bottom plate are fed from samp_supply, which sits behind 20 kohm of rppd with 2 pF of cmim to VSS (40 ns).
A supply step then reaches the sampling gates as a slow ramp that the hold amplifier follows.
The sampling edge takes 0.34 pC from the 2 pF, which sags samp_supply by about 0.15 V while SAMPLE rises. It recovers well before the next sampling ends, because SAMPLE rises when a conversion ends and stays high while idle.
The same deck on the new sar_dac gives:

============== ============ ============ ============ ============ ============ ============
corner         group 0      group 1      group 2      group 3      group 4      group 5
============== ============ ============ ============ ============ ============ ============
tt_1p20V_27C   +0.18 -0.18  +0.10 -0.08  +8.82 -8.70  -8.47 +8.59  +0.22 -0.19  +0.06 -0.05
ss_1p14V_0C    -0.43 +0.55  -0.53 +0.64  +6.87 -6.69  -7.32 +7.53  -0.28 +0.30  -0.13 +0.15
ff_1p26V_70C   +0.48 -0.48  +0.33 -0.33  +9.66 -9.54  -8.88 +9.04  +0.42 -0.43  +0.16 -0.17
============== ============ ============ ============ ============ ============ ============

The sampled error is now under 0.55 LSB at every corner, which leaves a code for rounding within the 2 LSB that we aim at.
The ripple bench at ff_1p26V_70C (`signoff sim signoff/brevflight.toml ripple --corner ff_1p26V_70C`, schematic) then reads ripple_shift = 2 LSB (5 before), with both edges 2 ns before the DAC stops sampling at 2 LSB and every other edge at 0 or 1, pin_step_mv = 22.1 and placement_error_ns = 0.089.
That run took 12.8 minutes of one core.

The deck has since gained the chip's decoupling and supply filter, SAMPLE through its kit buffer, groups 6 to 8, the reference plate and a lead parameter for the step (0.5 ns before SAMPLE falls by default), so the tables above came from the deck as it was then (the note on supply ripple in the last ns of the DAC's sampling).
