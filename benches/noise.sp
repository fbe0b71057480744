noise: rms time noise of one conversion, an estimate from .noise of each block at its operating point
.include circuits/integrator.spice
.include circuits/sample_hold.spice

* ESTIMATES
* ngspice has no periodic noise analysis and its devices are silent in transient, so every
* term is an estimate from .noise at a DC state that stands for one phase of a conversion.
* The sink is weighted by a 30 ns window, the discriminators by a boxcar as long as their
* output edge, and the sampled terms are read across the sampling capacitor, which already
* holds the switch noise. kT/C is a formula. Flicker noise counts from 1 kHz, about 1000
* shots at 1 MHz.
*
* The comparator integrates its input pair's current on p and q until the latch takes
* over, so the pair's input noise is averaged by a boxcar over that integration time. The
* latch then regenerates the difference of p and q, so its PMOS pair, whose sources sit on
* p and q, is averaged over the time to the decision and divided by the gain that p and q
* hold when the latch takes over. The kT/C left on p and q by the reset is divided by the
* same gain. Times and gain come from three decisions, at INN equal to VCM and 1 mV either
* side, and the noise from repeated stages with the cell's sizes. The sum is referred to
* HELD through the top-plate attenuation of a DAC with a comparator on it.

* Every sub-bench has its own bias cell and sources, so no noise crosses from one to another.
* The amplifiers run from VDD here, without the supply filter and its 5 mV drop, because the
* deck with a filter in each sub-bench found no operating point at ff_1p26V_70C.
VDD vdd 0 {vdd}

* SINK, READ THROUGH THE DUMP SWITCH
* The flip-flops have no unique DC state with the window open, so CLR is asserted and the
* sink current is read where it flows between shots, through the dump switch into VCM. The
* same two devices, gate filter and bias carry it.
Isink_ref vdd sink_iref 10u
Rsink_ref sink_iref 0 10Meg
Csink_ref sink_iref 0 1p
Xsink_bias sink_iref sink_nbias sink_pbias vdd 0 bias
Vsink_vcm sink_vcm_src 0 dc 0.35 ac 1
Rsink_probe sink_vcm sink_vcm_src 10 noisy=0
Vsink_start sink_start_src 0 0
Rsink_start sink_start_src sink_start 50
Vsink_stop sink_stop_src 0 0
Rsink_stop sink_stop_src sink_stop 50
Vsink_clr sink_clr_src 0 {vdd}
Rsink_clr sink_clr_src sink_clr 50
Vsink_sum sink_sum_src 0 0.32
Rsink_sum sink_sum_src sink_sum 10
Xsink_gating sink_start sink_stop 0 sink_clr sink_nbias sink_sum sink_vcm sink_started sink_stopped vdd 0 gating
Csink_started sink_started 0 10f
Csink_stopped sink_stopped 0 10f

* INTEGRATOR DURING THE RAMP
Iint_ref vdd int_iref 10u
Rint_ref int_iref 0 10Meg
Cint_ref int_iref 0 1p
Xint_bias int_iref int_nbias int_pbias vdd 0 bias
Vint_vcm int_vcm_src 0 dc 0.35 ac 1
Rint_vcm int_vcm_src int_vcm 10
Vint_started int_started_src 0 {vdd}
Rint_started int_started_src int_started 50
Vint_rst int_rst_src 0 0
Rint_rst int_rst_src int_rst 50
Vint_hold int_hold_src 0 0
Rint_hold int_hold_src int_hold 50
Xint int_sum int_vcm int_out int_rst int_started int_pbias vdd 0 integrator
* The sink is a noiseless 20 uA here, because its own noise is the sink term.
Iint_sink int_sum 0 20u
Cint_sink int_sum 0 10f
* The inductor holds OUT at mid-ramp at DC and is open above 1 Hz.
Vint_ramp int_out int_ramp_dc 0.25
Lint_ramp int_ramp_dc int_sum 1T
Xint_sh int_out int_vcm int_held int_hold int_pbias vdd 0 sample_hold
XCint_dac int_held 0 cap_cmim w=38.3u l=38.3u
.nodeset v(int_sum)=0.35 v(int_out)=0.6

