* ==============================================================================
* tap_sampler_tb.sp : tap sampler pattern, aperture and input load
* ==============================================================================
.include corner.spice
.include cells.spice

.param period     = 1.66667n
.param clk_ps     = 150
.param data_ps    = 150
.param clk_edge   = {clk_ps*1p/0.6}
.param data_edge  = {data_ps*1p/0.6}
.param start      = 1n
.param slide      = 4p
.param first_edge = {start + 2*period + clk_edge/2 - data_edge/2 - 2*slide}

* ------------------------------------------------------------------------------
* Supply
* ------------------------------------------------------------------------------
Vdd    vdd      0  {vdd}

* ------------------------------------------------------------------------------
* Locked taps
* ------------------------------------------------------------------------------
* Edge rates are given as 20-80 % times, the sources ramp 0-100 %.
Vt0    t0_src   0  pulse(0 {vdd} {start}                          {clk_edge}  {clk_edge}  {period/2 - clk_edge}  {period})
Vt1    t1_src   0  pulse(0 {vdd} {start + 1*period/8 + (clk_edge - data_edge)/2} {data_edge} {data_edge} {period/2 - data_edge} {period})
Vt2    t2_src   0  pulse(0 {vdd} {start + 2*period/8 + (clk_edge - data_edge)/2} {data_edge} {data_edge} {period/2 - data_edge} {period})
Vt3    t3_src   0  pulse(0 {vdd} {start + 3*period/8 + (clk_edge - data_edge)/2} {data_edge} {data_edge} {period/2 - data_edge} {period})
Vt4    t4_src   0  pulse(0 {vdd} {start + 4*period/8 + (clk_edge - data_edge)/2} {data_edge} {data_edge} {period/2 - data_edge} {period})
Vt5    t5_src   0  pulse(0 {vdd} {start + 5*period/8 + (clk_edge - data_edge)/2} {data_edge} {data_edge} {period/2 - data_edge} {period})
Vt6    t6_src   0  pulse(0 {vdd} {start + 6*period/8 + (clk_edge - data_edge)/2} {data_edge} {data_edge} {period/2 - data_edge} {period})
Vt7    t7_src   0  pulse(0 {vdd} {start + 7*period/8 + (clk_edge - data_edge)/2} {data_edge} {data_edge} {period/2 - data_edge} {period})
Vt8    t8_src   0  pulse(0 {vdd} {start + 8*period/8 + (clk_edge - data_edge)/2} {data_edge} {data_edge} {period/2 - data_edge} {period})
Rt0    t0_src   tap0  100
Rt1    t1_src   tap1  100
Rt2    t2_src   tap2  100
Rt3    t3_src   tap3  100
Rt4    t4_src   tap4  100
Rt5    t5_src   tap5  100
Rt6    t6_src   tap6  100
Rt7    t7_src   tap7  100
Rt8    t8_src   tap8  100

Xlock  tap0 tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1
+      lock8 lock7 lock6 lock5 lock4 lock3 lock2 lock1 vdd 0 tap_sampler
Cl1    lock1    0  5f                                  $ synchroniser input and wire
Cl2    lock2    0  5f                                  $ synchroniser input and wire
Cl3    lock3    0  5f                                  $ synchroniser input and wire
Cl4    lock4    0  5f                                  $ synchroniser input and wire
Cl5    lock5    0  5f                                  $ synchroniser input and wire
Cl6    lock6    0  5f                                  $ synchroniser input and wire
Cl7    lock7    0  5f                                  $ synchroniser input and wire
Cl8    lock8    0  5f                                  $ synchroniser input and wire

* ------------------------------------------------------------------------------
* Sliding data
* ------------------------------------------------------------------------------
* Each input toggles once a clock period and its edge moves 4 ps later every
* cycle. The eight inputs start 60 ps apart, so together they cross the
* clock edge from -248 ps to +232 ps.
Vd1    d1_src   0  pulse(0 {vdd} {first_edge - 240p} {data_edge} {data_edge} {period + slide - data_edge} {2*(period + slide)})
Vd2    d2_src   0  pulse(0 {vdd} {first_edge - 180p} {data_edge} {data_edge} {period + slide - data_edge} {2*(period + slide)})
Vd3    d3_src   0  pulse(0 {vdd} {first_edge - 120p} {data_edge} {data_edge} {period + slide - data_edge} {2*(period + slide)})
Vd4    d4_src   0  pulse(0 {vdd} {first_edge - 60p}  {data_edge} {data_edge} {period + slide - data_edge} {2*(period + slide)})
Vd5    d5_src   0  pulse(0 {vdd} {first_edge}        {data_edge} {data_edge} {period + slide - data_edge} {2*(period + slide)})
Vd6    d6_src   0  pulse(0 {vdd} {first_edge + 60p}  {data_edge} {data_edge} {period + slide - data_edge} {2*(period + slide)})
Vd7    d7_src   0  pulse(0 {vdd} {first_edge + 120p} {data_edge} {data_edge} {period + slide - data_edge} {2*(period + slide)})
Vd8    d8_src   0  pulse(0 {vdd} {first_edge + 180p} {data_edge} {data_edge} {period + slide - data_edge} {2*(period + slide)})
Rd1    d1_src   d1    100
Rd2    d2_src   d2    100
Rd3    d3_src   d3    100
Rd4    d4_src   d4    100
Rd5    d5_src   d5    100
Rd6    d6_src   d6    100
Rd7    d7_src   d7    100
Rd8    d8_src   d8    100

