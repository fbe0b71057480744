history: the same 20 ns interval after a 2 ns shot and after a 30 ns shot, then a START just after DONE
.include circuits/brevflight.spice
.include circuits/brevflight_ctrl_cosim.spice
.include benches/supply.spice
.include benches/fixture.spice

* SHOTS OF 2, 20, 30 AND 20 NS, 400 NS APART
* The last shot's DONE rises on the CLK edge at 1830 ns and CLR falls on the next. A fifth
* START 1 ns after DONE, the earliest a host can answer DONE, comes while the gating ignores
* it, so it must raise OVERRUN.
Vstart start_src 0 pwl(0 0 300n 0 300.2n {vdd} 304n {vdd} 304.2n 0 700n 0 700.2n {vdd} 704n {vdd} 704.2n 0
+ 1100n 0 1100.2n {vdd} 1104n {vdd} 1104.2n 0 1500n 0 1500.2n {vdd} 1504n {vdd} 1504.2n 0
+ 1831n 0 1831.2n {vdd} 1835n {vdd} 1835.2n 0)
Vfe fe_src 0 pwl(0 0.3 302n 0.3 302.2n 0.95 306n 0.95 306.2n 0.3 720n 0.3 720.2n 0.95 724n 0.95 724.2n 0.3
+ 1130n 0.3 1130.2n 0.95 1134n 0.95 1134.2n 0.3 1520n 0.3 1520.2n 0.95 1524n 0.95 1524.2n 0.3)
Vsel sel_src 0 0
Vext ext_src 0 0

.tran 1n 1940n
.save v(vdd) v(done) v(overrun) v(start) v(xdut.hold) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)

.control
run
meas tran vdd_end find v(vdd) at=1935n
let half = vdd_end/2
let codeword = (v(code0) gt half) + 2*(v(code1) gt half) + 4*(v(code2) gt half) + 8*(v(code3) gt half) + 16*(v(code4) gt half) + 32*(v(code5) gt half) + 64*(v(code6) gt half) + 128*(v(code7) gt half) + 256*(v(code8) gt half) + 512*(v(code9) gt half)

* CODE AFTER EACH DONE
* A DONE that never comes leaves the code at -1, which no limit accepts.
foreach shot 1 2 3 4
  let code = -1
  let tdone = -1
  meas tran tdone when v(done)=$&half rise=$shot
  if tdone > 0
    let tread = tdone + 5n
    meas tran code find codeword at=$&tread
  end
  let code$shot = code
  echo "code_shot$shot = $&code"
end
echo "code_20ns_after_2ns = $&code2"
echo "code_20ns_after_30ns = $&code4"
if code2 >= 0
  if code4 >= 0
    let history = abs(code4 - code2)
    echo "history_lsb = $&history"
  end
end

* START AFTER DONE
* The START must raise OVERRUN and start nothing: 1 when it does, 0 when either fails.
let late_start = 0
let tdone_last = -1
let tlate = -1
meas tran tdone_last when v(done)=$&half rise=4
meas tran tlate when v(start)=$&half rise=5
if (tdone_last > 0) & (tlate > 0)
  let delay = (tlate - tdone_last)*1e9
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
