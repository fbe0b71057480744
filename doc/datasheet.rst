brevflight datasheet
====================

brevflight converts the interval between a START edge and the first STOP edge after it into a 10-bit code at 28 codes/ns over 2 to 30 ns.
A 20 uA current, mirrored 1:2 from the 10 uA bench reference, is steered into an integrator for exactly the interval.
A flip-around sample-and-hold keeps the integrator's output while the integrator resets, and a 10-bit SAR ADC with a binary cmim DAC converts it against VREFN and VREFP.
The code is (V_held - VREFN)/0.5 mV, so its fitted line starts at 14.8 codes (the integrator's reset level, VCM plus offsets, and the comparator's threshold) and rises by 27.39 codes/ns at tt_1p20V_27C (the chain bench in the clean-clone CI run at commit 8c3da54 on two cores, extracted core and comparator).
Bias, gating, the integrator and the sample-and-hold are drawn as one cell, t2v_core, the comparator as a cell of its own, and every whole-chip bench simulates both extracted netlists with every other block from its schematic.
The bias and both amplifiers run from VDDA, an internal supply that a filter of 15 ohm and 68 pF takes from VDD, and the comparator compares the DAC's top plate with a reference plate of the array's size that samples VCM with it, so a ripple edge in the last ns of the DAC's sampling moves the code little.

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
     - one supply for the analog blocks and the logic, decoupled on the chip by 77 pF. The bias and amplifiers take it through an on-chip filter (VDDA, about 5 mV lower)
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
     - sequencer clock, asynchronous reset released through a two-flop synchroniser on CLK (low holds the gating and the integrator cleared at once)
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
     - a START came that the converter did not take. Read it from the fourth CLK edge after DONE until the next START

Sequence
--------

The START flip-flop of the gating opens the integrator's reset at once, and the window opens after an equal delay on the START and STOP paths.
The logic synchronises STARTED and raises HOLD 80 to 100 ns after START, depending on where START falls in the CLK cycle.
The sample-and-hold's track loop settles long before the earliest HOLD, so a code does not depend on that phase (the phase bench in the clean-clone CI run at commit 8c3da54 on two cores: 30 ns with HOLD 83 and 100 ns after START read the same code at tt_1p20V_27C and ss_1p14V_0C and 1 LSB apart at ff_1p26V_70C, extracted core and comparator).
The DAC samples the held voltage for two cycles, and ten decisions follow, MSB first.
One cycle after the DAC's sampling ends, HOLD falls and CLR and INT_RST rise, so the integrator's reset never disturbs the held voltage while the DAC samples it.
DONE rises about 330 ns after START (330.3 ns in the shot10 run of the timing diagram below) and CLR falls one cycle later, so shots can follow every 400 ns.
A shot without a STOP, or with a STOP beyond full scale, is ended by the ramp bound, a comparator that closes the window once the integrator output passes about 0.82 V. HELD then peaks at least 0.14 V below VDD, the DAC's top plate stays above -0.02 V, and the code reads 1023, with NORET high only when no STOP came (shot10 and phase in the clean-clone CI run at commit 8c3da54 on two cores, extracted core and comparator).


Block diagram
-------------

.. code-block:: text

    FE_OUT ---[schmitt]--+
                         +--[stop_mux]--- STOP ---+
    STOP_EXT -[schmitt]--+     EXT_SEL            |
                                                  v
    START ----[schmitt]--[stop_mux]---------> [gating] --SUM--> [integrator] --> [sample_hold] --> [sar_dac] --> [comparator]
                            IREF -->[bias]       |     ramp bound <-+ INT_RST        ^ HOLD          ^ SAMPLE, B[9:0]   | CMP
                                                 | STARTED, STOPPED |                |               |                  v
                                                 +------------------+----------------+---------------+-------------> [control logic]
                                                                                                CODE[9:0], DONE, NORET, OVERRUN

