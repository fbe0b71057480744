sample-and-hold droop over 1 us in hold, driving the DAC, near the top and bottom of the range
.include circuits/sample_hold.spice
.param vin=0.85

* SUPPLY AND REFERENCES
VDD vdd 0 {vdd}
VSS vss 0 0
IREF vdd iref 10u
Rref iref 0 10Meg
Cref iref 0 1p
Xbias iref nbias pbias vdd vss bias
VCM vcmsrc 0 0.35
Rcm vcmsrc vcm 10
VREFP refpsrc 0 0.855
Rrefp refpsrc refp 10
VREFN refnsrc 0 0.343
Rrefn refnsrc refn 10

* INPUT, AT THE INTEGRATOR OUTPUT IMPEDANCE
VIN insrc 0 {vin}
Rin insrc in 100

* HOLD AT 100 NS
VHOLD holdsrc 0 pwl(0 0 100n 0 100.2n {vdd})
Rhold holdsrc hold 50

* SAMPLE-AND-HOLD DRIVING THE DAC
Xsh in vcm out hold pbias vdd vss sample_hold
VSAMPLE samplesrc 0 {vdd}
Rsample samplesrc sample 50
VBITS bitsrc 0 0
Rbits bitsrc bits 50
Xdac out refp refn vcm dactop sample bits bits bits bits bits bits bits bits bits bits vdd vss sar_dac

.control
save out
let worst = 0
foreach level 0.85 0.35
  alterparam vin=$level
  reset
  tran 0.1n 1.2u
  meas tran held_40n find v(out) at=140n
  meas tran held_start find v(out) at=200n
  meas tran held_end find v(out) at=1.2u
  if held_end > 0
    let droop = abs(held_end - held_start)*1000
    let settle = abs(held_40n - held_start)*1000
    let error = (held_start - $level)*1000
    echo "droop_mv_$level = $&droop"
    echo "settle_40ns_mv_$level = $&settle"
    echo "hold_error_mv_$level = $&error"
    if droop > worst
      let worst = droop
    end
  end
end
echo "droop_mv = $&worst"
.endc
.end
