shot10: a shot without STOP, then 10 ns by discriminator and 10 ns by STOP_EXT
.include circuits/brevflight.spice
.include circuits/brevflight_ctrl_cosim.spice

.include benches/supply.spice
.include benches/fixture.spice

* SHOTS, START 4 NS WIDE
Vstart start_src 0 pwl(0 0 300n 0 300.2n {vdd} 304n {vdd} 304.2n 0 700n 0 700.2n {vdd} 704n {vdd} 704.2n 0 1140n 0 1140.2n {vdd} 1144n {vdd} 1144.2n 0)
Vfe fe_src 0 pwl(0 0.3 710n 0.3 710.2n 0.95 714n 0.95 714.2n 0.3)
Vsel sel_src 0 pwl(0 0 1090n 0 1090.2n {vdd})
Vext ext_src 0 pwl(0 0 1150n 0 1150.2n {vdd} 1154n {vdd} 1154.2n 0)

.tran 1n 1490n
.save v(vdd) v(done) v(noret) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(xdut.xcore.ramp) v(xdut.held) v(xdut.sample) v(xdut.top) v(xdut.hold)
+ v(clk) v(start) v(fe_out) v(xdut.stop_g) v(xdut.started) v(xdut.stopped) v(xdut.clr) v(xdut.int_rst) v(xdut.cmp_clk)

.control
run
meas tran vdd_end find v(vdd) at=1485n
let half = vdd_end/2
let codeword = (v(code0) gt half) + 2*(v(code1) gt half) + 4*(v(code2) gt half) + 8*(v(code3) gt half) + 16*(v(code4) gt half) + 32*(v(code5) gt half) + 64*(v(code6) gt half) + 128*(v(code7) gt half) + 256*(v(code8) gt half) + 512*(v(code9) gt half)

* CODES AFTER EACH DONE
* Each shot's code is kept as shot_codeN. A vector named code1 would replace the node voltage
* of CODE1 in the plot, and the waveforms below would carry a constant for that bit.
foreach shot 1 2 3
  unlet tdone
  meas tran tdone when v(done)=$&half rise=$shot
  let tread = tdone + 5n
  unlet code
  meas tran code find codeword at=$&tread
  let shot_code$shot = code
  echo "code_shot$shot = $&code"
end
echo "code_10ns = $&shot_code2"
let delta = abs(shot_code3 - shot_code2)
echo "ext_delta_lsb = $&delta"

* NO-STOP SHOT
meas tran tdone1 when v(done)=$&half rise=1
let tnoret = tdone1 + 5n
meas tran noret_first find v(noret) at=$&tnoret
let noret_flag = noret_first gt half
echo "noret_no_stop = $&noret_flag"

* INTEGRATOR AT EACH START
meas tran ramp_start1 find v(xdut.xcore.ramp) at=299.9n
meas tran ramp_start2 find v(xdut.xcore.ramp) at=699.9n
meas tran ramp_start3 find v(xdut.xcore.ramp) at=1139.9n
let highest = ramp_start1
let lowest = ramp_start1
if ramp_start2 > highest
  let highest = ramp_start2
end
if ramp_start3 > highest
  let highest = ramp_start3
end
if ramp_start2 < lowest
  let lowest = ramp_start2
end
if ramp_start3 < lowest
  let lowest = ramp_start3
end
let spread = (highest - lowest) / 0.5m
echo "ramp_at_start_v = $&ramp_start1"
echo "ramp_start_spread_lsb = $&spread"

* HELD VOLTAGE AT THE END OF DAC SAMPLING
* Read where SAMPLE has fallen by a tenth, before the DAC's switches open. At the half-way
* point the release kick of the switches has already moved HELD.
let edge_start = 0.9 * vdd_end
meas tran tsample_end when v(xdut.sample)=$&edge_start fall=2
let tlate = tsample_end + 15n
meas tran held_end find v(xdut.held) at=$&tsample_end
meas tran held_late find v(xdut.held) at=$&tlate
let settle = abs(held_end - held_late) / 0.5m
echo "hold_settle_lsb = $&settle"

* HELD OVER THE LAST 10 NS OF SAMPLING, WHILE THE DAC STILL LOADS IT
let tlast = tsample_end - 10n
meas tran held_last_max max v(xdut.held) from=$&tlast to=$&tsample_end
meas tran held_last_min min v(xdut.held) from=$&tlast to=$&tsample_end
let sampled_move = (held_last_max - held_last_min) / 0.5m
echo "held_move_sampling_lsb = $&sampled_move"

* TOP PLATE AND HELD DURING THE NO-STOP CONVERSION
* The window runs on 40 ns past DONE, over FINISH, where SAMPLE rises and the DAC's bottom
* plates leave their last code for HELD.
meas tran thold1 when v(xdut.hold)=$&half rise=1
let tafter1 = tdone1 + 40n
meas tran top_min_v min v(xdut.top) from=$&thold1 to=$&tafter1
meas tran held_max_v max v(xdut.held) from=$&thold1 to=$&tafter1
let held_headroom_v = vdd_end - held_max_v
echo "top_min_v = $&top_min_v"
echo "held_max_v = $&held_max_v"
echo "held_headroom_v = $&held_headroom_v"

* WAVEFORMS FOR scripts/plot_shot.py
* Written last and into the run's own folder. A probe missing from the netlist makes wrdata
* write no file at all, and the figures above are printed already.
set wr_singlescale
set wr_vecnames
wrdata shot10_waves.txt v(vdd) v(clk) v(start) v(fe_out) v(xdut.stop_g) v(xdut.started) v(xdut.stopped)
+ v(xdut.hold) v(xdut.sample) v(xdut.clr) v(xdut.int_rst) v(xdut.cmp_clk) v(done) v(noret)
+ v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(xdut.xcore.ramp) v(xdut.held) v(xdut.top)
.endc
.end
