brevflight datasheet
====================

brevflight converts the interval between a START edge and the first STOP edge after it into a 10-bit code at 28 codes/ns over 2 to 30 ns.
A 20 uA current, mirrored 1:2 from the 10 uA bench reference, is steered into an integrator for exactly the interval.
A flip-around sample-and-hold keeps the integrator's output while the integrator resets, and a 10-bit SAR ADC with a binary cmim DAC converts it against VREFN and VREFP.
The code is (V_held - VREFN)/0.5 mV, so it starts near 14 codes (the integrator's reset level, VCM plus offsets) and rises by about 27.5 codes/ns at tt.
Bias, gating, the integrator and the sample-and-hold are drawn as one cell, t2v_core, and every whole-chip bench simulates its extracted netlist with every other block from its schematic.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - level
     - function
   * - VDD, VSS
     - supply
     - 1.14 to 1.26 V
     - one supply for the analog blocks and the logic, decoupled on the chip by 77 pF
   * - IREF
     - in
     - 10 uA into the pin
     - bias reference, about 0.51 V at the pin
   * - VCM, VREFN, VREFP
     - in
     - 0.35 V, 0.343 V, 0.855 V
     - amplifier common mode and ADC references, full scale 0.512 V. VREFP also sets the ramp bound
   * - START
     - in
     - logic, pulses of 4 ns or more
     - laser START
   * - FE_OUT
     - in
     - 0.3 to 0.95 V pulses
     - front-end output, STOP by the Schmitt discriminator
   * - STOP_EXT, EXT_SEL
     - in
     - logic
     - external STOP from the tester, selected while EXT_SEL is high (change it only while idle)
   * - CLK, RST_N
     - in
     - logic, 50 MHz
     - sequencer clock, asynchronous reset (low holds the gating and the integrator cleared)
   * - CODE[9:0], DONE
     - out
     - logic
     - result, valid from DONE rising until the next conversion ends
   * - NORET
     - out
     - logic
     - no STOP came before HOLD, the code saturates near 1023
   * - OVERRUN
     - out
     - logic
     - a START arrived while a conversion was busy

Sequence
--------

The START flip-flop of the gating opens the integrator's reset at once, and the window opens after an equal delay on the START and STOP paths.
The logic synchronises STARTED and raises HOLD 80 to 100 ns after START, depending on where START falls in the CLK cycle.
The sample-and-hold's track loop settles long before the earliest HOLD, so a code does not depend on that phase (the phase bench in the CI run at commit 2dbf67c: 30 ns with HOLD 83 and 100 ns after START read the same code at ss_1p14V_0C and ff_1p26V_70C and 1 LSB apart at tt_1p20V_27C, extracted core).
The DAC samples the held voltage for two cycles, and ten decisions follow, MSB first.
One cycle after the DAC's sampling ends, HOLD falls and CLR and INT_RST rise, so the integrator's reset never disturbs the held voltage while the DAC samples it.
DONE rises about 330 ns after START and CLR falls one cycle later, so shots can follow every 400 ns.
A shot without a STOP, or with a STOP beyond full scale, is ended by the ramp bound, a comparator that closes the window once the integrator output passes about 0.82 V. HELD then peaks at 1.00 V or less, at least 0.14 V below VDD, the DAC's top plate stays above -0.015 V, and the code reads 1023, with NORET high only when no STOP came (shot10 and phase in the CI run at commit 2dbf67c, extracted core).

Results
-------

From ``bash .ci/run`` (build/signoff/brevflight/spec in a fresh clone at commit 2dbf67c). The corner is where the row has the least margin, and the netlist column says whether the bench simulated the extracted t2v_core or schematics only. A row with no figure was not built yet.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - worst
     - corner
     - netlist
     - signoff's verdict
   * - function_tt
     - at least 200, at most 500 code
     - 282
     - tt_1p20V_27C
     - extracted core
     - met on the schematic
   * - function
     - at least 200, at most 500 code
     - 255
     - ss_1p14V_0C
     - extracted core
     - met on the schematic
   * - monotonic
     - at least 1
     - 1
     - tt_1p20V_27C
     - extracted core
     - met on the schematic
   * - fit_error_tt
     - at most 3 LSB
     - 0.824
     - tt_1p20V_27C
     - extracted core
     - met on the schematic
   * - fit_error
     - at most 6 LSB
     - 0.824
     - tt_1p20V_27C
     - extracted core
     - met on the schematic
   * - slope
     - at least 23.8, at most 32.2 codes/ns
     - 24.779
     - ss_1p14V_0C
     - extracted core
     - met on the schematic
   * - code_min
     - at least 16 code
     - 57
     - ss_1p14V_0C
     - extracted core
     - met on the schematic
   * - code_max
     - at most 1007 code
     - 926
     - ff_1p26V_70C
     - extracted core
     - met on the schematic
   * - code_min_mismatch
     - at least 16 code
     - 38.5355
     - ss_1p14V_0C, 3sigma of 10 samples
     - extracted core
     - met on the schematic
   * - code_max_mismatch
     - at most 1007 code
     - 972.539
     - ff_1p26V_70C, 3sigma of 10 samples
     - extracted core
     - met on the schematic
   * - ripple_shift
     - at most 4 LSB
     - 3
     - ss_1p14V_0C
     - extracted core
     - met on the schematic
   * - droop
     - at most 0.7 mV
     - 0.3033
     - ff_1p26V_70C
     - extracted core
     - met on the schematic
   * - ext_stop
     - at most 6 LSB
     - 1
     - tt_1p20V_27C
     - extracted core
     - met on the schematic
   * - power
     - at most 1 mW
     - 0.485914
     - tt_1p20V_27C
     - extracted core
     - met on the schematic
   * - stability_integrator
     - at least 60 deg
     - 98.2682
     - ff_1p26V_70C
     - schematic
     - met on the schematic
   * - stability_hold
     - at least 60 deg
     - 74.443
     - ff_1p26V_70C
     - schematic
     - met on the schematic
   * - model_agreement
     - at most 2 LSB
     - none
     -
     -
     - not measured
   * - model_inl
     - at most 1.5 (stretch) LSB
     - none
     -
     -
     - not measured (stretch)
   * - time_noise
     - at most 40 (stretch) ps
     - 38.9071
     - tt_1p20V_27C
     - schematic
     - met on the schematic (stretch)
   * - logic_bench
     - at most 0 count
     - none
     -
     -
     - not measured
   * - flow_setup_slack
     - at least 0 ns
     - none
     -
     -
     - not measured
   * - flow_hold_slack
     - at least 0 ns
     - none
     -
     -
     - not measured
   * - flow_violations
     - at most 0 count
     - none
     -
     -
     - not measured
   * - ripple_pin_step
     - at least 19 mV
     - 32.204
     - ff_1p26V_70C
     - extracted core
     - met on the schematic
   * - ripple_placement
     - at most 0.5 ns
     - 0.064
     - ss_1p14V_0C
     - extracted core
     - met on the schematic
   * - history
     - at most 1 LSB
     - 0
     - tt_1p20V_27C
     - extracted core
     - met on the schematic
   * - phase_shift
     - at most 1 LSB
     - 1
     - tt_1p20V_27C
     - extracted core
     - met on the schematic
   * - overrange_top_plate
     - at least -0.1 V
     - -0.0144868
     - ss_1p14V_0C
     - extracted core
     - met on the schematic
   * - overrange_held
     - at least 0.1 V
     - 0.14218
     - ss_1p14V_0C
     - extracted core
     - met on the schematic
   * - late_stop_top_plate
     - at least -0.1 V
     - -0.0143986
     - ss_1p14V_0C
     - extracted core
     - met on the schematic
   * - late_stop_held
     - at least 0.1 V
     - 0.141914
     - ss_1p14V_0C
     - extracted core
     - met on the schematic
   * - hold_settle
     - at most 0.5 LSB
     - 0.2702
     - ss_1p14V_0C
     - extracted core
     - met on the schematic
   * - reset_level
     - at most 1 LSB
     - 0.0096
     - ff_1p26V_70C
     - extracted core
     - met on the schematic
   * - sum_headroom
     - at least 0.28 V
     - 0.292709
     - ff_1p26V_70C
     - extracted core
     - met on the schematic
   * - stability_track
     - at least 60 deg
     - 66.2616
     - ff_1p26V_70C
     - schematic
     - met on the schematic
   * - ota_gain
     - at least 60 dB
     - 60.5632
     - ff_1p26V_70C
     - schematic
     - met on the schematic
   * - ota_saturation
     - at least 50 mV
     - 65.1657
     - ss_1p14V_0C
     - schematic
     - met on the schematic
   * - dac_dnl_mismatch
     - at most 1 LSB
     - 0.347454
     - tt_1p20V_27C, 3sigma of 10 samples
     - schematic
     - met on the schematic

Test procedure
--------------

- Apply VDD, the references and IREF, hold RST_N low for at least 100 ns, then release it with CLK running.
- For the transfer curve, set EXT_SEL high and send START and STOP_EXT pairs 2, 5, 10, 20 and 30 ns apart, 4 ns wide, at least 400 ns apart. Read CODE after each DONE and fit a line through the codes.
- For the discriminator path, set EXT_SEL low while idle and drive FE_OUT with 0.3 to 0.95 V pulses through 50 ohm. The 10 ns code must lie within 6 LSB of the STOP_EXT code.
- A shot without STOP must raise NORET, and a second START during a conversion must raise OVERRUN.