* SAMPLE-AND-HOLD IN TRACK
Itrack_ref vdd track_iref 10u
Rtrack_ref track_iref 0 10Meg
Ctrack_ref track_iref 0 1p
Xtrack_bias track_iref track_nbias track_pbias vdd 0 bias
Vtrack_vcm track_vcm_src 0 dc 0.35 ac 1
Rtrack_vcm track_vcm_src track_vcm 10
Vtrack_hold track_hold_src 0 0
Rtrack_hold track_hold_src track_hold 50
* The integrator output is counted in its own term, so it stands in as a noiseless 100 ohm.
Vtrack_in track_in_src 0 0.6
Rtrack_in track_in_src track_in 100 noisy=0
Xtrack_amp track_vcm track_top track_out track_pbias vdd 0 ota
Xtrack_switches track_in track_top track_out track_hold vdd 0 sample_hold_switches
XCtrack_dac track_out 0 cap_cmim w=38.3u l=38.3u

* SAMPLE-AND-HOLD IN HOLD, DRIVING THE DAC
Ihold_ref vdd hold_iref 10u
Rhold_ref hold_iref 0 10Meg
Chold_ref hold_iref 0 1p
Xhold_bias hold_iref hold_nbias hold_pbias vdd 0 bias
Vhold_vcm hold_vcm_src 0 dc 0.35 ac 1
Rhold_vcm hold_vcm_src hold_vcm 10
Vhold_hold hold_hold_src 0 {vdd}
Rhold_hold hold_hold_src hold_hold 50
Vhold_in hold_in_src 0 0.6
Rhold_in hold_in_src hold_in 100 noisy=0
Xhold_amp hold_vcm hold_top hold_out hold_pbias vdd 0 ota
Xhold_switches hold_in hold_top hold_out hold_hold vdd 0 sample_hold_switches
* The inductor sets the held level at DC and is open above 1 Hz.
Vhold_level hold_out hold_level_dc 0.25
Lhold_level hold_level_dc hold_top 1T
Vhold_refp hold_refp_src 0 0.855
Rhold_refp hold_refp_src hold_refp 10
Vhold_refn hold_refn_src 0 0.343
Rhold_refn hold_refn_src hold_refn 10
Vhold_sample hold_sample_src 0 {vdd}
Rhold_sample hold_sample_src hold_sample 50
Vhold_bits hold_bits_src 0 0
Rhold_bits hold_bits_src hold_bits 50
Xhold_dac hold_out hold_refp hold_refn hold_vcm hold_dactop hold_dacref hold_sample
+ hold_bits hold_bits hold_bits hold_bits hold_bits hold_bits hold_bits hold_bits hold_bits hold_bits vdd 0 sar_dac
* The operating point fails at ss_1p14V_0C without a start near the sampling state.
.nodeset v(hold_out)=0.6 v(hold_top)=0.35 v(hold_dactop)=0.35
.nodeset v(xhold_dac.samp)=1.1 v(xhold_dac.samp_n)=0 v(xhold_dac.conv)=0 v(xhold_dac.conv_n)=1.1

