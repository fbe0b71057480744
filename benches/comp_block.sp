comparator offset by input ramp, and decision delay at 125 uV

.param center = 0.35 span = 10m cycles = 40 above = 0.35 below = 0.35

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Vcm vcm_src 0 0.35
Rcm vcm_src inp 10

* INN LIKE THE DAC TOP PLATE
* INN hangs on 2.2 pF from the ramp source, as the top plate hangs on the array, so the
* kickback charge comes back at every reset. The 16 um NMOS and 100 fF stand for the
* bottom-plate switches and wiring, which the kickback current also sees. The 1 Mohm
* only sets the DC level, and it conducts only while CLK is low. Left on through the
* evaluation it would turn the kick that follows each decision into a drift of INN that
* depends on the decisions before, which no top plate has. It is a behavioural current,
* so that no switch charge lands on INN. Three decisions at fixed levels come first,
* then a ramp up and down through the threshold.
Vramp ramp 0 pwl(0 {below} 40n {below} 40.2n {above} 60n {above} 60.2n {below} 80n {below}
+ 80.2n {center - span} 100n {center - span} {100n + cycles*20n} {center + span}
+ {100n + 2*cycles*20n} {center - span})
Brest ramp inn i=1e-6*(v(ramp) - v(inn))*v(rest_gate)/v(vdd)
XMswitch bottom vdd ramp 0 sg13_lv_nmos w=16u l=0.13u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u
Cbottom bottom 0 100f
Cdac bottom inn 2.2p

* CLOCK, 50 MHZ
Vclk clk_src 0 pulse(0 {vdd} 10n 200p 200p 9.8n 20n)
Rclk clk_src clk 50
Vrest rest_gate 0 pulse({vdd} 0 9n 200p 200p 12.3n 20n)

Xdut inp inn clk out vdd 0 comparator

* NEXT STAGE
Xflop q q_n clk_ff out rst_n vdd 0 sg13g2_dfrbp_1
Vrst rst_n 0 {vdd}
Vclkff clk_ff 0 0
Cw_out out 0 10f

.control
set center_level = 0.35
set span_level = 10m
set cycle_count = 40

* OFFSET, COARSE THEN FINE
* The threshold is INP - INN where the decision changes, so OUT is high above it.
foreach pass coarse fine
  alterparam center = $center_level
  alterparam span = $span_level
  alterparam cycles = $cycle_count
  reset
  save v(out) v(inp) v(inn) v(ramp) v(vdd)
  let stop_time = 120n + 2*$cycle_count*20n
  tran 1n $&stop_time
  let half = v(vdd)[0]/2
  let ramp_top = 100n + $cycle_count*20n
  meas tran t_up when v(out)=$&half fall=1 td=100n
  meas tran t_down when v(out)=$&half rise=1 td=$&ramp_top
  if (t_up > 0) & (t_down > 0)
    let edge_up = 10.1n + floor((t_up - 10.1n)/20n)*20n - 0.3n
    let edge_down = 10.1n + floor((t_down - 10.1n)/20n)*20n - 0.3n
    meas tran inp_up find v(inp) at=$&edge_up
    meas tran inn_up find v(inn) at=$&edge_up
    meas tran inp_down find v(inp) at=$&edge_down
    meas tran inn_down find v(inn) at=$&edge_down
    meas tran ramp_up find v(ramp) at=$&edge_up
    meas tran ramp_down find v(ramp) at=$&edge_down
    let step_up = inp_up - inn_up
    let step_down = inp_down - inn_down
    let threshold = (step_up + step_down)/2
    let center_next = (ramp_up + ramp_down)/2
    let below_next = 0.35 - step_down - 125u
    let above_next = 0.35 - step_up + 125u
    set center_level = $&center_next
    set below_level = $&below_next
    set above_level = $&above_next
  else
    echo "comp_block: no decision change on the $pass ramp"
    quit 1
  end
  set span_level = 0.6m
  set cycle_count = 50
end
let offset_mv = 1e3*threshold
let hysteresis_mv = 1e3*(step_down - step_up)
echo "offset_mv = $&offset_mv"
echo "hysteresis_mv = $&hysteresis_mv"

* DELAY AT 125 UV BEYOND THE THRESHOLD
* Gate leakage through the 1 Mohm moves INN away from the source at DC, so the source
* levels are moved by that amount before the run. The leakage depends on the level, so
* the shift is read a second time with the moved levels.
let shift = 0
foreach pass 1 2
  let below_source = $below_level - shift
  let above_source = $above_level - shift
  alterparam below = $&below_source
  alterparam above = $&above_source
  reset
  op
  let shift = v(inn) - v(ramp)
end
let below_source = $below_level - shift
let above_source = $above_level - shift
alterparam below = $&below_source
alterparam above = $&above_source
reset
save v(out) v(clk) v(vdd)
tran 20p 82n
let half = v(vdd)[0]/2
meas tran delay_fall trig v(clk) val=$&half rise=1 td=45n targ v(out) val=$&half fall=1 td=45n
meas tran delay_rise trig v(clk) val=$&half rise=1 td=65n targ v(out) val=$&half rise=1 td=65n
if (delay_rise > 0) & (delay_fall > 0)
  let delay_ns = 1e9*delay_rise
  if delay_fall > delay_rise
    let delay_ns = 1e9*delay_fall
  end
  echo "delay_ns = $&delay_ns"
else
  echo "comp_block: no decision at 125 uV"
end
.endc
.end