The blocks inside t2v_core (bias, gating, integrator, sample-and-hold and ramp bound) are drawn as one cell.
The comparator is drawn as a cell of its own. The discriminators, the DAC with its reference plate, the decoupling and the supply filter are schematics, and the control logic is RTL that the flow below takes to a routed layout.

Timing of one conversion
------------------------

.. figure:: timing.png

   The 10 ns discriminator shot of shot10 at tt_1p20V_27C with the extracted core (``signoff sim signoff/brevflight.toml shot10 --corner tt_1p20V_27C``, drawn by scripts/plot_shot.py).

START at 700 ns sets STARTED, the ramp runs until the FE_OUT edge 10 ns later sets STOPPED, and HOLD rises on the fourth CLK edge after STARTED was first seen.
SAMPLE falls two cycles later, CMP_CLK pulses once a cycle for the ten decisions, and DONE rises with the code 288 at 1030 ns.

.. figure:: shot.png

   The same run: the ramp, HELD and the code of the three shots of shot10 (no STOP, 10 ns by FE_OUT, 10 ns by STOP_EXT).

Transfer curve and linearity
----------------------------

.. figure:: model.png

   The real-number model with parameters from the block benches at each corner, 6273 intervals from 2 to 30 ns (the model bench of the clean-clone CI run at commit 8c3da54 on two cores (``bash .ci/run``), drawn by scripts/plot_model.py).

The model's held voltage is the pedestal plus the slope times the interval plus a curvature term, and its code follows from the DAC's measured bit weights, the sampling offset and the comparator's threshold.
Over 2 to 30 ns its INL is at most 0.53 LSB and its DNL at most 0.22 LSB at the three corners, with no missing code. The INL is the bow of the held voltage that the curvature term carries.
The INL of the transistors between the chain's intervals is recorded in the linearity record, where every whole ns from 2 to 30 ns lies within 1.20 LSB of its line (``make sweep`` on commit 8c3da54, extracted core and comparator; one deck at ss_1p14V_0C run with a maximum time step of 0.5 ns after the sweep's own stopped).

.. figure:: transfer.png

   The chain's five codes at the three corners and their distance from the fitted line (the chain bench of the clean-clone CI run at commit 8c3da54 on two cores (``bash .ci/run``), extracted core and comparator, drawn by scripts/plot_transfer.py).

At tt_1p20V_27C the model and the transistor chain both read 70, 152, 288, 562 and 837 for 2, 5, 10, 20 and 30 ns (rows model_agreement and model_agreement_tt, 0 LSB).

Power
-----

