sample-and-hold loop gain in hold driving the DAC, Tian probe at the amplifier output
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

* HOLD ASSERTED, INPUT FROM THE INTEGRATOR LEVEL
VHOLD holdsrc 0 {vdd}
Rhold holdsrc hold 50
VIN insrc 0 0.6
Rin insrc in 1k

* SAMPLE-AND-HOLD OPENED AT THE AMPLIFIER OUTPUT
Xamp vcm top amp pbias vdda vss ota
Vprobe amp out dc 0 ac 0
Iprobe 0 amp dc 0 ac 0
Xswitches in top out hold vdda vss sample_hold_switches

* DC PATH FOR THE HOLD OPERATING POINT
* The inductor sets the held voltage at DC and is open above 1 Hz.
Vheld out helddc dc 0.25
Lheld helddc top 1T

* DAC SAMPLING THE HELD VOLTAGE
VREFP refpsrc 0 0.855
Rrefp refpsrc refp 10
VREFN refnsrc 0 0.343
Rrefn refnsrc refn 10
VSAMPLE samplesrc 0 {vdd}
Rsample samplesrc sample 50
VBITS bitsrc 0 0
Rbits bitsrc bits 50
Xdac out refp refn vcm dactop dacref sample bits bits bits bits bits bits bits bits bits bits vdd vss sar_dac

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
