Integrator reset inside the DAC's sampling
==========================================

hold_settle read 0.545 LSB at ss_1p14V_0C against its 0.5 LSB, with 0.35 at tt_1p20V_27C and 0.14 at ff_1p26V_70C (CI run at commit 3785579, extracted core).
Three changes to the OTA had not closed it (the note on the gain boost of the OTA).

Cause
-----

The logic raised INT_RST and CLR one cycle after HOLD, which is 20 ns before SAMPLE falls.
The integrator's reset then slews the ramp from about 0.47 V down to its reset level of 0.37 V in the DAC's last 20 ns of sampling.
Both amplifiers take their PMOS bias from the one PBIAS line, and PBIAS drifted by 1.9 mV during that slew in a 10 ns shot at ss_1p14V_0C.
The hold amplifier's output stage follows PBIAS, so HELD was still moving when the DAC's top switch opened, and it moved on by 0.27 mV in the next 15 ns.

Fix
---

INT_RST and CLR now rise one cycle after SAMPLE falls, at the CLK edge that sets the second trial bit and lets HOLD fall.
Nothing samples HELD at that time, because the DAC holds its own charge from the falling edge of SAMPLE on.
The DAC still samples for two cycles after HOLD, NORET still takes STOPPED as it was at the HOLD edge, and DONE and the end of the sequence are where they were.

``signoff sim signoff/brevflight.toml shot10 --corner C`` on the circuits of commit 2fe2f21 (extracted core, ngspice's truncation factor still at 1) gave the rows marked after. The row marked before is the CI run at commit 3785579.

==============================  ============  ============  ============
figure                          tt_1p20V_27C  ss_1p14V_0C   ff_1p26V_70C
==============================  ============  ============  ============
hold_settle_lsb, before         0.35          0.545         0.14
hold_settle_lsb, after          0.167         0.047         0.363
code_10ns, after                285           258           317
ext_delta_lsb, after            2             2             2
ramp_start_spread_lsb, after    0.77          0.60          0.81
==============================  ============  ============  ============

The ff figure rose from 0.14 to 0.36 LSB and stays inside the row.
The droop bench follows the new order, with INT_RST rising 150 ns after START, and measures its 1 us from 40 ns after that rise, as it did before.
It read 0.367 mV at ff_1p26V_70C (0.244 mV before).
The logic testbench checks INT_RST and CLR one cycle after SAMPLE falls.

At the low-supply hot crossing corners the later reset costs reset_level: 1.37 LSB at ss_1p14V_70C and 1.31 LSB at ff_1p14V_70C against 1 LSB, where the old order read 0.31 LSB at ss_1p14V_70C.
After a shot without STOP the integrator now runs 40 ns longer into its rail and has 40 ns less of reset before the next START, 400 ns after the last in the benches.
The crossing record lists it ("Crossing corners"), with a bound on the ramp of a shot without STOP as the repair in view.
