sar_dac transfer: top-plate step and weight of every bit, DNL at the major carries, sampling offset and settling

.param vin_level = 0.6

* SUPPLY AND REFERENCES
Vdd vdd 0 {vdd}
Vrefp refp_src 0 0.855
Rrefp refp_src vrefp 10
Vrefn refn_src 0 0.343
Rrefn refn_src vrefn 10
Vcm vcm_src 0 0.35
Rcm vcm_src vcm 10
Vin vin_src 0 pwl(0 0.343 2n 0.343 2.2n {vin_level})
Rin vin_src vin 50

* LOGIC INPUTS
* SAMPLE falls at 60 ns, then each bit from B9 down is high for 20 ns and low for 20 ns.
* From 480 ns each major carry follows in 45 ns, its lower code, upper code and lower code
* again for 15 ns each (511 and 512, then 767 and 768, 639 and 640 down to 513 and 514).
Vsample sample_src 0 pwl(0 {vdd} 60n {vdd} 60.2n 0)
Rsample sample_src sample 50
Vb9 b9_src 0 pwl(0 0 80n 0 80.2n {vdd} 100n {vdd} 100.2n 0
+ 495n 0 495.2n {vdd} 510n {vdd} 510.2n 0 525n 0 525.2n {vdd} 885n {vdd} 885.2n 0)
Vb8 b8_src 0 pwl(0 0 120n 0 120.2n {vdd} 140n {vdd} 140.2n 0
+ 480n 0 480.2n {vdd} 495n {vdd} 495.2n 0 510n 0 510.2n {vdd} 525n {vdd} 525.2n 0
+ 540n 0 540.2n {vdd} 555n {vdd} 555.2n 0)
Vb7 b7_src 0 pwl(0 0 160n 0 160.2n {vdd} 180n {vdd} 180.2n 0
+ 480n 0 480.2n {vdd} 495n {vdd} 495.2n 0 510n 0 510.2n {vdd} 540n {vdd} 540.2n 0
+ 555n 0 555.2n {vdd} 570n {vdd} 570.2n 0 585n 0 585.2n {vdd} 600n {vdd} 600.2n 0)
Vb6 b6_src 0 pwl(0 0 200n 0 200.2n {vdd} 220n {vdd} 220.2n 0
+ 480n 0 480.2n {vdd} 495n {vdd} 495.2n 0 510n 0 510.2n {vdd} 540n {vdd} 540.2n 0
+ 555n 0 555.2n {vdd} 585n {vdd} 585.2n 0 600n 0 600.2n {vdd} 615n {vdd} 615.2n 0
+ 630n 0 630.2n {vdd} 645n {vdd} 645.2n 0)
Vb5 b5_src 0 pwl(0 0 240n 0 240.2n {vdd} 260n {vdd} 260.2n 0
+ 480n 0 480.2n {vdd} 495n {vdd} 495.2n 0 510n 0 510.2n {vdd} 540n {vdd} 540.2n 0
+ 555n 0 555.2n {vdd} 585n {vdd} 585.2n 0 600n 0 600.2n {vdd} 630n {vdd} 630.2n 0
+ 645n 0 645.2n {vdd} 660n {vdd} 660.2n 0 675n 0 675.2n {vdd} 690n {vdd} 690.2n 0)
Vb4 b4_src 0 pwl(0 0 280n 0 280.2n {vdd} 300n {vdd} 300.2n 0
+ 480n 0 480.2n {vdd} 495n {vdd} 495.2n 0 510n 0 510.2n {vdd} 540n {vdd} 540.2n 0
+ 555n 0 555.2n {vdd} 585n {vdd} 585.2n 0 600n 0 600.2n {vdd} 630n {vdd} 630.2n 0
+ 645n 0 645.2n {vdd} 675n {vdd} 675.2n 0 690n 0 690.2n {vdd} 705n {vdd} 705.2n 0
+ 720n 0 720.2n {vdd} 735n {vdd} 735.2n 0)
Vb3 b3_src 0 pwl(0 0 320n 0 320.2n {vdd} 340n {vdd} 340.2n 0
+ 480n 0 480.2n {vdd} 495n {vdd} 495.2n 0 510n 0 510.2n {vdd} 540n {vdd} 540.2n 0
+ 555n 0 555.2n {vdd} 585n {vdd} 585.2n 0 600n 0 600.2n {vdd} 630n {vdd} 630.2n 0
+ 645n 0 645.2n {vdd} 675n {vdd} 675.2n 0 690n 0 690.2n {vdd} 720n {vdd} 720.2n 0
+ 735n 0 735.2n {vdd} 750n {vdd} 750.2n 0 765n 0 765.2n {vdd} 780n {vdd} 780.2n 0)
Vb2 b2_src 0 pwl(0 0 360n 0 360.2n {vdd} 380n {vdd} 380.2n 0
+ 480n 0 480.2n {vdd} 495n {vdd} 495.2n 0 510n 0 510.2n {vdd} 540n {vdd} 540.2n 0
+ 555n 0 555.2n {vdd} 585n {vdd} 585.2n 0 600n 0 600.2n {vdd} 630n {vdd} 630.2n 0
+ 645n 0 645.2n {vdd} 675n {vdd} 675.2n 0 690n 0 690.2n {vdd} 720n {vdd} 720.2n 0
+ 735n 0 735.2n {vdd} 765n {vdd} 765.2n 0 780n 0 780.2n {vdd} 795n {vdd} 795.2n 0
+ 810n 0 810.2n {vdd} 825n {vdd} 825.2n 0)
Vb1 b1_src 0 pwl(0 0 400n 0 400.2n {vdd} 420n {vdd} 420.2n 0
+ 480n 0 480.2n {vdd} 495n {vdd} 495.2n 0 510n 0 510.2n {vdd} 540n {vdd} 540.2n 0
+ 555n 0 555.2n {vdd} 585n {vdd} 585.2n 0 600n 0 600.2n {vdd} 630n {vdd} 630.2n 0
+ 645n 0 645.2n {vdd} 675n {vdd} 675.2n 0 690n 0 690.2n {vdd} 720n {vdd} 720.2n 0
+ 735n 0 735.2n {vdd} 765n {vdd} 765.2n 0 780n 0 780.2n {vdd} 810n {vdd} 810.2n 0
+ 825n 0 825.2n {vdd} 840n {vdd} 840.2n 0 855n 0 855.2n {vdd} 870n {vdd} 870.2n 0)
Vb0 b0_src 0 pwl(0 0 440n 0 440.2n {vdd} 460n {vdd} 460.2n 0
+ 480n 0 480.2n {vdd} 495n {vdd} 495.2n 0 510n 0 510.2n {vdd} 540n {vdd} 540.2n 0
+ 555n 0 555.2n {vdd} 585n {vdd} 585.2n 0 600n 0 600.2n {vdd} 630n {vdd} 630.2n 0
+ 645n 0 645.2n {vdd} 675n {vdd} 675.2n 0 690n 0 690.2n {vdd} 720n {vdd} 720.2n 0
+ 735n 0 735.2n {vdd} 765n {vdd} 765.2n 0 780n 0 780.2n {vdd} 810n {vdd} 810.2n 0
+ 825n 0 825.2n {vdd} 855n {vdd} 855.2n 0 870n 0 870.2n {vdd} 885n {vdd} 885.2n 0)
Rb9 b9_src b9 50
Rb8 b8_src b8 50
Rb7 b7_src b7 50
Rb6 b6_src b6 50
Rb5 b5_src b5 50
Rb4 b4_src b4 50
Rb3 b3_src b3 50
Rb2 b2_src b2 50
Rb1 b1_src b1 50
Rb0 b0_src b0 50