* COMPARATOR DECISION, FOR THE INTEGRATION TIME
Vcmp_vcm cmp_vcm_src 0 0.35
Rcmp_vcm cmp_vcm_src cmp_inp 10
Vcmp_top cmp_top_src 0 0.35
Rcmp_top cmp_top_src cmp_inn 1k
Ccmp_top cmp_inn 0 2.2p
Vcmp_clk cmp_clk_src 0 pulse(0 {vdd} 1n 200p 200p 9.8n 20n)
Rcmp_clk cmp_clk_src cmp_clk 50
Xcmp cmp_inp cmp_inn cmp_clk cmp_out vdd 0 comparator
Ccmp_out cmp_out 0 10f
Vcmp_high cmp_high_src 0 0.351
Rcmp_high cmp_high_src cmp_inn_high 1k
Ccmp_high cmp_inn_high 0 2.2p
Xcmp_high cmp_inp cmp_inn_high cmp_clk cmp_out_high vdd 0 comparator
Ccmp_out_high cmp_out_high 0 10f
Vcmp_low cmp_low_src 0 0.349
Rcmp_low cmp_low_src cmp_inn_low 1k
Ccmp_low cmp_inn_low 0 2.2p
Xcmp_low cmp_inp cmp_inn_low cmp_clk cmp_out_low vdd 0 comparator
Ccmp_out_low cmp_out_low 0 10f

* COMPARATOR INPUT STAGE, SIZES AS IN THE CELL
* The cell has no DC state with the pair integrating, so the tail and pair are repeated here
* with their drains on noiseless probes at VDD/4, midway through the rise of p and q.
Vpair_inp pair_inp_src 0 dc 0.35 ac 1
Rpair_inp pair_inp_src pair_inp 10
Vpair_top pair_top_src 0 0.35
Rpair_top pair_top_src pair_inn 1G noisy=0
Cpair_top pair_inn 0 2.2p
XMpair_tail pair_tail 0 vdd vdd sg13_lv_pmos w=9u l=0.13u ng=1 ad=3.06p as=3.06p pd=18.68u ps=18.68u
XMpair_tail_rst pair_tail 0 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMpair_inp pair_p pair_inp pair_tail vdd sg13_lv_pmos w=48u l=0.35u ng=8 ad=9.12p as=10.92p pd=51.04u ps=63.64u
XMpair_inn pair_q pair_inn pair_tail vdd sg13_lv_pmos w=48u l=0.35u ng=8 ad=9.12p as=10.92p pd=51.04u ps=63.64u
Vpair_drain pair_drain 0 {vdd/4}
Rpair_p pair_p pair_drain 1k noisy=0
Rpair_q pair_q pair_drain 1k noisy=0

* COMPARATOR LATCH, SIZES AS IN THE CELL
* The latch PMOS pair as it starts to conduct: sources at VDD/2 on p and q, gates at the
* other output, still near ground, drains on noiseless probes at VDD/8.
Vlatch_p latch_sp_src 0 dc {vdd/2} ac 1
Rlatch_p latch_sp_src latch_sp 10 noisy=0
Vlatch_q latch_sq_src 0 {vdd/2}
Rlatch_q latch_sq_src latch_sq 10 noisy=0
XMlatch_p latch_op 0 latch_sp vdd sg13_lv_pmos w=16u l=0.13u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u
XMlatch_q latch_oq 0 latch_sq vdd sg13_lv_pmos w=16u l=0.13u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u
Vlatch_drain latch_drain 0 {vdd/8}
Rlatch_op latch_op latch_drain 1k noisy=0
Rlatch_oq latch_oq latch_drain 1k noisy=0

* COMPARATOR INTEGRATING CAPACITANCE, FOR THE RESET KT/C
* The gate of one integrating device alone, so the kT/C is read a little high.
Vcap_cmp cap_cmp 0 dc 0 ac 1
XMcap_cmp vdd cap_cmp vdd vdd sg13_lv_pmos w=18u l=2u ng=2 ad=3.42p as=6.12p pd=18.76u ps=37.36u

