phase: 30 ns with START just before and just after a rising CLK edge, a STOP 60 ns after START, then a START just before CLR falls
.include circuits/brevflight.spice
.include circuits/brevflight_ctrl_cosim.spice

.include benches/supply.spice
.include benches/fixture.spice

* SHOTS, START 4 NS WIDE
* CLK rises at 10 ns and every 20 ns after. The first START comes 3 ns before the edge at 310 ns,
* so the logic sees STARTED at that edge and HOLD comes as early as it can. The second comes
* 0.5 ns after the edge at 710 ns, so STARTED waits a whole cycle and HOLD as late as it can.
* The third shot's DONE rises on the CLK edge at 1430 ns and CLR falls on the edge at 1450 ns.
* A fourth START 19 ns after DONE, the latest before CLR falls, is ignored by the gating, so it
* must raise OVERRUN.
Vstart start_src 0 pwl(0 0 307n 0 307.2n {vdd} 311n {vdd} 311.2n 0 710.5n 0 710.7n {vdd} 714.5n {vdd} 714.7n 0
+ 1100n 0 1100.2n {vdd} 1104n {vdd} 1104.2n 0 1449n 0 1449.2n {vdd} 1453n {vdd} 1453.2n 0)
Vfe fe_src 0 pwl(0 0.3 337n 0.3 337.2n 0.95 341n 0.95 341.2n 0.3 740.5n 0.3 740.7n 0.95 744.5n 0.95 744.7n 0.3
+ 1160n 0.3 1160.2n 0.95 1164n 0.95 1164.2n 0.3)
Vsel sel_src 0 0
Vext ext_src 0 0

.tran 1n 1560n
.save v(vdd) v(done) v(noret) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(xdut.hold) v(xdut.held) v(xdut.top) v(xdut.started) v(overrun) v(start)

.control
run
meas tran vdd_end find v(vdd) at=1555n
let half = vdd_end/2
let codeword = (v(code0) gt half) + 2*(v(code1) gt half) + 4*(v(code2) gt half) + 8*(v(code3) gt half) + 16*(v(code4) gt half) + 32*(v(code5) gt half) + 64*(v(code6) gt half) + 128*(v(code7) gt half) + 256*(v(code8) gt half) + 512*(v(code9) gt half)

* CODES AND HOLD DELAYS
foreach shot 1 2 3
  unlet tdone
  meas tran tdone when v(done)=$&half rise=$shot
  let tread = tdone + 5n
  unlet code
  meas tran code find codeword at=$&tread
  let code$shot = code
  unlet thold
  meas tran thold when v(xdut.hold)=$&half rise=$shot
  let thold$shot = thold
  let tdone$shot = tdone
  let theld = thold + 30n
  unlet held
  meas tran held find v(xdut.held) at=$&theld
  let held$shot = held
end
let delay_early = (thold1 - 307.1n) * 1e9
let delay_late = (thold2 - 710.6n) * 1e9
let difference = abs(code1 - code2)
let held_difference = abs(held1 - held2) / 0.5m

* Both shots must have met the edges they were placed for, or the figures fail.
if delay_early > 90 or delay_late < 90
  let difference = 1000
  let held_difference = 1000
end
echo "code_early = $&code1"
echo "code_late = $&code2"
meas tran tstarted when v(xdut.started)=$&half rise=1
let started_lead = (310.1n - tstarted) * 1e9
echo "started_before_edge_ns = $&started_lead"
echo "hold_delay_early_ns = $&delay_early"
echo "hold_delay_late_ns = $&delay_late"
echo "phase_shift_lsb = $&difference"
echo "phase_held_shift_lsb = $&held_difference"

* LATE STOP, OVER RANGE
let tnoret = tdone3 + 5n
meas tran noret_late find v(noret) at=$&tnoret
let noret_flag = noret_late gt half
let tafter3 = tdone3 + 40n
meas tran top_min min v(xdut.top) from=$&thold3 to=$&tafter3
meas tran held_max max v(xdut.held) from=$&thold3 to=$&tafter3
let headroom = vdd_end - held_max
echo "code_late_stop = $&code3"
echo "noret_late_stop = $&noret_flag"
echo "late_stop_top_min_v = $&top_min"
echo "late_stop_held_max_v = $&held_max"
echo "late_stop_held_headroom_v = $&headroom"

* START BEFORE CLR FALLS
* The START must raise OVERRUN and start nothing: 1 when it does, 0 when either fails.
let late_start = 0
let tlate = -1
meas tran tlate when v(start)=$&half rise=4
if tlate > 0
  let delay = (tlate - tdone3)*1e9
  echo "late_start_after_done_ns = $&delay"
  let tread = tlate + 100n
  meas tran overrun_late find v(overrun) at=$&tread
  meas tran hold_late max v(xdut.hold) from=$&tlate to=$&tread
  if (delay > 0) & (delay < 20) & (overrun_late > half) & (hold_late < half)
    let late_start = 1
  end
end
echo "late_start_flagged = $&late_start"
.endc
.end
