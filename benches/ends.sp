ends: the 2 and 30 ns codes, for mismatch samples
.include circuits/brevflight.spice
.include circuits/integrator.spice
.include circuits/sample_hold.spice
.include circuits/brevflight_ctrl_cosim.spice
.include benches/supply.spice
.include benches/fixture.spice

Vstart start_src 0 pwl(0 0 300n 0 300.2n {vdd} 304n {vdd} 304.2n 0 700n 0 700.2n {vdd} 704n {vdd} 704.2n 0)
Vfe fe_src 0 pwl(0 0.3 302n 0.3 302.2n 0.95 306n 0.95 306.2n 0.3 730n 0.3 730.2n 0.95 734n 0.95 734.2n 0.3)
Vsel sel_src 0 0
Vext ext_src 0 0

.tran 1n 1100n
.save v(vdd) v(done) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)

.control
run
meas tran vdd_end find v(vdd) at=1090n
let half = vdd_end/2
let codeword = (v(code0) gt half) + 2*(v(code1) gt half) + 4*(v(code2) gt half) + 8*(v(code3) gt half) + 16*(v(code4) gt half) + 32*(v(code5) gt half) + 64*(v(code6) gt half) + 128*(v(code7) gt half) + 256*(v(code8) gt half) + 512*(v(code9) gt half)
let shot = 0
foreach interval 2 30
  let shot = shot + 1
  unlet tdone
  meas tran tdone when v(done)=$&half rise=$&shot
  let tread = tdone + 5n
  unlet code
  meas tran code find codeword at=$&tread
  echo "code_{$interval}ns = $&code"
end
.endc
.end