* TOP-PLATE ATTENUATION
* A DAC converting with B9 high and a comparator in reset between its top and reference
* plates. The top plate moves by half the attenuation for a step of VREFP, because B9 is
* 512 of the 1024 units.
Vatt_refp att_refp_src 0 dc 0.855 ac 1
Ratt_refp att_refp_src att_refp 10
Vatt_refn att_refn_src 0 0.343
Ratt_refn att_refn_src att_refn 10
Vatt_vcm att_vcm_src 0 0.35
Ratt_vcm att_vcm_src att_vcm 10
Vatt_vin att_vin 0 0.6
Vatt_b9 att_b9 0 {vdd}
Xatt_dac att_vin att_refp att_refn att_vcm att_top att_ref 0
+ att_b9 0 0 0 0 0 0 0 0 0 vdd 0 sar_dac
Xatt_cmp att_ref att_top 0 att_out vdd 0 comparator
Ratt_top att_top att_vcm 1G
Ratt_ref att_ref att_vcm 1G
.nodeset v(att_top)=0.35 v(att_ref)=0.35
.nodeset v(xatt_dac.samp)=0 v(xatt_dac.samp_n)=1.1 v(xatt_dac.conv)=1.1 v(xatt_dac.conv_n)=0

* DISCRIMINATOR EDGES, 200 PS THROUGH 50 OHM
Vedge_start edge_start_src 0 pwl(0 0 1n 0 1.2n {vdd})
Redge_start edge_start_src edge_start 50
Xedge_start edge_start edge_start_s vdd 0 schmitt
Xedge_start_mux edge_start_s 0 0 edge_start_g vdd 0 stop_mux
Vedge_fe edge_fe_src 0 pwl(0 0.3 1n 0.3 1.2n 0.95)
Redge_fe edge_fe_src edge_fe 50
Xedge_fe edge_fe edge_fe_s vdd 0 schmitt
Xedge_fe_mux edge_fe_s 0 0 edge_fe_g vdd 0 stop_mux
Cedge_start_g edge_start_g 0 5f
Cedge_fe_g edge_fe_g 0 5f

* DISCRIMINATOR AT ITS THRESHOLD, OUTPUT HELD AT VDD/2
Vtrip_in trip_in_src 0 dc 0.6 ac 1
Rtrip_in trip_in_src trip_in 50
Xtrip trip_in trip_out vdd 0 schmitt
Vtrip_mid trip_mid 0 {vdd/2}
Rtrip_probe trip_out trip_mid 1k noisy=0

* KIT RESISTOR AND CAPACITORS
Vrppd rppd_src 0 dc 0.1 ac 1
Rrppd_probe rppd_src rppd 10k noisy=0
XRrppd rppd 0 0 rppd w=0.5u l=40u b=0
Vcap_int cap_int 0 dc 0 ac 1
XCcap_int cap_int 0 cap_cmim w=31u l=31u
Vcap_hold cap_hold 0 dc 0 ac 1
XCcap_hold cap_hold 0 cap_cmim w=25.8u l=25.8u
Vcap_dac cap_dac 0 dc 0 ac 1
XCcap_dac cap_dac 0 cap_cmim w=1.14u l=1.14u m=1025
Vcap_ref cap_ref 0 dc 0 ac 1
XCcap_ref cap_ref 0 cap_cmim w=38.1u l=38.1u

.control
let boltzmann = 1.380649e-23
let window = 30n
set low = 1k

* OPERATING POINTS
op
let isink = abs(i(vsink_vcm))
let r_rppd = 0.1/abs(i(vrppd)) - 10k
let kt = boltzmann*(@rsink_ref[temp] + 273.15)
let vdd_level = v(vdd)
let sink_ua = 1e6*isink
let rppd_kohm = r_rppd/1k
let int_out_v = v(int_out)
let hold_out_v = v(hold_out)
echo "sink_ua = $&sink_ua"
echo "int_out_v = $&int_out_v"
echo "hold_out_v = $&hold_out_v"
echo "rppd_kohm = $&rppd_kohm"
set isink = $&isink
set r_rppd = $&r_rppd
set kt = $&kt
set vdd_level = $&vdd_level

