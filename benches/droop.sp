droop: the held voltage of a shot through the core over 1 us of hold, with sar_dac on HELD
.param interval = 30n
.param start_at = 200n

* SUPPLY AND REFERENCES
.include benches/supply.spice
Xfilter vdd vdda 0 supply_filter
Vvcm vcm_src 0 pwl(0 0 10n 0.35)
Rvcm vcm_src vcm 10
Vvrefp vrefp_src 0 pwl(0 0 10n 0.855)
Rvrefp vrefp_src vrefp 10
Vvrefn vrefn_src 0 pwl(0 0 10n 0.343)
Rvrefn vrefn_src vrefn 10
Iref 0 iref 10u
Riref iref 0 10meg
Ciref iref 0 1p
.ic v(iref)=0.43 v(xcore.nbias)=0.43

* SEQUENCE OF ONE SHOT, 50 OHM AND 200 PS EDGES
* HOLD 90 ns after START, the DAC samples for two cycles after HOLD, INT_RST and CLR rise
* one cycle after SAMPLE falls and fall again 360 ns after START as in a conversion.
* HOLD then stays high for the whole 1 us instead of falling after the sampling.
Vstart start_src 0 pwl(0 0 {start_at} 0 {start_at + 0.2n} {vdd} {start_at + 4n} {vdd} {start_at + 4.2n} 0)
Rstart start_src start 50
Vstop stop_src 0 pwl(0 0 {start_at + interval} 0 {start_at + interval + 0.2n} {vdd} {start_at + interval + 4n} {vdd} {start_at + interval + 4.2n} 0)
Rstop stop_src stop 50
Vhold hold_src 0 pwl(0 0 {start_at + 90n} 0 {start_at + 90.2n} {vdd})
Rhold hold_src hold 50
Vclr clr_src 0 pwl(0 {vdd} 100n {vdd} 100.2n 0 {start_at + 150n} 0 {start_at + 150.2n} {vdd} {start_at + 380n} {vdd} {start_at + 380.2n} 0)
Rclr clr_src clr 50
Rintrst clr int_rst 50
Vsample sample_src 0 pwl(0 {vdd} {start_at + 130n} {vdd} {start_at + 130.2n} 0)
Rsample sample_src sample 50
Vbits bits_src 0 0
Rbits bits_src bits 50

* CORE WITH THE DAC ON HELD
Xcore iref start stop clr vcm vrefp int_rst hold held started stopped vdda vdd 0 t2v_core
Xbuf_started started started_l vdd 0 sg13g2_buf_1
Xbuf_stopped stopped stopped_l vdd 0 sg13g2_buf_1
Xdac held vrefp vrefn vcm top ref sample bits bits bits bits bits bits bits bits bits bits vdd 0 sar_dac
Xcomparator ref top comp_clk comp_out vdd 0 comparator
Vcomp_clk comp_clk 0 0

.control
save held
let worst = -1
let measured = 0
foreach interval_ns 30 2
  alterparam interval = {$interval_ns}n
  reset
  tran 0.2n 1.45u

* 1 US FROM THE END OF THE HOLD SETTLING, 40 NS AFTER THE INTEGRATOR'S RESET
  let held_start = -1
  let held_end = -1
  meas tran held_start find v(held) at=390n
  meas tran held_end find v(held) at=1390n
  if held_start > 0.3
    if held_end > 0.3
      let droop = abs(held_end - held_start) * 1000
      echo "held_{$interval_ns}ns_v = $&held_start"
      echo "droop_mv_{$interval_ns}ns = $&droop"
      let measured = measured + 1
      if droop > worst
        let worst = droop
      end
    end
  end
end

* A LEVEL THAT COULD NOT BE MEASURED LEAVES droop_mv UNPRINTED, SO THE ROW FAILS
if measured eq 2
  echo "droop_mv = $&worst"
else
  echo "droop: $&measured of 2 held levels measured"
end
.endc
.end