Xslide tap0 d8 d7 d6 d5 d4 d3 d2 d1 q8 q7 q6 q5 q4 q3 q2 q1 vdd 0 tap_sampler
Cq1    q1       0  5f                                  $ synchroniser input and wire
Cq2    q2       0  5f                                  $ synchroniser input and wire
Cq3    q3       0  5f                                  $ synchroniser input and wire
Cq4    q4       0  5f                                  $ synchroniser input and wire
Cq5    q5       0  5f                                  $ synchroniser input and wire
Cq6    q6       0  5f                                  $ synchroniser input and wire
Cq7    q7       0  5f                                  $ synchroniser input and wire
Cq8    q8       0  5f                                  $ synchroniser input and wire

.control
set noaskquit
set clk_cases  = ( 60 150  60 150 )
set data_cases = ( 60 150 150  60 )
let t      = 1.66667e-9
let first  = 1e-9
let step   = 4e-12
let failed = 0
let c = 1
while c le 4
  set clk_ps  = $clk_cases[$&c]
  set data_ps = $data_cases[$&c]
  set label   = clk{$clk_ps}_data{$data_ps}
  alterparam clk_ps  = $clk_ps
  alterparam data_ps = $data_ps
  reset
  tran 10p 32n
  let half = 0.5*v(vdd)[0]

* locked pattern held over 14 cycles
  let from = first + 4*t
  let to   = first + 18*t
  let k = 1
  while k le 7
    if k ne 4
      meas tran lo find v(lock$&k) at=$&from
      meas tran vmin min v(lock$&k) from=$&from to=$&to
      meas tran vmax max v(lock$&k) from=$&from to=$&to
      if k lt 4
        let worst = vmax/v(vdd)[0]
        if worst gt 0.1
          let failed = failed + 1
        end
        echo "lock_sample{$&k}_max_v_$label = $&vmax"
      else
        let worst = 1 - vmin/v(vdd)[0]
        if worst gt 0.1
          let failed = failed + 1
        end
        echo "lock_sample{$&k}_min_v_$label = $&vmin"
      end
    end
    let k = k + 1
  end

* decision points of the sliding inputs
  let rise_new = -1
  let rise_old = 1
  let fall_new = -1
  let fall_old = 1
  let i = 1
  while i le 8
    let n = 2
    while n le 17
      let edge_at = first + n*t + 0.5*$clk_ps*1e-12/0.6
      let offset  = (i - 5)*60e-12 + (n - 4)*step
      let read_at = edge_at + t - 20e-12
      meas tran level find v(q$&i) at=$&read_at
      let is_high = level gt half
      let parity  = (n - 2) - 2*floor((n - 2)/2)
      if parity = 0
        if is_high
          if offset gt rise_new
            let rise_new = offset
          end
        else
          if offset lt rise_old
            let rise_old = offset
          end
        end
      else
        if is_high
          if offset lt fall_old
            let fall_old = offset
          end
        else
          if offset gt fall_new
            let fall_new = offset
          end
        end
      end
      let n = n + 1
    end
    let i = i + 1
  end
  let rise_ps = (rise_new + rise_old)/2*1e12
  let fall_ps = (fall_new + fall_old)/2*1e12
  echo "rising_data_decision_ps_$label = $&rise_ps"
  echo "falling_data_decision_ps_$label = $&fall_ps"

* clock to output, rising data captured early
  meas tran clk_at when v(tap0)=$&half rise=3
  meas tran out_at when v(q1)=$&half rise=1 td=$&clk_at
  let clk_q_ps = (out_at - clk_at)*1e12
  echo "clk_to_sample_ps_$label = $&clk_q_ps"

* input charge per rising edge, as capacitance
  let edge_from = first + 6*t - 50e-12
  let edge_to   = first + 6*t + t/2 - 50e-12
  let tap_from  = edge_from + t/8
  let tap_to    = edge_to + t/8
  meas tran q_clk integ i(Vt0) from=$&edge_from to=$&edge_to
  meas tran q_tap integ i(Vt1) from=$&tap_from to=$&tap_to
  let c_clk_ff = -q_clk/v(vdd)[0]*1e15/2
  let c_tap_ff = -q_tap/v(vdd)[0]*1e15
  echo "clk_input_ff_$label = $&c_clk_ff"
  echo "tap_input_ff_$label = $&c_tap_ff"
  let c = c + 1
end
echo "pattern_failures = $&failed"
.endc
.end
