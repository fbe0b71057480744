integrator loop gain during the ramp, Tian probe at the amplifier output
.include circuits/integrator.spice
.include circuits/sample_hold.spice

* SUPPLY AND REFERENCES
* The bias and the amplifiers sit behind the supply filter, as in the chip.
VDD vdd 0 {vdd}
VSS vss 0 0
Xfilter vdd vdda vss supply_filter
IREF vdd iref 10u
Rref iref 0 10Meg
Cref iref 0 1p
Xbias iref nbias pbias vdda vss bias
VCM vcmsrc 0 0.35
Rcm vcmsrc vcm 10

* LOGIC, RESET OPEN
VSTARTED startedsrc 0 {vdd}
Rstarted startedsrc started 50
VINTRST intrstsrc 0 0
Rintrst intrstsrc intrst 50
VHOLD holdsrc 0 0
Rhold holdsrc hold 50

* INTEGRATOR OPENED AT THE AMPLIFIER OUTPUT
Xamp vcm sum amp pbias vdda vss ota
Vprobe amp out dc 0 ac 0
Iprobe 0 amp dc 0 ac 0
Xfeedback sum out intrst started vdda vss integrator_feedback

* 20 UA SINK ON SUM THROUGH ITS STEERING SWITCH
XMsink1 tail nbias vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMsink2 tail nbias vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMsteer sum vdd tail vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* DC PATH FOR THE RAMP OPERATING POINT
* The inductor carries the sink current at DC and holds OUT at mid-ramp, and is open above 1 Hz.
Vramp out rampdc dc 0.25
Lramp rampdc sum 1T
.nodeset v(sum)=0.35 v(out)=0.6 v(amp)=0.6
* SAMPLE-AND-HOLD IN TRACK
Xsh out vcm shout hold pbias vdda vss sample_hold

* DAC SAMPLING THE HELD VOLTAGE
* Its 2.2 pF stands in as one capacitor, because the DAC logic has no DC solution at ss in this bench.
XCdac shout vss cap_cmim w=38.3u l=38.3u

.control
save out amp vprobe#branch
alter Vprobe acmag=1
ac dec 40 10k 2G
let tv = -v(amp)/v(out)
alter Vprobe acmag=0
alter Iprobe acmag=1
ac dec 40 10k 2G
let iy = i(vprobe)
let ti = (1 - iy)/iy
let tv2 = ac1.tv
let loop = (tv2*ti - 1)/(tv2 + ti + 2)
let gdb = db(loop)
let phase = 180*cph(loop)/pi
meas ac dc_gain_db find gdb at=10k
meas ac unity when gdb=0
if unity > 0
  meas ac phase_unity find phase at=unity
  let pm = 180 + phase_unity
  let fu = unity/1e6
  echo "phase_margin_deg = $&pm"
  echo "unity_gain_mhz = $&fu"
end
echo "dc_gain_db = $&dc_gain_db"
.endc
.end
