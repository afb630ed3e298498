* ==============================================================================
* spacing_detector_tb.sp : duty count of a nominal and an offset tap pair
* ==============================================================================
.include corner.spice
.include cells.spice

.param period   = {40n/24}
.param edge     = {80p/0.6}
.param start    = 1n
.param late     = 10p
.param hk_first = 5n
.param cycles   = 40
.param stop_at  = {hk_first + (cycles + 1.5)*40n}

* ------------------------------------------------------------------------------
* Supply and controls
* ------------------------------------------------------------------------------
Vdd    vdd      0  {vdd}
Vhi    high     0  {vdd}
Vlo    low      0  0
Ven    en_src   0  pwl(0 {vdd} {stop_at} {vdd} {stop_at + 100p} 0)
Ren    en_src   enable   100

* ------------------------------------------------------------------------------
* Taps
* ------------------------------------------------------------------------------
* 600 MHz, T/8 apart, 80 ps 20-80 % edges. tap6 is 10 ps late, so pair 5
* (tap5 to tap6) is 10 ps wide and pair 6 is 10 ps narrow.
Vt0    t0_src   0  pulse(0 {vdd} {start + 0*period/8}        {edge} {edge} {period/2 - edge} {period})
Vt1    t1_src   0  pulse(0 {vdd} {start + 1*period/8}        {edge} {edge} {period/2 - edge} {period})
Vt2    t2_src   0  pulse(0 {vdd} {start + 2*period/8}        {edge} {edge} {period/2 - edge} {period})
Vt3    t3_src   0  pulse(0 {vdd} {start + 3*period/8}        {edge} {edge} {period/2 - edge} {period})
Vt4    t4_src   0  pulse(0 {vdd} {start + 4*period/8}        {edge} {edge} {period/2 - edge} {period})
Vt5    t5_src   0  pulse(0 {vdd} {start + 5*period/8}        {edge} {edge} {period/2 - edge} {period})
Vt6    t6_src   0  pulse(0 {vdd} {start + 6*period/8 + late} {edge} {edge} {period/2 - edge} {period})
Vt7    t7_src   0  pulse(0 {vdd} {start + 7*period/8}        {edge} {edge} {period/2 - edge} {period})
Vt8    t8_src   0  pulse(0 {vdd} {start + 8*period/8}        {edge} {edge} {period/2 - edge} {period})
Rt0    t0_src   tap0     100
Rt1    t1_src   tap1     100
Rt2    t2_src   tap2     100
Rt3    t3_src   tap3     100
Rt4    t4_src   tap4     100
Rt5    t5_src   tap5     100
Rt6    t6_src   tap6     100
Rt7    t7_src   tap7     100
Rt8    t8_src   tap8     100

* ------------------------------------------------------------------------------
* Housekeeping clock
* ------------------------------------------------------------------------------
* Exactly 24 tap periods, so every hk_clk edge meets the taps at one phase.
Vhk    hk_src   0  pulse(0 {vdd} {hk_first} 100p 100p {20n - 100p} 40n)
Rhk    hk_src   hk_clk   100

* ------------------------------------------------------------------------------
* Detectors
* ------------------------------------------------------------------------------
Xnom   tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1 tap0 low high low
+      hk_clk enable det_nom vdd 0 spacing_detector
Xoff   tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1 tap0 high low high
+      hk_clk enable det_off vdd 0 spacing_detector
Cnom   det_nom  0  5f                                  $ synchroniser input and wire
Coff   det_off  0  5f                                  $ synchroniser input and wire

* Start both integrators near the threshold, as after an earlier count.
.ic v(xnom.vint)=0.53 v(xoff.vint)=0.53

.control
set noaskquit
tran 20p 1.78u
let half   = 0.5*v(vdd)[0]
let hk     = 40e-9
let first  = 5e-9 + 50e-12
let n_max  = 40

* det is read a quarter cycle after each rising edge, vint just before it.
* Per cycle vint moves by -a (det low) or b - a (det high), so a/b is the
* duty reading without the count quantisation.
set names = ( nom off )
let s = 1
while s le 2
  set name = $names[$&s]
  let ones   = 0
  let sum_lo = 0
  let cnt_lo = 0
  let sum_hi = 0
  let cnt_hi = 0
  let one_min  = v(vdd)[0]
  let zero_max = 0
  let n = 1
  while n le n_max
    let edge_at = first + n*hk
    let read_at = edge_at + hk/4
    let v_at    = edge_at - 200e-12
    let v_next  = v_at + hk
    meas tran level find v(det_{$name}) at=$&read_at
    meas tran vint_now find v(x{$name}.vint) at=$&v_at
    meas tran vint_then find v(x{$name}.vint) at=$&v_next
    let step = vint_then - vint_now
    if level gt half
      if level lt one_min
        let one_min = level
      end
      let ones   = ones + 1
      let sum_hi = sum_hi + step
      let cnt_hi = cnt_hi + 1
    else
      if level gt zero_max
        let zero_max = level
      end
      let sum_lo = sum_lo + step
      let cnt_lo = cnt_lo + 1
    end
    if n = 1
      let vint_first = vint_now
    end
    let n = n + 1
  end
  let a        = -sum_lo/cnt_lo
  let b        = sum_hi/cnt_hi + a
  let fraction = a/b
  let residue  = ones - (vint_then - vint_first)/b
  meas tran vint_min min v(x{$name}.vint) from=$&first to=$&v_next
  meas tran vint_max max v(x{$name}.vint) from=$&first to=$&v_next
  echo "ones_{$name} = $&ones of $&n_max"
  echo "charge_count_{$name} = $&residue"
  echo "duty_reading_{$name} = $&fraction"
  let a_mv = a*1000
  let b_mv = b*1000
  echo "xor_step_mv_{$name} = $&a_mv"
  echo "feedback_step_mv_{$name} = $&b_mv"
  echo "vint_range_v_{$name} = $&vint_min to $&vint_max"
  echo "det_levels_v_{$name} = $&zero_max low, $&one_min high"
  if s = 1
    let ones_nom     = ones
    let residue_nom  = residue
    let fraction_nom = fraction
  end
  let s = s + 1
end
let ones_diff     = ones - ones_nom
let residue_diff  = residue - residue_nom
let fraction_diff = (fraction - fraction_nom)*100
let expected      = 2*2*10e-12/(40e-9/24)*100
let expected_ones = expected/100*n_max
let gain          = fraction_diff/(expected/2)
echo "ones_difference = $&ones_diff (expected $&expected_ones at gain 2)"
echo "charge_count_difference = $&residue_diff (expected $&expected_ones at gain 2)"
echo "duty_reading_difference_pct = $&fraction_diff (expected $&expected at gain 2)"
echo "reading_per_duty = $&gain"

* disabled tail
let tail_from = 5e-9 + 41.5*hk + 2e-9
meas tran det_nom_off max v(det_nom) from=$&tail_from to=1.78u
meas tran vint_start find v(xnom.vint) at=$&tail_from
meas tran vint_end find v(xnom.vint) at=1.78u
let held_mv = (vint_end - vint_start)*1000
echo "disabled_det_max_v = $&det_nom_off"
echo "disabled_vint_change_mv = $&held_mv"

* tap load, both detectors on every tap
let tap_at   = 1e-9 + 3*hk/24/8 + 100*hk/24 - 20e-12
let tap_to   = tap_at + hk/48
meas tran tap_charge integ i(Vt3) from=$&tap_at to=$&tap_to
let tap_ff = -tap_charge/v(vdd)[0]/2*1e15
echo "tap_input_ff = $&tap_ff"
.endc
.end
