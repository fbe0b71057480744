amplifier gain and saturation margin, in the integrator during the ramp and in the sample-and-hold in hold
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
VREFP refpsrc 0 0.855
Rrefp refpsrc refp 10
VREFN refnsrc 0 0.343
Rrefn refnsrc refn 10

* INTEGRATOR, RESET OPEN, 20 UA SINK ON SUM
VSTARTED startedsrc 0 {vdd}
Rstarted startedsrc started 50
VINTRST intrstsrc 0 0
Rintrst intrstsrc intrst 50
Xint sum vcm ramp intrst started pbias vdda vss integrator
XMsink1 tail nbias vss vss sg13_lv_nmos w=6u l=6u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XMsink2 tail nbias vss vss sg13_lv_nmos w=6u l=6u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XMsteer sum vdd tail vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* SAMPLE-AND-HOLD IN TRACK ON THE RAMP
VTRACK tracksrc 0 0
Rtrack tracksrc track 50
Xtrack ramp vcm trackout track pbias vdda vss sample_hold
XCtrackdac trackout vss cap_cmim w=38.3u l=38.3u

* SAMPLE-AND-HOLD IN HOLD DRIVING THE DAC, WHICH TRACKS HELD
VHOLD holdsrc 0 {vdd}
Rhold holdsrc hold 50
VIN insrc 0 0.6
Rin insrc in 1k
Xhold in vcm held hold pbias vdda vss sample_hold
VSAMPLE samplesrc 0 {vdd}
Rsample samplesrc sample 50
VBITS bitsrc 0 0
Rbits bitsrc bits 50
Xdac held refp refn vcm dactop dacref sample bits bits bits bits bits bits bits bits bits bits vdd vss sar_dac

* DC LEVELS
* Each inductor closes the loop at DC only, so the source beside it sets the output level
* (the ramp inductor also carries the sink current). Both are open at the 100 Hz test.
Vramp ramp rampdc dc 0.25
Lramp rampdc sum 1T
Vheld held helddc dc 0.25
Lheld helddc xhold.top 1T

* TEST CURRENTS INTO THE INVERTING INPUTS
Iramp 0 sum dc 0 ac 0
Iheld 0 xhold.top dc 0 ac 0

.control
let gain_low = 1000
let sat_low = 1000
let measured = 0

* INTEGRATOR OUTPUT ACROSS THE RAMP
foreach level 0.3 0.6 0.9
  let offset = $level - 0.35
  alter Vramp dc = $&offset
  alter Iramp acmag = 1n
  alter Iheld acmag = 0
  op
  let device_margin = vector(10)
  let device_margin[0] = @n.xint.xamp.xmtail.nsg13_lv_pmos[vsat]
  let device_margin[1] = @n.xint.xamp.xminpa.nsg13_lv_pmos[vsat]
  let device_margin[2] = @n.xint.xamp.xminpb.nsg13_lv_pmos[vsat]
  let device_margin[3] = @n.xint.xamp.xminna.nsg13_lv_pmos[vsat]
  let device_margin[4] = @n.xint.xamp.xminnb.nsg13_lv_pmos[vsat]
  let device_margin[5] = @n.xint.xamp.xmsource.nsg13_lv_pmos[vsat]
  let device_margin[6] = @n.xint.xamp.xmload1.nsg13_lv_nmos[vsat]
  let device_margin[7] = @n.xint.xamp.xmload2.nsg13_lv_nmos[vsat]
  let device_margin[8] = @n.xint.xamp.xmdrive.nsg13_lv_nmos[vsat]
  let device_margin[9] = @n.xint.xamp.xmboost.nsg13_lv_nmos[vsat]
  let margin = 1000*vecmin(device_margin)
  let out = v(ramp)
  if abs(out - $level) < 0.01
    let measured = measured + 1
  end
  echo "ramp_level_$level = $&out"
  echo "ramp_sat_margin_mv_$level = $&margin"
  if margin < sat_low
    let sat_low = margin
  end

  ac lin 1 100 100
  let gain = real(db(v(ramp)/v(sum)))
  echo "ramp_gain_db_$level = $&gain"
  if gain < gain_low
    let gain_low = gain
  end
  destroy all
end

* HELD VOLTAGE AT THE ENDS OF ITS RANGE
foreach level 0.34 0.86
  let offset = $level - 0.35
  alter Vramp dc = 0.25
  alter Vheld dc = $&offset
  alter Iramp acmag = 0
  alter Iheld acmag = 1n
  op
  let device_margin = vector(10)
  let device_margin[0] = @n.xhold.xamp.xmtail.nsg13_lv_pmos[vsat]
  let device_margin[1] = @n.xhold.xamp.xminpa.nsg13_lv_pmos[vsat]
  let device_margin[2] = @n.xhold.xamp.xminpb.nsg13_lv_pmos[vsat]
  let device_margin[3] = @n.xhold.xamp.xminna.nsg13_lv_pmos[vsat]
  let device_margin[4] = @n.xhold.xamp.xminnb.nsg13_lv_pmos[vsat]
  let device_margin[5] = @n.xhold.xamp.xmsource.nsg13_lv_pmos[vsat]
  let device_margin[6] = @n.xhold.xamp.xmload1.nsg13_lv_nmos[vsat]
  let device_margin[7] = @n.xhold.xamp.xmload2.nsg13_lv_nmos[vsat]
  let device_margin[8] = @n.xhold.xamp.xmdrive.nsg13_lv_nmos[vsat]
  let device_margin[9] = @n.xhold.xamp.xmboost.nsg13_lv_nmos[vsat]
  let margin = 1000*vecmin(device_margin)
  let out = v(held)
  if abs(out - $level) < 0.01
    let measured = measured + 1
  end
  echo "held_level_$level = $&out"
  echo "held_sat_margin_mv_$level = $&margin"
  if margin < sat_low
    let sat_low = margin
  end

  ac lin 1 100 100
  let gain = real(db(v(held)/v(xhold.top)))
  echo "held_gain_db_$level = $&gain"
  if gain < gain_low
    let gain_low = gain
  end
  destroy all
end

* A level that the loop did not reach leaves both figures failing.
if measured < 5
  let gain_low = -1000
  let sat_low = -1000
end
echo "levels_reached = $&measured"
echo "dc_gain_db = $&gain_low"
echo "sat_margin_mv = $&sat_low"
.endc
.end
