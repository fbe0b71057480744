Supply kick on the held voltage at the end of the DAC's sampling
================================================================

hold_settle read 2.0 LSB at ff_1p26V_70C and 1.06 LSB at tt_1p20V_27C on the extracted core, although HELD had settled to within 0.1 mV before the DAC's sampling ended.

Cause
-----

A copy of shot10 wrote HELD, VDD, VCM, the DAC's top plate and the logic's SAMPLE before and after its kit buffer (extracted core, ff_1p26V_70C, circuits of commit 46dd996).
At the CLK edge that ends the sampling, the kit buffers of SAMPLE and B9 switch and draw their edge current through the pin's 1 nH.

- VDD dips by 11 mV (1.2597 V to 1.2484 V) in 0.1 ns, starting 0.23 ns after the CLK edge, while the buffered SAMPLE has not begun to fall.
- HELD falls by 0.9 mV with it and the DAC's top plate by 0.8 mV. Both then ring with VDD.
- The row reads HELD where SAMPLE has fallen by a tenth, 0.1 ns into the dip, so it reads the kick (held_end 0.50121 V against 0.50201 V just before the edge).
- 15 ns later HELD is back at 0.5022 V.

The same kick was seen with the gain-boosted OTA (a copy of the shot10 deck at ff_1p26V_70C, schematic core): VDD fell by 12 mV within 0.1 ns and HELD was 1.4 mV low at the first reading, which gave 2.97 LSB.
The droop takes two paths into the held voltage.
The NMOS gate of the hold switch S3 sits at VDD and carries it into the bottom plate of C_h, and C_h carries it on to TOP.
The amplifier's PMOS source adds its drain junction in the VDD well and its gate, which follows VDD through PBIAS. An AC source on VDD in a copy of the stab_hold deck gave a transfer from VDD to TOP of 0.12 with the old amplifier and 0.16 with the boosted one at 1.2 GHz.
Shorter tail and source devices (L = 0.5 um at half the width) brought the figure only to 2.47 LSB, and the input pair with its wells on the tail node to 2.70 LSB.

The chip had no decoupling of its own, so every edge of the logic rang the pin at about 2 GHz.
The kick is the same in every shot, so it is mostly an offset, but it is sampled by the DAC, because the top-plate switch opens 0.1 ns later while HELD still rings.

Fix
---

The top level now holds 77 pF of NMOS gate capacitance between VDD and VSS (circuits/decap.spice, 300 devices of 10 um by 2 um, 6000 um2 of gate, 2.7 uA of gate leakage at tt_1p20V_27C).
The channel length of 2 um keeps the channel's RC near 0.1 ns.

With it the same copy of shot10 at ff_1p26V_70C reads hold_settle_lsb = 0.064 and the same codes (318 and 316).
The pin's ringing with 77 pF is near 570 MHz with a Q of about 3.6, so a 20 mV ripple edge still moves the pin by more than 20 mV within 1 ns (the ripple_pin_step row).

With the gain-boosted OTA and HOLD one cycle later, ``signoff sim signoff/brevflight.toml shot10 --corner C`` (extracted core, commit e491a66) reads hold_settle_lsb = 0.35 (tt_1p20V_27C), 0.14 (ff_1p26V_70C) and 0.545 (ss_1p14V_0C).
The miss at ss is no longer the kick but the slower hold loop of that amplifier (the note on the gain boost of the OTA).
With 77 pF the ripple bench reads ripple_shift 2 LSB (ff_1p26V_70C) and 3 LSB (ss_1p14V_0C) and a pin step of 32.3 mV, with the old OTA and HOLD one cycle later (``signoff sim signoff/brevflight.toml ripple --corner C``, commit f73170b).