At tt_1p20V_27C with one 20 ns shot in each 1 us period (the power bench of the clean-clone CI run at commit 8c3da54 on two cores (``bash .ci/run``), extracted core and comparator, the logic as the flow's final netlist with its clock tree):

.. list-table::
   :header-rows: 1

   * - share
     - power
   * - VDD, whole period
     - 0.512 mW
   * - VDD, averaged over the idle 650 to 1150 ns
     - 0.458 mW
   * - references and IREF
     - 0.011 mW
   * - total
     - 0.523 mW

The idle share is almost all of it, because the two OTAs and the bias run continuously, and a conversion adds only its logic and DAC switching.

Noise estimate
--------------

ngspice has no periodic noise analysis, so the noise bench sums a .noise analysis of each block, referred to time at the sampling instants.
This is an estimate and not a transient result.
At tt_1p20V_27C (the noise bench of the clean-clone CI run at commit 8c3da54 on two cores (``bash .ci/run``), schematic blocks, the extracted comparator in its decision):

.. list-table::
   :header-rows: 1

   * - source
     - rms time noise
   * - hold amplifier in hold
     - 13.8 ps
   * - sink and its mirror
     - 13.6 ps
   * - comparator
     - 9.9 ps
   * - hold amplifier in track
     - 9.9 ps
   * - integrator amplifier
     - 9.4 ps
   * - kT/C of the hold capacitor
     - 4.8 ps
   * - integrator reset
     - 4.0 ps
   * - kT/C of the reference plate
     - 3.5 ps
   * - kT/C of the DAC
     - 3.2 ps
   * - START and STOP edges
     - 0.3 ps
   * - total, as a root sum of squares
     - 26.9 ps (row time_noise, stretch, at most 40 ps; project row time_noise_tt, at most 25 ps, missed)


Layout
------

.. figure:: t2v_core.png

   t2v_core as drawn by layout/t2v_core.py, 22,654 um2 by signoff's area figure, with zero DRC errors and an LVS match in the same CI run.

The logic is placed and routed by the stock ORFS flow of the kit (``make flow``) with a worst setup slack of 1.649 ns, a worst hold slack of 0.111 ns, worst recovery and removal slacks of 17.52 and 0.279 ns and 0 routing and DRC violations at the slow and fast Liberty with a 5% derate.

Results at every corner
-----------------------

Every row at every corner of the clean-clone CI run at commit 8c3da54 on two cores (``bash .ci/run``), with the source of each figure.
"extracted core and comparator" is a whole-chip bench on the extracted t2v_core and comparator with every other block from its schematic, "schematic" a block bench on schematics, "model" the real-number model with parameters from block benches on the extracted core and comparator, "RTL and model" the logic's testbenches, and "routed logic" the flow's final layout.
The table is written by ``python3 scripts/results_table.py build/signoff/brevflight --every-corner``.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - corner
     - figure
     - source
   * - function_tt
     - at least 200, at most 500 code
     - tt_1p20V_27C
     - 288.0
     - extracted core and comparator
   * - function
     - at least 200, at most 500 code
     - tt_1p20V_27C
     - 288.0
     - extracted core and comparator
   * - function
     - at least 200, at most 500 code
     - ss_1p14V_0C
     - 261.0
     - extracted core and comparator
   * - function
     - at least 200, at most 500 code
     - ff_1p26V_70C
     - 321.0
     - extracted core and comparator
   * - monotonic
     - at least 1 
     - tt_1p20V_27C
     - 1.0
     - extracted core and comparator
   * - monotonic
     - at least 1 
     - ss_1p14V_0C
     - 1.0
     - extracted core and comparator
   * - monotonic
     - at least 1 
     - ff_1p26V_70C
     - 1.0
     - extracted core and comparator
   * - fit_error_tt
     - at most 3 LSB
     - tt_1p20V_27C
     - 0.675
     - extracted core and comparator
   * - fit_error
     - at most 6 LSB
     - tt_1p20V_27C
     - 0.675
     - extracted core and comparator
   * - fit_error
     - at most 6 LSB
     - ss_1p14V_0C
     - 0.741
     - extracted core and comparator
   * - fit_error
     - at most 6 LSB
     - ff_1p26V_70C
     - 0.334
     - extracted core and comparator
   * - slope
     - at least 23.8, at most 32.2 codes/ns
     - tt_1p20V_27C
     - 27.3897
     - extracted core and comparator
   * - slope
     - at least 23.8, at most 32.2 codes/ns
     - ss_1p14V_0C
     - 24.779
     - extracted core and comparator
   * - slope
     - at least 23.8, at most 32.2 codes/ns
     - ff_1p26V_70C
     - 30.4921
     - extracted core and comparator
   * - code_min
     - at least 16 code
     - tt_1p20V_27C
     - 70.0
     - extracted core and comparator
   * - code_min
     - at least 16 code
     - ss_1p14V_0C
     - 63.0
     - extracted core and comparator
   * - code_min
     - at least 16 code
     - ff_1p26V_70C
     - 77.0
     - extracted core and comparator
   * - code_max
     - at most 1007 code
     - tt_1p20V_27C
     - 837.0
     - extracted core and comparator
   * - code_max
     - at most 1007 code
     - ss_1p14V_0C
     - 757.0
     - extracted core and comparator
   * - code_max
     - at most 1007 code
     - ff_1p26V_70C
     - 931.0
     - extracted core and comparator
   * - code_min_mismatch
     - at least 16 code
     - ss_1p14V_0C, 3sigma of 10 samples
     - 46.28036861283815
     - extracted core and comparator
   * - code_min_mismatch
     - at least 16 code
     - ss_1p14V_0C, 3sigma of 10 samples
     - 79.91963138716184
     - extracted core and comparator
   * - code_max_mismatch
     - at most 1007 code
     - ff_1p26V_70C, 3sigma of 10 samples
     - 909.5192030511179
     - extracted core and comparator
   * - code_max_mismatch
     - at most 1007 code
     - ff_1p26V_70C, 3sigma of 10 samples
     - 951.6807969488822
     - extracted core and comparator
   * - ripple_shift
     - at most 4 LSB
     - tt_1p20V_27C
     - 3.0
     - extracted core and comparator
   * - ripple_shift
     - at most 4 LSB
     - ss_1p14V_0C
     - 3.0
     - extracted core and comparator
   * - ripple_shift
     - at most 4 LSB
     - ff_1p26V_70C
     - 3.0
     - extracted core and comparator
   * - droop
     - at most 0.7 mV
     - ff_1p26V_70C
     - 0.3038
     - extracted core and comparator
   * - ext_stop
     - at most 6 LSB
     - tt_1p20V_27C
     - 1.0
     - extracted core and comparator
   * - ext_stop
     - at most 6 LSB
     - ss_1p14V_0C
     - 1.0
     - extracted core and comparator
   * - ext_stop
     - at most 6 LSB
     - ff_1p26V_70C
     - 1.0
     - extracted core and comparator
   * - power
     - at most 1 mW
     - tt_1p20V_27C
     - 0.523291
     - extracted core and comparator
   * - stability_integrator
     - at least 60 deg
     - tt_1p20V_27C
     - 112.324
     - schematic
   * - stability_integrator
     - at least 60 deg
     - ss_1p14V_0C
     - 130.211
     - schematic
   * - stability_integrator
     - at least 60 deg
     - ff_1p26V_70C
     - 98.3045
     - schematic
   * - stability_hold
     - at least 60 deg
     - tt_1p20V_27C
     - 81.1645
     - schematic
   * - stability_hold
     - at least 60 deg
     - ss_1p14V_0C
     - 86.2905
     - schematic
   * - stability_hold
     - at least 60 deg
     - ff_1p26V_70C
     - 74.4375
     - schematic
   * - model_agreement
     - at most 2 LSB
     - tt_1p20V_27C
     - 0.0
     - model, block benches on the extracted core and comparator
   * - model_inl
     - at most 1.5 LSB (stretch)
     - tt_1p20V_27C
     - 0.454
     - model, block benches on the extracted core and comparator
   * - model_inl
     - at most 1.5 LSB (stretch)
     - ss_1p14V_0C
     - 0.528
     - model, block benches on the extracted core and comparator
   * - model_inl
     - at most 1.5 LSB (stretch)
     - ff_1p26V_70C
     - 0.519
     - model, block benches on the extracted core and comparator
   * - time_noise
     - at most 40 ps (stretch)
     - tt_1p20V_27C
     - 26.9152
     - schematic core, extracted comparator
   * - time_noise
     - at most 40 ps (stretch)
     - ss_1p14V_0C
     - 25.6031
     - schematic core, extracted comparator
   * - time_noise
     - at most 40 ps (stretch)
     - ff_1p26V_70C
     - 33.2899
     - schematic core, extracted comparator
   * - logic_bench
     - at most 0 count
     - tt_1p20V_27C
     - 0.0
     - RTL and model
   * - flow_setup_slack
     - at least 0 ns
     - tt_1p20V_27C
     - 1.6492
     - routed logic
   * - flow_hold_slack
     - at least 0 ns
     - tt_1p20V_27C
     - 0.1106
     - routed logic
   * - flow_violations
     - at most 0 count
     - tt_1p20V_27C
     - 0.0
     - routed logic
   * - ripple_pin_step
     - at least 19 mV
     - tt_1p20V_27C
     - 27.935
     - extracted core and comparator
   * - ripple_pin_step
     - at least 19 mV
     - ss_1p14V_0C
     - 28.421
     - extracted core and comparator
   * - ripple_pin_step
     - at least 19 mV
     - ff_1p26V_70C
     - 27.763
     - extracted core and comparator
   * - ripple_placement
     - at most 0.5 ns
     - tt_1p20V_27C
     - 0.036
     - extracted core and comparator
   * - ripple_placement
     - at most 0.5 ns
     - ss_1p14V_0C
     - 0.067
     - extracted core and comparator
   * - ripple_placement
     - at most 0.5 ns
     - ff_1p26V_70C
     - 0.035
     - extracted core and comparator
   * - history
     - at most 1 LSB
     - tt_1p20V_27C
     - 0.0
     - extracted core and comparator
   * - history
     - at most 1 LSB
     - ss_1p14V_0C
     - 0.0
     - extracted core and comparator
   * - history
     - at most 1 LSB
     - ff_1p26V_70C
     - 0.0
     - extracted core and comparator
   * - phase_shift
     - at most 1 LSB
     - tt_1p20V_27C
     - 0.0
     - extracted core and comparator
   * - phase_shift
     - at most 1 LSB
     - ss_1p14V_0C
     - 0.0
     - extracted core and comparator
   * - phase_shift
     - at most 1 LSB
     - ff_1p26V_70C
     - 1.0
     - extracted core and comparator
   * - late_start_earliest
     - at least 1 count
     - tt_1p20V_27C
     - 1.0
     - extracted core and comparator
   * - late_start_earliest
     - at least 1 count
     - ss_1p14V_0C
     - 1.0
     - extracted core and comparator
   * - late_start_earliest
     - at least 1 count
     - ff_1p26V_70C
     - 1.0
     - extracted core and comparator
   * - late_start_latest
     - at least 1 count
     - tt_1p20V_27C
     - 1.0
     - extracted core and comparator
   * - late_start_latest
     - at least 1 count
     - ss_1p14V_0C
     - 1.0
     - extracted core and comparator
   * - late_start_latest
     - at least 1 count
     - ff_1p26V_70C
     - 1.0
     - extracted core and comparator
   * - overrange_top_plate
     - at least -0.1 V
     - tt_1p20V_27C
     - -0.00794359
     - extracted core and comparator
   * - overrange_top_plate
     - at least -0.1 V
     - ss_1p14V_0C
     - -0.01919198
     - extracted core and comparator
   * - overrange_top_plate
     - at least -0.1 V
     - ss_1p14V_0C
     - -0.019192
     - extracted core and comparator
   * - overrange_top_plate
     - at least -0.1 V
     - ff_1p26V_70C
     - -0.005146346
     - extracted core and comparator
   * - overrange_top_plate
     - at least -0.1 V
     - ff_1p26V_70C
     - -0.00514635
     - extracted core and comparator
   * - overrange_held
     - at least 0.1 V
     - tt_1p20V_27C
     - 0.204524
     - extracted core and comparator
   * - overrange_held
     - at least 0.1 V
     - ss_1p14V_0C
     - 0.142367
     - extracted core and comparator
   * - overrange_held
     - at least 0.1 V
     - ff_1p26V_70C
     - 0.269599
     - extracted core and comparator
   * - late_stop_top_plate
     - at least -0.1 V
     - tt_1p20V_27C
     - -0.0077224
     - extracted core and comparator
   * - late_stop_top_plate
     - at least -0.1 V
     - ss_1p14V_0C
     - -0.0191327
     - extracted core and comparator
   * - late_stop_top_plate
     - at least -0.1 V
     - ff_1p26V_70C
     - -0.00515492
     - extracted core and comparator
   * - late_stop_held
     - at least 0.1 V
     - tt_1p20V_27C
     - 0.204987
     - extracted core and comparator
   * - late_stop_held
     - at least 0.1 V
     - ss_1p14V_0C
     - 0.142119
     - extracted core and comparator
   * - late_stop_held
     - at least 0.1 V
     - ff_1p26V_70C
     - 0.270029
     - extracted core and comparator
   * - hold_settle
     - at most 0.5 LSB
     - tt_1p20V_27C
     - 0.1616
     - extracted core and comparator
   * - hold_settle
     - at most 0.5 LSB
     - ss_1p14V_0C
     - 0.12
     - extracted core and comparator
   * - hold_settle
     - at most 0.5 LSB
     - ff_1p26V_70C
     - 0.0088
     - extracted core and comparator
   * - reset_level
     - at most 1 LSB
     - tt_1p20V_27C
     - 0.0086
     - extracted core and comparator
   * - reset_level
     - at most 1 LSB
     - ss_1p14V_0C
     - 0.0092
     - extracted core and comparator
   * - reset_level
     - at most 1 LSB
     - ff_1p26V_70C
     - 0.0096
     - extracted core and comparator
   * - sum_headroom
     - at least 0.28 V
     - tt_1p20V_27C
     - 0.296668
     - extracted core and comparator
   * - sum_headroom
     - at least 0.28 V
     - ss_1p14V_0C
     - 0.300449
     - extracted core and comparator
   * - sum_headroom
     - at least 0.28 V
     - ff_1p26V_70C
     - 0.292662
     - extracted core and comparator
   * - stability_track
     - at least 60 deg
     - tt_1p20V_27C
     - 73.139
     - schematic
   * - stability_track
     - at least 60 deg
     - ss_1p14V_0C
     - 78.1578
     - schematic
   * - stability_track
     - at least 60 deg
     - ff_1p26V_70C
     - 66.2498
     - schematic
   * - ota_gain
     - at least 60 dB
     - tt_1p20V_27C
     - 61.2293
     - schematic
   * - ota_gain
     - at least 60 dB
     - ss_1p14V_0C
     - 60.5777
     - schematic
   * - ota_gain
     - at least 60 dB
     - ff_1p26V_70C
     - 60.4603
     - schematic
   * - ota_saturation
     - at least 50 mV
     - tt_1p20V_27C
     - 121.659
     - schematic
   * - ota_saturation
     - at least 50 mV
     - ss_1p14V_0C
     - 58.4579
     - schematic
   * - ota_saturation
     - at least 50 mV
     - ff_1p26V_70C
     - 102.717
     - schematic
   * - model_dnl
     - at most 0.5 LSB
     - tt_1p20V_27C
     - 0.224
     - model, block benches on the extracted core and comparator
   * - model_dnl
     - at most 0.5 LSB
     - ss_1p14V_0C
     - 0.116
     - model, block benches on the extracted core and comparator
   * - model_dnl
     - at most 0.5 LSB
     - ff_1p26V_70C
     - 0.091
     - model, block benches on the extracted core and comparator
   * - model_agreement_tt
     - at most 1 LSB
     - tt_1p20V_27C
     - 0.0
     - model, block benches on the extracted core and comparator
   * - model_missing_codes
     - at most 0 code
     - ff_1p26V_70C
     - 0.0
     - model, block benches on the extracted core and comparator
   * - time_noise_tt
     - at most 25 ps
     - tt_1p20V_27C
     - 26.9152
     - schematic core, extracted comparator
   * - dac_dnl_mismatch
     - at most 1 LSB
     - tt_1p20V_27C, 3sigma of 10 samples
     - -0.036396752795273435
     - extracted comparator
   * - dac_dnl_mismatch
     - at most 1 LSB
     - tt_1p20V_27C, 3sigma of 10 samples
     - 0.37751535279527343
     - extracted comparator
   * - flow_recovery_slack
     - at least 0 ns
     - tt_1p20V_27C
     - 17.5248
     - routed logic
   * - flow_removal_slack
     - at least 0 ns
     - tt_1p20V_27C
     - 0.2788
     - routed logic


Test procedure
--------------

A production tester exercises the IP through EXT_SEL and STOP_EXT with a time-interval generator, so no optical front end is needed.
The generator must place its STOP edge within 10 ps rms of the programmed interval, a quarter of the IP's own time noise estimate.

Set-up
~~~~~~

- Apply VDD, VCM, VREFN, VREFP and the 10 uA into IREF, and run CLK at 50 MHz.
- Hold RST_N low for at least 100 ns, then release it at any phase of CLK. The logic leaves reset on the second rising CLK edge after the release, and CLR and INT_RST fall on the third.
- Set EXT_SEL high while no conversion runs. It must not change during a conversion.
- Send START and STOP_EXT as logic pulses 4 ns wide with edges of about 200 ps, shots at least 400 ns apart. A 1 MHz shot rate is the normal case.
- Read CODE on each rising edge of DONE. NORET and OVERRUN must both be low for a shot to count.

Transfer curve
~~~~~~~~~~~~~~

- Convert 16 shots at each of 2, 5, 10, 20 and 30 ns and average the codes of each interval.
  The estimated time noise of 27 ps rms is about 0.75 LSB rms a shot, so the mean of 16 shots carries about 0.2 LSB rms.
- Fit a least-squares line through the five means. Its slope is the gain in codes/ns and its value at zero is the pedestal in codes.
- The fit error is the largest distance of a mean from the line, and the curve is monotonic when every longer interval gives a higher mean.
- Pass when the five means rise monotonically, the fit error is at most 3 LSB at 1.2 V and 27 C and at most 6 LSB at the supply and temperature extremes, the slope lies within 15% of 28 codes/ns (23.8 to 32.2), and every mean lies between 16 and 1007.

External STOP agreement
~~~~~~~~~~~~~~~~~~~~~~~

- Set EXT_SEL low while idle and drive FE_OUT from a 50 ohm source with 0.3 to 0.95 V pulses, 4 ns wide with 200 ps edges.
- Convert 16 shots with the FE_OUT edge 10 ns after START and average them.
- Pass when that mean lies within 6 LSB of the 10 ns mean taken with STOP_EXT.

Supply ripple
~~~~~~~~~~~~~

- Add a 20 mVpp, 5 MHz square wave to VDD through the tester's supply impedance, with its edges of about 200 ps.
- Convert 20 ns shots with the ripple's phase against START stepped so that ripple edges of both polarities fall 10 ns after START, 2 ns before HOLD, 2, 1.0, 0.75 and 0.5 ns before the DAC stops sampling, at the MSB decision and at a middle decision. The sequence section gives those times against the CLK edge that first sees STARTED.
  Ripple from neighbouring logic is not locked to the shots, so every phase occurs, and the result is the largest move over these placements. The edges in the last ns of the sampling move the code most.
- Average 16 shots at each placement.
- Pass when every mean lies within 4 LSB of the 20 ns mean without ripple.

Power
~~~~~

- Run 20 ns shots at 1 MHz at 1.2 V and 27 C, and average the power drawn from VDD, the three references and IREF over at least 1 ms.
- Pass when the sum is at most 1.0 mW.

Flags
~~~~~

- A shot without STOP must read 1023 with NORET high.
- A second START anywhere from the shot's own START until CLR falls, one cycle after DONE, must raise OVERRUN with the running shot's code unharmed. A START after CLR falls starts the next conversion and raises nothing.
- OVERRUN rises on the third rising CLK edge after a START that the converter did not take, or at HOLD for one early in the shot, and clears on the edge where the next conversion leaves idle, two edges after the first edge that sees STARTED.
- A START that the gating ignores in the half cycle after CLR falls, followed within three cycles by another START, makes that conversion read OVERRUN although it converted (the note on OVERRUN at the end of a conversion). The tester keeps shots at least 400 ns apart, so it never sees this.
