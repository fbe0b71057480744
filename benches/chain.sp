chain: intervals of 2, 5, 10, 20 and 30 ns through the whole converter
.include circuits/brevflight.spice
.include circuits/brevflight_ctrl_cosim.spice
.include benches/supply.spice
.include benches/fixture.spice

* FIVE SHOTS 400 NS APART, STOP BY DISCRIMINATOR
Vstart start_src 0 pwl(0 0 200n 0 200.2n {vdd} 204n {vdd} 204.2n 0 600n 0 600.2n {vdd} 604n {vdd} 604.2n 0
+ 1000n 0 1000.2n {vdd} 1004n {vdd} 1004.2n 0 1400n 0 1400.2n {vdd} 1404n {vdd} 1404.2n 0 1800n 0 1800.2n {vdd} 1804n {vdd} 1804.2n 0)
Vfe fe_src 0 pwl(0 0.3 202n 0.3 202.2n 0.95 206n 0.95 206.2n 0.3 605n 0.3 605.2n 0.95 609n 0.95 609.2n 0.3
+ 1010n 0.3 1010.2n 0.95 1014n 0.95 1014.2n 0.3 1420n 0.3 1420.2n 0.95 1424n 0.95 1424.2n 0.3
+ 1830n 0.3 1830.2n 0.95 1834n 0.95 1834.2n 0.3)
Vsel sel_src 0 0
Vext ext_src 0 0

.tran 1n 2130n
.save v(vdd) v(done) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(xdut.xcore.sum) v(xdut.held) v(xdut.hold)

.control
run
meas tran vdd_end find v(vdd) at=2125n
let half = vdd_end/2
let codeword = (v(code0) gt half) + 2*(v(code1) gt half) + 4*(v(code2) gt half) + 8*(v(code3) gt half) + 16*(v(code4) gt half) + 32*(v(code5) gt half) + 64*(v(code6) gt half) + 128*(v(code7) gt half) + 256*(v(code8) gt half) + 512*(v(code9) gt half)
let sum_lowest = 1
let shot = 0
foreach interval 2 5 10 20 30
  let shot = shot + 1
  let tstart = 200n + (shot - 1) * 400n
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
  meas tran sum_min min v(xdut.xcore.sum) from=$&ramp_from to=$&ramp_to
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
