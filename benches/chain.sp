chain: intervals of 2, 5, 10, 20 and 30 ns through the whole converter
.include circuits/brevflight.spice
.include circuits/integrator.spice
.include circuits/sample_hold.spice
.include circuits/brevflight_ctrl_cosim.spice
.include benches/supply.spice
.include benches/fixture.spice

* FIVE SHOTS 400 NS APART, STOP BY DISCRIMINATOR
Vstart start_src 0 pwl(0 0 150n 0 150.2n {vdd} 154n {vdd} 154.2n 0 550n 0 550.2n {vdd} 554n {vdd} 554.2n 0
+ 950n 0 950.2n {vdd} 954n {vdd} 954.2n 0 1350n 0 1350.2n {vdd} 1354n {vdd} 1354.2n 0 1750n 0 1750.2n {vdd} 1754n {vdd} 1754.2n 0)
Vfe fe_src 0 pwl(0 0.3 152n 0.3 152.2n 0.95 156n 0.95 156.2n 0.3 555n 0.3 555.2n 0.95 559n 0.95 559.2n 0.3
+ 960n 0.3 960.2n 0.95 964n 0.95 964.2n 0.3 1370n 0.3 1370.2n 0.95 1374n 0.95 1374.2n 0.3
+ 1780n 0.3 1780.2n 0.95 1784n 0.95 1784.2n 0.3)
Vsel sel_src 0 0
Vext ext_src 0 0

.tran 1n 2150n
.save v(vdd) v(done) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(xdut.sum) v(xdut.held) v(xdut.hold)

.control
run
meas tran vdd_end find v(vdd) at=2140n
let half = vdd_end/2
let codeword = (v(code0) gt half) + 2*(v(code1) gt half) + 4*(v(code2) gt half) + 8*(v(code3) gt half) + 16*(v(code4) gt half) + 32*(v(code5) gt half) + 64*(v(code6) gt half) + 128*(v(code7) gt half) + 256*(v(code8) gt half) + 512*(v(code9) gt half)
let sum_lowest = 1
let shot = 0
foreach interval 2 5 10 20 30
  let shot = shot + 1
  let tstart = 150n + (shot - 1) * 400n
  unlet tdone
  meas tran tdone when v(done)=$&half rise=$&shot
  let tread = tdone + 5n
  unlet code
  meas tran code find codeword at=$&tread
  echo "code_{$interval}ns = $&code"

* SUM DURING THE RAMP
  let ramp_from = tstart + 1n
  let ramp_to = tstart + $interval * 1n
  unlet sum_min
  meas tran sum_min min v(xdut.sum) from=$&ramp_from to=$&ramp_to
  if sum_min < sum_lowest
    let sum_lowest = sum_min
  end

* HELD LEVEL
  unlet thold
  meas tran thold when v(xdut.hold)=$&half rise=$&shot
  let theld = thold + 30n
  unlet held
  meas tran held find v(xdut.held) at=$&theld
  echo "held_{$interval}ns_v = $&held"
end
echo "sum_min_v = $&sum_lowest"
.endc
.end
