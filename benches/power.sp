power: one 20 ns shot and the idle rest of a 1 us period at a 1 MHz shot rate, with the control logic as kit cells
.include circuits/brevflight.spice

* SUPPLY, 1 OHM
* The 1 nH of the other benches changes no average and tripled this bench's run time.
Vsupply vdd_src 0 pwl(0 0 10n {vdd})
Rsupply vdd_src vdd 1
.include benches/fixture.spice

* LOGIC AS THE FLOW'S FINAL NETLIST
* brevflight_ctrl_gates holds the routed logic's cells, clock tree and buffers included (make gates).
.subckt brevflight_ctrl CLK RST_N START STARTED STOPPED CMP HOLD INT_RST CLR SAMPLE CMP_CLK
+ B9 B8 B7 B6 B5 B4 B3 B2 B1 B0 CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0
+ DONE NORET OVERRUN VDD VSS
Xgates CLK RST_N START STARTED STOPPED CMP HOLD INT_RST CLR SAMPLE CMP_CLK
+ B9 B8 B7 B6 B5 B4 B3 B2 B1 B0 CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0
+ DONE NORET OVERRUN VDD VSS brevflight_ctrl_gates
.ends brevflight_ctrl

* ONE 20 NS SHOT
Vstart start_src 0 pwl(0 0 240n 0 240.2n {vdd} 244n {vdd} 244.2n 0)
Vfe fe_src 0 pwl(0 0.3 260n 0.3 260.2n 0.95 264n 0.95 264.2n 0.3)
Vsel sel_src 0 0
Vext ext_src 0 0

.tran 1n 790n
.save v(vdd) v(vcm_src) v(vrefp_src) v(vrefn_src) v(iref) i(vsupply) i(vvcm) i(vvrefp) i(vvrefn) v(done)

.control
run

* ENERGY OF THE SHOT, THEN THE IDLE REST OF THE PERIOD
* The shot's energy is taken from START to 690 ns, 100 ns after CLR falls. The rest of the 1 us
* period counts at the idle power of the next 100 ns, five whole CLK periods, because idle
* repeats every CLK period and each simulated ns of the kit-cell logic is costly.
let p_supply = -v(vdd) * i(vsupply)
let p_refs = -v(vcm_src) * i(vvcm) - v(vrefp_src) * i(vvrefp) - v(vrefn_src) * i(vvrefn)
let p_bias = v(iref) * 10u
let p_total = p_supply + p_refs + p_bias
let half = v(vdd)[length(v(vdd)) - 1]/2
let tdone = -1
meas tran tdone when v(done)=$&half rise=1
if (tdone < 240n) | (tdone > 640n)
  echo "power: no DONE between START and 640 ns"
  quit 1
end
meas tran shot_w avg p_total from=240n to=690n
meas tran idle_w avg p_total from=690n to=790n
meas tran idle_supply_w avg p_supply from=690n to=790n
meas tran shot_supply_w avg p_supply from=240n to=690n
let total = (shot_w*450n + idle_w*550n)/1u * 1000
let supply = (shot_supply_w*450n + idle_supply_w*550n)/1u * 1000
let idle = idle_supply_w * 1000
echo "power_mw = $&total"
echo "supply_mw = $&supply"
echo "idle_supply_mw = $&idle"
.endc
.end
