chain: intervals of 2, 5, 10, 20 and 30 ns through the whole converter
.include circuits/brevflight.spice
.include circuits/brevflight_ctrl_cosim.spice
.include benches/supply.spice
.include benches/fixture.spice

* FIVE SHOTS, STOP BY DISCRIMINATOR
* The first four START 10 ns before a rising CLK edge. The 30 ns shot starts 3 ns before one,
* so its HOLD comes at the earliest phase, 20 ns sooner after STOP than in the others.
Vstart start_src 0 pwl(0 0 300n 0 300.2n {vdd} 304n {vdd} 304.2n 0 700n 0 700.2n {vdd} 704n {vdd} 704.2n 0
+ 1100n 0 1100.2n {vdd} 1104n {vdd} 1104.2n 0 1500n 0 1500.2n {vdd} 1504n {vdd} 1504.2n 0 1907n 0 1907.2n {vdd} 1911n {vdd} 1911.2n 0)
Vfe fe_src 0 pwl(0 0.3 302n 0.3 302.2n 0.95 306n 0.95 306.2n 0.3 705n 0.3 705.2n 0.95 709n 0.95 709.2n 0.3
+ 1110n 0.3 1110.2n 0.95 1114n 0.95 1114.2n 0.3 1520n 0.3 1520.2n 0.95 1524n 0.95 1524.2n 0.3
+ 1937n 0.3 1937.2n 0.95 1941n 0.95 1941.2n 0.3)
Vsel sel_src 0 0
Vext ext_src 0 0

.tran 1n 2250n
.save v(vdd) v(done) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(xdut.xcore.sum) v(xdut.held) v(xdut.hold)

.control
run
meas tran vdd_end find v(vdd) at=2245n
let half = vdd_end/2
let codeword = (v(code0) gt half) + 2*(v(code1) gt half) + 4*(v(code2) gt half) + 8*(v(code3) gt half) + 16*(v(code4) gt half) + 32*(v(code5) gt half) + 64*(v(code6) gt half) + 128*(v(code7) gt half) + 256*(v(code8) gt half) + 512*(v(code9) gt half)
let sum_lowest = 1
let shot = 0
let start_times = vector(5)
let start_times[0] = 300n
let start_times[1] = 700n
let start_times[2] = 1100n
let start_times[3] = 1500n
let start_times[4] = 1907n
foreach interval 2 5 10 20 30
  let tstart = start_times[shot]
  let shot = shot + 1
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
