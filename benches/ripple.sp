ripple: 20 ns shots under a 20 mVpp, 5 MHz square ripple on VDD, with an edge placed on the sequence
.include circuits/brevflight.spice
.include circuits/brevflight_ctrl_cosim.spice

* SUPPLY, 1 OHM AND 1 NH, NO DECOUPLING ON THE BOARD, WITH THE PLACED RIPPLE
* ngspice cannot restart the co-simulated logic after a reset, so the seventeen shots run
* in one transient, 400 ns apart. The ripple keeps its 5 MHz square form around each
* shot and changes phase in the idle time between shots. The clean reference is the
* first shot, 200 ns after the fixture releases IREF.
Vsupply vdd_dc 0 pwl(0 0 10n {vdd})
Rsupply vdd_src vdd_l 1
Lsupply vdd_l vdd 1n
.include benches/ripple_wave.spice
.include benches/fixture.spice
Vsel sel_src 0 0
Vext ext_src 0 0

.tran 1n 7060n
.save v(vdd) v(done) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(xdut.hold) v(xdut.sample) v(xdut.cmp_clk)

.control
run
meas tran vdd_end find v(vdd) at=7055n
let half = vdd_end/2
let codeword = (v(code0) gt half) + 2*(v(code1) gt half) + 4*(v(code2) gt half) + 8*(v(code3) gt half) + 16*(v(code4) gt half) + 32*(v(code5) gt half) + 64*(v(code6) gt half) + 128*(v(code7) gt half) + 256*(v(code8) gt half) + 512*(v(code9) gt half)

* CLEAN SHOT
meas tran tdone when v(done)=$&half rise=1
let tread = tdone + 5n
meas tran code_clean find codeword at=$&tread
echo "code_clean = $&code_clean"

* PLACED SHOTS, SAME ORDER AS benches/ripple_wave.spice
let shift_worst = 0
let step_smallest = 1
let placement_worst = 0
let shot = 1
foreach place start start hold hold sample sample sample_1000ps sample_1000ps sample_750ps sample_750ps sample_500ps sample_500ps msb msb middle middle
  let shot = shot + 1
  let tstart = 310n + (shot - 1) * 400n
  let polarity = 1 - 2 * (shot % 2 eq 1)

* CODE
  unlet tdone
  meas tran tdone when v(done)=$&half rise=$&shot
  let tread = tdone + 5n
  unlet code
  meas tran code find codeword at=$&tread
  let shift = abs(code - code_clean)
  if polarity > 0
    echo "shift_{$place}_rise = $&shift"
  else
    echo "shift_{$place}_fall = $&shift"
  end
  if shift > shift_worst
    let shift_worst = shift
  end

* WHERE THE EDGE WAS MEANT TO BE, FROM THIS SHOT'S OWN SEQUENCE
  let hold_rise = shot
  let sample_fall = shot
  let clock_first = 10 * (shot - 1) + 1
  let clock_fifth = 10 * (shot - 1) + 5
  unlet thold
  unlet tsample
  unlet tmsb
  unlet tmiddle
  meas tran thold when v(xdut.hold)=$&half rise=$&hold_rise
  meas tran tsample when v(xdut.sample)=$&half fall=$&sample_fall
  meas tran tmsb when v(xdut.cmp_clk)=$&half rise=$&clock_first
  meas tran tmiddle when v(xdut.cmp_clk)=$&half rise=$&clock_fifth
  let target_start = tstart + 10n
  let target_hold = thold - 2n
  let target_sample = tsample - 2n
  let target_sample_1000ps = tsample - 1n
  let target_sample_750ps = tsample - 0.75n
  let target_sample_500ps = tsample - 0.5n
  let target_msb = tmsb
  let target_middle = tmiddle
  let placed_start = tstart + 10n
  let placed_hold = tstart + 98.4n
  let placed_sample = tstart + 138.4n
  let placed_sample_1000ps = tstart + 139.4n
  let placed_sample_750ps = tstart + 139.65n
  let placed_sample_500ps = tstart + 139.9n
  let placed_msb = tstart + 150.4n
  let placed_middle = tstart + 230.4n
  let tedge = placed_{$place}
  let placement = abs(tedge - target_{$place}) * 1e9
  if placement > placement_worst
    let placement_worst = placement
  end

* PIN STEP WITHIN 1 NS OF THE EDGE
* The chip's own current rings the pin on the 1 nH at every clock edge, and at the msb
* place that ringing falls on the ripple edge. The step is therefore taken against the
* clean shot at the same point of its sequence: the largest move, in the edge's own
* direction and within 1 ns, of the pin less the clean shot's pin.
  let tclean = tedge - (shot - 1) * 400n
  unlet pin_at
  unlet clean_at
  meas tran pin_at find v(vdd) at=$&tedge
  meas tran clean_at find v(vdd) at=$&tclean
  let base = pin_at - clean_at
  let step = 0
  let sample = 1
  while sample <= 20
    let tpin = tedge + sample * 50p
    let tref = tclean + sample * 50p
    unlet pin_k
    unlet clean_k
    meas tran pin_k find v(vdd) at=$&tpin
    meas tran clean_k find v(vdd) at=$&tref
    let move = polarity * (pin_k - clean_k - base)
    if move > step
      let step = move
    end
    let sample = sample + 1
  end
  let step_mv = step * 1000
  if polarity > 0
    echo "pin_step_{$place}_rise_mv = $&step_mv"
  else
    echo "pin_step_{$place}_fall_mv = $&step_mv"
  end
  if step < step_smallest
    let step_smallest = step
  end
end
let pin_step_mv = step_smallest * 1000
echo "shift_lsb = $&shift_worst"
echo "pin_step_mv = $&pin_step_mv"
echo "placement_error_ns = $&placement_worst"
.endc
.end
