# brevflight

brevflight is the time-to-digital back end of a short-range pulsed LiDAR receiver that watches rooms for falls in elder care.
It turns the interval between the laser's START edge and the returning STOP edge into a 10-bit code at 28 codes/ns over 2 to 30 ns (about 0.3 to 4.5 m).
A gated 20 uA current charges an integrator for exactly the interval, a flip-around sample-and-hold keeps the result, and a 10-bit SAR ADC with a binary cmim DAC digitises it.
It is transistor-level IP on IHP SG13G2 with 1.2 V sg13_lv devices, for a supply of 1.14 to 1.26 V and 0 to 70 C.

```
 FE_OUT ---[schmitt]--+
                      +--[stop_mux]--- STOP ---+
 STOP_EXT -[schmitt]--+     EXT_SEL            |
                                               v
 START ----[schmitt]--[stop_mux]---------> [gating] --SUM--> [integrator] --> [sample_hold] --> [sar_dac] --> [comparator]
                         IREF -->[bias]       |                  ^ INT_RST        ^ HOLD          ^ SAMPLE, B[9:0]   | CMP
                                              | STARTED, STOPPED |                |               |                  v
                                              +------------------+----------------+---------------+-------------> [control logic]
                                                                                             CODE[9:0], DONE, NORET, OVERRUN
```

## Results

From `bash .ci/run` (build/signoff/brevflight/spec in a fresh clone), every figure on the schematic netlists.
The corner is where the row has the least margin. A row with no figure was not built yet.

| row | limit | worst | corner | signoff's verdict |
| --- | --- | --- | --- | --- |
| function_tt | at least 200, at most 500 code | 292 | tt_1p20V_27C | met on the schematic |
| function | at least 200, at most 500 code | 263 | ss_1p14V_0C | met on the schematic |
| monotonic | at least 1  | 1 | tt_1p20V_27C | met on the schematic |
| fit_error_tt | at most 3 LSB | 0.306 | tt_1p20V_27C | met on the schematic |
| fit_error | at most 6 LSB | 1.053 | ss_1p14V_0C | met on the schematic |
| slope | at least 23.8, at most 32.2 codes/ns | 24.9255 | ss_1p14V_0C | met on the schematic |
| code_min | at least 16 code | 64 | ss_1p14V_0C | met on the schematic |
| code_max | at most 1007 code | 941 | ff_1p26V_70C | met on the schematic |
| code_min_mismatch | at least 16 code | 47.3837 | ss_1p14V_0C, 3sigma of 10 samples | met on the schematic |
| code_max_mismatch | at most 1007 code | 978.043 | ff_1p26V_70C, 3sigma of 10 samples | met on the schematic |
| ripple_shift | at most 4 LSB | 5 | ff_1p26V_70C | missed on the schematic |
| droop | at most 0.7 mV | 0.0384 | ff_1p26V_70C | met on the schematic |
| ext_stop | at most 6 LSB | 2 | tt_1p20V_27C | met on the schematic |
| power | at most 1 mW | 0.418663 | tt_1p20V_27C | met on the schematic |
| stability_integrator | at least 60 deg | 96.5394 | ff_1p26V_70C | met on the schematic |
| stability_hold | at least 60 deg | 65.6885 | ff_1p26V_70C | met on the schematic |
| model_agreement | at most 2 LSB | none | | not measured |
| model_inl | at most 1.5 (stretch) LSB | none | | not measured (stretch) |
| time_noise | at most 40 (stretch) ps | 39.8324 | tt_1p20V_27C | met on the schematic (stretch) |
| logic_bench | at most 0 count | none | | not measured |
| flow_setup_slack | at least 0 ns | none | | not measured |
| flow_hold_slack | at least 0 ns | none | | not measured |
| flow_violations | at most 0 count | none | | not measured |
| ripple_pin_step | at least 19 mV | 16.241 | ss_1p14V_0C | missed on the schematic |
| ripple_placement | at most 0.5 ns | 0.13 | ss_1p14V_0C | met on the schematic |

Not built yet, and listed in signoff/pending: the real-number model, the logic's command bench in the sign-off run, the OpenROAD flow of the logic, and the drawn core.
Every figure above is from schematic netlists with estimated wire loads, including fit_error_tt and droop, which the specification holds on the extracted core.
The transfer curve at the three corners is in doc/transfer.png (scripts/plot_transfer.py over the same run).

CI's wall time: `bash .ci/run` took 1774 s (29.6 minutes) on a fresh clone with an empty HOME, on this 8-core machine. The sign-off run's spec check took 1511 s and the planted fault 255 s. The longest decks are the ripple bench (about 17 core-minutes a corner) and the power bench with the logic as kit cells (about 13 core-minutes).
Its last line was SIGNOFF OPEN: everything that failed is listed in signoff/pending, so nothing is signed off yet.

## Running it

The kit (IHP SG13G2 under `PDK_ROOT`), ngspice 45, Icarus Verilog, Yosys and `signoff` must be on the machine.
`signoff` is the project's sign-off command and is not part of this repository.
Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending.

```
python3 -m pip install numpy pytest matplotlib
make shot       # one 10 ns shot through the whole converter at tt_1p20V_27C, prints its code
make check      # pytest, the logic testbench and signoff run on every configuration in signoff/
```

`bash .ci/run` installs what it needs and runs `make check`, as CI does.

## Layout of the repository

| folder | contents |
| --- | --- |
| circuits/ | one block a file, hand-written SPICE subcircuits, and the co-simulation view of the logic |
| rtl/ | the control logic in SystemVerilog |
| synth/ | Yosys script and the netlist writer that give the logic as kit cells for the power bench |
| benches/ | plain ngspice decks, one for each bench of signoff/brevflight.toml |
| sizing/ | gm/ID and delay tables from ngspice sweeps (`make sizing`) |
| measure/ | line fit, monotonicity and worst-case pick used by the benches |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | pytest tests, the logic testbench, test cases and planted faults |
| doc/ | design review, datasheet and design notes |
