comp_dac: comparator threshold on the DAC's top plate at two codes

.param vin_level = 0.407 shift_from = 8m shift_to = -3m
.param bit9 = 0 bit8 = 0 bit7 = 1 bit6 = 0 bit5 = 0 bit4 = 0 bit3 = 0 bit2 = 0 bit1 = 0 bit0 = 0

* SUPPLY AND REFERENCES
Vdd vdd 0 {vdd}
Vcm vcm_src 0 0.35
Rcm vcm_src vcm 10

* REFERENCE RAMP THROUGH THE THRESHOLD
* The DAC samples VIN at the DAC level of its code, so the top plate rests near the reference
* plate, and ten decisions follow. Both references move together through them, which moves
* the top plate by the attenuation times the shift while the reference plate floats.
Vrefp vrefp_src 0 pwl(0 0.855 105n 0.855 109.7n {0.855 + shift_from} 289.7n {0.855 + shift_to})
Rrefp vrefp_src vrefp 10
Vrefn vrefn_src 0 pwl(0 0.343 105n 0.343 109.7n {0.343 + shift_from} 289.7n {0.343 + shift_to})
Rrefn vrefn_src vrefn 10
Vin vin_src 0 {vin_level}
Rin vin_src vin 50

* DAC AT ITS CODE
Vsample sample_src 0 pwl(0 {vdd} 100n {vdd} 100.2n 0)
Rsample sample_src sample 50
Vb9 b9_src 0 pwl(0 0 100n 0 100.2n {bit9*vdd})
Rb9 b9_src b9 50
Vb8 b8_src 0 pwl(0 0 100n 0 100.2n {bit8*vdd})
Rb8 b8_src b8 50
Vb7 b7_src 0 pwl(0 0 100n 0 100.2n {bit7*vdd})
Rb7 b7_src b7 50
Vb6 b6_src 0 pwl(0 0 100n 0 100.2n {bit6*vdd})
Rb6 b6_src b6 50
Vb5 b5_src 0 pwl(0 0 100n 0 100.2n {bit5*vdd})
Rb5 b5_src b5 50
Vb4 b4_src 0 pwl(0 0 100n 0 100.2n {bit4*vdd})
Rb4 b4_src b4 50
Vb3 b3_src 0 pwl(0 0 100n 0 100.2n {bit3*vdd})
Rb3 b3_src b3 50
Vb2 b2_src 0 pwl(0 0 100n 0 100.2n {bit2*vdd})
Rb2 b2_src b2 50
Vb1 b1_src 0 pwl(0 0 100n 0 100.2n {bit1*vdd})
Rb1 b1_src b1 50
Vb0 b0_src 0 pwl(0 0 100n 0 100.2n {bit0*vdd})
Rb0 b0_src b0 50
Xdac vin vrefp vrefn vcm top ref sample b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 vdd 0 sar_dac

* COMPARATOR, CLOCKED AS IN THE CONVERTER
Vclk clk_src 0 pulse(0 {vdd} 110n 200p 200p 9.8n 20n)
Rclk clk_src clk_in 50
Xclkbuf clk clk_in vdd 0 sg13g2_buf_2
Xcmp ref top clk out vdd 0 comparator

* NEXT STAGE
Xflop q q_n clk_ff out rst_n vdd 0 sg13g2_dfrbp_1
Vrst rst_n 0 {vdd}
Vclkff clk_ff 0 0
Cw_out out 0 10f

.control
let found = 0

* TWO CODES, A COARSE RAMP UP (1), THEN FINE RAMPS UP (2) AND DOWN (3)
* Each ramp reads REF - TOP half way between the decisions before and after the one change,
* and fails unless the decision changes exactly once. The threshold depends on the decisions
* before it by up to 0.5 mV, so it is the mean of the fine ramps up and down, which approach
* it from either side as the SAR's last decisions do.
foreach code 128 896
  if $code eq 128
    alterparam bit9 = 0
    alterparam bit8 = 0
    alterparam vin_level = 0.407
  else
    alterparam bit9 = 1
    alterparam bit8 = 1
    alterparam vin_level = 0.791
  end
  let sum = 0
  set first_level = 8m
  set last_level = -3m
  foreach pass 1 2 3
    alterparam shift_from = $first_level
    alterparam shift_to = $last_level
    reset
    save v(out) v(ref) v(top) v(vrefn) v(vdd)
    tran 1n 300n
    let half = v(vdd)[0]/2
    let gap = v(ref) - v(top)
    let shift = v(vrefn) - 0.343
    let before_gap = 0
    let after_gap = 0
    let before_shift = 0
    let after_shift = 0
    let changes = 0
    let start_decision = -1
    let previous_decision = 0
    let previous_gap = 0
    let previous_shift = 0
    let k = 0
    while k < 10
      let edge = 110n + k*20n
      let before = edge - 0.3n
      let after = edge + 8n
      meas tran gap_k find gap at=$&before
      meas tran shift_k find shift at=$&before
      meas tran out_k find v(out) at=$&after
      let decision = out_k gt half
      if start_decision < 0
        let start_decision = decision
      else
        if decision ne previous_decision
          let changes = changes + 1
          let before_gap = previous_gap
          let after_gap = gap_k
          let before_shift = previous_shift
          let after_shift = shift_k
        end
      end
      let previous_decision = decision
      let previous_gap = gap_k
      let previous_shift = shift_k
      let k = k + 1
    end
    let expected_start = 0
    if $pass eq 3
      let expected_start = 1
    end
    if (start_decision ne expected_start) | (previous_decision eq expected_start) | (changes ne 1)
      echo "comp_dac: ramp $pass of 3 at code $code did not cross the threshold once"
      quit 1
    end
    let crossing = (before_shift + after_shift)/2
    if $pass ne 1
      let sum = sum + (before_gap + after_gap)/2
    end
    let low_level = crossing - 0.7m
    let high_level = crossing + 0.7m
    if $pass eq 1
      set first_level = $&high_level
      set last_level = $&low_level
    else
      set first_level = $&low_level
      set last_level = $&high_level
    end
  end
  let threshold_mv = 1e3*sum/2
  echo "threshold_{$code}_mv = $&threshold_mv"
  let found = found + 1
end
if found ne 2
  quit 1
end
.endc
.end