* CAPACITANCES AND RAMP SLOPE
ac lin 1 1Meg 1Meg
let c_int = abs(i(vcap_int))/(2*pi*1Meg)
let c_hold = abs(i(vcap_hold))/(2*pi*1Meg)
let c_dac = abs(i(vcap_dac))/(2*pi*1Meg)
let c_ref = abs(i(vcap_ref))/(2*pi*1Meg)
let c_cmp = abs(i(vcap_cmp))/(2*pi*1Meg)
let attenuation = 2*abs(v(att_top))
let slope = $isink/c_int
let c_int_pf = 1e12*c_int
let c_hold_pf = 1e12*c_hold
let c_dac_pf = 1e12*c_dac
let slope_mv_per_ns = 1e-6*slope
echo "c_int_pf = $&c_int_pf"
echo "c_hold_pf = $&c_hold_pf"
echo "c_dac_pf = $&c_dac_pf"
let c_cmp_ff = 1e15*c_cmp
echo "slope_mv_per_ns = $&slope_mv_per_ns"
echo "c_cmp_ff = $&c_cmp_ff"
echo "attenuation = $&attenuation"
set slope = $&slope
set c_int = $&c_int
set c_hold = $&c_hold
set c_dac = $&c_dac
set c_ref = $&c_ref
set c_cmp = $&c_cmp
set attenuation = $&attenuation

* DISCRIMINATOR THRESHOLD
let trip = -1
dc vtrip_in 0.3 1.1 10m
meas dc trip when i(vtrip_mid)=0
set trip = $&trip
alter vtrip_in dc = $trip
echo "trip_v = $trip"

* KIT RESISTOR NOISE
* rppd must make thermal noise, or the sink's gate filter would look quieter than it is.
noise v(rppd) vrppd dec 10 1k 1G
let expected = sqrt(4*$kt*$r_rppd)*10k/(10k + $r_rppd)
let ratio = noise1.onoise_spectrum[30]/expected
echo "rppd_noise_ratio = $&ratio"

* SINK, 30 NS WINDOW
* Above 1/window the sin^2 of the window is replaced by its mean, because the log sweep
* cannot follow its ripple.
noise v(sink_vcm) vsink_vcm dec 40 $low 10G
setplot noise3
let f = frequency
let weight = (f lt 1/window)*(sin(pi*f*window)/(pi*f))^2 + (f ge 1/window)*0.5/(pi*f)^2
let charge = integ(weight*(onoise_spectrum/10)^2)
let term = 1e12*sqrt(charge[length(f) - 1])/$isink
set sink = $&term

* INTEGRATOR AND HOLD OTA IN TRACK, ACROSS C_H
noise v(xint_sh.xswitches.bot, xint_sh.top) vint_vcm dec 40 $low 10G
setplot noise5
let power = integ(onoise_spectrum^2)
let term = 1e12*sqrt(power[length(power) - 1])/$slope
set ramp_track = $&term

* HOLD OTA IN TRACK ALONE, ACROSS C_H
noise v(xtrack_switches.bot, track_top) vtrack_vcm dec 40 $low 10G
setplot noise7
let power = integ(onoise_spectrum^2)
let term = 1e12*sqrt(power[length(power) - 1])/$slope
set track = $&term

* HOLD OTA IN HOLD, ACROSS THE DAC MSB CAPACITOR
noise v(xhold_dac.bot9, hold_dactop) vhold_vcm dec 40 $low 10G
setplot noise9
let power = integ(onoise_spectrum^2)
let term = 1e12*sqrt(power[length(power) - 1])/$slope
set hold = $&term

* COMPARATOR INPUT STAGE, INPUT REFERRED
noise v(pair_p, pair_q) vpair_inp dec 40 $low 100G
setplot noise11
let density = inoise_spectrum^2

* DISCRIMINATOR, INPUT REFERRED
noise v(trip_out) vtrip_in dec 40 $low 100G
setplot noise13
let density = inoise_spectrum^2

