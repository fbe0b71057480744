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

RESULTS_TABLE

Not built yet, and listed in signoff/pending: the real-number model, the logic's command bench in the sign-off run, the OpenROAD flow of the logic, and the drawn core.
Every figure above is from schematic netlists with estimated wire loads, including fit_error_tt and droop, which the specification holds on the extracted core.
The transfer curve at the three corners is in doc/transfer.png (scripts/plot_transfer.py over the same run).

CI_TIME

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
