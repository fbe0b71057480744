history: the same 20 ns interval after a 2 ns shot and after a 30 ns shot
.include circuits/brevflight.spice
.include circuits/brevflight_ctrl_cosim.spice
.include benches/supply.spice
.include benches/fixture.spice

* SHOTS OF 2, 20, 30 AND 20 NS, 400 NS APART
Vstart start_src 0 pwl(0 0 200n 0 200.2n {vdd} 204n {vdd} 204.2n 0 600n 0 600.2n {vdd} 604n {vdd} 604.2n 0
+ 1000n 0 1000.2n {vdd} 1004n {vdd} 1004.2n 0 1400n 0 1400.2n {vdd} 1404n {vdd} 1404.2n 0)
Vfe fe_src 0 pwl(0 0.3 202n 0.3 202.2n 0.95 206n 0.95 206.2n 0.3 620n 0.3 620.2n 0.95 624n 0.95 624.2n 0.3
+ 1030n 0.3 1030.2n 0.95 1034n 0.95 1034.2n 0.3 1420n 0.3 1420.2n 0.95 1424n 0.95 1424.2n 0.3)
Vsel sel_src 0 0
Vext ext_src 0 0

.tran 1n 1730n
.save v(vdd) v(done) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)

.control
run
meas tran vdd_end find v(vdd) at=1725n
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
.endc
.end