* COMPARATOR LATCH, REFERRED TO P AND Q
noise v(latch_op, latch_oq) vlatch_p dec 40 $low 100G
setplot noise15
let density = inoise_spectrum^2

* DECISION AND EDGE TIMES
* The ramp inductors would stall the transient, so they shrink to plain wires first. The
* decision is the second one, because the first starts from the operating point.
alter lint_ramp 1u
alter lhold_level 1u
save edge_start edge_start_s edge_fe edge_fe_s xcmp.p xcmp.q xcmp.op xcmp.oq
+ xcmp_high.p xcmp_high.q xcmp_high.op xcmp_high.oq xcmp_low.p xcmp_low.q xcmp_low.op xcmp_low.oq
tran 10p 26n
let upper = 0.8*$vdd_level
let lower = 0.2*$vdd_level
let pair_level = $vdd_level/20
let latch_level = $vdd_level/4
let start_slew = deriv(v(edge_start))
let fe_slew = deriv(v(edge_fe))
let pair_mean = (v(xcmp.p) + v(xcmp.q))/2
let latch_mean = (v(xcmp.op) + v(xcmp.oq))/2
let start_in = -1
let fe_in = -1
let start_upper = -1
let start_lower = -1
let fe_upper = -1
let fe_lower = -1
let pair_on = -1
let latch_on = -1
meas tran start_in when v(edge_start)=$trip rise=1
meas tran fe_in when v(edge_fe)=$trip rise=1
meas tran start_upper when v(edge_start_s)=upper fall=1
meas tran start_lower when v(edge_start_s)=lower fall=1
meas tran fe_upper when v(edge_fe_s)=upper fall=1
meas tran fe_lower when v(edge_fe_s)=lower fall=1
meas tran pair_on when pair_mean=pair_level rise=1 td=20n
meas tran latch_on when latch_mean=latch_level rise=1 td=20n
let split = $vdd_level/2
let split_high = abs(v(xcmp_high.op) - v(xcmp_high.oq))
let split_low = abs(v(xcmp_low.op) - v(xcmp_low.oq))
let gain_trace = ((v(xcmp_high.p) - v(xcmp_high.q)) - (v(xcmp_low.p) - v(xcmp_low.q)))/2m
let decide_high = -1
let decide_low = -1
let gain = 0
meas tran decide_high when split_high=split rise=1 td=20n
meas tran decide_low when split_low=split rise=1 td=20n
if latch_on > 0
  meas tran gain find gain_trace at=latch_on
end
let start_edge = start_lower - start_upper
let fe_edge = fe_lower - fe_upper
let integration = latch_on - pair_on
let regeneration = decide_high - latch_on
if decide_low < decide_high
  let regeneration = decide_low - latch_on
end
if ($trip <= 0) | (start_in <= 0) | (fe_in <= 0) | (start_edge <= 0) | (fe_edge <= 0) | (pair_on <= 0) | (integration <= 0)
  echo "noise: a threshold, edge or decision time was not found"
  quit 1
end
if (decide_high <= 0) | (decide_low <= 0) | (regeneration <= 0) | (gain < 1)
  echo "noise: a comparator decision or its gain was not found"
  quit 1
end
meas tran start_rate find start_slew at=start_in
meas tran fe_rate find fe_slew at=fe_in
let start_slew_v_per_ns = 1e-9*start_rate
let fe_slew_v_per_ns = 1e-9*fe_rate
let integration_ps = 1e12*integration
echo "start_slew_v_per_ns = $&start_slew_v_per_ns"
echo "fe_slew_v_per_ns = $&fe_slew_v_per_ns"
let regeneration_ps = 1e12*regeneration
echo "comparator_integration_ps = $&integration_ps"
echo "comparator_regeneration_ps = $&regeneration_ps"
echo "comparator_gain = $&gain"
set start_rate = $&start_rate
set fe_rate = $&fe_rate
set start_edge = $&start_edge
set fe_edge = $&fe_edge
set integration = $&integration
set regeneration = $&regeneration
set gain = $&gain

