core_block: a 10 ns interval through t2v_core with the DAC's 2.3 pF on HELD, held step per ns
.param start_at = 150n
.param interval = 10n

* SUPPLY AND REFERENCES
.include benches/supply.spice
.include circuits/supply_filter.spice
Xfilter vdd vdda 0 supply_filter
Vvcm vcm_src 0 pwl(0 0 10n 0.35)
Rvcm vcm_src vcm 10
Vvrefp vrefp_src 0 pwl(0 0 10n 0.855)
Rvrefp vrefp_src vrefp 10
Iref 0 iref 10u
Riref iref 0 10meg
Ciref iref 0 1p
.ic v(iref)=0.43 v(xcore.nbias)=0.43

* SEQUENCE OF ONE SHOT, 50 OHM AND 200 PS EDGES
* CLR and INT_RST fall at 100 ns, START rises at 150 ns, STOP 10 ns later, HOLD 70 ns after START.
Vclr clr_src 0 pwl(0 {vdd} 100n {vdd} 100.2n 0)
Rclr clr_src clr 50
Rintrst clr int_rst 50
Vstart start_src 0 pwl(0 0 {start_at} 0 {start_at + 0.2n} {vdd} {start_at + 4n} {vdd} {start_at + 4.2n} 0)
Rstart start_src start 50
Vstop stop_src 0 pwl(0 0 {start_at + interval} 0 {start_at + interval + 0.2n} {vdd} {start_at + interval + 4n} {vdd} {start_at + interval + 4.2n} 0)
Rstop stop_src stop 50
Vhold hold_src 0 pwl(0 0 {start_at + 70n} 0 {start_at + 70.2n} {vdd})
Rhold hold_src hold 50

* CORE WITH THE DAC'S INPUT CAPACITANCE ON HELD AND GATE LOADS ON ITS FLAGS
Xcore iref start stop clr vcm vrefp int_rst hold held started stopped vdda vdd 0 t2v_core
XCdac held 0 cap_cmim w=39.16u l=39.16u
Xbuf_started started started_l vdd 0 sg13g2_buf_1
Xbuf_stopped stopped stopped_l vdd 0 sg13g2_buf_1

.control
save held
tran 0.1n 270n

* HELD STEP 40 NS AFTER HOLD OVER THE 10 NS INTERVAL
* The ramp itself carries the steering kicks at START and STOP, so the rate is taken from the
* held voltage, where both edges' charge is in and the gating delays cancel.
let held_before = -1
let held_after = -1
meas tran held_before find v(held) at=145n
meas tran held_after find v(held) at=260n
if held_before > 0.2 and held_after > 0.2
  let held_step_mv = (held_after - held_before) * 1000
  let held_mv_per_ns = held_step_mv / 10
  echo "held_step_mv = $&held_step_mv"
  echo "held_mv_per_ns = $&held_mv_per_ns"
else
  echo "core_block: a held level could not be measured"
end
.endc
.end