Xdac vin vrefp vrefn vcm top ref sample b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 vdd 0 sar_dac

* NEXT STAGE, HELD IN RESET
Vclk clk_src 0 0
Rclk clk_src clk 50
Xcmp ref top clk out vdd 0 comparator
Cw_out out 0 10f

.control
save v(top) v(ref) v(vin) v(vrefp) v(vrefn) v(xdac.bot9)
tran 1n 890n

* STEP OF EVERY BIT
* Each high level is taken against the mean of the low levels on either side, which
* cancels the slow drift of the top plate by junction leakage. Settling is read 8 ns
* after the bit edge against the level 20 ns after it.
meas tran top_zero find v(top) at=79.8n
let low_before = top_zero
let step_sum = 0
let settle_lsb = 0
foreach bit 9 8 7 6 5 4 3 2 1 0
  let start = 80n + (9 - $bit)*40n
  let at_early = start + 8n
  let at_high = start + 19.8n
  let at_low = start + 39.8n
  meas tran top_early find v(top) at=$&at_early
  meas tran top_high find v(top) at=$&at_high
  meas tran top_low find v(top) at=$&at_low
  let step$bit = top_high - (top_low + low_before)/2
  let step_sum = step_sum + step$bit
  let error = abs(top_early - top_high)/0.5m
  if error > settle_lsb
    let settle_lsb = error
  end
  let low_before = top_low
end

* WEIGHTS AND ATTENUATION
* The dummy unit never leaves VREFN, so the bits span 1023 of the 1024 units.
meas tran vin_held find v(vin) at=59n
meas tran refp find v(vrefp) at=79.8n
meas tran refn find v(vrefn) at=79.8n
meas tran reference find v(ref) at=79.8n
foreach bit 9 8 7 6 5 4 3 2 1 0
  let weight = 1023*step$bit/step_sum
  echo "weight$bit = $&weight"
end
let attenuation = step_sum/((refp - refn)*1023/1024)
let sample_offset_mv = 1e3*(top_zero - reference - attenuation*(refn - vin_held))
echo "attenuation = $&attenuation"
echo "sample_offset_mv = $&sample_offset_mv"
echo "settle_lsb = $&settle_lsb"

* DNL AT THE MAJOR CARRIES
* The step between the two codes of a carry is read directly, because a weight taken as
* the difference of two large bit steps picks up the top plate's nonlinear junctions. The
* lower code is read on both sides of the upper one to cancel the drift by leakage.
let lsb_top = step_sum/1023
let dnl_worst = 0
let carry = 0
foreach bit 9 8 7 6 5 4 3 2 1
  let base = 480n + carry*45n
  let at_lower = base + 14.8n
  let at_upper = base + 29.8n
  let at_again = base + 44.8n
  unlet top_lower
  unlet top_upper
  unlet top_again
  meas tran top_lower find v(top) at=$&at_lower
  meas tran top_upper find v(top) at=$&at_upper
  meas tran top_again find v(top) at=$&at_again
  let dnl = (top_upper - (top_lower + top_again)/2)/lsb_top - 1
  echo "dnl_carry$bit = $&dnl"
  if abs(dnl) > dnl_worst
    let dnl_worst = abs(dnl)
  end
  let carry = carry + 1
end
echo "dnl_carry_lsb = $&dnl_worst"

* SAMPLING FROM 50 OHM
meas tran bottom_final find v(xdac.bot9) at=59n
let level = bottom_final - 0.25m
meas tran t_level when v(xdac.bot9)=$&level rise=1
if t_level > 0
  let sample_settle_ns = 1e9*(t_level - 2.1n)
  echo "sample_settle_ns = $&sample_settle_ns"
else
  echo "dac_block: the MSB bottom plate never came within 0.5 LSB of VIN"
end
.endc
.end