* COMPARATOR, REFERRED TO THE INPUT, THEN TO HELD
setplot noise11
let f = frequency
let weight = (f lt 1/$integration)*(sin(pi*f*$integration)/(pi*f))^2 + (f ge 1/$integration)*0.5/(pi*f)^2
let power = integ(weight*density)
let pair_v = sqrt(power[length(f) - 1])/$integration
set pair_v = $&pair_v
setplot noise15
let f = frequency
let weight = (f lt 1/$regeneration)*(sin(pi*f*$regeneration)/(pi*f))^2 + (f ge 1/$regeneration)*0.5/(pi*f)^2
let power = integ(weight*density)
let latch_v = sqrt(power[length(f) - 1])/$regeneration/$gain
let reset_v = sqrt(2*$kt/$c_cmp)/$gain
let to_ps = 1e12/$attenuation/$slope
let comparator_pair = $pair_v*to_ps
let comparator_latch = latch_v*to_ps
let comparator_reset = reset_v*to_ps
let comparator = sqrt(comparator_pair^2 + comparator_latch^2 + comparator_reset^2)
set comparator = $&comparator
set comparator_pair = $&comparator_pair
set comparator_latch = $&comparator_latch
set comparator_reset = $&comparator_reset

* EDGES, AVERAGED OVER THE OUTPUT TRANSITION
setplot noise13
let f = frequency
let weight = (f lt 1/$start_edge)*(sin(pi*f*$start_edge)/(pi*f))^2 + (f ge 1/$start_edge)*0.5/(pi*f)^2
let power = integ(weight*density)
let start_term = 1e12*sqrt(power[length(f) - 1])/$start_edge/$start_rate
let weight = (f lt 1/$fe_edge)*(sin(pi*f*$fe_edge)/(pi*f))^2 + (f ge 1/$fe_edge)*0.5/(pi*f)^2
let power = integ(weight*density)
let fe_term = 1e12*sqrt(power[length(f) - 1])/$fe_edge/$fe_rate
let edges = sqrt(start_term^2 + fe_term^2)

* TERMS AND SUM
* The readings across C_h and the DAC hold their kT/C, which is split off by formula. The
* hold OTA counts once in track and once in hold. The reference plate's kT/C sits at the
* comparator's input and is referred to HELD through the attenuation.
let ktc_hold = 1e12*sqrt($kt/$c_hold)/$slope
let ktc_dac = 1e12*sqrt($kt/$c_dac)/$slope
let ktc_ref = 1e12*sqrt($kt/$c_ref)/$attenuation/$slope
let reset = 1e12*sqrt($kt/$c_int)/$slope
let integrator = sqrt(max($ramp_track^2 - $track^2, 0))
let track_ota = sqrt(max($track^2 - ktc_hold^2, 0))
let hold_ota = sqrt(max($hold^2 - ktc_dac^2, 0))
let total = sqrt($sink^2 + $ramp_track^2 + $hold^2 + reset^2 + ktc_ref^2 + $comparator^2 + edges^2)
echo "noise_sink_ps = $sink"
echo "noise_integrator_ps = $&integrator"
echo "noise_hold_track_ps = $&track_ota"
echo "noise_hold_hold_ps = $&hold_ota"
echo "noise_ktc_hold_ps = $&ktc_hold"
echo "noise_ktc_dac_ps = $&ktc_dac"
echo "noise_ktc_ref_ps = $&ktc_ref"
echo "noise_reset_ps = $&reset"
echo "noise_comparator_pair_ps = $comparator_pair"
echo "noise_comparator_latch_ps = $comparator_latch"
echo "noise_comparator_reset_ps = $comparator_reset"
echo "noise_comparator_ps = $comparator"
echo "noise_edges_ps = $&edges"
echo "time_noise_ps = $&total"
.endc
.end
