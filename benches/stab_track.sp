sample-and-hold loop gain in track, fed by the integrator and driving the sampling DAC, Tian probe at the amplifier output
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

* INTEGRATOR, RESET OPEN, 20 UA SINK ON SUM
VSTARTED startedsrc 0 {vdd}
Rstarted startedsrc started 50
VINTRST intrstsrc 0 0
Rintrst intrstsrc intrst 50
Xint sum vcm ramp intrst started pbias vdda vss integrator
XMsink1 tail nbias vss vss sg13_lv_nmos w=6u l=6u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XMsink2 tail nbias vss vss sg13_lv_nmos w=6u l=6u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XMsteer sum vdd tail vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* RAMP LEVEL
* The inductor carries the sink current at DC and sets the ramp level, and is open above 1 Hz.
Vramp ramp rampdc dc 0.25
Lramp rampdc sum 1T

* SAMPLE-AND-HOLD IN TRACK, OPENED AT THE AMPLIFIER OUTPUT
VHOLD holdsrc 0 0
Rhold holdsrc hold 50
Xamp vcm top amp pbias vdda vss ota
Vprobe amp out dc 0 ac 0
Iprobe 0 amp dc 0 ac 0
Xswitches ramp top out hold vdda vss sample_hold_switches

* DAC SAMPLING THE HELD VOLTAGE, AS WHILE IDLE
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
save out amp vprobe#branch ramp
let pm_low = 1000
let measured = 0

* RAMP FROM ITS RESET LEVEL TO FULL SCALE
foreach level 0.37 0.6 0.87
  let offset = $level - 0.35
  alter Vramp dc = $&offset
  alter Iprobe acmag = 0
  alter Vprobe acmag = 1
  op
  if abs(v(ramp) - $level) < 0.01
    let measured = measured + 1
  end
  ac dec 40 10k 2G
  let tv = -v(amp)/v(out)
  set voltage_plot = $curplot
  alter Vprobe acmag = 0
  alter Iprobe acmag = 1
  ac dec 40 10k 2G
  let iy = i(vprobe)
  let ti = (1 - iy)/iy
  let tv2 = {$voltage_plot}.tv
  let loop = (tv2*ti - 1)/(tv2 + ti + 2)
  let gdb = db(loop)
  let phase = 180*cph(loop)/pi
  unlet unity
  meas ac unity when gdb=0
  if unity > 0
    meas ac phase_unity find phase at=unity
    let pm = 180 + phase_unity
    let fu = unity/1e6
    echo "phase_margin_deg_$level = $&pm"
    echo "unity_gain_mhz_$level = $&fu"
    if pm < pm_low
      let pm_low = pm
    end
  end
end

* A level that the loop did not reach, or a loop without a crossing, fails the figure.
if measured < 3
  let pm_low = -1000
end
echo "levels_reached = $&measured"
echo "phase_margin_deg = $&pm_low"
.endc
.end
