ripple_path: error sampled by sar_dac after a 20 mV VDD step in the last ns of its sampling, with one supply group clean at a time
.include circuits/sample_hold.spice
.param step = 0
.param group = 0
.param hold_at = 100n
.param sample_end = 140n
.param lead = 0.5n
.param step_at = {sample_end - lead}

* SUPPLY, 1 OHM AND 1 NH, WITH ONE 200 PS STEP, THE CHIP'S DECOUPLING AND FILTER
* The integrator's amplifier draws its 0.16 mA from the filter too.
Vsupply vdd_src 0 pwl(0 0 10n {vdd} {step_at} {vdd} {step_at + 0.2n} {vdd + step})
Rsupply vdd_src vdd_l 1
Lsupply vdd_l vdd 1n
Xdecap vdd 0 decap
Xfilter vdd vdda 0 supply_filter
Iintegrator vdda 0 160u

* CLEAN SUPPLY FOR THE GROUP UNDER TEST
* Group 1 is the DAC's sampling drivers and PMOS wells, 2 PBIAS with its diode, 3 the hold
* amplifier's stages, 4 the hold switches and their phase logic, 5 the amplifier with its
* bias, 6 the whole DAC (its timing logic, gate drivers and sampling supply), 7 the
* comparator and 8 the kit buffer of SAMPLE. Each group's supply pin is tied to VDD or to
* the clean source by 1 mohm, the other tie being 1 Gohm, groups 2 to 5 on the filter's
* output. The DAC's sampling supply keeps its own low-pass to VDD and is only overdriven by
* the clean source.
Vclean vdd_clean 0 pwl(0 0 10n {vdd})
Rsampling_clean vdd_clean xdac.samp_supply {group == 1 ? 1m : 1g}
Rbias_noisy vdda vdd_bias {group == 2 || group == 5 ? 1g : 1m}
Rbias_clean vdd_clean vdd_bias {group == 2 || group == 5 ? 1m : 1g}
Ramp_noisy vdda vdd_amp {group == 3 || group == 5 ? 1g : 1m}
Ramp_clean vdd_clean vdd_amp {group == 3 || group == 5 ? 1m : 1g}
Rswitches_noisy vdda vdd_switches {group == 4 ? 1g : 1m}
Rswitches_clean vdd_clean vdd_switches {group == 4 ? 1m : 1g}
Rdac_noisy vdd vdd_dac {group == 6 ? 1g : 1m}
Rdac_clean vdd_clean vdd_dac {group == 6 ? 1m : 1g}
Rcmp_noisy vdd vdd_cmp {group == 7 ? 1g : 1m}
Rcmp_clean vdd_clean vdd_cmp {group == 7 ? 1m : 1g}
Rbuf_noisy vdd vdd_buf {group == 8 ? 1g : 1m}
Rbuf_clean vdd_clean vdd_buf {group == 8 ? 1m : 1g}

* REFERENCES AND BIAS
Vvcm vcm_src 0 pwl(0 0 10n 0.35)
Rvcm vcm_src vcm 10
Vvrefp vrefp_src 0 pwl(0 0 10n 0.855)
Rvrefp vrefp_src vrefp 10
Vvrefn vrefn_src 0 pwl(0 0 10n 0.343)
Rvrefn vrefn_src vrefn 10
Iref 0 iref 10u
Riref iref 0 10meg
Ciref iref 0 1p
.ic v(iref)=0.43
Xbias iref nbias pbias vdd_bias 0 bias

* HOLD FROM THE 20 NS LEVEL, DAC SAMPLING UNTIL 40 NS AFTER HOLD
* SAMPLE is high from the start, as between conversions, and the bits stay low.
Vin in_src 0 pwl(0 0 10n 0.62)
Rin in_src in 1k
Vhold hold_src 0 pwl(0 0 {hold_at} 0 {hold_at + 0.2n} {vdd})
Rhold hold_src hold 50
Vsample sample_src 0 pwl(0 0 10n {vdd} {sample_end} {vdd} {sample_end + 0.2n} 0)
Rsample sample_src sample_in 50
Xbuf_sample sample sample_in vdd_buf 0 sg13g2_buf_2
Cw_sample sample 0 20f
Vbits bits_src 0 0
Rbits bits_src bits 50

* SAMPLE-AND-HOLD IN ITS TWO PARTS, DAC AND COMPARATOR
Xamp vcm hold_top held pbias vdd_amp 0 ota
Xswitches in hold_top held hold vdd_switches 0 sample_hold_switches
Xdac held vrefp vrefn vcm top ref sample bits bits bits bits bits bits bits bits bits bits vdd_dac 0 sar_dac
Vcmp_clk cmp_clk 0 0
Xcmp ref top cmp_clk cmp_out vdd_cmp 0 comparator
Cw_cmp_out cmp_out 0 10f

.control
save v(held) v(top) v(ref) v(vrefn) v(vdd) v(xdac.top_on)
* Every tran starts a plot of its own, so the reference figures are carried in variables.
set worst = 0
foreach group 0 1 2 3 4 5 6 7 8

* REFERENCE WITHOUT A STEP
  alterparam group = $group
  alterparam step = 0
  reset
  tran 0.1n 162n
  meas tran vdd_pin find v(vdd) at=138n
  let half = vdd_pin/2
  meas tran t_open when v(xdac.top_on)=$&half fall=1
  meas tran held_ref find v(held) at=$&t_open
  meas tran top_sampled find v(top) at=$&t_open
  set top_sampled = "$&top_sampled"
  meas tran top_ref find v(top) at=160n
  meas tran plate_ref find v(ref) at=160n
  set plate_ref = "$&plate_ref"
  meas tran refn find v(vrefn) at=160n
  let attenuation = (top_ref - top_sampled)/(refn - held_ref)
  set half = "$&half"
  set held_ref = "$&held_ref"
  set top_ref = "$&top_ref"
  set attenuation = "$&attenuation"

* STEPS OF EACH POLARITY
* The top plate less the reference plate keeps the error that was sampled once the bottom
* plates have moved to VREFN, and is referred back to HELD through the attenuation (1 LSB =
* 0.5 mV on HELD).
  foreach step_v 0.02 -0.02
    alterparam step = $step_v
    reset
    tran 0.1n 162n
    meas tran t_open when v(xdac.top_on)=$half fall=1
    meas tran held_step find v(held) at=$&t_open
    meas tran top_open find v(top) at=$&t_open
    meas tran top_step find v(top) at=160n
    meas tran plate_step find v(ref) at=160n
    let held_lsb = (held_step - $held_ref)/0.5m
    let top_lsb = (top_open - $top_sampled)/0.5m
    let sampled_lsb = -((top_step - plate_step) - ($top_ref - $plate_ref))/$attenuation/0.5m
    if $step_v > 0
      echo "held_lsb_group{$group}_rise = $&held_lsb"
      echo "top_lsb_group{$group}_rise = $&top_lsb"
      echo "sampled_lsb_group{$group}_rise = $&sampled_lsb"
    else
      echo "held_lsb_group{$group}_fall = $&held_lsb"
      echo "top_lsb_group{$group}_fall = $&top_lsb"
      echo "sampled_lsb_group{$group}_fall = $&sampled_lsb"
    end
    if $group = 0
      if abs(sampled_lsb) > $worst
        let magnitude = abs(sampled_lsb)
        set worst = "$&magnitude"
      end
    end
  end
end
echo "sampled_lsb = $worst"
.endc
.end
