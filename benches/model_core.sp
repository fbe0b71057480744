model_core: held voltage of three shots through the discriminators and the core, the DAC's sampled top plate on HELD, and the droop
.param interval = 2n
.param start_at = 300n
.param hold_after = 90n

* SUPPLY AND REFERENCES
.include benches/supply.spice
Xdecap vdd 0 decap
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

* IREF START-UP AS IN THE WHOLE-CHIP BENCHES
* Without the held copy of the bias diode NBIAS was still 0.5 mV high at the first START,
* and the slope read 0.3% above the chain's.
Iref_copy 0 iref_copy 10u
XMiref_copy iref_copy iref_copy 0 0 sg13_lv_nmos w=6u l=6u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
Riref_copy iref_copy 0 10meg
Eiref_copy iref_forced 0 iref_copy 0 1
Siref_copy iref iref_forced iref_hold 0 iref_start_up
Viref_hold iref_hold 0 pwl(0 1 100n 1 100.2n 0)
.model iref_start_up sw vt=0.5 vh=0 ron=100 roff=1e15

* START AND A FRONT-END PULSE, 50 OHM AND 200 PS EDGES
Vstart start_src 0 pwl(0 0 {start_at} 0 {start_at + 0.2n} {vdd} {start_at + 4n} {vdd} {start_at + 4.2n} 0)
Rstart start_src start 50
Vfe fe_src 0 pwl(0 0.3 {start_at + interval} 0.3 {start_at + interval + 0.2n} 0.95
+ {start_at + interval + 4n} 0.95 {start_at + interval + 4.2n} 0.3)
Rfe fe_src fe_out 50
Vsel sel 0 0

* SEQUENCE OF ONE CONVERSION
* As the logic orders it: HOLD, SAMPLE falling two cycles later, INT_RST and CLR one cycle
* after that and falling again 360 ns after START. HOLD then stays high for 1 us, as in
* the droop bench, so the same run gives the droop.
Vhold hold_src 0 pwl(0 0 {start_at + hold_after} 0 {start_at + hold_after + 0.2n} {vdd})
Rhold hold_src hold 50
Vclr clr_src 0 pwl(0 {vdd} 100n {vdd} 100.2n 0 {start_at + hold_after + 60n} 0
+ {start_at + hold_after + 60.2n} {vdd} {start_at + 380n} {vdd} {start_at + 380.2n} 0)
Rclr clr_src clr 50
Rintrst clr int_rst 50
Vsample sample_src 0 pwl(0 {vdd} {start_at + hold_after + 40n} {vdd} {start_at + hold_after + 40.2n} 0)
Rsample sample_src sample 50
Vbits bits_src 0 0
Rbits bits_src bits 50

* DISCRIMINATORS, CORE AND THE DAC ON HELD
Xschmitt_start start start_s vdd 0 schmitt
Xschmitt_fe fe_out fe_s vdd 0 schmitt
Xschmitt_ext 0 ext_s vdd 0 schmitt
Xmux_start start_s 0 0 start_g vdd 0 stop_mux
Xmux_stop fe_s ext_s sel stop_g vdd 0 stop_mux
Xcore iref start_g stop_g clr vcm vrefp int_rst hold held started stopped vdda vdd 0 t2v_core
Xbuf_started started started_l vdd 0 sg13g2_buf_1
Xbuf_stopped stopped stopped_l vdd 0 sg13g2_buf_1
Xdac held vrefp vrefn vcm top ref sample bits bits bits bits bits bits bits bits bits bits vdd 0 sar_dac
Xcomparator ref top comp_clk comp_out vdd 0 comparator
Vcomp_clk comp_clk 0 0

.control
save held sample top ref vrefn vdd
let measured = 0

* 2 AND 16 NS AT THE USUAL PHASE, 30 NS AT THE EARLIEST
* HOLD comes as in the chain's shots that start 10 ns and 3 ns before a rising CLK edge.
* 16 ns is none of the chain's intervals, so the curvature is never fitted on a code that
* the agreement compares. Only the 30 ns shot runs on for the droop, because the top of the
* range droops most and a microsecond more on each short shot would nearly double the run.
foreach shot 2 16 30
  if $shot eq 30
    alterparam hold_after = 83.1n
    set stop_time = 1.5u
  else
    alterparam hold_after = 90.1n
    set stop_time = 452n
  end
  alterparam interval = {$shot}n
  reset
  tran 0.2n $stop_time

* HELD WHERE SAMPLE HAS FALLEN BY A TENTH, BEFORE THE DAC'S SWITCHES OPEN
  let edge = 0.9*v(vdd)[length(v(vdd)) - 1]
  unlet t_sampled
  unlet held_sampled
  meas tran t_sampled when v(sample)=$&edge fall=1
  meas tran held_sampled find v(held) at=$&t_sampled
  if (t_sampled > 300n) & (held_sampled > 0.3)
    echo "held_{$shot}ns_v = $&held_sampled"
    let measured = measured + 1

* TOP PLATE WITH EVERY BIT AT 0, JUST BEFORE INT_RST AND CLR RISE
* Against the reference plate, the comparator's other input, and VREFN at the same moment,
* so that the bench can take away the ideal charge sharing of HELD onto the top plate.
    let t_top = t_sampled + 19n
    unlet top_level
    unlet ref_level
    unlet vrefn_level
    meas tran top_level find v(top) at=$&t_top
    meas tran ref_level find v(ref) at=$&t_top
    meas tran vrefn_level find v(vrefn) at=$&t_top
    if (ref_level > 0.3) & (vrefn_level > 0.3)
      let top_above_ref = top_level - ref_level
      echo "top_{$shot}ns_v = $&top_above_ref"
      echo "vrefn_{$shot}ns_v = $&vrefn_level"
      let measured = measured + 1
    end
  end
end

* DROOP OVER 1 US FROM THE END OF THE HOLD SETTLING, AS THE DROOP BENCH READS IT
unlet held_start
unlet held_end
meas tran held_start find v(held) at=490n
meas tran held_end find v(held) at=1490n
if (held_start > 0.3) & (held_end > 0.3)
  let droop = (held_end - held_start)/1000
  echo "droop_v_per_ns = $&droop"
  let measured = measured + 1
end

if measured ne 7
  echo "model_core: $&measured of 7 levels measured"
  quit 1
end
.endc
.end
