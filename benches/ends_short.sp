ends_short: one 2 ns shot, for mismatch samples
.include circuits/brevflight.spice
.include circuits/brevflight_ctrl_cosim.spice
.include benches/supply.spice
.include benches/fixture.spice

Vstart start_src 0 pwl(0 0 300n 0 300.2n {vdd} 304n {vdd} 304.2n 0)
Vfe fe_src 0 pwl(0 0.3 302n 0.3 302.2n 0.95 306n 0.95 306.2n 0.3)
Vsel sel_src 0 0
Vext ext_src 0 0

.tran 1n 650n
.save v(vdd) v(done) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)

.control
run
meas tran vdd_end find v(vdd) at=645n
let half = vdd_end/2
let codeword = (v(code0) gt half) + 2*(v(code1) gt half) + 4*(v(code2) gt half) + 8*(v(code3) gt half) + 16*(v(code4) gt half) + 32*(v(code5) gt half) + 64*(v(code6) gt half) + 128*(v(code7) gt half) + 256*(v(code8) gt half) + 512*(v(code9) gt half)
meas tran tdone when v(done)=$&half rise=1
let tread = tdone + 5n
meas tran code find codeword at=$&tread
echo "code_2ns = $&code"
.endc
.end
